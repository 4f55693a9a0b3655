.param trim_code=0

* KNOWN ANSWERS
* 3.1 mV offset, 0.26 mV per code, 0.5 uV per code squared,
* 10 uV/K above 27 C and 5 mV/V above 1.2 V
.param offset=3.1m slope=0.26m bow=0.5u per_volt=5m
.param tail=50m tail_tau=10u

* ADC TRACK, FALLING EDGES AT 250.5 NS + K * 500 NS
vtrack track 0 pulse(0 {vdd} 0 1n 1n 249n 500n)

* TEMPERATURE TERM
* A 1 ohm resistor with tc1 = 0.01 carries 1 mA, so v(thermal) - 1 mV is 10 uV/K.
ithermal 0 thermal 1m
rthermal thermal 0 1 tc1=0.01

vsupply supply 0 {vdd}

* OUTPUT
bdiff diff 0 v = offset + slope*trim_code + bow*trim_code*trim_code
+ + (v(thermal) - 1m) + per_volt*(v(supply) - 1.2) + tail*exp(-time/tail_tau)
boutp outp 0 v = {vcm} + 0.5*v(diff)
boutn outn 0 v = {vcm} - 0.5*v(diff)

.save v(track) v(outp) v(outn)
