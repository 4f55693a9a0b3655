* LEAF BLOCKS
* signoff's netlist holds only the drawn integrator 4, so the deck brings the other leaves.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuit/kl_switch.spice
.include $ROOT/circuit/kl_prefilter.spice
.include $ROOT/circuit/kl_ota.spice
.include $ROOT/circuit/kl_cmfb.spice
.include $ROOT/circuit/kl_bias.spice
.include $ROOT/circuit/kl_phases.spice
.include $ROOT/circuit/kl_trim.spice

* FILTER AND BENCH
.include $ROOT/circuit/kl_integrator1.spice
.include $ROOT/circuit/kl_integrator2.spice
.include $ROOT/circuit/kl_integrator3.spice
.include $ROOT/circuit/kl_filter.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/small_signal.spice

* 50 KHZ TONE
* Half of full scale, raised over 10 us from the release so that the ladder's slow pole pair is
* barely rung, and read over one period from 40 us after the ramp.
.param amplitude = 0.2
bsourcep srcp 0 v = {vcm} + 0.25 * amplitude * (1 - cos(pi * min(max(time - 2.1u, 0), 10u) / 10u)) * sin(2 * pi * 50e3 * time)
bsourcen srcn 0 v = {vcm} - 0.25 * amplitude * (1 - cos(pi * min(max(time - 2.1u, 0), 10u) / 10u)) * sin(2 * pi * 50e3 * time)

.save v(track) v(adctp) v(adcbp) v(adctn) v(adcbn) v(srcp) v(srcn)

* A 25 ns step limit in place of 10 ns saves about a tenth of the CPU and moved the 50 kHz gain by
* at most 0.002 dB at the three corners.
.control
set num_threads=1
tran 5n 62.4u 0 25n
let out = v(adctp) - v(adcbp) - v(adctn) + v(adcbn)
let src = v(srcp) - v(srcn)
let track = v(track)
set wr_singlescale
set wr_vecnames
wrdata agree.data track out src
.endc
