.subckt kl_bias ibias vbp vbpc vbnc vbn vcmi vdd vss

* NMOS LINES
* IBIAS enters at vbnc and drops 0.2 V across the resistor to vbn, which sets the sink drain
* 0.2 V below the cascode gate shift. Every line follows IBIAS directly, so there is no second state.
xrn vbnc vbn vss rppd w=1u l=74u b=0
xncr vbn vbnc nsrc vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnsr nsrc vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS LINES
* 10 uA mirrored up, with 0.15 V across the resistor for the top source drain
xnsp nsp vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xncp vbpc vbnc nsp vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrp vbp vbpc vss rppd w=1u l=55.5u b=0
xpcr vbp vbpc psrc vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpsr psrc vbp vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* VCMI
* Half of VCMI comes from 10 uA into the resistor pair and half from the supply divider. The
* resistor corner and the supply corner then cancel, and VCMI falls with VDD, where the input
* pair has the least headroom.
xpsv psv vbp vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpcv vcmi vbpc psv vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrv1 vcmi vss vss rppd w=1u l=63u b=0
xrv2 vdd vcmi vss rppd w=1u l=444u b=0

* VCMI DECOUPLING
* 10 pF in two devices below MIM.g
xcv1 vcmi vss cap_cmim w=57.7u l=57.7u
xcv2 vcmi vss cap_cmim w=57.7u l=57.7u

.ends kl_bias
