kimladder trim span

.include $ROOT/circuit/kl_integrator1.spice
.include $ROOT/circuit/kl_integrator2.spice
.include $ROOT/circuit/kl_integrator3.spice
.include $ROOT/circuit/kl_integrator4.spice
.include $ROOT/circuit/kl_filter.spice
.include $ROOT/benches/harness.spice

* SHORTED INPUT
vsourcep srcp 0 {vcm}
vsourcen srcn 0 {vcm}

.save v(outp) v(outn)

* Each code is read from reset, 43 us after the synchronised release, as the mean of the outputs at the last
* two ADC instants (track falls through half its swing at 244.5 ns into each period). The
* measures print to /dev/null, so that only the figures below reach the log. The 25 ns step
* limit is the trim reads' own.
.control
set num_threads=1

alterparam trim_code=0
reset
tran 5n 46u 0 25n
let diff = v(outp) - v(outn)
meas tran zero_a find diff at=45.2445u > /dev/null
meas tran zero_b find diff at=45.7445u > /dev/null
let read = (zero_a + zero_b) / 2
set zero = "$&read"

alterparam trim_code=63
reset
tran 5n 46u 0 25n
let diff = v(outp) - v(outn)
meas tran up_a find diff at=45.2445u > /dev/null
meas tran up_b find diff at=45.7445u > /dev/null
let read = (up_a + up_b) / 2
set up = "$&read"

alterparam trim_code=-63
reset
tran 5n 46u 0 25n
let diff = v(outp) - v(outn)
meas tran down_a find diff at=45.2445u > /dev/null
meas tran down_b find diff at=45.7445u > /dev/null
let read = (down_a + down_b) / 2
set down = "$&read"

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
