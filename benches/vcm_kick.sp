kimladder VCM kick

.include $ROOT/circuit/kl_integrator1.spice
.include $ROOT/circuit/kl_integrator2.spice
.include $ROOT/circuit/kl_integrator3.spice
.include $ROOT/circuit/kl_integrator4.spice
.include $ROOT/circuit/kl_filter.spice
.include $ROOT/benches/harness.spice

* FULL-SCALE INPUT
* A held 0.4 V differential input gives every branch capacitor its largest charge, so the
* level-dependent part of the switch charge that reaches VCM is at its largest.
vsourcep srcp 0 {vcm + 0.2}
vsourcen srcn 0 {vcm - 0.2}

.save v(vcm) v(vcm_source)

* The window holds the last eight clock periods, 20 to 24 us, when the outputs are within a
* few percent of their final levels. The ADC's bottom plates and every left plate of the
* ladder close on VCM, so its level just before track falls, 244 ns after CLK rises, is the
* one that the ADC keeps.
.control
set num_threads=1
tran 5n 24u 0 20n
let deviation = v(vcm) - v(vcm_source)
let failures = 0

* PEAK
* The kick lasts a few ns, so the peak is only as fine as the loose time step around the edges
* and moved from 0.8 to 1.4 mV with the step settings at slow. The row holds the residue.
let high = -1
let low = 1
let shift = 1
meas tran high max deviation from=20u to=24u > /dev/null
meas tran low min deviation from=20u to=24u > /dev/null
meas tran shift avg deviation from=20u to=24u > /dev/null
if (high < low) | (high = -1) | (shift = 1)
  let failures = failures + 1
end
let peak = max(abs(high), abs(low))

* RESIDUE AT THE SAMPLING INSTANTS
let residue = 0
let k = 40
while k < 48
  let instant = k * 500n + 244n
  let value = 1
  meas tran value find deviation at=$&instant > /dev/null
  if value = 1
    let failures = failures + 1
  end
  let residue = max(residue, abs(value))
  let k = k + 1
end

if failures > 0
  echo "error: $&failures VCM measurements failed"
  quit 1
end

let vcm_kick_peak_mv = peak * 1e3
let vcm_residue_uv = residue * 1e6
let vcm_shift_uv = shift * 1e6
print vcm_kick_peak_mv vcm_residue_uv vcm_shift_uv
.endc

.end
