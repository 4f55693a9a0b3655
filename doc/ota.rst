Integrator OTA
==============

Each of the four integrators uses one ``kl_ota``, a fully differential folded cascode with a PMOS input pair at VCMI = 0.30 V, NMOS folding sinks, gain-boosted NMOS cascodes and a PMOS cascoded top stage. The switched-capacitor CMFB (``kl_cmfb``) acts on the gates of the two PMOS top sources.

Topology
--------

The first circuit put the common-mode input on most of the folding sinks (21 of 25 uA). Those sinks ran at a higher gm than the input pair, so their threshold mismatch reached the OTA input 1.24 times over, and the OTA's offset sigma was near 2 mV. The ladder refers the four OTA offsets to the filter input 2.6, 1.45, 1.2 and 1.2 times, which gave about 7 mV at the input.

In a folded cascode every current source at the folding node reaches the input in proportion to its gm over the pair's gm. The sinks carry the pair current plus the cascode current, and the 0.2 V folding level keeps them near moderate inversion, so their gm cannot fall much below the pair's. Area is then the only lever, and a sink of several hundred square microns cannot also be the common-mode control, because its gate capacitance would swamp the 0.2 pF sense capacitors. We therefore moved the common-mode control to the top sources, which carry only 5 uA.

- The sinks are fixed at vbn, 90/3 um each (ten 9/3 um fingers, 2.5 bias units).
- The top sources are controlled by the CMFB. They are two 10/1 um fingers each, as is the top source of the replica half OTA in the bias network, which sets vcmr to the gate level at which they balance the sinks against the pair with the outputs at VCM.
- The CMFB refresh capacitors are charged to VCM less vcmr. An earlier version charged them to VCM less vbp, which left the outputs off VCM by the gate shift that the mirror ratio errors called for ("Output common mode set by mirror ratios" in ``doc/failures.rst``).
- With the pair cut off, the CMFB can still raise the top sources above the 25 uA that the sinks draw, so the outputs recover from either rail.

The input pair is 120/1 um. A 180/1 um pair took the offset sigma down by a further 10% but cost 5 degrees of phase margin at the fast corner, through the pair's drain capacitance on the folding node.

Mirror geometry
---------------

The kit's PSP models move the threshold by tens of millivolts with finger width. A 90/3 um sink drawn as eight fingers carried 15 uA where one 90 um finger carried 39 uA at the same gate voltage. Every mirror therefore uses one finger shape for each polarity, 10/1 um for PMOS and 9/3 um for NMOS, and ratios are finger counts. The bias network's NMOS unit and cascode unit are four such fingers.

Offset budget
-------------

The ``offset_budget`` bench steps the threshold of each OTA device by 1 mV and its current factor by 1% with ``alter``, reads the change of the OTA's input offset in a unity-gain servo, and multiplies it by the device's Pelgrom sigma from the kit's mismatch figures (3.9 mV um for NMOS and 2.2 mV um for PMOS thresholds). The sum is referred to the filter input through the ladder's DC charge balance. Width and length variation (4 nm and 2 nm per device) is not in the budget. The table of each device's share at the three corners is in ``doc/offset_budget.rst``, which the bench writes from one run.

At typ_1p20V_27C (``signoff sim signoff/kimladder.toml offset_budget``, schematic) the budget gives 0.51 mV at the OTA and 1.75 mV at the filter input. The sinks give 0.27 mV each, the pair devices 0.20 mV, the top sources 0.10 mV and each boost amplifier about 0.07 mV. A 40-seed operating-point run of the OTA alone with the kit's mismatch models gave a sigma of 0.53 mV at typical, 0.53 mV at slow and 0.55 mV at fast. The same 40 seeds moved by a sigma of 0.035 mV from 27 C to 105 C and 0.011 mV from 27 C to 0 C, so the offset that a trim at 27 C removes does not come back at the temperature ends.

Saturation margins
------------------

The power bench saves Vds and the model's Vdsat of every OTA device in the four integrators during its quiet 20 us run and prints the smallest difference, averaged over the last 2 us. The folding level is set 0.24 V above ground by a 26 kOhm resistor in the bias network, which keeps the sinks about 60 mV out of saturation at fast_1p32V_105C. The top sources sit 0.19 V under VDD. In weak inversion at 105 C the model's Vdsat reaches 0.16 V, so the top sources have the least margin, 20 mV at fast_1p32V_105C and about 13 mV at ff, 1.08 V and 105 C.

At the ends of the output swing the four saturation voltages do not fit. At 1.08 V and 105 C the top source, PMOS cascode, NMOS cascode and sink need about 0.62 V together by the model's Vdsat, and the 0.40 V of swing from 0.40 to 0.80 V takes another 0.40 V of the 1.08 V supply, which leaves about 60 mV for all four margins. The PMOS cascode therefore leaves saturation by 27 mV at slow_1p08V_0C with an output at 0.80 V, and by 59 mV at ss, 1.08 V and 105 C. We accept this and hold the gain there instead. The ``ota_swing`` bench servoes the outputs to 0.40 and 0.80 V and reads the DC gain from a 20 mV step of the servo's target. It gives 74.9 dB at the ends against 81.1 dB in the middle at slow_1p08V_0C, and 67.3 dB at the ends at ss, 1.08 V and 105 C, all above the 60 dB of the architecture's budget.

Supply rejection
----------------

With the CMFB on the top sources, the output common mode follows VDD above the refresh corner, because the top-source gates ride on capacitors to the outputs while their sources sit on VDD. A short AC run of one OTA with the refresh modelled as its switched-capacitor resistance gave 0.34, 0.88 and 0.99 V of output common mode per volt on VDD at 0.1, 0.5 and 1 MHz at slow_1p08V_0C, where the first circuit gave about 0.02. Differential signals are not affected to first order, and the ADC samples differentially. A supply ripple of 20 mV at MHz still moves both outputs by 20 mV and so eats into the swing headroom. The supply bench bounds what of it reaches the differential output, with rows at 200 kHz and 1.98 MHz.
