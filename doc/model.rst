Z-domain model
==============

``kimladder/model.py`` is a fully differential model of the leapfrog in z. It carries every effect that the specification lists for the model: OTA gain and settling, capacitor ratios, offsets, kT/C of every switched capacitor, and OTA noise scaled by one plus input over feedback capacitance. Its parameters come from block simulations that the same signoff run makes at the same corner (``kimladder/blocks.py``), and its capacitors from the netlists in ``circuit/``.

Equations
---------

Each integrator keeps the charge at its virtual ground from one integrating phase to the next. With integrating capacitor CI, virtual-ground capacitance Cp, branch capacitors Cb and virtual-ground voltage vg,

  CI (vg[n] - x[n]) + Cp vg[n] + sum Cb (vg[n] + s_b v_b[n]) = CI (vg[n-1] - x[n-1]) + Cp vg[n-1]

where s_b is the branch's sign and v_b the voltage that its left plate takes. With vg = -x/A this becomes D x[n] - E x[n-1] = sum s_b Cb v_b[n], with

- D = CI (1 + 1/A) + (Cp + sum Cb)/A,
- E = CI (1 + 1/A) + Cp/A.

Linear settling that leaves a share eps of each step turns D into D/(1 - eps) and E into E + D eps/(1 - eps). The settling time constant is the OTA's, C_load/(beta gm), plus twice R_on times the largest branch capacitor. C_load is the series combination of CI and the switched capacitors, plus 0.45 pF a side for the CMFB's sense and refresh capacitors and the wiring, an estimate rather than a block simulation.

Integrators 1 and 3 update in P1 and 2 and 4 in P2, so a branch from a neighbour carries z^-1/2 and the damping branches none. The four equations form one matrix M(z) x = b u, solved at each frequency. The input network multiplies the ladder by the steady-state share that the switched-RC input keeps (``sampling_loss``) and by the prefilter's pole.

An OTA's input offset vos adds sum Cb vos to its integrator's charge each clock, and a trim code adds 2 C_unit vref per code to integrator 4. The DC output is the solution of M(1) x = drive.

Noise
-----

The noise row is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient.

- Every switched capacitor takes kT/C on each side in each phase, a differential charge variance of 4 kT C per clock. It reaches the output through the integrator's response to a unit charge.
- An OTA's input noise enters its integrator's charge as (CI + Cp + sum Cb) vn[n] - (CI + Cp) vn[n-1], so at low frequencies it is one plus input over feedback capacitance times vn. Its white density, read from ``.noise`` at 1 MHz, is sampled over the closed-loop bandwidth and folds into the band by pi f_cl / f_s. Its flicker part, the excess of the ``.noise`` density over the white level between 100 Hz and 50 kHz, stays where it is.
- The prefilter's two rppd resistors add 4kTR each, shaped by the prefilter's pole and aliased from 20 clock harmonics on either side.

The noise bench first checks that a lone rppd gives 4kTR in ``.noise`` within 20%, and fails otherwise. The ``.noise`` runs use the sparse solver, since KLU gives wrong densities there.

Not modelled are the OTA's noise while it holds its output (a neighbour's branch or the ADC samples it), the common-mode loops, charge injection and clock feedthrough, the switches' nonlinearity and the bench's 5 kOhm source and ADC capacitor, which belong to the neighbouring blocks.

Large signal
------------

For SFDR each integrator solves its charge equation with the OTA's measured transfer curve in place of vg = -x/A. The curve is a fifth-order fit of the differential input against the output over 0.84 V of differential swing, from a DC sweep of the OTA in a unity-gain loop with an ideal common-mode servo. A 0.8 Vpp differential tone at 5.4 kHz runs for 512 clocks to settle and 4096 clocks to read, and the SFDR is the tone against the largest other bin.

Block simulations
-----------------

.. list-table::
   :header-rows: 1

   * - parameter
     - deck
     - method
   * - OTA DC gain and transfer curve
     - model_ota.sp
     - DC sweep of a drive inside a unity-gain loop, input against output
   * - OTA input noise
     - model_ota.sp
     - ``.noise`` of the same loop referred to the drive
   * - OTA gm and input capacitance
     - model_gm.sp
     - AC short-circuit output current and input current at 100 kHz
   * - switch R_on
     - model_passives.sp
     - 1 mV across kl_switch at VCMI and at VCM, the larger
   * - prefilter resistance
     - model_passives.sp
     - 1 mV across one side of kl_prefilter
   * - capacitor scale
     - model_passives.sp
     - AC admittance of a 20 um square cap_cmim at 1 MHz against the area and edge terms
   * - rppd noise
     - model_passives.sp
     - ``.noise`` of a lone rppd fed by a current source

The capacitors of the ladder and the trim array are summed from the ``cap_cmim`` devices of the integrator and trim netlists with the kit's area and edge terms, and scaled by the corner's capacitor scale.

Known-answer tests
------------------

``tests/test_model.py`` holds these tests, among others.

- A lossless LDI resonator designed for 50 kHz at 2 MHz resonates at 50.051 kHz, where 2 sin(pi f/fs) = 2 pi f0/fs, within 3 Hz, and more than 40 Hz from 50 kHz.
- The same ladder with every integrator on one phase and a whole clock in each branch (a direct transform) peaks by more than 1 dB below 40 kHz, where the LDI ladder stays within 0.01 dB of its DC gain.
- The kT/C of a first-order section with integrating capacitor CI and two branches C integrates to 8 kT/(2 CI + C), within 0.2%.
- The LSB of the trim array is 0.25 mV at the input within 2%, and the OTA offsets reach the input through the same factors as the offset budget bench.
- Doubling a cubic term of the OTA's transfer curve costs 6 dB of SFDR.

Results
-------

The figures below come from ``signoff sim signoff/kimladder.toml model`` at each corner, with the schematic OTA, bias, switch and prefilter, and from ``signoff sim signoff/kimladder.toml agree``, whose transistor run has integrator 4 extracted.

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_27C
     - slow_1p08V_0C
     - fast_1p32V_105C
   * - output noise at 105 C, 100 Hz to 50 kHz (uV rms)
     - 114.0
     - 106.5
     - 120.8
   * - of which kT/C (uV rms)
     - 85.4
     - 81.4
     - 89.9
   * - of which the four OTAs (uV rms)
     - 75.6
     - 68.7
     - 80.7
   * - SFDR at 0.8 Vpp differential (dB)
     - 113.9
     - 99.6
     - 111.3
   * - OTA gain, smallest over the swing (dB)
     - 80.8
     - 80.9 at 0 C
     - 77.6
   * - gain at 50 kHz, model (dB)
     - -3.040
     - -3.070
     - -3.018
   * - gain at 50 kHz, transistors with integrator 4 extracted (dB)
     - -2.917
     - -2.972
     - -2.879

The transistors read 0.10 to 0.14 dB above the model at 50 kHz, the ``model_agreement`` row's figure. The clean-clone CI run of commit ab6a4ff gave the same figures. The bench's ADC opens its top and bottom plates on the same edge, so the top gate's channel charge is in every reading, which the design review of the drawn integrator (finding R22) puts at 0.075 to 0.119 dB in the passband.

Offset
------

The offset budget bench gives each OTA a sigma of 0.51 mV at typ_1p20V_27C (schematic), and the ladder's DC factors 2.59, 1.45, 1.19 and 1.20 take that to 1.75 mV at the filter input. The model gives the same factors within 1%, so its untrimmed sigma is the budget's 1.75 mV. The ten transistor seeds of the clean-clone CI run of commit ed03930 had a sigma of 1.37 mV, so the budget is about 28% above the seeds. The budget takes each device's Pelgrom sigma at its full sensitivity and adds them as independent, while ten seeds estimate a sigma to about 22% at one standard error.

The production trim procedure of ``kimladder/trim.py`` runs on the model through ``ModelDie``, which answers its start, change and read calls from the model's DC solution. The model bench trims a die whose four OTA offsets sit at the budget's sigma with the signs that add, 3.31 mV at the input, to code -13 and 56 uV at typ_1p20V_27C.
