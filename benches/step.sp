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
* Plateaus at -0.4, -0.1, +0.1 and +0.4 V differential. A plain step leaves 3e-4 of itself only
* after 65 us, while the slower Butterworth pair (zeta = cos 67.5 deg = 0.383, 8.32 us decay,
* 21.65 us ring period) rings down. Each change is therefore shaped to cancel that pair. The
* source first moves by 1 / (1 + K) of the change, K = exp(-zeta pi / sqrt(1 - zeta^2)) = 0.2722,
* and the rest follows half a ring period, 10.82 us, later.
*
* The ladder leaves reset on the input of the first P1, which ends at 3.0 us, and a source edge
* reaches the samples about 0.65 us late, so the first stage ends at 3.0 + 10.82 - 0.65 = 13.2 us.
* Each read comes 39 us after the ladder sees its change, where the z-domain model keeps at most
* 2e-4 of the step with its poles 3% off.
.param first_stage = {1 / (1 + 0.2722)}
vstep srcd 0 pwl(0 {-0.4 * first_stage} 13.1u {-0.4 * first_stage} 13.2u -0.4
+ 42u -0.4 42.1u {-0.4 + 0.3 * first_stage} 52.82u {-0.4 + 0.3 * first_stage} 52.92u -0.1
+ 82u -0.1 82.1u {-0.1 + 0.2 * first_stage} 92.82u {-0.1 + 0.2 * first_stage} 92.92u 0.1
+ 122u 0.1 122.1u {0.1 + 0.3 * first_stage} 132.82u {0.1 + 0.3 * first_stage} 132.92u 0.4 162u 0.4)
bsourcep srcp 0 v = {vcm} + 0.5 * v(srcd)
bsourcen srcn 0 v = {vcm} - 0.5 * v(srcd)

.save v(track) v(adctp) v(adcbp) v(adctn) v(adcbn) v(srcp) v(srcn)

.control
set num_threads=1
tran 5n 162u 0 20n
let out = v(adctp) - v(adcbp) - v(adctn) + v(adcbn)
let src = v(srcp) - v(srcn)
let track = v(track)
set wr_singlescale
set wr_vecnames
wrdata step.data track out src
.endc

.end
