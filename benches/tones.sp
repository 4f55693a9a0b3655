kimladder tones

.include $ROOT/circuit/kl_integrator1.spice
.include $ROOT/circuit/kl_integrator2.spice
.include $ROOT/circuit/kl_integrator3.spice
.include $ROOT/circuit/kl_integrator4.spice
.include $ROOT/circuit/kl_filter.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/small_signal.spice

* MULTITONE SOURCE
* Amplitudes add up to the 0.4 V full-scale peak, so no node of the scaled ladder clips.
* The 1.98 MHz tone lands on the 20 kHz bin after sampling, where no other tone sits.
.param a10k = 0.06 a40k = 0.06 a50k = 0.06 a60k = 0.06 a200k = 0.08 a1m98 = 0.08
bsourcep srcp 0 v = {vcm} + 0.5 * (a10k * sin(2 * pi * 10e3 * time) + a40k * sin(2 * pi * 40e3 * time)
+ + a50k * sin(2 * pi * 50e3 * time) + a60k * sin(2 * pi * 60e3 * time)
+ + a200k * sin(2 * pi * 200e3 * time) + a1m98 * sin(2 * pi * 1.98e6 * time))
bsourcen srcn 0 v = {vcm} - 0.5 * (a10k * sin(2 * pi * 10e3 * time) + a40k * sin(2 * pi * 40e3 * time)
+ + a50k * sin(2 * pi * 50e3 * time) + a60k * sin(2 * pi * 60e3 * time)
+ + a200k * sin(2 * pi * 200e3 * time) + a1m98 * sin(2 * pi * 1.98e6 * time))

.save v(track) v(adctp) v(adcbp) v(adctn) v(adcbn) v(srcp) v(srcn)

* Keep the 10 ns step limit and the 40 us settle. At 20 and 25 ns alias_db read 0.12 and 0.19 dB
* higher at typical. The 200 kHz tone still carries the start's ringing at 40 us, and a window
* that starts 0.5 us earlier reads its attenuation 0.2 dB higher.
.control
set num_threads=1
tran 5n 142.2u 0 10n
let out = v(adctp) - v(adcbp) - v(adctn) + v(adcbn)
let src = v(srcp) - v(srcn)
let track = v(track)
set wr_singlescale
set wr_vecnames
wrdata tones.data track out src
.endc

.end
