kimladder supply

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

.save v(track) v(adctp) v(adcbp) v(adctn) v(adcbn) v(vdd)

* RIPPLE
* 20 mV on VDD at 200 kHz and at 1.98 MHz, which lands on 20 kHz after sampling. Both start
* with the run, so the 40 us before the window also settles the filter's response to them.
* Keep the 10 ns step limit. At 20 and 25 ns the worse seed moved by 0.08 dB or less, but the
* better one, with 3 uV of output ripple, read its 1.98 MHz rejection 0.14 and 0.18 dB lower.
.control
set num_threads=1
alter @vripple_low[sin] = [ 0 20m 200k ]
alter @vripple_high[sin] = [ 0 20m 1.98meg ]
tran 5n 92.2u 0 10n
let out = v(adctp) - v(adcbp) - v(adctn) + v(adcbn)
let supply = v(vdd)
let track = v(track)
set wr_singlescale
set wr_vecnames
wrdata supply.data track out supply
.endc

.end
