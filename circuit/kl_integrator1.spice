.subckt kl_integrator1 inp inn fromp fromn outp outn p1 p1n p1e p1en p2 p2n p2e p2en rst rstn
+ vcm vcmi vbp vbpc vbnc vbn vcmr vdd vss

* Integrates in P1. inp/inn come from the prefilter, fromp/fromn from integrator 2.
* A capacitor whose right plate is rpp steers outp through vgn, and rpn steers outn.

* AMPLIFIER
xota vgp vgn outp outn cmfb vbp vbpc vbnc vbn vdd vss kl_ota
xcmfb outp outn cmfb vcm vcmr p1 p1n p2 p2n vdd vss kl_cmfb

* INTEGRATING CAPACITORS
* 3.4112 pF, ratios from circuit/kl_ladder.txt
xcip outp vgn cap_cmim w=47.635u l=47.635u
xcin outn vgp cap_cmim w=47.635u l=47.635u

* RIGHT PLATES
* Every branch shares one right-plate node per side, 2.25 pF, which one switch settles with
* 2.7 kOhm x 2.25 pF = 6 ns at slow_1p08V_0C.
xsrpp1 rpp vgn p1e p1en vdd vss kl_switch
xsrpn1 rpn vgp p1e p1en vdd vss kl_switch
xsrpp2 rpp vcmi p2e p2en vdd vss kl_switch
xsrpn2 rpn vcmi p2e p2en vdd vss kl_switch

* INPUT BRANCH
* 0.8666 pF, cross-coupled for a positive coefficient, raised 0.967% for the source loading
xsinp1 linp inn p1 p1n vdd vss kl_switch
xsinp2 linp vcm p2 p2n vdd vss kl_switch
xcinp linp rpp cap_cmim w=23.983u l=23.983u
xsinn1 linn inp p1 p1n vdd vss kl_switch
xsinn2 linn vcm p2 p2n vdd vss kl_switch
xcinn linn rpn cap_cmim w=23.983u l=23.983u

* SOURCE TERMINATION
* 0.7792 pF sampling its own output in the same phase
xsdap1 ldap outp p1 p1n vdd vss kl_switch
xsdap2 ldap vcm p2 p2n vdd vss kl_switch
xcdap ldap rpp cap_cmim w=22.739u l=22.739u
xsdan1 ldan outn p1 p1n vdd vss kl_switch
xsdan2 ldan vcm p2 p2n vdd vss kl_switch
xcdan ldan rpn cap_cmim w=22.739u l=22.739u

* FEEDBACK FROM INTEGRATOR 2
* 0.6 pF, negative coefficient
xsfbp1 lfbp fromp p1 p1n vdd vss kl_switch
xsfbp2 lfbp vcm p2 p2n vdd vss kl_switch
xcfbp lfbp rpp cap_cmim w=19.947u l=19.947u
xsfbn1 lfbn fromn p1 p1n vdd vss kl_switch
xsfbn2 lfbn vcm p2 p2n vdd vss kl_switch
xcfbn lfbn rpn cap_cmim w=19.947u l=19.947u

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
cwire_linp linp vss 10f
cwire_linn linn vss 10f
cwire_ldap ldap vss 10f
cwire_ldan ldan vss 10f
cwire_lfbp lfbp vss 10f
cwire_lfbn lfbn vss 10f

.ends kl_integrator1
