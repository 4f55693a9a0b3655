kimladder power

* The filter benches run at trtol=25. The project setting of 50 serves the trim reads, where
* it saves a third of the CPU, but it stopped whole-filter steps on "timestep too small".
.option trtol=25

.include $ROOT/circuit/kl_integrator1.spice
.include $ROOT/circuit/kl_integrator2.spice
.include $ROOT/circuit/kl_integrator3.spice
.include $ROOT/circuit/kl_integrator4.spice
.include $ROOT/circuit/kl_filter.spice
.include $ROOT/benches/harness.spice

* QUIET INPUT
vsourcep srcp 0 {vcm}
vsourcen srcn 0 {vcm}

.save i(vsupply) v(vdd)

* The average runs over 20 whole clock periods, from 10 us, well after the reset release.
.control
set num_threads=1
tran 5n 20u 0 20n
meas tran supply_current avg i(vsupply) from=10u to=20u > /dev/null
meas tran supply_voltage avg v(vdd) from=10u to=20u > /dev/null
let power = -1e3 * supply_current * supply_voltage
echo "power_mw = $&power"
.endc

.end
