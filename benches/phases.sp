kimladder phase generator timing

* The gaps are a few nanoseconds, so this deck tightens the project's loose time step, which
* serves the filter benches but moves crossings here by tens of picoseconds.
.option reltol=1e-4 trtol=7

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0
.csparam supply={vdd}

* CLOCK AND RESET
* CLK rises at 50 ns and every 500 ns after, high for duty of the period. RST_N is released at
* 0.5 us, between clock edges.
.param duty = 0.5
vclock clock_source 0 pulse(0 {vdd} 49.5n 1n 1n {duty * 500n - 1n} 500n)
rclock clock_source clk 200
vreset reset_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
rreset reset_source rst_n 1k

* The operating point is started in the state that CLK low sets, because the latch otherwise needs source stepping.
.nodeset v(xphases.start1)=0 v(xphases.start2)={vdd}
xphases clk rst_n p1 p1n p1e p1en p2 p2n p2e p2en rst rstn vdd vss kl_phases

* LOADS
* 2 pF per phase line and 1 pF per reset line, each one cap_cmim to vss.
xload_p1 p1 vss cap_cmim w=36.46u l=36.46u
xload_p1n p1n vss cap_cmim w=36.46u l=36.46u
xload_p1e p1e vss cap_cmim w=36.46u l=36.46u
xload_p1en p1en vss cap_cmim w=36.46u l=36.46u
xload_p2 p2 vss cap_cmim w=36.46u l=36.46u
xload_p2n p2n vss cap_cmim w=36.46u l=36.46u
xload_p2e p2e vss cap_cmim w=36.46u l=36.46u
xload_p2en p2en vss cap_cmim w=36.46u l=36.46u
xload_rst rst vss cap_cmim w=25.77u l=25.77u
xload_rstn rstn vss cap_cmim w=25.77u l=25.77u

* TIMING AT THE LOADED OUTPUTS
.include $ROOT/benches/phase_timing.spice
.end
