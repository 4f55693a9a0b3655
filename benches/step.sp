kimladder step

* The step bench runs at the project's trtol=50. With the reset holds on 0.2 ns corners it
* stopped at fast_1p32V_105C on "timestep too small" 41.25 us in, after the solver had crossed a
* gate edge of the phase generator in one step, and it ran at trtol=25 until the holds moved to
* 0.5 ns corners. The holds only moved the step sequence, so a change to the harness or the
* phase generator can bring the stop back.

.include $ROOT/circuit/kl_integrator1.spice
.include $ROOT/circuit/kl_integrator2.spice
.include $ROOT/circuit/kl_integrator3.spice
.include $ROOT/circuit/kl_integrator4.spice
.include $ROOT/circuit/kl_filter.spice
.include $ROOT/benches/harness.spice

* STEPPED SOURCE
* Plateaus at -0.4, -0.1, +0.1 and +0.4 V differential. Each is read 52 to 55 us after its step,
* when the slowest Butterworth mode (8.3 us) has left less than 0.15% of the step.
vstep srcd 0 pwl(0 -0.4 54u -0.4 54.1u -0.1 109u -0.1 109.1u 0.1 164u 0.1 164.1u 0.4 219u 0.4)
bsourcep srcp 0 v = {vcm} + 0.5 * v(srcd)
bsourcen srcn 0 v = {vcm} - 0.5 * v(srcd)

.save v(track) v(adctp) v(adcbp) v(adctn) v(adcbn) v(srcp) v(srcn)

.control
set num_threads=1
tran 5n 219u 0 20n
let out = v(adctp) - v(adcbp) - v(adctn) + v(adcbn)
let src = v(srcp) - v(srcn)
let track = v(track)
set wr_singlescale
set wr_vecnames
wrdata step.data track out src
.endc

.end
