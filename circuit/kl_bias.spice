.subckt kl_bias ibias vbp vbpc vbnc vbn vcmi vcmr vdd vss

* INPUT MIRROR
xnin ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; long, so that the drain swing of its mirror moves little current
xnmr vbpc ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS LINES
* The resistor puts the top source drains 0.19 V under VDD. That keeps them 20 mV out of
* triode at 105 C, and still leaves the PMOS cascode room for an output near 0.80 V at 1.08 V.
xrp vbp vbpc vss rppd w=1u l=75u b=0  ; 19.5 kOhm
xpcr vbp vbpc psr vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS cascode unit, 10 uA
xpsr psr vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS unit, 10 uA, wide for a low saturation voltage

* NMOS LINES
* IBIAS mirrored back down through the resistor gives vbnc one cascode Vgs above a folding
* level near 0.24 V, which keeps the long sinks 60 mV out of triode at 105 C. The 0.26 V drop
* is more than the replica cascode's Vgs less its Vdsat, so xncr runs in triode and xnsr's
* drain sits 0.03 to 0.12 V under the folding level. The sinks then carry 2 to 8% over their
* ratio, which the common-mode reference below takes into its replica.
xpsn psn vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS unit
xpcn vbnc vbpc psn vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; PMOS cascode unit
xrn vbnc vbn vss rppd w=1u l=100u b=0  ; 26 kOhm
xncr vbn vbnc nsr vss sg13_lv_nmos w=36u l=3u ng=4  ; NMOS cascode unit, 10 uA, four bias fingers
xnsr nsr vbn vss vss sg13_lv_nmos w=36u l=3u ng=4  ; NMOS unit, 10 uA, four 9/3 um fingers like the OTA sinks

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

* COMMON-MODE REFERENCE DECOUPLING
xcvr vcmr vss cap_cmim w=36.5u l=36.5u  ; 2 pF, holds the line against the refresh capacitors of four CMFBs

.ends kl_bias
