* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vground vss 0 0
* VCM and the trim references come from the ADC's buffer and the die's reference, held at the
* pins. A series resistance here made step and trim runs stop on "timestep too small" at node
* vcm under the loose time step, so they are ideal sources at the pins.
vcommon vcm 0 {vcm}
vrefpos vrefp 0 {vcm + vref/2}
vrefneg vrefn 0 {vcm - vref/2}
ibias_src vdd ibias {ibias}

* CLOCK AND RESET
* 2 MHz with 1 ns edges. RST_N is released 2 us in, between clock edges.
vclock clk_src 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclock clk_src clk 100
vreset rst_src 0 pwl(0 0 2.1u 0 2.101u {vdd})
rreset rst_src rst_n 100
* The pins carry their pad and route capacitance. Without it the 100 ohm source leaves rst_n
* with picoseconds of time constant, and one mismatch sample stopped on "timestep too small".
cpin_clk clk 0 100f
cpin_rst rst_n 0 100f

* TRIM PINS
* trim_code runs from -63 to 63, and a negative code sets TRIM_SIGN.
.param trim_code = 0
.param trim_magnitude = {abs(trim_code)}
vtrim0 trim0 0 {vdd * (floor(trim_magnitude / 1) - 2 * floor(trim_magnitude / 2))}
vtrim1 trim1 0 {vdd * (floor(trim_magnitude / 2) - 2 * floor(trim_magnitude / 4))}
vtrim2 trim2 0 {vdd * (floor(trim_magnitude / 4) - 2 * floor(trim_magnitude / 8))}
vtrim3 trim3 0 {vdd * (floor(trim_magnitude / 8) - 2 * floor(trim_magnitude / 16))}
vtrim4 trim4 0 {vdd * (floor(trim_magnitude / 16) - 2 * floor(trim_magnitude / 32))}
vtrim5 trim5 0 {vdd * (floor(trim_magnitude / 32) - 2 * floor(trim_magnitude / 64))}
vtrimsign trim_sign 0 {vdd * (trim_code < 0)}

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
