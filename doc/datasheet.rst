kimladder telemetry filter
==========================

kimladder is a fourth-order Butterworth switched-capacitor lowpass macro for IHP SG13G2. It sits between a rail current-sense amplifier and a telemetry ADC, removes regulator ripple above its 50 kHz corner, and keeps the DC reading honest with a production trim of its input-referred offset. It runs from a 2 MHz clock and a 1.08 to 1.32 V supply over 0 to 105 C.

The filter is a doubly terminated RLC ladder realised as a fully differential leapfrog of four lossless discrete integrators (LDI). Adjacent integrators take opposite clock phases, so every loop carries one clock of delay, and only the two terminations keep the extra half delay. A passive RC prefilter removes what would alias, and a 6-bit-plus-sign capacitor array injects the trim charge into the last integrator.

Block diagram
-------------

::

                  5 kOhm per side (source)
  INP/INN --> prefilter RC --> integrator 1 <--> integrator 2 <--> integrator 3 <--> integrator 4 --> OUTP/OUTN --> 1 pF ADC
                               (P1, source       (P2)              (P1)              (P2, load termination,
                                termination)                                          trim charge)
  CLK, RST_N --> phase generator --> P1 P1E P2 P2E and complements, reset drive, to every switch
  IBIAS --> bias network --> OTA bias lines, VCMI, vcmr         TRIM[5:0], TRIM_SIGN, VREFP, VREFN --> trim array

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - INP, INN
     - input
     - differential input, 0.8 Vpp full scale, common mode VCM
   * - OUTP, OUTN
     - output
     - differential output, valid from 10 ns after CLK rises until CLK falls, sampled by the ADC before CLK falls
   * - CLK
     - input
     - 2 MHz clock, 45 to 55% duty
   * - RST_N
     - input
     - low holds the filter in reset, synchronised release with P1 first
   * - IBIAS
     - input
     - 10 uA sourced into the macro
   * - VCM
     - input
     - 0.60 V common mode from the ADC, through at most 200 ohm, decoupled by 10 pF on the macro
   * - VREFP, VREFN
     - input
     - trim reference, 50 mV apart and centred on VCM, each through at most 200 ohm
   * - TRIM[5:0], TRIM_SIGN
     - input
     - static trim code, TRIM_SIGN high for negative codes
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - 0 to 105 C
   * - clock
     - 2 MHz, 45 to 55% duty
   * - source
     - 5 kOhm per side
   * - load
     - 1 pF sampling capacitor per side, bottom-plate sampled, tracking from at least 10 ns after CLK rises
   * - full scale
     - 0.8 Vpp differential
   * - bias current
     - 10 uA

Performance
-----------

.. include:: results.rst

The table and the plots below come from the clean-clone CI run of commit ac8a31d. ``doc/plots.py`` draws the plots from that run's output folder. In them, the transistor points are ngspice runs of the whole filter with integrator 4 extracted, and the curves are the model.

The filter's response at the three corners, with the model from that corner's block simulations beside the transistor tones, and the ideal LDI ladder:

.. image:: kl_response.png

Every transistor figure read at the ADC is the differential voltage that its two capacitors hold, read 3 ns after track falls. Both plates open on that edge, so the charge of the top switches' gates is still in the sample (finding R22 of the design review). The benches' ADC tracks from 10 ns after CLK rises until 6 ns before CLK falls. An ADC that starts to track on the CLK rising edge loads the output while integrator 4 still integrates, and the DC gain then fails the specification's 0.2 dB.

The settled differential step at the three corners, read at the ADC instant:

.. image:: kl_step.png

Noise
-----

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the noise row is an estimate from the z-domain model. Each switched capacitor contributes kT/C in each phase, each OTA its ``.noise`` density at the corner, folded over its closed-loop bandwidth where it is white and in place where it is flicker, and the prefilter resistors 4kTR each. ``doc/model.rst`` gives the equations and what the estimate leaves out.

.. image:: kl_noise.png

Offset trim
-----------

The input-referred offset is trimmed once in production at 27 C and 1.2 V, with the input shorted. The procedure is ``kimladder/trim.py``.

1. It reads the output at code zero, 40 us after the reset release.
2. It writes the code that the nominal LSB (0.315 mV at the input) predicts and reads the output again at least 35 us later, which measures the LSB of the die.
3. It computes the code nearest to the offset over the measured LSB, clamped to -63 to +63.
4. It writes that code to the pins and reads the output once more to verify it, unless the code is one already read.

A read is taken as the mean of the last two ADC samples, and it fails when the output still moves by more than 2% of an LSB over its last clock period. The code is sign and magnitude, with TRIM_SIGN high for negative codes, and a positive code raises the output. The LSB is 0.25 mV on the schematic and about 0.31 mV with integrator 4 extracted, whose drawn units and wiring add unequally to the array's bits.

The procedure ends with a verdict, printed after the figures. A die fails when its offset needs a code beyond +/-63, when its verify read lies further from zero than 0.75 of its measured LSB, or when a read does not settle. Rounding leaves at most half an LSB, and the further quarter covers the reads' settle error and the array's nonlinearity away from its major carry. As extracted, the array's wiring adds more to its small bits than to bit 5, so code 32 reads below code 31, and a die whose offset needs a code near +/-32 can fail the verdict with its trimmed offset inside the specification. A failing die exits non-zero with each reason, and it gets no corner read.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``untrimmed_offset_mv``
     - output at code zero, input-referred
   * - ``code``
     - the code written, clamped to -63 to +63
   * - ``lsb_mv``
     - the LSB that the probe measured
   * - ``verify_offset_mv``
     - output at the written code
   * - ``offset_mv``
     - magnitude of the output at the corner, for a die that passes
   * - ``passed``
     - 1 for a die that passes, 0 for one that fails

.. image:: kl_offsets.png

Overload
--------

A 0.8 V differential step, twice the full-scale peak, held for 20 us takes the input above the range of the switches at 1.08 V. After it is released, the output comes back within 1 mV of its settled level, and every integrator's output common mode returns to where it was before the step. The overload rows in the table above give the figures at the slow and fast corners. A linear ladder takes 53 us to come within 1 mV of a 0.8 V step (model), because its slowest pole pair rings with a 21.7 us period and a 7.5 to 8.3 us decay.

Common mode and supply
----------------------

Each OTA's switched-capacitor CMFB refreshes its capacitors to VCM less vcmr, and vcmr comes from a replica half OTA in the bias network whose top source takes its gate from its own output. That top source carries exactly the replica sink's current less its pair's, so at vcmr every OTA's top sources balance their sinks against their pair with the outputs at VCM, whatever the ratios of the bias mirrors. The ``common_mode_integrator`` rows give the settled output common mode of each integrator at the three corners, with integrator 4 extracted. Mismatch between the replica and an OTA moves that OTA's common mode by a sigma of about 2 to 3 mV (four seeds at typ_1p20V_27C, ``signoff sim``).

The supply bench puts 20 mV on VDD at 200 kHz and at 1.98 MHz with the input shorted, integrator 4 extracted and two mismatch seeds, and reads the differential output at the ADC instants. The 1.98 MHz ripple lands on 20 kHz, inside the passband, where the filter's 0 dB gain makes the output figure the input-referred one. The 200 kHz ripple stays at 200 kHz, in the stop band. There the table compares the supply tone with the output ripple, since referring that ripple through the stop band's 47 dB of attenuation would describe an input tone that is not there. Referred that way, the 200 kHz figure would be 47 dB lower. In the run above the two seeds left 3.2 and 11.6 uV at 200 kHz and 6.5 and 45 uV at 20 kHz, so the rejection depends mostly on mismatch.

Layout
------

Integrator 4 is drawn by ``layout/kl_integrator4.py``, extracted and simulated back in every filter bench. It passes the kit's DRC and LVS. Every band is drawn symmetric about one centre line, the N half as the mirror image of the P half, with mirror-image risers and straps on both sides, so that each differential net and its twin have the same wiring. Every capacitor has its Metal5 bottom plate on its driven side. The layout script prints the P and N wiring capacitance of each pair, estimated to the substrate from the kit's extraction coefficients. Summed from the extracted netlist, the right plates rpp and rpn carry 440.0 and 440.1 fF and the virtual grounds 362.5 and 362.0 fF.

.. image:: kl_integrator4_layout.png

Pending
-------

.. include:: pending.rst
