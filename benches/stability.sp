OTA loop gain of each integrator in its integrating and holding phases, differential and common mode

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm cm 0 {vcm}

* INTEGRATING PHASE
* CI from each output to the opposite input. The right plates of the branches share one node,
* reached through two switches in parallel, and the left plates go to quiet nodes through one
* switch each. The damping branch samples its own output. Branch switches are kl_switch
* instances with static gates, so their on-resistance is in the loop.
.subckt integrating vdd cm ci=1 ci2=0 b1=1 b2=1 damp=0 share=0 cut=0
ib vdd bias {ibias}
xbias bias vbp vbpc vbnc vbn vcmi vcmr vdd 0 kl_bias
bgnd vgnd 0 v='v(vcmi)'
xota ip in outp outn cmfb vbp vbpc vbnc vbn vdd 0 kl_ota

* CMFB in refresh (share = 0) or sharing (share = 1)
* Its switches stay in the state of the phase under test. Every integrator shares in P2, so the
* refresh capacitors load the outputs in the holding phase of integrators 1 and 3 and in the
* integrating phase of integrators 2 and 4.
.if (share > 0)
xcmfb outp outn sense cm vcmr 0 vdd vdd 0 vdd 0 kl_cmfb
.else
xcmfb outp outn sense cm vcmr vdd 0 0 vdd vdd 0 kl_cmfb
.endif

* dummy input load on the returned nodes
xdummy rp rn dop don vcmr vbp vbpc vbnc vbn vdd 0 kl_ota
vdop dop cm 0
vdon don cm 0

* loop cut and servos
* For the operating point, the inductors close a servo from the outputs back to the OTA inputs
* and to the returned nodes alike, shifted from VCM to VCMI. The sources have unit gain because
* the operating point did not converge with stiffer behavioural ones. The switched-capacitor
* CMFB cannot set its own level in .ac, so a second servo reaches cmfb through an inductor.
esp sp vgnd outn cm 1
esn sn vgnd outp cm 1
lsp sp ip 1e9
lsn sn in 1e9
cip ip acp 1
cin in acn 1
vacp acp 0 dc 0 ac {0.5 * (1 - cut)}
vacn acn 0 dc 0 ac {-0.5 * (1 - cut)}
lrp rp sp 1e12
lrn rn sn 1e12
ecm csum vcmr poly(2) outp 0 outn 0 0 0.5 0.5
vcmo cs csum {-vcm}
lcm cs cmfb 1e9

* common-mode loop cut
* With cut = 1 the OTA's cmfb input is driven through 1 F, and the sense node returns into the
* cmfb input of a second OTA, so the common-mode loop is open and loaded as when closed. The
* differential drive is then off. The OTA inputs stay at AC ground, because the tail keeps the
* input common mode out of the outputs.
.if (cut > 0)
ccut cmfb accm 1
vaccm accm 0 dc 0 ac 1
lsense sense cmfb 1e12
xcmdummy vgnd vgnd cdop cdon sense vbp vbpc vbnc vbn vdd 0 kl_ota
vcdop cdop cm 0
vcdon cdon cm 0
.else
vsense sense cmfb 0
.endif

* integrating capacitors
xcip outp rn cap_cmim w={ci*1e-6} l={ci*1e-6}
xcin outn rp cap_cmim w={ci*1e-6} l={ci*1e-6}
.if (ci2 > 0)
xcip2 outp rn cap_cmim w={ci2*1e-6} l={ci2*1e-6}
xcin2 outn rp cap_cmim w={ci2*1e-6} l={ci2*1e-6}
.endif

* right plates
xsrp1 rpp rn vdd 0 vdd 0 kl_switch
xsrp2 rpp rn vdd 0 vdd 0 kl_switch
xsrn1 rpn rp vdd 0 vdd 0 kl_switch
xsrn2 rpn rp vdd 0 vdd 0 kl_switch

* branches
xc1p l1p rpp cap_cmim w={b1*1e-6} l={b1*1e-6}
xs1p l1p cm vdd 0 vdd 0 kl_switch
xc1n l1n rpn cap_cmim w={b1*1e-6} l={b1*1e-6}
xs1n l1n cm vdd 0 vdd 0 kl_switch
xc2p l2p rpp cap_cmim w={b2*1e-6} l={b2*1e-6}
xs2p l2p cm vdd 0 vdd 0 kl_switch
xc2n l2n rpn cap_cmim w={b2*1e-6} l={b2*1e-6}
xs2n l2n cm vdd 0 vdd 0 kl_switch
.if (damp > 0)
xcdp ldp rpp cap_cmim w={damp*1e-6} l={damp*1e-6}
xsdp ldp outp vdd 0 vdd 0 kl_switch
xcdn ldn rpn cap_cmim w={damp*1e-6} l={damp*1e-6}
xsdn ldn outn vdd 0 vdd 0 kl_switch
.endif

* estimated wiring
cwop outp 0 30f
cwon outn 0 30f
cwrp rp 0 30f
cwrn rn 0 30f
cwpp rpp 0 25f
cwpn rpn 0 25f
cw1p l1p 0 10f
cw1n l1n 0 10f
cw2p l2p 0 10f
cw2n l2n 0 10f
.ends integrating

* HOLDING PHASE
* The inputs see CI, the OTA and 50 fF of wiring and switch junctions. Each output drives the
* branches of the neighbours, whose right plates sit on their virtual grounds (held here at
* VCMI), through one switch on each plate.
.subckt holding vdd cm ci=1 ci2=0 h1=1 h2=0 share=1 cut=0
ib vdd bias {ibias}
xbias bias vbp vbpc vbnc vbn vcmi vcmr vdd 0 kl_bias
bgnd vgnd 0 v='v(vcmi)'
xota ip in outp outn cmfb vbp vbpc vbnc vbn vdd 0 kl_ota

* CMFB in refresh (share = 0) or sharing (share = 1)
.if (share > 0)
xcmfb outp outn sense cm vcmr 0 vdd vdd 0 vdd 0 kl_cmfb
.else
xcmfb outp outn sense cm vcmr vdd 0 0 vdd vdd 0 kl_cmfb
.endif

* dummy input load on the returned nodes
xdummy rp rn dop don vcmr vbp vbpc vbnc vbn vdd 0 kl_ota
vdop dop cm 0
vdon don cm 0

* loop cut and servos
esp sp vgnd outn cm 1
esn sn vgnd outp cm 1
lsp sp ip 1e9
lsn sn in 1e9
cip ip acp 1
cin in acn 1
vacp acp 0 dc 0 ac {0.5 * (1 - cut)}
vacn acn 0 dc 0 ac {-0.5 * (1 - cut)}
lrp rp sp 1e12
lrn rn sn 1e12
ecm csum vcmr poly(2) outp 0 outn 0 0 0.5 0.5
vcmo cs csum {-vcm}
lcm cs cmfb 1e9

* common-mode loop cut
* With cut = 1 the OTA's cmfb input is driven through 1 F, and the sense node returns into the
* cmfb input of a second OTA, so the common-mode loop is open and loaded as when closed. The
* differential drive is then off. The OTA inputs stay at AC ground, because the tail keeps the
* input common mode out of the outputs.
.if (cut > 0)
ccut cmfb accm 1
vaccm accm 0 dc 0 ac 1
lsense sense cmfb 1e12
xcmdummy vgnd vgnd cdop cdon sense vbp vbpc vbnc vbn vdd 0 kl_ota
vcdop cdop cm 0
vcdon cdon cm 0
.else
vsense sense cmfb 0
.endif

* integrating capacitors
xcip outp rn cap_cmim w={ci*1e-6} l={ci*1e-6}
xcin outn rp cap_cmim w={ci*1e-6} l={ci*1e-6}
.if (ci2 > 0)
xcip2 outp rn cap_cmim w={ci2*1e-6} l={ci2*1e-6}
xcin2 outn rp cap_cmim w={ci2*1e-6} l={ci2*1e-6}
.endif

* loads of the neighbours
xs1p outp l1p vdd 0 vdd 0 kl_switch
xc1p l1p r1p cap_cmim w={h1*1e-6} l={h1*1e-6}
xr1p r1p vgnd vdd 0 vdd 0 kl_switch
xs1n outn l1n vdd 0 vdd 0 kl_switch
xc1n l1n r1n cap_cmim w={h1*1e-6} l={h1*1e-6}
xr1n r1n vgnd vdd 0 vdd 0 kl_switch
.if (h2 > 0)
xs2p outp l2p vdd 0 vdd 0 kl_switch
xc2p l2p r2p cap_cmim w={h2*1e-6} l={h2*1e-6}
xr2p r2p vgnd vdd 0 vdd 0 kl_switch
xs2n outn l2n vdd 0 vdd 0 kl_switch
xc2n l2n r2n cap_cmim w={h2*1e-6} l={h2*1e-6}
xr2n r2n vgnd vdd 0 vdd 0 kl_switch
.endif

* estimated wiring
cwop outp 0 30f
cwon outn 0 30f
cwrp rp 0 50f
cwrn rn 0 50f
.ends holding

* LOOPS
* Capacitor sides in um from circuit/kl_ladder.txt. Integrator 4 carries 0.45 pF of trim array
* on its virtual ground and the 1 pF ADC sampling capacitor in its holding phase. The two phases
* are two passes, because eight loops in one operating point do not converge. Two more passes
* cut the common-mode loops instead.
.param phase=1
.param cut=0
.if (phase == 1)
x1 vdd cm integrating ci=47.635 b1=23.983 b2=19.947 damp=22.739 cut={cut}
x2 vdd cm integrating ci=54.575 ci2=54.575 b1=25.603 b2=19.947 share=1 cut={cut}
x3 vdd cm integrating ci=50.923 ci2=50.923 b1=23.595 b2=19.947 cut={cut}
x4 vdd cm integrating ci=41.793 b1=20.955 b2=17.27 damp=19.947 share=1 cut={cut}
.else
x1 vdd cm holding ci=47.635 h1=25.603 cut={cut}
x2 vdd cm holding ci=54.575 ci2=54.575 h1=19.947 h2=23.595 share=0 cut={cut}
x3 vdd cm holding ci=50.923 ci2=50.923 h1=19.947 h2=20.955 cut={cut}
x4 vdd cm holding ci=41.793 h1=19.947 h2=25.77 share=0 cut={cut}
.endif

.control
set num_threads=1

* LOOP GAIN
* A loop with no unity crossing has no margin, so the run stops with an error and prints none.
* Each pass starts from an empty plot, so a failed analysis cannot leave the previous pass's
* vectors in reach.
* The gain margin is printed as well, because a peaking boost loop shows there first. The sweep
* starts at 1 kHz, below the dominant pole of every loop; lower down, gate leakage at the
* virtual ground takes over from CI in the hot corner and the loop gain no longer means much.
* Passes 1 and 2 are the differential loops in the integrating and holding phases, passes 3
* and 4 the common-mode loops in the same phases.
let failed = 0
foreach pass 1 2 3 4
  if $pass = 2
    alterparam phase=2
    reset
  end
  if $pass = 3
    alterparam phase=1
    alterparam cut=1
    reset
  end
  if $pass = 4
    alterparam phase=2
    reset
  end
  setplot new
  ac dec 50 1k 10g
  set plot_$pass = $curplot
  foreach n 1 2 3 4
    if $pass < 3
      let t = -(v(x{$n}.rp)-v(x{$n}.rn))/(v(x{$n}.ip)-v(x{$n}.in))
    else
      let t = -v(x{$n}.sense)/v(x{$n}.cmfb)
    end
    let mag = db(t)
    let ph = 180/pi*cph(t)
    let f = real(frequency)

    * every fall through 0 dB, interpolated on a log frequency axis; the worst one counts,
    * so that a peak which rises back above 0 dB is judged too
    let ugf = -1
    let phu = 1000
    let k = 1
    while k < length(mag)
      if mag[k-1] > 0
        if mag[k] <= 0
          let a = mag[k-1]/(mag[k-1]-mag[k])
          let phk = ph[k-1] + a*(ph[k]-ph[k-1])
          if ugf < 0
            let ugf = f[k-1]*(f[k]/f[k-1])^a
          end
          if phk < phu
            let phu = phk
          end
        end
      end
      let k = k + 1
    end
    if ugf < 0
      let phu = -1000
    end

    * first fall through -180 deg, for the gain margin
    let gmar = 1000
    let k = 1
    while k < length(ph)
      if ph[k-1] > -180
        if ph[k] <= -180
          let a = (ph[k-1]+180)/(ph[k-1]-ph[k])
          let gmar = -(mag[k-1] + a*(mag[k]-mag[k-1]))
          break
        end
      end
      let k = k + 1
    end

    let pm{$n} = 180 + phu
    let gm{$n} = gmar
    let ugf{$n} = ugf
    let dc{$n} = mag[0]
    if ugf <= 0
      echo "error: loop of integrator $n in pass $pass has no unity-gain crossing"
      let failed = failed + 1
    end
    if phu < -900
      let failed = failed + 1
    end
  end
end

* WORSE PHASE
foreach n 1 2 3 4
  let pm_i = {$plot_1}.pm{$n}
  let pm_h = {$plot_2}.pm{$n}
  let ugf_i = {$plot_1}.ugf{$n}
  let ugf_h = {$plot_2}.ugf{$n}
  let gm_i = {$plot_1}.gm{$n}
  let gm_h = {$plot_2}.gm{$n}
  let dc_i = {$plot_1}.dc{$n}
  let dc_h = {$plot_2}.dc{$n}
  let pm = pm_i
  let ugf = ugf_i
  if pm_h < pm_i
    let pm = pm_h
    let ugf = ugf_h
  end
  let dc = dc_i
  if dc_h < dc_i
    let dc = dc_h
  end
  let gmar = gm_i
  if gm_h < gm_i
    let gmar = gm_h
  end
  let ugf_mhz = ugf/1e6
  let ugf_i_mhz = ugf_i/1e6
  let ugf_h_mhz = ugf_h/1e6
  if failed = 0
    echo "phase_margin_{$n}_deg = $&pm"
    echo "phase_margin_{$n}_integrating_deg = $&pm_i"
    echo "phase_margin_{$n}_hold_deg = $&pm_h"
    echo "unity_gain_{$n}_mhz = $&ugf_mhz"
    echo "unity_gain_{$n}_integrating_mhz = $&ugf_i_mhz"
    echo "unity_gain_{$n}_hold_mhz = $&ugf_h_mhz"
    echo "dc_gain_{$n}_db = $&dc"
    if gmar < 999
      echo "gain_margin_{$n}_db = $&gmar"
    else
      echo "note: loop of integrator $n never reaches -180 deg below 10 GHz"
    end
  end
end

* WORSE CMFB STATE
* Every CMFB shares in P2, so integrators 1 and 3 refresh in their integrating phase (pass 3)
* and integrators 2 and 4 in their holding phase (pass 4).
foreach n 1 2 3 4
  if $n = 1 | $n = 3
    set refresh_plot = $plot_3
    set sharing_plot = $plot_4
  else
    set refresh_plot = $plot_4
    set sharing_plot = $plot_3
  end
  let pm_r = {$refresh_plot}.pm{$n}
  let pm_s = {$sharing_plot}.pm{$n}
  let ugf_r = {$refresh_plot}.ugf{$n}
  let ugf_s = {$sharing_plot}.ugf{$n}
  let gm_r = {$refresh_plot}.gm{$n}
  let gm_s = {$sharing_plot}.gm{$n}
  let dc_r = {$refresh_plot}.dc{$n}
  let dc_s = {$sharing_plot}.dc{$n}
  let pm = pm_r
  let ugf = ugf_r
  if pm_s < pm_r
    let pm = pm_s
    let ugf = ugf_s
  end
  let dc = dc_r
  if dc_s < dc_r
    let dc = dc_s
  end
  let gmar = gm_r
  if gm_s < gm_r
    let gmar = gm_s
  end
  let ugf_mhz = ugf/1e6
  let ugf_r_mhz = ugf_r/1e6
  let ugf_s_mhz = ugf_s/1e6
  if failed = 0
    echo "cm_phase_margin_{$n}_deg = $&pm"
    echo "cm_phase_margin_{$n}_refresh_deg = $&pm_r"
    echo "cm_phase_margin_{$n}_sharing_deg = $&pm_s"
    echo "cm_unity_gain_{$n}_mhz = $&ugf_mhz"
    echo "cm_unity_gain_{$n}_refresh_mhz = $&ugf_r_mhz"
    echo "cm_unity_gain_{$n}_sharing_mhz = $&ugf_s_mhz"
    echo "cm_dc_gain_{$n}_db = $&dc"
    if gmar < 999
      echo "cm_gain_margin_{$n}_db = $&gmar"
    else
      echo "note: common-mode loop of integrator $n never reaches -180 deg below 10 GHz"
    end
  end
end

if failed > 0
  quit 1
end
.endc

.end
