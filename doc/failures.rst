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

The first whole run used ``trtol=50`` for every bench. Two of the three step runs, one trim span run and two trim runs stopped on "timestep too small", at nodes vcm, rst_n and, once vcm was fixed, ibias. Pin capacitance on CLK and RST_N and ideal VCM and reference sources at the pins fixed the trim samples that had failed, but the step bench still stopped at another node. The filter decks now tighten the time step to ``trtol=25``, where the tones and step benches had run at all three corners, and the trim reads keep ``trtol=50`` to fit the thirty trim runs into the CI time. In the last whole run four of those thirty still stopped on it, so the offset row has fewer samples than it needs. Outside CI, the power bench at slow_1p08V_0C (node ibias) and the startup bench at typ_1p20V_27C (node vcm of the supply-ramp start) also stopped on it at ``trtol=25``.

The held steps of the harness, in the entry "Time step too small named a harness pin", fixed the stops around the reset release. In the clean-clone runs of commits 3ff3830 and c405cf3 all thirty trim runs gave their figures at ``trtol=50``. The tones, step, trim span and VCM kick decks then went back to ``trtol=50``, and at slow_1p08V_0C their figures moved by at most 0.002 dB and 0.007 mV against ``trtol=25`` (``signoff sim``, one corner each). In the next clean-clone run, of commit 7d5f818, the step bench stopped at fast_1p32V_105C on "timestep too small" at node vcm, 41.25 us in. That instant is on the -0.4 V plateau, 4.8 ns after CLK fell, where the ADC's clear switches dump the full-scale sample onto VCM while P2 rises. We have not found the cause, and the step bench is back at ``trtol=25``, where it has run at all three corners in every whole run. Power and start-up stay at ``trtol=25`` too. The start-up bench's stop at typ_1p20V_27C has not been rerun, since CI runs that bench at slow_1p08V_0C alone.

We reran that fast_1p32V_105C step run at ``trtol=50`` with ``signoff sim`` and it stopped at the same instant, so the stop is repeatable. All node voltages saved over the last 55 ns showed P1 falling from 1.32 to 0.08 V in one 0.7 ns step, and then the gap chain's buffer output (``feedback1``) falling from 1.32 to 0.64 V in one 0.6 ns step, 4.8 ns after CLK fell. From that half-switched state no step down to 2.5e-20 s converged. The loose truncation tolerance lets the solver cross a gate's edge in a single step. Once the harness held the reset edges on 0.5 ns corners (see "CI over its CPU budget"), the step deck ran through at ``trtol=50`` at all three corners, with its DC gain and its full-scale gain each within 0.001 dB of the ``trtol=25`` figures of the clean-clone run of commit 0b413bf. The power deck also ran at all three corners at ``trtol=50``, and both decks now use it. This moves the solver's step sequence rather than removing the cause, so a later change to the harness or the phase generator can bring the stop back. The start-up bench stays at ``trtol=25``.

Trimmed offset drifts at the fast corner
----------------------------------------

In both whole runs every typical and slow sample that ran trimmed to 0.5 mV or less, but fast_1p32V_105C sample 1, trimmed to 0.1 mV at 27 C and 1.2 V, read 2.78 mV at 105 C and 1.32 V. The untrimmed offsets had a sigma of 8.4 mV at typical in the first run, and part of that offset moves with temperature, so a trim at 27 C does not hold at 105 C. The cause was in the OTA's sinks, and the two entries below give it and its fix.

Offset set by the common-mode sinks
-----------------------------------

The first OTA carried 21 of its 25 uA of folding current in sinks driven by the CMFB. At a folding level of 0.16 V those sinks ran at a gm/Id of 16 to 18, a gm of 389 uS against the pair's 314 uS, so their 16.8 um2 of area put 1.2 mV of sigma at each OTA input. A 40-seed operating-point run of that OTA with the kit's mismatch models gave 1.91 mV of sigma, and the ladder made about 7 mV of it at the filter input.

We moved the CMFB to the 5 uA top sources, made the sinks fixed 90/3 um devices at vbn, the pair 120/1 um and the boost mirrors 4/4 um. The same 40 seeds then gave 0.53 mV at the OTA, and the offset budget 1.75 mV at the filter input. ``doc/ota.rst`` has the reasoning and the budget.

Sinks in triode at the fast corner
----------------------------------

At fast_1p32V_105C the old sinks sat at a Vds of 0.155 V against a model Vdsat of 0.175 V, and the boost amplifiers' offsets moved the folding node and so the sink current, in a way that grew with temperature. A trim at 27 C then left 2.8 mV at 105 C. The folding level is now 0.24 V (a 26 kOhm resistor in the bias network in place of 16 kOhm), every OTA device's margin is printed by the power bench, and the offset of the 40 seeds moves by a sigma of 0.035 mV from 27 C to 105 C.

Mirror ratio set by finger width
--------------------------------

The first redesigned OTA settled with its outputs at the upper rail in an operating point. Its 90/3 um sinks, drawn as eight fingers, carried 18.6 uA where 25 uA was meant, because the kit's PSP models give a narrower finger a threshold higher by about 30 mV. A sink of one 90 um finger carried 39 uA at the same gate voltage. Every mirror now repeats one finger shape per polarity (10/1 um PMOS, 9/3 um NMOS), and an operating-point check gives exact finger-count ratios.

DC gain read high at the ADC instant
------------------------------------

The step bench read the DC gain 0.8% high at typical, and the error moved with the corner. To separate the terms we ran a shortened copy of the step deck with ``signoff sim`` on the schematic, with plateaus at -0.1 and +0.1 V over 110 us and the prefilter node and the integrator outputs saved. It ran once with the harness source and prefilter, and once at typical with integrator 1 driven directly through 1 ohm. The output was read at several instants around the ADC's sampling instant.

- The switched-RC loss is there. At the end of each sampling phase the prefilter node sat 1.02% below the source at typical, 1.16% at slow_1p08V_0C and 0.89% at fast_1p32V_105C, against the 0.97% by which the input branch is raised.
- From the prefilter node to the output the ladder gains 0.56 to 0.67%. That is the 0.98% of the capacitor ratios less about 0.35% of OTA gain and settling.
- The rest is the reading. The ADC instant is taken where track falls through half its swing, and by then the ADC's top-plate gate has opened. Its channel charge depends on the signal level and kicks OUTP and OUTN by a share of the signal that grows with the corner's speed. Integrator 3 samples the output about 7 ns later, when 0.03% of the kick is left, so the filter itself does not see it.

.. list-table::
   :header-rows: 1

   * - corner
     - loss at the prefilter node
     - kick at the ADC instant
     - gain read at the ADC instant
     - gain read 0.5 ns earlier
   * - typ_1p20V_27C
     - 1.02%
     - 0.80%
     - +0.036 dB
     - -0.033 dB
   * - slow_1p08V_0C
     - 1.16%
     - 0.51%
     - +0.001 dB
     - -0.043 dB
   * - fast_1p32V_105C
     - 0.89%
     - 0.93%
     - +0.051 dB
     - -0.029 dB

All three runs above have the redesigned OTA. With the first OTA the kick was 1.05%, and the direct drive read +0.142 dB at the ADC instant and +0.052 dB before it, so taking the source away only removed the loss. Read before track starts to fall, the output has settled, and any instant in the last 4 ns before the edge gives the same gain within 1e-5. The step bench's own figures are higher by about 0.02 dB, because its -0.1 V plateau follows the -0.4 V one and keeps a little of that step.

On the step bench itself, run with ``signoff sim`` at the three corners after integrator 4 was drawn and with the 200 ohm references, reading 0.5 ns earlier moves the DC gain from +0.081, +0.050 and +0.097 dB to +0.036, +0.021 and +0.046 dB at typical, slow and fast, with integrator 4 extracted. The spread over corners falls from 0.047 to 0.025 dB.

We record it and keep the instant, since the filter itself does not see the kick and moving the instant moves every bench that reads the ADC. The instant is set in ``kimladder/measure.py`` (``ADC_DELAY``), which the tones, step and trim benches share, and by the fixed read times of the trim span deck. Taking it 0.5 ns before the half-swing point, 244.0 ns after CLK rises, would move the 10 kHz gain of the tones bench as well. The input branch and the ladder synthesis need no change.

Time step too small named a harness pin
---------------------------------------

The filter benches' stops on "timestep too small" named vcm, rst_n and ibias. ngspice names the first unknown in netlist order that failed its last convergence test, and the pins of the bench harness come first in the netlist, so the name says little about the cause.

With VCM and the trim references behind 200 ohm, the VCM kick deck stopped at slow_1p08V_0C at 3.257 us on rst_n (``signoff sim``, schematic, before the harness held the step over the phase edges). Its waveforms showed the cause. The first flop of the reset synchroniser had not captured the release at the P2 edge at 2.258 us, 157 ns after RST_N rose and with its D input tied high, so the synchroniser's clock kept running and the run stopped at a later P2 edge. With the ideal references the same deck captured at the first edge. The loose time step lets the solver step over the flop's regeneration, and whether a run escapes depends on its step sequence, which any change to the bench moves. The series resistance on VCM only moved the step sequence.

Tighter settings hid it at a cost. At ``trtol=7`` the deck captured at the first edge and ran through in 182 s of CPU for 24 us, and with ``chgtol=1e-16`` it ran through in 161 s but captured one edge late. Forcing 0.1 ns steps over the two capture edges alone, with ``trtol=25`` and ``reltol=1e-3`` kept, captured at 2.259 and 2.759 us and took 123 s.

The harness then stepped RST_N in ten pieces and held the step at 0.2 ns over every P2 edge until the synchroniser had captured, about 2.76 us in. It now holds only the first P2 edge and the three edges of the capture, as the entry "CI over its CPU budget" records. With that harness and the 200 ohm references the VCM kick deck ran at all three corners, with integrator 4 extracted. The earlier stops listed under "Time step too small at trtol=50" named the same pins and probably have the same cause, but we have not rerun them. The startup bench builds its own fixture and does not have the held steps.

Trim runs too costly for CI
---------------------------

With integrator 4 extracted, two typical trim runs took 1171 s of CPU between them and simulated 116 us each (``signoff sim`` of the trim bench, two samples). The drawn array's LSB reads 0.32 to 0.36 mV, against the 0.253 mV of the schematic that the probe code was computed from, so the probe missed the trimmed code in both runs and a third read added 35 us. One of them also trimmed to code zero, which the untrimmed read had already measured.

The probe now uses 0.31 mV, the LSB of the trim span bench on the extracted integrator 4. Code zero takes the untrimmed read as its verify read, and the transient's time step is limited to 25 ns in place of the 5 ns that ngspice takes from the print step. The same two schematic samples ran 80 us each in 542 s of CPU between them with the 25 ns limit, against 752 s with 5 ns, and their reads agreed within 0.2 uV. The settle limit keeps 2% of the schematic's 0.253 mV LSB.

CI over its CPU budget
----------------------

The clean-clone runs of commits 3ff3830 and c405cf3 used 435.6 and 514.1 CPU-minutes against a budget of 400, and the thirty trim runs took 248 and 308 of them. A transient of the filter costs about 16 ms of CPU for each time point at typical, with 86 time points in each clock period, most of them on the clock and track edges. Each start spent about 2400 more time points, some 28 clock periods, in the harness's 0.2 ns holds over every P2 edge of the reset, and CI starts the filter about seventy times. The trim pins added 5% to the time points of a trim read with breakpoints of their own. The filter decks ran at ``trtol=25``, which cost 46% more than ``trtol=50`` on a 60 us typical transient (331 s against 226 s).

The harness now holds the step over the first P2 edge and the three edges of the capture only. All fifty starts of the thirty trim runs released on the P2 edge at 2.76 us with it (``signoff sim`` of a copy of the trim bench that stops each start at 3.5 us), and the VCM kick deck ran at all three corners. The trim pins change on the track's rising edge, where the harness already has a breakpoint, and the tones, trim span and VCM kick decks run at ``trtol=50``. The step bench went back to ``trtol=25`` after it stopped at fast_1p32V_105C (see "Time step too small at trtol=50"). The probe's nominal LSB is now the median that the probes measured, 0.33 mV, which in that run's thirty trims would have left three third reads in place of seven. A 50 ns step limit on the step bench saved no CPU and moved its DC gain by 0.002 dB, so it keeps 20 ns. The reads still wait 40 us after reset and 35 us after a code change and settle to 2% of an LSB, so the trim runs keep most of their cost. The clean-clone run of commit 83480dc used 386.0 CPU-minutes, of which the trim runs took 231 and the step bench 72. Two of its thirty trim runs took a third read. A second clean clone, of commit 0b413bf, ran the same work to the same figures in 405.4 CPU-minutes, so the budget is still missed in some runs. The step bench at ``trtol=25`` and the trim reads' fixed waits are what remain to cut.

A profile of 10 us of a typical trim transient (plain ngspice, ``rusage``) put 83% of the CPU in loading the matrix, about four Newton iterations a time point over 585 PSP transistors. Integrator 4 as extracted has 207 of them, because each drawn finger is its own device. Its OTA's tail, input pair and folding sinks are 60 devices there, against 5 multi-finger devices in the schematic. The reset synchroniser's two flops have 64. Neither can shrink without changing the layout or the design, so we tried the solver's settings and the bench timing, each on two typical trim samples with ``signoff sim``.

- A 100 ns step limit on the trim reads, in place of 25 ns, moved the untrimmed reads by 38 and 52 uV and lengthened the two runs from 80 and 84 us to 106 and 127 us, because the reads needed more settle extensions. The reads keep 25 ns.
- ``chgtol=1e-13`` on top of that limit cut the time points of a 14 us profile by a further 12%, but the two runs then moved by 51 and 59 uV and lasted 111 and 151 us.
- Moving the track's rising edge onto the clock's saved 2.6% of the time points of the same profile and would move the ADC's kick into the phase change, so we kept the timing.
- The trim span deck read in one transient, 35 us after each code change, gave a span of 18.70 mV at typical against 19.30 mV from three reset starts. The ringing of a 63-code change is still 2% of the shift at 35 us, so the deck keeps its three starts.

What we kept is the harness's holds on 0.5 ns corners in place of 0.2 ns, which cuts a third of the time points of every start. All fifty starts of the thirty trim runs released on the P2 edge at 2.76 us with them (``signoff sim`` of a copy of the trim bench that stops each start at 4.5 us, at all three corners). The step and power decks then ran through at ``trtol=50`` at all three corners (see "Time step too small at trtol=50"). Run alone, the three step runs took 43.8 CPU-minutes, where the step bench took 77.2 in the clean-clone run of commit 0b413bf. The clean-clone run of commit ed03930 used 381.1 CPU-minutes, with 48 for the step bench, and gave the same figures within 0.001 dB in gain, 0.005 mV in offset and 0.4% in power. Its unchanged start-up bench took 10% more CPU than in the run of 0b413bf, so the trim runs, at 244 CPU-minutes, did not show the saving of their starts.

Clock tree builder stopped on the phase generator
-------------------------------------------------

The first pass of ``rtl/kl_phases.sv`` through the kit's OpenROAD flow stopped in clock tree synthesis on signal 11, while balancing the latency of CLK. CLK reaches the synchroniser flops only through the non-overlap latch, a NOR loop, and through the OR of the lead chain, and a generated clock on the P2 driver did not help. The flops now take their clock from a buffer of the late P2 line of their own (``u_sync_clock``), and the SDC defines the only clock at that buffer's output. The latch is timed open at the NOR inputs that take the other phase back.

Delay chains removed by the flow
--------------------------------

With the gap and lead chains as plain instances, the routed netlist had no delay cell left: the flow's buffer removal at floorplan took them for buffers, and port buffering put its own cells on the phase lines. ``flow/keep.tcl`` now marks every instantiated cell dont_touch before the floorplan, and the ports are not buffered. Dont_touch then stopped clock tree synthesis with ODB-0370, because the P2 line was the clock net and fed the gap chain, which is what moved the flops to a clock buffer of their own.

Routed phase generator too slow for the filter benches
------------------------------------------------------

The generator from the RTL has 20 delay cells where the hand-written one has two RC gaps and two RC leads. A 20 us quiet transient of the whole filter at typ_1p20V_27C (the power deck, plain ngspice, schematic integrator 4) took 164 s of CPU with the routed generator against 65 s with the hand-written one, and gave the same power within 0.3%. The filter benches of CI would then need about 2.5 times the 400 CPU-minute budget. The routed generator is held to its own phase rows at every corner by the ``phases_routed`` bench, and the filter benches keep the hand-written generator. This is listed in ``signoff/pending``.

We tried twice more on the same deck. With the KLU solver the routed generator took 158.6 s against 75.3 s for the hand-written one, 2.1 times. In a copy of the routed netlist whose synchroniser clock stops after the release, as the hand-written generator's does, it took 118.5 s, 1.57 times. The flops clocked on every P2 edge cost about a third of the difference, and the delay cells the rest. At 1.57 times the benches of CI would still need about 1.5 times the budget, so the item stays pending with that figure.

Overload read against the level before the step
-----------------------------------------------

The first overload bench measured the recovery against the output just before the step, 1.2 us after the reset release. At fast_1p32V_105C that level was -1.26 mV while the settled output was +0.25 mV, because the output was still leaving its reset state, so the output never came within 1 mV of it and the bench gave no figure (``signoff sim``, integrator 4 extracted). The settled output is now the mean over the run's last ringing period, 80 us after the release, and the bench fails if the output still moves by a quarter of the band over its last 5 us. The common-mode check has the same hazard. Taken over the microsecond before a step at 4 us, the output common modes had moved 2.33 mV by the end at fast_1p32V_105C, against 0.75 mV with the step at 6 us, so the step starts at 6 us.

Output common mode set by mirror ratios
---------------------------------------

With the CMFB refreshed to vcm - vbp, the start-up bench at fast_1p32V_105C ended its supply-ramp start with integrators 1 to 3 at -7 to -8 mV from VCM and the extracted integrator 4 at -26 mV, outside the bench's own 20 mV band. The top sources carry the sinks' current less the pair's, and at that corner the sinks and the tail run 8% and 12% over their ratios, so the top sources needed their gates 8 mV or more away from vbp. The CMFB now refreshes to vcmr, the output of a replica half OTA in the bias network whose top source takes its gate from its own output. On the schematic the four output common modes then sit within -3.3 to +0.2 mV of VCM at the three corners (power bench, ``signoff sim --schematic``).

Common mode moved by clock charge in the drawn CMFB
---------------------------------------------------

Integrator 4 alone, with zero input at ff, 27 C and 1.2 V, sat 12.9 mV lower as extracted than as a schematic (590.0 against 602.9 mV, plain ngspice on a copy of the old extracted netlist), with its CMFB node within 1 mV of the schematic's. Copies of the extracted netlist with chosen coupling capacitors moved to ground split the term. The CMFB node's own couplings gave 2.3 mV, almost all from clock lines. The refresh and sharing plates gave 11.7 mV, mainly from 5 fF between the refresh plate rp and the P1 complement line, whose rising edge left charge on rp as its switch opened, charge that the next P2 then shared into the CMFB node. The CMFB's nets now run on shielded tracks, every clock coupling of those nets is under 1.2 fF as extracted, and the extracted integrator 4 sits within 1 mV of the schematic at fast_1p32V_105C (-2.5 against -1.5 mV).

Offset from asymmetric routing
------------------------------

The first drawn integrator 4 left an offset with no mismatch at all, -249 to +356 uV at ff, because its general router gave the P and N halves of each differential net different wiring (rpn 482 fF, rpp 424 fF). The layout is now drawn as mirror images about one centre line, with mirror-image risers and alternating track order, and the layout script prints the P and N wiring of every pair. The zero-input read of the trim span bench at fast_1p32V_105C is now 4.2 uV with integrator 4 extracted.

Sink reference cascode in triode
--------------------------------

The first follower that drives the sinks' reference gate was a wide 10/0.5 um device. At ff, 1.32 V and 105 C its Vgs was only 0.09 V, so it left the reference's cascode 0.25 V of drain and 0.12 V in triode, and the sinks still carried 2.55 times the reference (operating points of the bias network with one OTA, plain ngspice). A 1/2 um follower raises that drain to 0.50 V. The narrower the follower, the less room the cascoded 10 uA source above it has at ss, 1.08 V and 0 C, where 1/2 um leaves it 5 mV over the model's Vdsat and 1/4 um put it 45 mV under.

CI over its CPU budget after the bias references
------------------------------------------------

The clean-clone run of commit 7829370 used 414.2 CPU-minutes, over the 400 budget. We first took the bias network's new loops for the cause. Run side by side, the power deck at typ_1p20V_27C took 5% more CPU with them than with the bias network of commit 1bda227, over the same number of time points. The larger cause was in the trim runs, which took 241 CPU-minutes. The added devices had moved every mismatch draw, and the new seeds have untrimmed offsets up to 3.7 mV, codes up to 12, longer planned waits and more third reads. Their probes measured LSBs of 0.303 to 0.327 mV, so the nominal 0.33 mV missed the code of nine runs.

- The probe now starts from the median of those reads, 0.315 mV, which would have left four third reads. The settle limit and the waits are unchanged.
- The filter benches use ngspice's KLU solver. On 6 us of the power deck it halved the matrix factor time and gave the same common mode within 0.1 uV, and the typical tones run gave the same gain within 0.001 dB.
- The supply bench reads over one period of the 20 kHz alias, 50 us, in place of 100 us. Its two seeds read 65.4 and 78.2 dB at 200 kHz and 53.5 and 79.7 dB at 1.98 MHz, against 65.6, 78.2, 53.5 and 79.1 dB before.

With the first two changes the ten typical trim runs (``signoff sim``, eight at a time) took 45.5 CPU-minutes against 57.3 in CI, with the same codes and trimmed offsets within 20 uV. The clean-clone run of commit 1d40dc3, which also holds the changes of the entries below, used 292.7 CPU-minutes, 41.6 min of wall time on 8 cores.

Extracted synchroniser flops released on the wrong edge
-------------------------------------------------------

The integrator 4 settling bench of the drawn block simulates the phase generator with the kit's flops as extracted by signoff. Driven by the generator, integrator 4's reset was released one P2 edge early at typ_1p20V_27C in a rerun of that bench, where an earlier run had seen no release within 3 us, so the bench drove reset itself. The bench had none of the guard sources with which the filter's harness holds the solver's step over the capture edges. With those four sources added, the extracted flops released rst on the second P2 edge after RST_N, at 2.757, 2.761 and 2.756 us at the three corners, both with the generator as drawn and with its NOR clock gate replaced by the kit's latch-based gate (``signoff sim`` of trial benches, not kept). The gate that the second flop's output closes was therefore not the cause, and the generator keeps it. The settling bench now takes its reset from the generator, holds the step as the harness does, and reads the first whole integrating phase after that release, the P2 from 3.25 us. It read 0.0011% at slow_1p08V_0C, as before.

Offset budget stopped on gmin stepping with KLU
-----------------------------------------------

The clean-clone run of commit b8ab787, the first with the KLU solver, failed on one item. The offset budget's operating points at typ_1p20V_27C and slow_1p08V_0C printed "Dynamic gmin stepping failed" and converged only by source stepping, and the budget takes any failed step as a failed run. The decks of that bench now select ngspice's Sparse solver, with which every operating point converged by gmin stepping again, and the budget reads 1.777, 1.781 and 1.738 mV as before (``signoff sim``). The same run's VCM kick deck at fast_1p32V_105C reached its operating point only through ngspice's transient fallback, which signoff reported as a note. Its figures were met, and we left it on KLU.

ADC reading holds the top gates' charge
---------------------------------------

The harness's ADC opens its top and bottom plates on the same track edge, so the channel charge of the top switches goes into every sample that the benches read, 0.5 to 0.93% of the signal. Every bench now reads the voltage that the capacitors hold, 3 ns after track falls. We tried opening the top plates later. At typ_1p20V_27C the DC gain then fell from 0.094 to 0.051 dB (``signoff sim``, integrator 4 extracted). With the top plates opening at 249 ns, one nanosecond before the clear at 250 ns, the -63 code of the trim span deck stopped on "timestep too small" at VCM at 18.3 us, and its guard stopped the run with "the down read failed". With them at 246 ns the trim span deck ran through at all three corners, but the clean-clone CI run of commit 9e659ba stopped the overload deck at slow_1p08V_0C the same way at 18.5 us. The harness is back to the shared edge, and the cause is not found.

Trim procedure without a verdict
--------------------------------

The trim procedure clamped its code at +/-63 and verified with no limit, so a die beyond the span passed with its offset untrimmed. It now ends with a verdict and exits non-zero for a failing die, with the reasons (see the datasheet's "Offset trim").

CI over 220 CPU-minutes
-----------------------

The clean-clone run of commit 1d40dc3 used 292.7 CPU-minutes, where a machine with two cores runs only about 220 within CI's 120 minutes. A 12 us quiet transient of the whole filter at typ_1p20V_27C (the power deck's netlist, integrator 4 extracted, plain ngspice with ``rusage``) showed where the time goes.

- Loading the 619 PSP transistors takes 89% of the CPU, about 2.6 ms a Newton iteration. A third of them sit static once the reset is released (the bias network, the synchroniser's flops and reset drivers, the trim array's bits and every reset switch), but ngspice's OSDI interface has no bypass and evaluates every device at every iteration.
- In steady state there are 86 time points a clock period with the trim reads' 25 ns step limit. About 35 of them restart the step after the eight source corners of a period (the 1 ns edges of CLK and of the ADC's track), about 35 follow the phase generator's gates and the OTAs' settling, and 16 lie on the quiet parts at the step limit. The first 3 us of every start take about 460 more, in the reset ramp and the holds over the synchroniser's capture edges.
- A time point takes about four Newton iterations, and 5% of the points were rejected.

What we kept:

- The small-signal decks (tones, trim span, agree, supply) include ``benches/small_signal.spice``, which sets ``reltol=3e-3 chgtol=1e-13``. On the profile deck this cut the iterations by 19% (10,911 to 8,843) and the steady time points from 86 to 69 a period. The tones moved by at most 0.0003 dB, the agree deck by 0.004 dB, the trim span by 0.002 mV and the supply rejections by 0.07 dB (``signoff sim`` at every corner that CI runs).
- The step deck shapes each level change to cancel the slower Butterworth pair and reads 39 us after it, so it simulates 162 us in place of 219 us. Against a reference with plain 100 us plateaus, its gains read within 0.0013 dB at the three corners, where the old deck read 0.004 dB high on the DC gain and 0.0125 dB low on the full-scale gain, from the residue of the plateau before.
- The trim span's code-0 read carries no trim charge and is taken 12 us after the release, within 0.32 uV of a read at 43 us at the three corners.
- The agree deck runs at a 25 ns step limit, which moved its 50 kHz gain by at most 0.002 dB.
- The phase benches release RST_N at 0.5 us in place of 2 us and simulate 2.7 us in place of 4.2 us. Their figures moved by at most 5 ps.

What we tried and left:

- The trim runs at ``reltol=3e-3 chgtol=1e-13`` kept their codes, with untrimmed offsets within 1 uV and trimmed offsets within 7.6 uV, but fast_1p32V_105C sample 10 stopped on "timestep too small" at the synchroniser's capture, 2.502 us into its start at 27 C and 1.2 V. We took that stop for the end of a run that was still going, so the clean-clone run of commit 63d5c34 failed on it (256.8 CPU-minutes, 36.8 min of wall time). At ``reltol=3e-3`` alone, samples 5 and 9 at that corner stopped the same way, 1.002 us into the start. The trim keeps the project's setting.
- ``reltol=5e-3`` stopped the profile deck on "timestep too small" at the synchroniser's capture, 2.756 us in.
- With ``reltol=3e-3`` the VCM kick deck stopped at slow_1p08V_0C 5.036 us in and the overload deck 19.30 us in, and with ``chgtol=1e-13`` as well the VCM kick deck also stopped at typ_1p20V_27C and the shaped step deck at slow_1p08V_0C. Every node saved up to the VCM kick stop showed integrator 1's OTA slewing on the full-scale input 31 to 36 ns after CLK rose. Its folding node fell from 0.60 to 0.21 V and its boost gate from 0.48 to 0.23 V over two steps of 6.7 and 9.7 ns, after which no step converged. The full-scale decks keep the project's setting.
- The power deck at the loose setting moved the common-mode rows by 0.19 to 0.25 mV, so it keeps the project's setting.
- On top of ``reltol=3e-3``, ``trtol=100`` gave no fewer iterations (9,536 against 9,309), and a 40 ns step limit 3% fewer. ``method=trap`` took 8% more iterations, and ``vntol=1e-5`` with ``abstol=1e-10`` 1 to 3% fewer.
- The tones deck at a 20 or 25 ns step limit read alias_db 0.12 and 0.19 dB higher at typ_1p20V_27C, and a 35 us settle moved attenuation_200k by 0.75 dB. It keeps 10 ns and 40 us.
- The supply deck at 20 or 25 ns moved the better seed's 1.98 MHz rejection by 0.14 and 0.18 dB. It keeps 10 ns.
- Reading the trim span's +63 and -63 codes 0.5 us earlier moved the span by 0.010 mV, so they keep 43 us.
- Plateaus of 30 to 36 us in the shaped step deck, rebuilt from the reference's plain steps, would read within 0.0025 dB, but the model misses 0.005 dB with its poles 3% off. The deck keeps 40 us.
- The ten typical trim records of this work (``signoff sim``) were read again offline. A settle target of 5 uV a period in place of 2.5 uV would have ended reads 4 to 8 us earlier and moved them by up to 40 uV, and minimum waits below 40 and 35 us with the same target would have saved about 2 us a read and moved the untrimmed reads by up to 18 uV. Both stay as they are.
- A constant and the two Butterworth ring modes fit each of those records from 12 to 42 us after the release within 0.06 to 0.55 uV rms, and today's reads still hold up to 21 uV of that ring. A read that took its level from such a fit could come about 15 us earlier, but it would change the production procedure and the architecture's reads at 40 and 35 us, so it is not built.

The clean-clone run of commit ac8a31d, with the trim back on the project's setting, used 277.4 CPU-minutes and 39.0 min of wall time, and the trim runs took 171.7 of them. The budget of 220 stays in ``signoff/pending``.
