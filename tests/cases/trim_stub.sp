* TRIM PINS
vtrim0 trim0 0 pwl(0 0)
vtrim1 trim1 0 pwl(0 0)
vtrim2 trim2 0 pwl(0 0)
vtrim3 trim3 0 pwl(0 0)
vtrim4 trim4 0 pwl(0 0)
vtrim5 trim5 0 pwl(0 0)
vtrimsign trim_sign 0 pwl(0 0)
bcode code 0 v = (1 - 2*v(trim_sign)/vdd) * (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5)) / vdd

* KNOWN ANSWERS
* 3.8 mV offset, 0.32 mV per code, 0.5 uV per code squared,
* 10 uV/K above 27 C and 5 mV/V above 1.2 V, reached through a 1 us lag
.param offset=3.8m slope=0.32m bow=0.5u per_volt=5m lag=1u
.param tail=0 tail_tau=8.3u drift=0 drift_start=0 drift_stop=1

* ADC TRACK, FALLING EDGES AT 250.5 NS + K * 500 NS
vtrack track 0 pulse(0 {vdd} 0 1n 1n 249n 500n)

* TEMPERATURE TERM
* A 1 ohm resistor with tc1 = 0.01 carries 1 mA, so v(thermal) - 1 mV is 10 uV/K.
ithermal 0 thermal 1m
rthermal thermal 0 1 tc1=0.01

vsupply supply 0 {vdd}

* OUTPUT
btarget target 0 v = offset + slope*v(code) + bow*v(code)*v(code) + (v(thermal) - 1m) + per_volt*(v(supply) - 1.2)
+ + tail*exp(-time/tail_tau) + drift*(min(max(time, drift_start), drift_stop) - drift_start)
rlag target diff 1k
clag diff 0 {lag / 1k}

* ADC CAPACITORS
* The top plates carry the output and the bottom plates sit at VCM once track has fallen, so the
* held sample is the output. While track is high the P bottom plate sits 1 mV off, so a read at
* the track edge rather than of the held sample shows.
boutp adctp 0 v = {vcm} + 0.5*v(diff)
boutn adctn 0 v = {vcm} - 0.5*v(diff)
bbottomp adcbp 0 v = {vcm} + 1m * (v(track) > {0.3 * vdd})
vbottomn adcbn 0 {vcm}

.ic v(diff)=0
.save v(track) v(adctp) v(adcbp) v(adctn) v(adcbn)
