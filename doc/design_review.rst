Design review
=============

The plan of kimladder was reviewed before design work, by reading and arithmetic only. The findings below are kept with the test or run that covers each one in this project. A second reading of the plan against the specification added the cases C1 to C3.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A switched-capacitor integrator has no DC path at its virtual ground, so a transient starts from whatever the operating point left, often a rail, and the slow ladder mode (8.3 us) still holds 2% of that start after 32 us.
     - high
     - While RST_N is low the phases run, every virtual ground is tied to VCMI and every output pair is shorted. The release is synchronised so that P1 comes first. Every bench starts in reset with ``.ic`` at VCM and VCMI. Trim reads end 53 us after the release, because the slowest pole pair rings with a 21 us period.
     - Reset switches in each integrator and the reset drive in ``kl_phases``. The trim bench fails a read that moves more than 2% of an LSB over its last two clock periods. The startup bench.
   * - R2
     - The hold phase has a feedback factor near 0.95 and a lighter load, so a margin of 60 degrees in the integrating phase can be 18 to 48 degrees in hold.
     - high
     - Each OTA loop is analysed in both switch states with that phase's loads, and the worse margin is printed.
     - stability bench, rows ``phase_margin_integrator1`` to ``4``
   * - R3
     - The input sampling load and the prefilter's charge sharing are one effect, and compensating them twice puts the DC gain about 0.2 dB high.
     - high
     - The input capacitor is raised once, by the loss that ``circuit/ladder.py`` computes for the 5 kOhm source, the prefilter and our 0.87 pF input capacitor (0.97%).
     - step bench at every corner, row ``dc_gain``
   * - R4
     - With 2 to 4 fF LSB capacitors the span is only 6.3 to 12.6 mV, so a die beyond it cannot be trimmed.
     - high
     - 3 fF LSB against the 0.6 pF load termination at vref = 50 mV gives 0.25 mV and a span of 15.75 mV.
     - trim bench, which measures the span at each corner, row ``trim_span``
   * - R5
     - The signal switch's worst point is near 0.75 V, where the NMOS stops conducting at 1.08 V.
     - medium
     - Signal switches are sized over the whole 0.25 to 0.85 V range at slow_1p08V_0C. On this kit the worst point is 0.58 V (7.7 kOhm), where both devices are weak, not 0.75 V (3.3 kOhm).
     - switch bench, row ``switch_conduction``
   * - R6
     - OTA settling and phase width were budgeted at 0 C, but gm and gate delays are worst at 105 C, while the non-overlap is shortest at ff, 1.32 V and 0 C.
     - medium
     - Settling is budgeted at ss, 1.08 V and 105 C and non-overlap at ff, 1.32 V and 0 C. The OTA settled to 0.1% in 189 ns at ss, 1.08 V and 105 C, and the phase generator gave 2.86 ns of non-overlap at ff, 1.32 V and 0 C, both in single runs outside CI.
     - phase bench at every corner, rows ``phase_nonoverlap`` and ``phase_window``
   * - R7
     - A start-up bench on one integrator recovers in 4 us while integrators 2 and 3 starting from the bottom rail stay off for about 19 cycles.
     - medium
     - The whole filter starts from a supply ramp with every capacitor at 0 V and from either rail, and all four output common modes are read.
     - startup bench, row ``cmfb_startup``
   * - R8
     - With a 1 pF smallest branch the MIM area reaches 98,400 um2 and the largest capacitors exceed MIM.g.
     - medium
     - The smallest branch is 0.6 pF and every capacitor above 5,000 um2 is split.
     - ``circuit/kl_ladder.txt`` gives 38,988 um2 for the integrators
   * - R9
     - Separate tone runs would push CI past its aim.
     - medium
     - One multitone run per corner, and the benches sized from the measured CPU rate.
     - CI time and CPU rate in the README
   * - C1
     - No binding row reaches full scale, so clipping or a switch dead zone at 1.08 V could ship while ``dc_gain`` passes on a 0.1 V step.
     - high
     - The step bench also steps between -0.4 and +0.4 V, and the switch bench's worst R_on times 1 pF is a row.
     - rows ``dc_gain_full_scale`` and ``switch_conduction``
   * - C2
     - A routed phase generator could lose its delay cells or skew its early phases, and no row measures the gap at the switch gates.
     - high
     - The delay cells are marked as never to be removed in ``kl_phases``, and the phase bench measures the gap, the early lead and the window at the outputs.
     - rows ``phase_nonoverlap``, ``phase_early_lead`` and ``phase_window`` on the hand-written generator. The routed generator is not built yet and stands in the pending list.
   * - C3
     - The offset row sees only the residual of ten seeds, so a span of 7.9 mV could pass it.
     - high
     - The trim bench measures the output shift at codes +63 and -63 against code 0.
     - row ``trim_span``
