kimladder OTA gain at the ends of the output swing

* A tight tolerance, because the gain comes from a 20 mV step of a servo's error near 20 uV.
.option reltol=1e-7 vntol=1e-12

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ib vdd ibias {ibias}
xbias ibias vbp vbpc vbnc vbn vcmi vcmr vdd 0 kl_bias
xota ip in outp outn cmfb vbp vbpc vbnc vbn vdd 0 kl_ota

* SERVO
* The inputs follow the outputs less the wanted differential level, so the OTA holds its
* outputs at vcm +/- swing/2 and its input error is (target - output) / (1 + gain).
.param swing = 0.4
vdp dp cm {swing / 2}
vdn dn cm {-swing / 2}
esp ip vcmi outn dn 1
esn in vcmi outp dp 1
ecm csum vbp poly(2) outp 0 outn 0 0 0.5 0.5
vcmo csum cmfb {vcm}
.nodeset v(outp)={vcm} v(outn)={vcm} v(ip)=0.3 v(in)=0.3 v(xota.foldp)=0.2 v(xota.foldn)=0.2

.control
set num_threads=1
* UPPER END OF OUTP
alter vdp dc = 0.2
alter vdn dc = -0.2
op
let error_outer = 0.4 - (v(outp) - v(outn))
set upper_outer = $&error_outer
alter vdp dc = 0.19
alter vdn dc = -0.19
op
let error_inner = 0.38 - (v(outp) - v(outn))
let upper_db = 20 * log10(0.02 / abs($upper_outer - error_inner) - 1)
set upper_db = $&upper_db
echo "gain with outp at the top: $upper_db dB"

* UPPER END OF OUTN
alter vdp dc = -0.2
alter vdn dc = 0.2
op
let error_outer = -0.4 - (v(outp) - v(outn))
set lower_outer = $&error_outer
alter vdp dc = -0.19
alter vdn dc = 0.19
op
let error_inner = -0.38 - (v(outp) - v(outn))
let lower_db = 20 * log10(0.02 / abs($lower_outer - error_inner) - 1)
echo "gain with outn at the top: $&lower_db dB"

let worst = lower_db
if $upper_db < lower_db
  let worst = $upper_db
end
echo "ota_gain_swing_db = $&worst"
.endc

.end
