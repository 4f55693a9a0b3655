.subckt kl_bias ibias vbp vbpc vbnc vbn vcmi vcmr vdd vss

* INPUT MIRROR
xnin ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; long, so that the drain swing of its mirror moves little current
xnmr vbpc ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS LINES
* vbpr and vbpc feed the cascoded mirrors here, whose outputs keep the reference's 0.19 V of Vsd.
* The resistor puts the top source drains 0.19 V under VDD. That keeps them 20 mV out of
* triode at 105 C, and still leaves the PMOS cascode room for an output near 0.80 V at 1.08 V.
xrp vbpr vbpc vss rppd w=1u l=75u b=0  ; 19.5 kOhm
xpcr vbpr vbpc psr vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS cascode unit, 10 uA
xpsr psr vbpr vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS unit, 10 uA, wide for a low saturation voltage

* NMOS LINES
* IBIAS mirrored back down through the resistor into a diode gives vbnc one cascode Vgs above a
* folding level near 0.24 V, which keeps the long sinks 60 mV out of triode at 105 C.
xpsn psn vbpr vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS unit
xpcn vbnc vbpc psn vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS cascode unit
xrn vbnc ndiode vss rppd w=1u l=100u b=0  ; 26 kOhm
xnd ndiode ndiode vss vss sg13_lv_nmos w=36u l=3u ng=4  ; 10 uA diode at the sinks' density

* SINK REFERENCE
* The sinks' reference carries 10 uA with its drain at the folding level: its cascode has the
* density of the OTA's folding follower and the same gate, vbnc. Its gate cannot come from that
* drain through a diode connection, because at ff and 105 C it lies under the folding level, so a
* follower from the cascode's drain drives it. The sinks then carry 2.49 to 2.51 times the
* reference over the corners and crossings, where the diode through a cascode in triode gave up
* to 2.7 times.
xpse pse vbpr vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS unit, 10 uA
xpce nsense vbpc pse vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS cascode unit
xncr nsense vbnc nsr vss sg13_lv_nmos w=36u l=3u ng=4  ; at the folding follower's density, so nsr sits at the folding level
xnsr nsr vbnl vss vss sg13_lv_nmos w=36u l=3u ng=4  ; the reference, four 9/3 um fingers like the OTA sinks
xnf vdd nsense vbnl vss sg13_lv_nmos w=1u l=2u ng=1  ; 2.5 uA, narrow for the Vgs that keeps xncr saturated at ff 105 C and xpce at ss 0 C
xnpd vbnl vbnl vss vss sg13_lv_nmos w=9u l=3u ng=1  ; follower load, one bias finger
xcse nsense vss cap_cmim w=36.5u l=36.5u  ; 2 pF, the loop's dominant pole: 1.9 to 3.7 MHz crossover, 78 to 80 degrees
xrbn vbnl vbn vss rppd w=1u l=77u b=0  ; 20 kOhm, keeps the OTAs' 18 pF of sink gates off the follower

* VCMI
* Half of VCMI comes from 10 uA into the resistor pair and half from the supply divider. The
* resistor corner and the supply corner then cancel, and VCMI falls with VDD, where the input
* pair has the least headroom.
xpsv psv vbpr vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS unit
xpcv vcmi vbpc psv vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS cascode unit
xrv1 vcmi vss vss rppd w=1u l=64.3u b=0  ; 16.7 kOhm
xrv2 vdd vcmi vss rppd w=1u l=452u b=0  ; 117 kOhm

* VCMI DECOUPLING
xcv1 vcmi vss cap_cmim w=57.7u l=57.7u  ; 5 pF, below MIM.g
xcv2 vcmi vss cap_cmim w=57.7u l=57.7u  ; 5 pF, so the reset and right-plate kicks stay within a few mV

* COMMON-MODE REFERENCE
* Half an OTA whose top source takes its gate from its own output, so that it carries exactly
* the sink's current less the pair's, with every mirror output at the drain voltage of the OTA's
* own. The CMFB refreshes to vcm - vcmr, so at balance the OTA's top sources sit at vcmr with
* their outputs at VCM, and the ratio errors of the three mirrors no longer reach the output
* common mode. This output sits a top-source Vsg under VDD rather than at VCM, which the two
* cascodes take with less than a millivolt of output shift.
xrtail rtail vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=8  ; half the OTA tail, 20 uA
xrin rfold vcmi rtail rtail sg13_lv_pmos w=120u l=1u ng=12  ; one input device at VCMI, so the tail sees its drain voltage
xrsink rfold vbn vss vss sg13_lv_nmos w=90u l=3u ng=10  ; one folding sink, 25 uA
xrcasn vcmr vbnc rfold vss sg13_lv_nmos w=18u l=3u ng=2  ; two follower fingers at 5 uA, so rfold sits at the OTA's folding level
xrcasp vcmr vbpc rtop vdd sg13_lv_pmos w=20u l=0.5u ng=2  ; as the OTA's PMOS cascode
xrtop rtop vcmr vdd vdd sg13_lv_pmos w=20u l=1u ng=2  ; as one OTA top source

* TAIL REFERENCE
* vbp drives the OTA tails and the boost tails. Its reference carries the sinks' reference
* current with its drain at the tails' drain voltage, VCMI plus the pair's Vsg, which tlevel
* copies through one input device. That drain sits up to 0.4 V under the reference's gate at ff
* and 105 C and 0.1 V over it at ss and 0 C, so an amplifier holds it there, with the Miller
* capacitor around the reference for its compensation. The tails then carry 4.000 times the
* reference at every corner and crossing, where a reference at 0.19 V of Vsd gave up to 4.23.
xpsg psg vbpr vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS unit
xpcg tlevel vbpc psg vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS cascode unit
xpig vss vcmi tlevel tlevel sg13_lv_pmos w=60u l=1u ng=6  ; six pair fingers at 10 uA, the pair's density
xptr ptail vbpl vdd vdd sg13_lv_pmos w=40u l=1u ng=4  ; the reference, four 10/1 um fingers like the tails
xnmc ptail vbnc nmt vss sg13_lv_nmos w=36u l=3u ng=4  ; as the sinks' reference cascode
xnmt nmt vbn vss vss sg13_lv_nmos w=36u l=3u ng=4  ; carries the sinks' reference current
xta1 tad ptail tat vss sg13_lv_nmos w=4u l=1u ng=1  ; NMOS pair, since both inputs sit near 0.6 V and vbpl reaches VDD less 0.3 V
xta2 vbpl tlevel tat vss sg13_lv_nmos w=4u l=1u ng=1
xta3 tad tad vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xta4 vbpl tad vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xtat tat vbn vss vss sg13_lv_nmos w=9u l=3u ng=1  ; 2.5 uA, one bias finger
xctc vbpl ptail cap_cmim w=36.5u l=36.5u  ; 2 pF: 1.4 to 2.7 MHz crossover, 73 to 75 degrees with 5 pF of tail gates on vbp
xrbp vbpl vbp vss rppd w=1u l=77u b=0  ; 20 kOhm, keeps the tail gates off the amplifier's output

* COMMON-MODE REFERENCE DECOUPLING
xcvr vcmr vss cap_cmim w=36.5u l=36.5u  ; 2 pF, holds the line against the refresh capacitors of four CMFBs

.ends kl_bias
