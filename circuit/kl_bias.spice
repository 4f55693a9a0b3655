.subckt kl_bias ibias vbp vbpc vbnc vbn vcmi vdd vss

* INPUT MIRROR
xnin ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; long, so that the drain swing of its mirror moves little current
xnmr vbpc ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS LINES
* The resistor puts the top source drains 0.13 V under VDD, which leaves the PMOS cascode room
* for an output at 0.80 V on a 1.08 V supply.
xrp vbp vbpc vss rppd w=1u l=50.03u b=0  ; 13 kOhm
xpcr vbp vbpc psr vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS cascode unit, 10 uA
xpsr psr vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS unit, 10 uA, wide for a low saturation voltage

* NMOS LINES
* IBIAS mirrored back down through the resistor gives vbnc one cascode Vgs above a folding
* level near 0.17 V.
xpsn psn vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS unit
xpcn vbnc vbpc psn vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS cascode unit
xrn vbnc vbn vss rppd w=1u l=61.63u b=0  ; 16 kOhm
xncr vbn vbnc nsr vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; NMOS cascode unit, 10 uA
xnsr nsr vbn vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; NMOS unit, 10 uA

* VCMI
* Half of VCMI comes from 10 uA into the resistor pair and half from the supply divider. The
* resistor corner and the supply corner then cancel, and VCMI falls with VDD, where the input
* pair has the least headroom.
xpsv psv vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS unit
xpcv vcmi vbpc psv vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS cascode unit
xrv1 vcmi vss vss rppd w=1u l=64.3u b=0  ; 16.7 kOhm
xrv2 vdd vcmi vss rppd w=1u l=452u b=0  ; 117 kOhm

* VCMI DECOUPLING
xcv1 vcmi vss cap_cmim w=57.7u l=57.7u  ; 5 pF, below MIM.g
xcv2 vcmi vss cap_cmim w=57.7u l=57.7u  ; 5 pF, so the reset and right-plate kicks stay within a few mV

.ends kl_bias
