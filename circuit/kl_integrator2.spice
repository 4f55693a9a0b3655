.subckt kl_integrator2 fromp1 fromn1 fromp3 fromn3 outp outn p1 p1n p1e p1en p2 p2n p2e p2en rst rstn
+ vcm vcmi vbp vbpc vbnc vbn vcmr vdd vss

* Integrates in P2. fromp1/fromn1 come from integrator 1, fromp3/fromn3 from integrator 3.
* A capacitor whose right plate is rpp steers outp through vgn, and rpn steers outn.

* AMPLIFIER
xota vgp vgn outp outn cmfb vbp vbpc vbnc vbn vdd vss kl_ota
xcmfb outp outn cmfb vcm vcmr p1 p1n p2 p2n vdd vss kl_cmfb

* INTEGRATING CAPACITORS
* 8.9526 pF in two devices, each below MIM.g
xcip1 outp vgn cap_cmim w=54.575u l=54.575u
xcip2 outp vgn cap_cmim w=54.575u l=54.575u
xcin1 outn vgp cap_cmim w=54.575u l=54.575u
xcin2 outn vgp cap_cmim w=54.575u l=54.575u

* RIGHT PLATES
* Every branch shares one right-plate node per side, 1.59 pF
xsrpp1 rpp vgn p2e p2en vdd vss kl_switch
xsrpn1 rpn vgp p2e p2en vdd vss kl_switch
xsrpp2 rpp vcmi p1e p1en vdd vss kl_switch
xsrpn2 rpn vcmi p1e p1en vdd vss kl_switch

* FROM INTEGRATOR 1
* 0.9874 pF, cross-coupled for a positive coefficient
xsf1p1 lf1p fromn1 p2 p2n vdd vss kl_switch
xsf1p2 lf1p vcm p1 p1n vdd vss kl_switch
xcf1p lf1p rpp cap_cmim w=25.603u l=25.603u
xsf1n1 lf1n fromp1 p2 p2n vdd vss kl_switch
xsf1n2 lf1n vcm p1 p1n vdd vss kl_switch
xcf1n lf1n rpn cap_cmim w=25.603u l=25.603u

* FROM INTEGRATOR 3
* 0.6 pF, negative coefficient
xsf3p1 lf3p fromp3 p2 p2n vdd vss kl_switch
xsf3p2 lf3p vcm p1 p1n vdd vss kl_switch
xcf3p lf3p rpp cap_cmim w=19.947u l=19.947u
xsf3n1 lf3n fromn3 p2 p2n vdd vss kl_switch
xsf3n2 lf3n vcm p1 p1n vdd vss kl_switch
xcf3n lf3n rpn cap_cmim w=19.947u l=19.947u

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
cwire_lf1p lf1p vss 10f
cwire_lf1n lf1n vss 10f
cwire_lf3p lf3p vss 10f
cwire_lf3n lf3n vss 10f

.ends kl_integrator2
