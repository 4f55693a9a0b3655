* LEAF BLOCKS
* signoff's netlist holds only kl_trim and the cells below it, so the deck brings the other
* leaves. ngspice keeps the first definition of a repeated subcircuit and warns.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuit/kl_switch.spice
.include $ROOT/circuit/kl_prefilter.spice
.include $ROOT/circuit/kl_ota.spice
.include $ROOT/circuit/kl_cmfb.spice
.include $ROOT/circuit/kl_bias.spice
.include $ROOT/circuit/kl_phases.spice

* FILTER AND BENCH
.include $ROOT/circuit/kl_integrator1.spice
.include $ROOT/circuit/kl_integrator2.spice
.include $ROOT/circuit/kl_integrator3.spice
.include $ROOT/circuit/kl_integrator4.spice
.include $ROOT/circuit/kl_filter.spice
.include $ROOT/benches/harness.spice

* SHORTED INPUT
vsourcep srcp 0 {vcm}
vsourcen srcn 0 {vcm}

.save v(track) v(adctp) v(adcbp) v(adctn) v(adcbn)
