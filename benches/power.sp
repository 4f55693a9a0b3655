kimladder power

.include $ROOT/circuit/kl_integrator1.spice
.include $ROOT/circuit/kl_integrator2.spice
.include $ROOT/circuit/kl_integrator3.spice
.include $ROOT/circuit/kl_integrator4.spice
.include $ROOT/circuit/kl_filter.spice
.include $ROOT/benches/harness.spice

* QUIET INPUT
vsourcep srcp 0 {vcm}
vsourcen srcn 0 {vcm}

* The average runs over 20 whole clock periods, 10 us after reset release.
.meas tran supply_current avg i(vsupply) from=10u to=20u
.meas tran power_mw param='-supply_current * vdd * 1e3'

.save i(vsupply)

.control
set num_threads=1
tran 5n 20u 0 20n
.endc

.end
