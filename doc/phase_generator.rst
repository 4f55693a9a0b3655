Phase generator
===============

The phase generator is ``rtl/kl_phases.sv``. It makes the two non-overlapping phases P1 and P2, their early versions P1E and P2E, the complements of all four for the PMOS switch gates, and the reset drive RST and RSTN from a synchronised RST_N. The delay elements are instantiated kit cells, and every instantiated cell is kept as it is by the flow.

Structure
---------

- CLK enters through a buffer and an inverter, each feeding one NOR of the non-overlap latch.
- Each NOR waits for the other phase's late line, delayed by a chain of eight ``sg13g2_dlygate4sd3_1`` cells. The gap is counted from the line that drives the switch gates.
- The early line is the NOR output, buffered by ``sg13g2_buf_16`` and ``sg13g2_inv_16`` for its 2 pF of switch gates.
- The late line is the NOR output ORed with its copy through two delay cells, so it rises with the early line and falls two cells after it.
- Two ``sg13g2_dfrbpq_1`` flops clocked from a buffer of the late P2 line release the reset. RST falls while P2 is high, so P1 is the first phase after the release.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - tool
     - what it checks
   * - ``benches/logic/kl_phases_tb.sv``
     - Icarus
     - every output against a behavioural reference model every 50 ps over 30 us, no P1 and P2 together, non-overlap of at least 2 ns, early lead of at least 0.3 ns, P1 first after both releases, at 50%, 45% and 55% CLK duty
   * - ``benches/logic/kl_phases_reset_tb.sv``
     - Icarus, the kit's cell models
     - no unknown output from 20 ns after power-up, in reset, after the release and after a second reset
   * - ``benches/phases_routed.sp``
     - ngspice
     - non-overlap, early lead, window and reset release at the loaded outputs of the routed netlist, at every corner

The self-checking bench runs on timed models of the cells whose delays are typed from the kit's typical Liberty (``tests/cases/sg13g2_cells_typical.v``), because the kit's own Verilog models carry zero delays. ``kimladder/logic.py`` compiles and runs both Icarus benches and prints ``failures``, ``edges_checked`` and ``unknown_outputs``.

Flow
----

``kimladder/flow.py`` runs the kit's stock OpenROAD flow (``flow/config.mk``) on a 150 um square die with a 110 um core, the size that the kit's power ring needs. It then times the routed netlist with its extracted SPEF in OpenSTA at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, and reads the detailed router's violation count. The only registers are the two synchroniser flops, so the setup slack is nearly a whole period. ``flow/routed_netlist.py`` turns the routed Verilog and SPEF into ``circuit/kl_phases_routed.spice``, with each net's extracted capacitance to ground, and ``make routed`` runs both.

Results
-------

From ``signoff sim`` of the ``logic``, ``flow`` and ``phases_routed`` benches (the phase figures are ngspice on the generated routed netlist). The clean-clone CI run of commit ab6a4ff gave the same figures.

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_27C
     - slow_1p08V_0C
     - fast_1p32V_105C
   * - logic bench failures
     - 0 (244 edges checked)
     -
     -
   * - unknown outputs after reset
     - 0
     -
     -
   * - setup and hold slack, worst of the flow's two corners (ns)
     - 499.53 and 0.115
     -
     -
   * - detailed-route violations
     - 0
     -
     -
   * - routed non-overlap (ns)
     - 3.55
     - 5.12
     - 2.96
   * - routed early lead (ns)
     - 0.98
     - 1.40
     - 0.82
   * - routed window (ns)
     - 245.2
     - 242.9
     - 246.2

The filter benches still simulate the hand-written ``circuit/kl_phases.spice``, whose gaps and leads are rppd and cap_cmim RC sections. With the routed generator in place of it, a 20 us transient of the filter took 2.5 times the CPU, which CI cannot carry, as ``doc/failures.rst`` records.
