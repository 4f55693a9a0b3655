* SUPPLY AND REFERENCES
* The supply bench sets the two ripple tones; every other bench leaves them at zero.
vsupply vdd ripple_high {vdd}
vripple_high ripple_high ripple_low sin(0 0 1.98meg)
vripple_low ripple_low 0 sin(0 0 200k)
vground vss 0 0
* VCM and the trim references come from the ADC's buffers, which we take as 200 ohm each with
* their route. The macro decouples them at its pins.
vcommon vcm_source 0 {vcm}
rcommon vcm_source vcm 200
vrefpos vrefp_source 0 {vcm + vref/2}
rrefpos vrefp_source vrefp 200
vrefneg vrefn_source 0 {vcm - vref/2}
rrefneg vrefn_source vrefn 200
ibias_src vdd ibias {ibias}

* CLOCK AND RESET
* 2 MHz with 1 ns edges. RST_N is released 2.1 us in, between clock edges.
vclock clk_src 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclock clk_src clk 100
cpin_clk clk 0 100f

* The master latch of the first synchroniser flop flips while RST_N rises, within about 0.1 ns.
* RST_N therefore rises in ten straight pieces and holds in ten more, and each corner is a
* breakpoint that keeps the solver's step at 0.1 ns until the flip is over. Over a single 1 ns
* ramp a slow_1p08V_0C sample failed every step from 2.1003 us and stopped on "timestep too
* small" at ibias. ngspice names the first unknown of the netlist that has not converged, and
* the harness pins come first, so the name does not point at the cause.
vreset rst_src 0 pwl(0 0 2.1u 0
+ 2.1001u {0.1 * vdd} 2.1002u {0.2 * vdd} 2.1003u {0.3 * vdd} 2.1004u {0.4 * vdd} 2.1005u {0.5 * vdd}
+ 2.1006u {0.6 * vdd} 2.1007u {0.7 * vdd} 2.1008u {0.8 * vdd} 2.1009u {0.9 * vdd} 2.101u {vdd}
+ 2.1011u {vdd} 2.1012u {vdd} 2.1013u {vdd} 2.1014u {vdd} 2.1015u {vdd}
+ 2.1016u {vdd} 2.1017u {vdd} 2.1018u {vdd} 2.1019u {vdd} 2.102u {vdd})
rreset rst_src rst_n 100
cpin_rst rst_n 0 100f

* The synchroniser flops capture the release at the P2 edges 2.26 and 2.76 us in, and each flip
* takes tens of picoseconds. Where the solver reached a P2 edge with a step near 1 ns, a
* slow_1p08V_0C sample failed at the first edge, 0.26 us in, and stopped on "timestep too small"
* at rst_n, and without a hold over the 2.5 us edge the release came one edge early. These sources
* drive nothing, and their corners hold the step at 0.27 ns or less over the first P2 edge and
* over the three edges of the capture, from 1 to 6.5 ns after CLK rises and from 1 to 12.5 ns
* after it falls. After each corner ngspice restarts at a tenth of the gap to the next one, so
* corners every 0.5 ns took 1163 time points over the first 4 us of a typical sample, where
* corners every 0.2 ns held the step at 0.11 ns and took 1730.
vguard1 guard1 0 pulse(0 1 251n 0.5n 0.5n 0.5n 2n 6)
vguard9 guard9 0 pulse(0 1 2251n 0.5n 0.5n 0.5n 2n 6)
vguard10 guard10 0 pulse(0 1 2501n 0.5n 0.5n 0.5n 2n 3)
vguard11 guard11 0 pulse(0 1 2751n 0.5n 0.5n 0.5n 2n 6)

* TRIM PINS
* trim_code runs from -63 to 63, and a negative code sets TRIM_SIGN. The pins are PWL sources so
* that the trim procedure can rewrite their levels within a transient.
.param trim_code = 0
.param trim_magnitude = {abs(trim_code)}
vtrim0 trim0 0 pwl(0 {vdd * (floor(trim_magnitude / 1) - 2 * floor(trim_magnitude / 2))})
vtrim1 trim1 0 pwl(0 {vdd * (floor(trim_magnitude / 2) - 2 * floor(trim_magnitude / 4))})
vtrim2 trim2 0 pwl(0 {vdd * (floor(trim_magnitude / 4) - 2 * floor(trim_magnitude / 8))})
vtrim3 trim3 0 pwl(0 {vdd * (floor(trim_magnitude / 8) - 2 * floor(trim_magnitude / 16))})
vtrim4 trim4 0 pwl(0 {vdd * (floor(trim_magnitude / 16) - 2 * floor(trim_magnitude / 32))})
vtrim5 trim5 0 pwl(0 {vdd * (floor(trim_magnitude / 32) - 2 * floor(trim_magnitude / 64))})
vtrimsign trim_sign 0 pwl(0 {vdd * (trim_code < 0)})

* SOURCE RESISTANCE
* The deck drives srcp and srcn.
rsourcep srcp inp 5k
rsourcen srcn inn 5k

* FILTER
xdut inp inn outp outn clk rst_n ibias vcm vrefp vrefn
+ trim0 trim1 trim2 trim3 trim4 trim5 trim_sign vdd vss kl_filter

* ADC SAMPLING LOAD
* The ADC samples on its bottom plates, as a SAR input does, so its sample is the filter output
* at the falling edge of track, 6 ns before CLK falls. Both plates are cleared to VCM while CLK
* is low, so every acquisition kicks the whole step from VCM back into integrator 4. The clear
* pulses share the clock's edges to spare the simulator two breakpoints a period.
vtrack track 0 pulse(0 {vdd} 10n 1n 1n 233n 500n)
vtrackn trackn 0 pulse({vdd} 0 10n 1n 1n 233n 500n)
vclear clear 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
vclearn clearn 0 pulse({vdd} 0 250n 1n 1n 249n 500n)
xadctp outp adctp track trackn vdd vss kl_switch
xadctn outn adctn track trackn vdd vss kl_switch
xadcbp adcbp vcm track trackn vdd vss kl_switch
xadcbn adcbn vcm track trackn vdd vss kl_switch
xadcctp adctp vcm clear clearn vdd vss kl_switch
xadcctn adctn vcm clear clearn vdd vss kl_switch
xadccbp adcbp vcm clear clearn vdd vss kl_switch
xadccbn adcbn vcm clear clearn vdd vss kl_switch
xadccp adctp adcbp cap_cmim w=25.767u l=25.767u
xadccn adctn adcbn cap_cmim w=25.767u l=25.767u

* START IN RESET
.ic v(outp)=0.6 v(outn)=0.6 v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.o2p)=0.6 v(xdut.o2n)=0.6
+ v(xdut.o3p)=0.6 v(xdut.o3n)=0.6 v(adctp)=0.6 v(adctn)=0.6 v(adcbp)=0.6 v(adcbn)=0.6
+ v(xdut.xint1.vgp)=0.3 v(xdut.xint1.vgn)=0.3 v(xdut.xint2.vgp)=0.3 v(xdut.xint2.vgn)=0.3
+ v(xdut.xint3.vgp)=0.3 v(xdut.xint3.vgn)=0.3 v(xdut.xint4.vgp)=0.3 v(xdut.xint4.vgn)=0.3
