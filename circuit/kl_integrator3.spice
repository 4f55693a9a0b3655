.subckt kl_integrator3 fromp2 fromn2 fromp4 fromn4 outp outn p1 p1n p1e p1en p2 p2n p2e p2en rst rstn
+ vcm vcmi vbp vbpc vbnc vbn vcmr vdd vss

* Integrates in P1. fromp2/fromn2 come from integrator 2, fromp4/fromn4 from integrator 4.
* A capacitor whose right plate is rpp steers outp through vgn, and rpn steers outn.

* AMPLIFIER
xota vgp vgn outp outn cmfb vbp vbpc vbnc vbn vdd vss kl_ota
xcmfb outp outn cmfb vcm vcmr p1 p1n p2 p2n vdd vss kl_cmfb

* INTEGRATING CAPACITORS
* 7.7959 pF in two devices, each below MIM.g
xcip1 outp vgn cap_cmim w=50.923u l=50.923u
xcip2 outp vgn cap_cmim w=50.923u l=50.923u
xcin1 outn vgp cap_cmim w=50.923u l=50.923u
xcin2 outn vgp cap_cmim w=50.923u l=50.923u

* RIGHT PLATES
* Every branch shares one right-plate node per side, 1.44 pF
xsrpp1 rpp vgn p1e p1en vdd vss kl_switch
xsrpn1 rpn vgp p1e p1en vdd vss kl_switch
xsrpp2 rpp vcmi p2e p2en vdd vss kl_switch
xsrpn2 rpn vcmi p2e p2en vdd vss kl_switch

* FROM INTEGRATOR 2
* 0.8389 pF, cross-coupled for a positive coefficient
xsf2p1 lf2p fromn2 p1 p1n vdd vss kl_switch
xsf2p2 lf2p vcm p2 p2n vdd vss kl_switch
xcf2p lf2p rpp cap_cmim w=23.595u l=23.595u
xsf2n1 lf2n fromp2 p1 p1n vdd vss kl_switch
xsf2n2 lf2n vcm p2 p2n vdd vss kl_switch
xcf2n lf2n rpn cap_cmim w=23.595u l=23.595u

* FROM INTEGRATOR 4
* 0.6 pF, negative coefficient
xsf4p1 lf4p fromp4 p1 p1n vdd vss kl_switch
xsf4p2 lf4p vcm p2 p2n vdd vss kl_switch
xcf4p lf4p rpp cap_cmim w=19.947u l=19.947u
xsf4n1 lf4n fromn4 p1 p1n vdd vss kl_switch
xsf4n2 lf4n vcm p2 p2n vdd vss kl_switch
xcf4n lf4n rpn cap_cmim w=19.947u l=19.947u

* RESET
xsrsp vgp vcmi rst rstn vdd vss kl_switch
xsrsn vgn vcmi rst rstn vdd vss kl_switch
xsrso outp outn rst rstn vdd vss kl_switch

* ESTIMATED WIRING
cwire_outp outp vss 30f
cwire_outn outn vss 30f
cwire_vgp vgp vss 20f
cwire_vgn vgn vss 20f
cwire_rpp rpp vss 25f
cwire_rpn rpn vss 25f
cwire_lf2p lf2p vss 10f
cwire_lf2n lf2n vss 10f
cwire_lf4p lf4p vss 10f
cwire_lf4n lf4n vss 10f

.ends kl_integrator3
