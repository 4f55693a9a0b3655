kimladder overload

.include $ROOT/circuit/kl_integrator1.spice
.include $ROOT/circuit/kl_integrator2.spice
.include $ROOT/circuit/kl_integrator3.spice
.include $ROOT/circuit/kl_integrator4.spice
.include $ROOT/circuit/kl_filter.spice
.include $ROOT/benches/harness.spice

* TWICE FULL SCALE
* A 0.8 V differential step, twice the 0.4 V full-scale peak, is held for 20 us from 6 us and
* then released to zero. INP reaches VCM + 0.4 V, above the switches' range at 1.08 V. The run
* ends 80 us after the release, when the ladder's slowest ringing is near 0.1 mV, so that the
* settled output can be read from the run's last ringing period. The output common modes take
* about 3 us after the reset release to settle within 1 mV, which sets the start of the step.
vstep srcd 0 pwl(0 0 6u 0 6.1u 0.8 26.1u 0.8 26.2u 0)
bsourcep srcp 0 v = {vcm} + 0.5 * v(srcd)
bsourcen srcn 0 v = {vcm} - 0.5 * v(srcd)

* OUTPUT COMMON MODES
bcm1 cm1 0 v = (v(xdut.o1p) + v(xdut.o1n)) / 2
bcm2 cm2 0 v = (v(xdut.o2p) + v(xdut.o2n)) / 2
bcm3 cm3 0 v = (v(xdut.o3p) + v(xdut.o3n)) / 2
bcm4 cm4 0 v = (v(outp) + v(outn)) / 2

.save v(track) v(adctp) v(adcbp) v(adctn) v(adcbn) v(srcp) v(srcn) v(cm1) v(cm2) v(cm3) v(cm4) v(vcm)

.control
set num_threads=1
tran 5n 106.2u 0 20n
let out = v(adctp) - v(adcbp) - v(adctn) + v(adcbn)
let src = v(srcp) - v(srcn)
let track = v(track)
let cm1 = v(cm1)
let cm2 = v(cm2)
let cm3 = v(cm3)
let cm4 = v(cm4)
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata overload.data track out src cm1 cm2 cm3 cm4 vcm
.endc

.end
