kimladder integrator 4 settling

.include $ROOT/circuit/kl_switch.spice
.include $ROOT/circuit/kl_bias.spice
.include $ROOT/circuit/kl_phases.spice

* SUPPLY, BIAS AND REFERENCES
vsupply vdd 0 {vdd}
.csparam supply = {vdd}
vground vss 0 0
vcommon vcm 0 {vcm}
vrefpos vrefp 0 {vcm + vref/2}
vrefneg vrefn 0 {vcm - vref/2}
ibias_src vdd ibias {ibias}
* The bias pin carries its route, as on the die. Without it the slow run stopped on
* "timestep too small" at node ibias.
cpin_ibias ibias 0 200f
xbias ibias vbp vbpc vbnc vbn vcmi vcmr vdd vss kl_bias

* CLOCK AND PHASES
* CLK is high in P1 and low in P2, the integrating phase of integrator 4. shift lengthens the
* P2 from 3.25 us for the reference run.
.param shift = 0
vclock clk_src 0 pwl(0 0 1n {vdd} 250n {vdd} 251n 0 500n 0 501n {vdd} 750n {vdd} 751n 0
+ 1000n 0 1001n {vdd} 1250n {vdd} 1251n 0 1500n 0 1501n {vdd} 1750n {vdd} 1751n 0
+ 2000n 0 2001n {vdd} 2250n {vdd} 2251n 0 2500n 0 2501n {vdd} 2750n {vdd} 2751n 0
+ 3000n 0 3001n {vdd} 3250n {vdd} 3251n 0 {3500n + shift} 0 {3501n + shift} {vdd})
rclock clk_src clk 100
vreset_n rst_n_src 0 pwl(0 0 2.1u 0 2.101u {vdd})
rreset_n rst_n_src rst_n 100
cpin_clk clk 0 100f
cpin_rst rst_n 0 100f
.nodeset v(xphases.start1)=0 v(xphases.start2)={vdd}
xphases clk rst_n p1 p1n p1e p1en p2 p2n p2e p2en rst rstn vdd vss kl_phases

* RESET
* The synchroniser releases rst on the P2 edge at 2.76 us, so the P2 from 3.25 us is the
* first whole integrating phase. These sources drive nothing. Their corners hold the solver's
* step over the first P2 edge and the capture edges, as the filter's harness does. Without them
* the extracted kit flops released one edge early or not at all, depending on the step sequence.
vguard1 guard1 0 pulse(0 1 251n 0.5n 0.5n 0.5n 2n 6)
vguard9 guard9 0 pulse(0 1 2251n 0.5n 0.5n 0.5n 2n 6)
vguard10 guard10 0 pulse(0 1 2501n 0.5n 0.5n 0.5n 2n 3)
vguard11 guard11 0 pulse(0 1 2751n 0.5n 0.5n 0.5n 2n 6)

* PHASE LINE LOADS
* The switch gates of integrators 1 to 3 and the lines' wiring, about 1.5 pF on each phase
* line and 0.7 pF on each reset line.
xload_p1 p1 vss cap_cmim w=31.6u l=31.6u
xload_p1n p1n vss cap_cmim w=31.6u l=31.6u
xload_p1e p1e vss cap_cmim w=31.6u l=31.6u
xload_p1en p1en vss cap_cmim w=31.6u l=31.6u
xload_p2 p2 vss cap_cmim w=31.6u l=31.6u
xload_p2n p2n vss cap_cmim w=31.6u l=31.6u
xload_p2e p2e vss cap_cmim w=31.6u l=31.6u
xload_p2en p2en vss cap_cmim w=31.6u l=31.6u
xload_rst rst vss cap_cmim w=21.57u l=21.57u
xload_rstn rstn vss cap_cmim w=21.57u l=21.57u

* INPUT FROM INTEGRATOR 3
* Integrator 3 holds its output while integrator 4 samples it, so its OTA is a low source
* impedance; 1 kOhm and its wiring stand for it. 0.4 V differential is its full swing.
vfromp fromp_src 0 {vcm + 0.2}
vfromn fromn_src 0 {vcm - 0.2}
rfromp fromp_src fromp3 1k
rfromn fromn_src fromn3 1k
cwire_fromp fromp3 0 40f
cwire_fromn fromn3 0 40f

* INTEGRATOR 4
xdut fromp3 fromn3 outp outn p1 p1n p1e p1en p2 p2n p2e p2en rst rstn
+ vcm vcmi vrefp vrefn vss vss vss vss vss vss vss vbp vbpc vbnc vbn vcmr vdd vss kl_integrator4

* OUTPUT LOADS
* Integrator 3 samples the output onto its 0.6 pF branch in P1; that branch's right plate
* sits on a virtual ground, here VCMI.
xsf4p1 lf4p outp p1 p1n vdd vss kl_switch
xsf4p2 lf4p vcm p2 p2n vdd vss kl_switch
xcf4p lf4p vcmi cap_cmim w=19.947u l=19.947u
xsf4n1 lf4n outn p1 p1n vdd vss kl_switch
xsf4n2 lf4n vcm p2 p2n vdd vss kl_switch
xcf4n lf4n vcmi cap_cmim w=19.947u l=19.947u

* The ADC tracks on its bottom plates in P1 and clears both plates to VCM in P2, as in the
* filter's testbench but timed by the phase lines, so that it follows the stretched phase.
xadctp outp adctp p1 p1n vdd vss kl_switch
xadctn outn adctn p1 p1n vdd vss kl_switch
xadcbp adcbp vcm p1 p1n vdd vss kl_switch
xadcbn adcbn vcm p1 p1n vdd vss kl_switch
xadcctp adctp vcm p2 p2n vdd vss kl_switch
xadcctn adctn vcm p2 p2n vdd vss kl_switch
xadccbp adcbp vcm p2 p2n vdd vss kl_switch
xadccbn adcbn vcm p2 p2n vdd vss kl_switch
xadccp adctp adcbp cap_cmim w=25.767u l=25.767u
xadccn adctn adcbn cap_cmim w=25.767u l=25.767u

* START IN RESET
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.vgp)=0.3 v(xdut.vgn)=0.3 v(adctp)={vcm} v(adctn)={vcm}
+ v(adcbp)={vcm} v(adcbn)={vcm}

* The step of the first whole integrating phase after reset is read at the 2 MHz clock and again
* with that phase four times as long, which gives the settled step. Both runs share every
* edge before it. Each run's step is kept as text, since the next run's plot no longer holds it.
.control
set num_threads=1
save v(outp) v(outn) v(p2e)
let half = 0.5 * supply

tran 0.5n 3.56u 0 2n
let output = v(outp) - v(outn)
let start_normal = 1e9
meas tran start_normal find output when v(p2e)=$&half rise=1 td=3.2u
let end_normal = 1e9
meas tran end_normal find output when v(p2e)=$&half fall=1 td=3.3u
if (start_normal = 1e9) | (end_normal = 1e9)
  echo "error: a measure of the 2 MHz run failed"
  quit 1
end
let step = end_normal - start_normal
set step_normal = "$&step"

alterparam shift = 750n
reset
tran 0.5n 4.31u 0 2n
let output = v(outp) - v(outn)
let start_long = 1e9
meas tran start_long find output when v(p2e)=$&half rise=1 td=3.2u
let end_long = 1e9
meas tran end_long find output when v(p2e)=$&half fall=1 td=4.0u
if (start_long = 1e9) | (end_long = 1e9)
  echo "error: a measure of the long run failed"
  quit 1
end
let step_long = end_long - start_long
let step_normal = $step_normal

if abs(step_long) < 10m
  echo "error: the settled step is only $&step_long V"
  quit 1
end
let settling_error_pct = 100 * abs(step_long - step_normal) / abs(step_long)
let step_mv = 1e3 * step_long
echo "settling_error_pct = $&settling_error_pct"
echo "step_mv = $&step_mv"
.endc

.end
