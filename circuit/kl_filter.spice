.subckt kl_filter inp inn outp outn clk rst_n ibias vcm vrefp vrefn
+ trim0 trim1 trim2 trim3 trim4 trim5 trim_sign vdd vss

* PREFILTER
xpre inp inn fp fn vss kl_prefilter

* BIAS AND PHASES
xbias ibias vbp vbpc vbnc vbn vcmi vcmr vdd vss kl_bias
xphases clk rst_n p1 p1n p1e p1en p2 p2n p2e p2en rst rstn vdd vss kl_phases

* LEAPFROG
xint1 fp fn o2p o2n o1p o1n p1 p1n p1e p1en p2 p2n p2e p2en rst rstn
+ vcm vcmi vbp vbpc vbnc vbn vcmr vdd vss kl_integrator1
xint2 o1p o1n o3p o3n o2p o2n p1 p1n p1e p1en p2 p2n p2e p2en rst rstn
+ vcm vcmi vbp vbpc vbnc vbn vcmr vdd vss kl_integrator2
xint3 o2p o2n outp outn o3p o3n p1 p1n p1e p1en p2 p2n p2e p2en rst rstn
+ vcm vcmi vbp vbpc vbnc vbn vcmr vdd vss kl_integrator3
xint4 o3p o3n outp outn p1 p1n p1e p1en p2 p2n p2e p2en rst rstn
+ vcm vcmi vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_sign vbp vbpc vbnc vbn vcmr vdd vss
+ kl_integrator4

* ESTIMATED WIRING
* Phase lines run the length of the four integrators, about 600 um of Metal2 each.
cwire_p1 p1 vss 120f
cwire_p1n p1n vss 120f
cwire_p1e p1e vss 120f
cwire_p1en p1en vss 120f
cwire_p2 p2 vss 120f
cwire_p2n p2n vss 120f
cwire_p2e p2e vss 120f
cwire_p2en p2en vss 120f
cwire_rst rst vss 120f
cwire_rstn rstn vss 120f
cwire_o1p o1p vss 40f
cwire_o1n o1n vss 40f
cwire_o2p o2p vss 40f
cwire_o2n o2n vss 40f
cwire_o3p o3p vss 40f
cwire_o3n o3n vss 40f
cwire_fp fp vss 30f
cwire_fn fn vss 30f
cwire_vcmi vcmi vss 80f

* REFERENCE DECOUPLING
* VCM and the trim references arrive through a few hundred ohms from the ADC. 10 pF holds the
* switching kick on VCM near 1 mV and settles it in a few ns. 1 pF on each trim reference
* keeps its pin at nanoseconds of time constant.
xcvcm1 vcm vss cap_cmim w=57.7u l=57.7u  ; 5 pF, below MIM.g
xcvcm2 vcm vss cap_cmim w=57.7u l=57.7u
xcvrefp vrefp vss cap_cmim w=25.77u l=25.77u  ; 1 pF
xcvrefn vrefn vss cap_cmim w=25.77u l=25.77u

.ends kl_filter
