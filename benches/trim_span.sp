kimladder trim span

.include $ROOT/circuit/kl_integrator1.spice
.include $ROOT/circuit/kl_integrator2.spice
.include $ROOT/circuit/kl_integrator3.spice
.include $ROOT/circuit/kl_integrator4.spice
.include $ROOT/circuit/kl_filter.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/small_signal.spice

* SHORTED INPUT
vsourcep srcp 0 {vcm}
vsourcen srcn 0 {vcm}

.save v(adctp) v(adcbp) v(adctn) v(adcbn)

* Each code is read from reset as the mean of the last two samples that the ADC's capacitors hold,
* 3 ns after track falls at 244.5 ns into a period. Codes +63 and -63 are read 43 us after the
* synchronised release, and their reads still move by 10 uV over the last half microsecond. Code 0
* carries no trim charge and is read 12 us after the release, where its read lies within 0.32 uV
* of a read at 43 us at all three corners. The measures print to /dev/null, so that only the
* figures below reach the log. The 25 ns step limit is the trim reads' own. Each read starts its
* measures at a value that no output reaches, and its own vectors, so a failed measure stops the
* run rather than take another code's value.
.control
set num_threads=1

alterparam trim_code=0
reset
tran 5n 15u 0 25n
let diff = v(adctp) - v(adcbp) - v(adctn) + v(adcbn)
let zero_a = 1e9
meas tran zero_a find diff at=14.2475u > /dev/null
let zero_b = 1e9
meas tran zero_b find diff at=14.7475u > /dev/null
if (zero_a = 1e9) | (zero_b = 1e9)
  echo "error: the zero read failed"
  quit 1
end
let zero_read = (zero_a + zero_b) / 2
set zero = "$&zero_read"

alterparam trim_code=63
reset
tran 5n 46u 0 25n
let diff = v(adctp) - v(adcbp) - v(adctn) + v(adcbn)
let up_a = 1e9
meas tran up_a find diff at=45.2475u > /dev/null
let up_b = 1e9
meas tran up_b find diff at=45.7475u > /dev/null
if (up_a = 1e9) | (up_b = 1e9)
  echo "error: the up read failed"
  quit 1
end
let up_read = (up_a + up_b) / 2
set up = "$&up_read"

alterparam trim_code=-63
reset
tran 5n 46u 0 25n
let diff = v(adctp) - v(adcbp) - v(adctn) + v(adcbn)
let down_a = 1e9
meas tran down_a find diff at=45.2475u > /dev/null
let down_b = 1e9
meas tran down_b find diff at=45.7475u > /dev/null
if (down_a = 1e9) | (down_b = 1e9)
  echo "error: the down read failed"
  quit 1
end
let down_read = (down_a + down_b) / 2
set down = "$&down_read"

let shift_up = 1e3 * ($up - $zero)
let shift_down = 1e3 * ($down - $zero)
let span = abs(shift_up)
if abs(shift_down) < span
  let span = abs(shift_down)
end
echo "shift_up_mv = $&shift_up"
echo "shift_down_mv = $&shift_down"
echo "span_mv = $&span"

* The code 0 read has a shorted input and no mismatch, so it is the offset that the drawn
* integrator's own asymmetry leaves, input-referred at the 0 dB passband gain.
let zero_offset = 1e6 * $zero
echo "zero_input_offset_uv = $&zero_offset"
.endc

.end
