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
     - The gaps and early leads of ``kl_phases`` are RC delays of kit resistors and MIM capacitors between gates, not delay cells, and the phase bench measures the gap, the early lead and the window at the loaded outputs. A routed generator must reproduce them.
     - rows ``phase_nonoverlap``, ``phase_early_lead`` and ``phase_window`` on the hand-written generator. The routed generator is not built yet and stands in the pending list.
   * - C3
     - The offset row sees only the residual of ten seeds, so a span of 7.9 mV could pass it.
     - high
     - The trim bench measures the output shift at codes +63 and -63 against code 0.
     - row ``trim_span``

Review of the first circuit
---------------------------

The first landing was read by one reviewer with its netlists, benches and a clean-clone CI run. The findings R10 to R16 and what covers each are below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - The OTA's common-mode sinks had more gm than the input pair, so their threshold mismatch reached the input 1.24 times over. The OTA sigma was about 2 mV and the filter input about 7 mV, beyond the trim span at 3 sigma.
     - high
     - The CMFB acts on the 5 uA top sources, and the sinks are fixed 90/3 um devices. The pair is 120/1 um and the boost mirrors 4/4 um. The offset budget gives 0.51 mV at the OTA and 1.75 mV at the input at all three corners. The architecture's rule that no source reaches the input with more than a third of the pair's share is not met, because the sinks still give 0.27 mV against the pair's 0.20 mV (``doc/ota.rst``).
     - ``offset_budget`` bench and row, ``offset_trimmed``, stretch row ``offset_sigma_untrimmed``
   * - R11
     - At ff, 1.32 V and 105 C the sinks were in triode, and a die trimmed at 27 C read 2.78 mV at 105 C.
     - high
     - The folding level is 0.24 V and every OTA device's margin is printed. Forty seeds of the OTA alone moved by a sigma of 0.035 mV from 27 C to 105 C.
     - row ``ota_saturation_margin`` at every corner, ``offset_trimmed`` at fast_1p32V_105C
   * - R12
     - Eight of thirty trim runs gave no figure, on "timestep too small" or an unsettled read near codes -42 and -59.
     - high
     - One transient at 27 C and 1.2 V in which only the trim pins change, reads that wait by the size of the code change and extend while the slowest pole pair still rings, and a second transient at the corner. The reset release and the synchroniser's clock edges are held to short time steps in the bench, which was the cause of "timestep too small" at the harness pins.
     - ``offset_trimmed`` with ten samples at three corners, ``tests/test_trim.py``
   * - R13
     - VCM, VREFP and VREFN were ideal sources at the pins.
     - medium
     - They are driven through 200 ohm each, and the macro carries 10 pF on VCM and 1 pF on each reference. The kick on VCM peaks near 1.5 mV and leaves under 10 uV at the ADC's sampling instant.
     - ``vcm_kick`` bench, row ``vcm_residue``
   * - R14
     - No bench showed the common-mode loop's stability.
     - medium
     - The stability bench cuts the common-mode loop of each integrator in both CMFB states. The margins are 94 to 98 degrees at slow_1p08V_0C.
     - rows ``cm_phase_margin_integrator1`` to ``4``
   * - R15
     - The DC gain read 0.8% high at typical.
     - low
     - The switched-RC loss is there. The rest is the bench's reading instant, at which the ADC's top-plate gate has already kicked the output by 0.5 to 0.9%. Read 0.5 ns earlier the gain is -0.03 to -0.04 dB. The filter itself does not see the kick, since integrator 3 samples after it has gone. We record it and keep the reading instant (``doc/failures.rst``).
     - an isolating step run outside CI, row ``dc_gain``
   * - R16
     - The C2 entry claimed delay cells that the RC-gap generator no longer has.
     - low
     - The entry is corrected.
     - this table

Review of the new OTA
---------------------

The change of the CMFB from the sinks to the top sources was read by one fresh reviewer with the plan in ``doc/ota.rst`` and the netlists, with short operating-point and AC runs of the OTA. No high-severity fault was found.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - At 1.08 V the four saturation voltages and the 0.40 to 0.80 V swing do not fit. The PMOS cascode leaves saturation by 27 mV at slow_1p08V_0C and 59 mV at ss, 1.08 V and 105 C with an output at 0.80 V.
     - medium
     - Accepted and written down. The gain at the swing ends is held instead, 74.9 dB at slow_1p08V_0C and 67.3 dB at ss, 1.08 V and 105 C.
     - ``ota_swing`` bench, row ``ota_gain_full_scale``
   * - O2
     - The sinks' share breaks the budget rule of a third of the pair's share, and the OTA sigma with every mismatch term is 0.57 mV at the fast corner, near 2 mV at the input.
     - medium
     - Not fixed. Offset cancellation in integrator 1, which carries the x2.6 factor, would bring the input near 1.3 mV and is the next step if the stretch row misses.
     - ``offset_budget`` at every corner, stretch row ``offset_sigma_untrimmed``
   * - O3
     - The output common mode follows VDD above the refresh corner, 0.99 V/V at 1 MHz, where the first circuit gave about 0.02.
     - low to medium
     - Recorded in ``doc/ota.rst``. No row bounds it yet.
     - listed in ``signoff/pending``
   * - O4
     - The bias network's replica cascode runs in triode, so the sinks carry up to 8% over their ratio at ff, 1.32 V and 105 C and the top sources carry 4.6 to 6.1 uA.
     - low
     - Recorded in ``kl_bias``. It is the likely cause of the common-mode miss at the crossings.
     - ``make crossings``, listed in ``signoff/pending``

Review of the drawn integrator
------------------------------

The landing that drew integrator 4 was read by one reviewer with the netlists, the layout script and the recorded runs. Its findings R17, R18 and R24 concern the circuit and the layout, and are fixed as below. R19 to R23 concern the benches and the trim procedure. R20, R21 and R23 are taken up below, and R22 in part. R19 is not yet taken up: the saturation-margin row still skips integrator 4, the stability bench still uses the schematic integrator 4, and ``make crossings`` does not yet run integrator 4's settling, the trims at ff and ss at 1.08 V and 105 C, or the common-mode rows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R17
     - The CMFB refreshed to vcm - vbp, so the output common mode sat off VCM by the gate shift that the top sources needed to carry the sinks' current less the pair's (25 - 20 uA). The review's run at fast_1p32V_105C put the schematic's outputs 11 to 13 mV low and the extracted integrator 4 about 21 mV lower still. Our start-up bench at that corner, before the change, ended start a with integrators 1 to 3 at -7 to -8 mV and the extracted integrator 4 at -26 mV.
     - high
     - The bias network now holds a replica half OTA whose top source takes its gate from its own output (``vcmr``), and every CMFB refreshes to vcm - vcmr, so the top sources balance the sinks against the pair with the outputs at VCM by construction. The extracted integrator's extra shift was clock charge: its refresh plates ran beside the P1 complement line (5 fF), which left charge on the CMFB node every clock. Grounding those couplings in a copy of the old extracted netlist took 11.7 of its 12.9 mV away (integrator 4 alone, ff, 27 C, 1.2 V). The CMFB's plates and its sense node now run on shielded tracks, where every clock coupling is under 1.2 fF. The sinks' mirror reference now sits at the folding level, its gate driven by a follower, and the tails' reference at the tails' drain voltage, held by an amplifier (finding M5 below).
     - rows ``common_mode_integrator1`` to ``4`` at every corner with integrator 4 extracted, ``cmfb_startup``, ``make crossings`` (``cmfb_startup`` met at all five crossings, 3.25 to 3.75 us). The rows hold the common mode averaged over whole clock periods. In the first crossings run, before the references of M5, the common mode sampled at the falling clock edge at ff, 1.32 V and 0 C read 9 to 14 mV low (start-up bench), while its period average there was within 1.6 mV of VCM (power bench), so a part of the clock period carries a common-mode ripple of that size.
   * - R18
     - Integrator 4 was drawn asymmetric. rpn carried 482 fF of wiring against 424 fF on rpp, and the filter with no mismatch read -249 to +356 uV at ff, following its output common mode at about 27 uV per mV. Every capacitor had its Metal5 bottom plate on the virtual-ground or right-plate side, and the boost gates ran unshielded and unequal.
     - high
     - Every band is mirror-symmetric about one centre line, N half on the left drawn as the mirror image of the P half. A net and its twin take mirror-image riser columns, twins needing two tracks alternate which takes the lower one from channel to channel, and VDD and VSS have a strap on each side. Every capacitor names its TopMetal1 plate first and has its bottom plate on the driven side (output or left plate). The boost gates and the CMFB nets join the summing nodes on shielded tracks. Internal nets carry text labels. The layout script prints the P and N wiring of each pair: 92.2 against 92.3 fF on rpp and rpn, 66.9 against 66.6 fF on vgn and vgp. Summed from the extracted netlist, rpp and rpn carry 440.0 and 440.1 fF, vgn and vgp 362.5 and 362.0 fF. The zero-input offset with no mismatch is now 1.5, -0.8 and 4.5 uV at typical, slow and fast, and -0.6 to 4.8 uV at the crossings (``make crossings``). The fast seeds trim to 0.30 mV or less at 105 C. The script keeps its channel router, so it is not shorter.
     - row ``zero_input_offset`` at every corner with integrator 4 extracted, the layout script's wiring report, LVS
   * - R24
     - The output common mode follows VDD at 0.99 V/V at 1 MHz, and an asymmetric layout turns that into a differential error, so supply ripple near 2 MHz lands in band. No row bounded it.
     - medium
     - A supply bench puts 20 mV on VDD at 200 kHz and at 1.98 MHz with a shorted input, integrator 4 extracted and two fixed mismatch seeds. The symmetric layout keeps the conversion small.
     - rows ``supply_rejection_200k`` and ``supply_rejection_1m98``
   * - R20
     - The trim procedure verified with no pass limit and clamped at +/-63 silently, so a die beyond the span passed.
     - medium
     - The procedure ends with a verdict and its reasons. A die fails when its offset needs a code beyond +/-63, when its verify read lies further from zero than 0.75 of its measured LSB, or when a read does not settle, and it then exits non-zero with no corner read. The thirty trims of the clean-clone CI run of commit b8ab787 left at most 0.48 of an LSB at their verify reads.
     - pytest with stub dies beyond the span in each direction (unequal LSBs going up and down), at the sign boundary in both signs, with a verify that misses, and with a drifting output
   * - R21
     - trim_span could take one code's value for another's after a failed measure, and switch_conduction held only the signal-side switches, at 1 pF.
     - medium, low
     - Every measure of every deck starts from a value that no figure reaches and the deck stops with an error when it is still there. The trim span reads each code into its own vectors. The switch row takes the longer of the worst R_on over the whole range times 1 pF and the worst R_on over 0.25 to 0.35 V times 2.25 pF, the right plate of integrator 1. At slow_1p08V_0C these are 7.74 and 5.98 ns (``signoff sim``).
     - a pytest check of every deck's measures, with a run that shows a failed measure keeping its start value; row ``switch_conduction``
   * - R22
     - The harness's ADC opened its top and bottom plates on the same edge, so the top gates' channel charge was in every reading.
     - medium
     - Every bench now reads the differential voltage that the capacitors hold, 3 ns after track falls. The early bottom-plate edge is not in. With the top plates opening later, the step bench's DC gain at typ_1p20V_27C fell from 0.094 to 0.051 dB, the tones' passband from 0.093 to 0.049 dB and the model agreement from 0.145 to 0.102 dB (``signoff sim``, integrator 4 extracted), but the trim span deck and, in a clean-clone CI run, the overload deck at slow_1p08V_0C stopped on "timestep too small" at VCM. The harness keeps the shared edge until that is solved, so the figures still hold the top gates' charge.
     - the known-answer tests of the tones, step, supply, agreement, measure and trim code, whose data is right only in the held sample, so that a read at the track edge fails them. The bottom-plate edge has no coverage yet.
   * - R23
     - The complement phases had no row, and no bench ran CLK at 45% or 55% duty.
     - low
     - The non-overlap row now takes the last gate of one phase against the first of the other, NMOS gates through 20% and PMOS gates through 80% of VDD, and the window row includes each complement's time below 20%. The phase benches run at 50%, 45% and 55% duty and print the worst. At the three corners the hand-written generator gives 2.83 to 4.96 ns of non-overlap and 218 to 221 ns of window, the routed one 2.91 to 4.93 ns and 218 to 221 ns.
     - rows ``phase_nonoverlap``, ``phase_window`` and their routed twins
   * - R35
     - An ADC tracking from the CLK rising edge loads integrator 4 while it integrates. The extracted trim array is not monotonic at its major carry.
     - medium, low
     - Output timing and the verdict's margin stated.
     - the datasheet

Review of the common-mode reference
-----------------------------------

The replica half OTA changes the architecture, so it was reviewed before it was designed in, against the specification and the change, by working concrete cases through it. This machine has no second reviewer (the subagents tool that would provide one is not installed), so the cases were worked by the same session that made the change. That falls short of the specification's independent reviewer, and we record it here. Operating points of the bias network with one OTA under a common-mode servo were run at the corners and crossings below, with ngspice on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - Headroom. The replica's PMOS cascode has its drain at vcmr, a top-source Vsg under VDD, where the OTA's has an output at 0.6 V. At ff, 105 C its margin over the model's Vdsat is -5 mV at 1.32 V and 0 mV at 1.08 V (tt 27 C 93 mV, ss 0 C 155 mV). It then passes the top source's current with a few mV less drain voltage, and the outputs sit 1.9 to 3.5 mV low at fast_1p32V_105C (clean-clone CI run of commit f3c7cc2). Every other replica device keeps at least 59 mV.
     - low
     - Accepted. A lower cascode gate for the replica alone would take the same voltage from its top source.
     - rows ``common_mode_integrator1`` to ``4`` at fast_1p32V_105C, ``make crossings``
   * - M2
     - Start-up. The replica has no zero-current state. With its top source off, the sink (25 uA) outweighs the tail (20 uA) and pulls vcmr down until the top source conducts. With vcmr at 0 V the top source drives it up. Its tail and sink take their gates from the bias lines, which start from IBIAS alone.
     - none found
     - None needed.
     - ``cmfb_startup`` at slow_1p08V_0C, 3.25 us with the extracted integrator 4, and 3.75 us at fast_1p32V_105C (``signoff sim``)
   * - M3
     - Common-mode loop in both phases. In P1 the eight refresh capacitors (1.6 pF) share their charge with vcmr, which has 2 pF of its own and about 17 kOhm from its diode, so it recovers within about 35 ns of a 250 ns phase. In steady state the refresh plates return each clock with the same charge, so the kick is near zero.
     - none found
     - None needed.
     - rows ``cm_phase_margin_integrator1`` to ``4``
   * - M4
     - Mismatch. The replica and each OTA differ by their own mismatch, which moves that OTA's output common mode. Four seeds at typ_1p20V_27C, before the sink and tail references of M5, read -5.3 to +2.4 mV over the four integrators (sigma about 2 to 3 mV over so few seeds).
     - low
     - None. Three sigma stays near the +/-10 mV of the architecture.
     - a four-seed run of the power bench (``signoff sim --samples 4``), outside CI
   * - M5
     - The mirror references sat away from their devices' drain voltages. The sinks' reference drain sat 0.03 to 0.12 V under the folding level, so the sinks carried 2.4% (typical) to 8% (ff, 105 C) over their ratio. The tails' reference had 0.19 V of Vsd against their 0.36 to 0.71 V, so they carried 5 to 12% over.
     - medium
     - The sinks' reference now has its drain at the folding level, through a cascode at the density of the OTA's folding follower, and a source follower from the cascode's drain drives its gate, since at ff and 105 C that gate (0.16 V) lies under the folding level (0.25 V) and no diode connection reaches it. The tails' reference carries the same current from a copy of the sinks' reference, with its drain held at VCMI plus the pair's Vsg by an amplifier with a Miller capacitor. That drain sits from 0.1 V over to 0.4 V under its gate over the corners, so no diode, cascode or follower reaches it. Operating points at ten corners and crossings give the sinks 2.49 to 2.51 times their reference and the tails 4.000 times theirs, and the top sources 4.85 to 5.38 uA. The follower loop crosses over at 1.9 to 3.7 MHz with 78 to 80 degrees of phase margin and the amplifier loop at 1.4 to 2.7 MHz with 73 to 75 degrees (AC runs at five and six corners and crossings, with 18 pF of sink gates on vbn and 5 pF of tail gates on vbp). One reference is left, the IBIAS input mirror, whose output at vbpc (0.41 to 0.82 V) does not share its diode's drain voltage. It sets every current 1.6% under to 6.6% over its nominal, but no ratio. At ss and 1.08 V vbpc leaves no room for a cascode, and longer devices (4/8 and 4/16 um) only moved the spread to -2.0 to +3.2% and -3.6 to +1.1%, so it stays as it was.
     - ``cmfb_startup``, ``ota_saturation_margin``, ``common_mode_integrator1`` to ``4``; the IBIAS mirror is listed in ``signoff/pending`` as ``ibias_mirror_reference``
