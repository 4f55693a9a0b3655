kimladder startup

* The start-up bench stays at trtol=25, where every whole run has passed it. It costs little, and
* it has its own fixture without the harness's held steps.
.option trtol=25

.include $ROOT/circuit/kl_integrator1.spice
.include $ROOT/circuit/kl_integrator2.spice
.include $ROOT/circuit/kl_integrator3.spice
.include $ROOT/circuit/kl_integrator4.spice
.include $ROOT/circuit/kl_filter.spice

* ONE START
* A whole filter with its source, clock, references and ADC load, all fed from its own supply.
* The references follow the supply, as they would on the die.
.subckt start_fixture vdd cm1 cm2 cm3 cm4
vground vss 0 0
bcommon vcm_src 0 v = v(vdd) * {vcm / vdd}
rcommon vcm_src vcm 100
brefpos vrefp_src 0 v = v(vdd) * {(vcm + vref / 2) / vdd}
rrefpos vrefp_src vrefp 50
brefneg vrefn_src 0 v = v(vdd) * {(vcm - vref / 2) / vdd}
rrefneg vrefn_src vrefn 50
ibias_src vdd ibias {ibias}
bclock clk_src 0 v = v(vdd) * v(clk_unit)
vclock clk_unit 0 pulse(0 1 0 1n 1n 249n 500n)
rclock clk_src clk 100
breset rst_src 0 v = v(vdd) * v(rst_unit)
vreset rst_unit 0 pwl(0 0 2.1u 0 2.101u 1)
rreset rst_src rst_n 100
rsourcep vcm inp 5k
rsourcen vcm inn 5k
xdut inp inn outp outn clk rst_n ibias vcm vrefp vrefn
+ vss vss vss vss vss vss vss vdd vss kl_filter
btrack track 0 v = v(vdd) * v(track_unit)
vtrack track_unit 0 pulse(0 1 10n 1n 1n 233n 500n)
btrackn trackn 0 v = v(vdd) * (1 - v(track_unit))
bclear clear 0 v = v(vdd) * v(clear_unit)
vclear clear_unit 0 pulse(0 1 250n 1n 1n 249n 500n)
bclearn clearn 0 v = v(vdd) * (1 - v(clear_unit))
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
bcm1 cm1 0 v = (v(xdut.o1p) + v(xdut.o1n)) / 2
bcm2 cm2 0 v = (v(xdut.o2p) + v(xdut.o2n)) / 2
bcm3 cm3 0 v = (v(xdut.o3p) + v(xdut.o3n)) / 2
bcm4 cm4 0 v = (v(outp) + v(outn)) / 2
.ends start_fixture

* THREE STARTS
* a ramps the supply over 1 us with every node at 0 V. b and c start with the supply up and
* every integrator output and virtual ground at the top or the bottom rail.
vsupplya vdda 0 pwl(0 0 1u {vdd})
vsupplyb vddb 0 {vdd}
vsupplyc vddc 0 {vdd}
xa vdda cm1_a cm2_a cm3_a cm4_a start_fixture
xb vddb cm1_b cm2_b cm3_b cm4_b start_fixture
xc vddc cm1_c cm2_c cm3_c cm4_c start_fixture
vcmref vcm_ref 0 {vcm}
vclockref clk 0 pulse(0 1 0 1n 1n 249n 500n)

.ic v(xb.outp)={vdd} v(xb.outn)={vdd} v(xb.xdut.o1p)={vdd} v(xb.xdut.o1n)={vdd}
+ v(xb.xdut.o2p)={vdd} v(xb.xdut.o2n)={vdd} v(xb.xdut.o3p)={vdd} v(xb.xdut.o3n)={vdd}
+ v(xb.xdut.xint1.vgp)={vdd} v(xb.xdut.xint1.vgn)={vdd} v(xb.xdut.xint2.vgp)={vdd} v(xb.xdut.xint2.vgn)={vdd}
+ v(xb.xdut.xint3.vgp)={vdd} v(xb.xdut.xint3.vgn)={vdd} v(xb.xdut.xint4.vgp)={vdd} v(xb.xdut.xint4.vgn)={vdd}
+ v(xc.outp)=0 v(xc.outn)=0 v(xc.xdut.o1p)=0 v(xc.xdut.o1n)=0
+ v(xc.xdut.o2p)=0 v(xc.xdut.o2n)=0 v(xc.xdut.o3p)=0 v(xc.xdut.o3n)=0

.save v(clk) v(vcm_ref) v(vdda) v(vddb) v(vddc)
+ v(cm1_a) v(cm2_a) v(cm3_a) v(cm4_a) v(cm1_b) v(cm2_b) v(cm3_b) v(cm4_b)
+ v(cm1_c) v(cm2_c) v(cm3_c) v(cm4_c)

.control
set num_threads=1
tran 5n 20u 0 20n uic
let clk = v(clk)
let vcm = v(vcm_ref)
let vdd_a = v(vdda)
let vdd_b = v(vddb)
let vdd_c = v(vddc)
let cm1_a = v(cm1_a)
let cm2_a = v(cm2_a)
let cm3_a = v(cm3_a)
let cm4_a = v(cm4_a)
let cm1_b = v(cm1_b)
let cm2_b = v(cm2_b)
let cm3_b = v(cm3_b)
let cm4_b = v(cm4_b)
let cm1_c = v(cm1_c)
let cm2_c = v(cm2_c)
let cm3_c = v(cm3_c)
let cm4_c = v(cm4_c)
set wr_singlescale
set wr_vecnames
wrdata startup.data clk vcm vdd_a vdd_b vdd_c cm1_a cm2_a cm3_a cm4_a cm1_b cm2_b cm3_b cm4_b cm1_c cm2_c cm3_c cm4_c
.endc

.end
