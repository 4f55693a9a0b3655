.subckt kl_phases clk rst_n p1 p1n p1e p1en p2 p2n p2e p2en rst rstn vdd vss

* CLOCK INPUT
xclock_true clock_true clk vdd vss sg13g2_buf_2 ; one NOR input, small load on the CLK pin
xclock_false clock_false clk vdd vss sg13g2_inv_2 ; one NOR input, small load on the CLK pin

* NON-OVERLAP LATCH
* Each NOR waits for the other phase's loaded late line, delayed by its gap RC, so the gap is measured where the switch gates see it.
xstart1 start1 clock_false feedback2 vdd vss sg13g2_nor2_1 ; drives one buffer, one RC and one OR input
xstart2 start2 clock_true feedback1 vdd vss sg13g2_nor2_1 ; drives one buffer, one RC and one OR input

* PHASE 1 EARLY LINE
xearly1 early1 start1 vdd vss sg13g2_buf_2 ; two stages like the OR gate, so the early line rises with the late one
xp1e_true p1e early1 vdd vss sg13g2_buf_16 ; 2 pF of switch gates
xp1e_complement p1en early1 vdd vss sg13g2_inv_16 ; 2 pF, shares the input of the true line so the skew is one internal stage

* PHASE 1 LATE LINE
* The late line is start1 OR'd with its RC-delayed copy, so it rises with the early line and
* falls one lead delay after it, 0.7 x 15k x 0.1p = 1 ns at typical.
xlead1_r start1 lead1 vss rppd w=0.5u l=28.9u b=0 ; 15 kOhm
xlead1_c lead1 vss cap_cmim w=8.1u l=8.1u ; 100 fF
xlate1 late1 start1 lead1 vdd vss sg13g2_or2_2 ; drives one buf_16 and one inv_16
xp1_true p1 late1 vdd vss sg13g2_buf_16 ; 2 pF of switch gates
xp1_complement p1n late1 vdd vss sg13g2_inv_16 ; 2 pF, shares the input of the true line

* PHASE 1 GAP CHAIN
* The gap is an RC on the loaded phase line, 0.7 x 41k x 0.1p = 2.9 ns at typical, and 2.3 ns
* with the fast passives at ff, 1.32 V, 0 C. It replaces a chain of ten delay cells that cost
* 160 transistors and twenty edges a period in every filter transient.
xgap1_r p1 gap1 vss rppd w=0.5u l=79.5u b=0 ; 41 kOhm
xgap1_c gap1 vss cap_cmim w=8.1u l=8.1u ; 100 fF
xgap1_buffer feedback1 gap1 vdd vss sg13g2_buf_1 ; squares the RC ramp for the NOR

* PHASE 2 EARLY LINE
xearly2 early2 start2 vdd vss sg13g2_buf_2 ; two stages like the OR gate, so the early line rises with the late one
xp2e_true p2e early2 vdd vss sg13g2_buf_16 ; 2 pF of switch gates
xp2e_complement p2en early2 vdd vss sg13g2_inv_16 ; 2 pF, shares the input of the true line so the skew is one internal stage

* PHASE 2 LATE LINE
* The late line is start2 OR'd with its RC-delayed copy, so it rises with the early line and
* falls one lead delay after it, 0.7 x 15k x 0.1p = 1 ns at typical.
xlead2_r start2 lead2 vss rppd w=0.5u l=28.9u b=0 ; 15 kOhm
xlead2_c lead2 vss cap_cmim w=8.1u l=8.1u ; 100 fF
xlate2 late2 start2 lead2 vdd vss sg13g2_or2_2 ; drives one buf_16 and one inv_16
xp2_true p2 late2 vdd vss sg13g2_buf_16 ; 2 pF of switch gates
xp2_complement p2n late2 vdd vss sg13g2_inv_16 ; 2 pF, shares the input of the true line

* PHASE 2 GAP CHAIN
* The gap is an RC on the loaded phase line, 0.7 x 41k x 0.1p = 2.9 ns at typical, and 2.3 ns
* with the fast passives at ff, 1.32 V, 0 C. It replaces a chain of ten delay cells that cost
* 160 transistors and twenty edges a period in every filter transient.
xgap2_r p2 gap2 vss rppd w=0.5u l=79.5u b=0 ; 41 kOhm
xgap2_c gap2 vss cap_cmim w=8.1u l=8.1u ; 100 fF
xgap2_buffer feedback2 gap2 vdd vss sg13g2_buf_1 ; squares the RC ramp for the NOR

* RESET SYNCHRONISER
* The flops clock on the rising edge of P2, so rst falls while P2 is high and P1 is the first
* phase after release. Their clock stops once the release has passed both, so after reset they
* hold a static state, draw no clock power and put no edges into the filter's transients.
xreset_one reset_one vdd vss sg13g2_tiehi
xsync_clock sync_clock p2n sync2 vdd vss sg13g2_nor2_1 ; P2 while sync2 is low
xsync1 sync1 sync_clock reset_one rst_n vdd vss sg13g2_dfrbpq_1
xsync2 sync2 sync_clock sync1 rst_n vdd vss sg13g2_dfrbpq_1
xreset_drive reset_drive sync2 vdd vss sg13g2_buf_2 ; keeps the flop output at one load
xrstn rstn reset_drive vdd vss sg13g2_buf_8 ; 1 pF of reset switch gates
xrst rst reset_drive vdd vss sg13g2_inv_8 ; 1 pF, shares the input of rstn
.ends kl_phases
