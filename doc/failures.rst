Design failures
===============

Each entry is a failure met while building kimladder, with its cause and its fix. Runs named here were made with plain ngspice or ``signoff sim`` at the corner given, on the schematic.

OTA gain below 60 dB
--------------------

A plain folded cascode reached only 45 to 59 dB at slow, 1.08 V and 0 C. At the 0.15 to 0.25 V of drain voltage that the supply leaves, the devices have an intrinsic gain of 20 to 30. We added a gain-boost amplifier on each NMOS cascode and ran the PMOS top stage at 5 uA through wide devices, which gives 69.9 to 71.9 dB over the whole output swing at that corner.

Boost loop peaking
------------------

With the boost amplifiers in place the OTA loop kept a phase margin above 85 degrees but only 4 dB of gain margin, because the boost loop peaked near 120 MHz. 80 fF on each boosted cascode gate moved the boost crossover below the folding pole and restored 19 dB. The phase margin alone did not show this, so the stability bench's gain margin is now a row of our own.

VCMI spread over corners
------------------------

The first bias network moved VCMI by 38 mV over the three corners, more than the +/-20 mV that the PMOS pair's headroom allows. The input mirror's current followed its drain voltage. A 4/4 um mirror fixed it, and half of VCMI now follows VDD, so that the resistor and supply corners cancel (0.294, 0.301 and 0.307 V at slow, typical and fast).

Common mode slow to settle
--------------------------

With refresh capacitors half the size of the sense capacitors, the output common mode was still 80 mV low 2 us after reset. Equal refresh and sense capacitors fixed it.

Switch worst point
------------------

The plan sized the signal switches at 0.75 V. A sweep at ss, 1.08 V and 0 C put the worst R_on at 0.58 V instead (7.7 kOhm), where both devices are weak, while at 0.75 V the short PMOS still gives 3.3 kOhm. The switch is sized over the whole 0.25 to 0.85 V range.

ADC load read 2.8% high
-----------------------

The first bench read the output from an ADC capacitor that sampled through a transmission gate on its top plate. With behavioural stand-ins for the OTA and phases, a 0.1 V differential DC input read 2.8% above the output of integrator 4, and four times wider gates read 7.4% high. The gate's channel charge depends on the signal level, so its share on the 1 pF capacitor scaled with the signal and looked like gain.

The bench's ADC now samples on its bottom plates, as a SAR input does, and its sample is the filter output at the instant the bottom plates open. A first version of that fix still read 0.9% high, because it took the sample from the plate voltages after the top plates had opened, when half of the top gate's charge had already crossed the capacitor.

Filter too slow to simulate
---------------------------

The first phase generator made its 2 ns non-overlap from ten delay cells on each phase and its early lead from three more. It had 344 transistors, and the whole filter ran at about 56 s of CPU for each simulated microsecond at typical, which would have put one trim read at 40 minutes. The delay cells added transistors to every Newton iteration and twenty separate edges to every clock period. Each gap and lead is now a kit resistor and MIM capacitor between two gates, which gives 2.86 ns of non-overlap at ff, 1.32 V and 0 C.

Reset re-asserting under a loose time step
------------------------------------------

At ``reltol=1e-3`` and ``trtol=25`` the filter's output stayed near zero. The reset synchroniser's flops lost their state every few clocks, with a constant one on their D input, so the filter kept returning to reset. The flops were clocked on every P2 edge, and the loose truncation tolerance stepped over their internal transitions. With ``reltol=1e-4`` they held. The synchroniser's clock now stops once the release has passed both flops, so after reset the flops hold a static state. A read at code 20, typical, then agreed with a ``reltol=1e-4`` run within 11 uV at ``trtol=25`` and within 54 uV at ``trtol=50``, which runs a third faster.

Trim read not settled at 40 us
------------------------------

A read at code 20, typical, moved by 7 uV a clock period at 40 us after release, above the 5 uV (2% of an LSB) that the trim procedure accepts. The slowest Butterworth pair rings with a 21 us period and an 8.3 us decay, so its slope at 40 us is larger than a plain exponential would suggest. With mismatch the ringing is larger than the final offset, because every OTA's offset is released from reset at once. One slow_1p08V_0C sample whose untrimmed offset settled at 1.2 mV still moved 6 uV a period at 50 us. Reads now end 56 us into the run, 53 us after the synchronised release.

Trim bench without its leaves
-----------------------------

The trim bench failed on every sample with an unknown ``kl_prefilter``. For a command bench signoff's netlist holds only the named cell and the cells below it. The trim deck now includes the other leaf blocks, and ngspice keeps the first definition of a repeated subcircuit.

Time step too small at trtol=50
-------------------------------

The first whole run used ``trtol=50`` for every bench. Two of the three step runs, one trim span run and two trim runs stopped on "timestep too small", at nodes vcm, rst_n and, once vcm was fixed, ibias. Pin capacitance on CLK and RST_N and ideal VCM and reference sources at the pins fixed the trim samples that had failed, but the step bench still stopped at another node. The filter decks now tighten the time step to ``trtol=25``, where the tones and step benches had run at all three corners, and the trim reads keep ``trtol=50`` to fit the thirty trim runs into the CI time. In the last whole run four of those thirty still stopped on it, so the offset row has fewer samples than it needs. Outside CI, the power bench at slow_1p08V_0C (node ibias) and the startup bench at typ_1p20V_27C (node vcm of the supply-ramp start) also stopped on it at ``trtol=25``. This is not fixed yet.

Trimmed offset drifts at the fast corner
----------------------------------------

In both whole runs every typical and slow sample that ran trimmed to 0.5 mV or less, but fast_1p32V_105C sample 1, trimmed to 0.1 mV at 27 C and 1.2 V, read 2.78 mV at 105 C and 1.32 V. The untrimmed offsets had a sigma of 8.4 mV at typical in the first run, and part of that offset moves with temperature, so a trim at 27 C does not hold at 105 C. This is not fixed yet and the offset row stands in the pending list.
