.include $ROOT/circuit/kl_integrator1.spice
.include $ROOT/circuit/kl_integrator2.spice
.include $ROOT/circuit/kl_integrator3.spice
.include $ROOT/circuit/kl_integrator4.spice
.include $ROOT/circuit/kl_filter.spice
.include $ROOT/benches/harness.spice

* SHORTED INPUT
vsourcep srcp 0 {vcm}
vsourcen srcn 0 {vcm}

.save v(track) v(adcp) v(adcn)
