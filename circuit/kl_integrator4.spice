.subckt kl_integrator4 fromp3 fromn3 outp outn p1 p1n p1e p1en p2 p2n p2e p2en rst rstn
+ vcm vcmi vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_sign vbp vbpc vbnc vbn vcmr vdd vss

* Integrates in P2 and holds in P1, when the ADC samples outp/outn.
* A capacitor whose right plate is rpp steers outp through vgn, and rpn steers outn.

* AMPLIFIER
xota vgp vgn outp outn cmfb vbp vbpc vbnc vbn vdd vss kl_ota
xcmfb outp outn cmfb vcm vcmr p1 p1n p2 p2n vdd vss kl_cmfb

* Every capacitor names its TopMetal1 plate first. The Metal5 bottom plate, which carries the
* larger parasitic, sits on the driven side: the output, or a left plate.

* INTEGRATING CAPACITORS
* 2.6266 pF, ratios from circuit/kl_ladder.txt. The layout's array is built of 150.02 fF units
* (9.95 x 9.945 um), so each capacitor is whole units plus two equal smaller ones.
* 16 units and two of 113.16 fF
xcip1 vgn outp cap_cmim w=9.95u l=9.945u
xcip2 vgn outp cap_cmim w=9.95u l=9.945u
xcip3 vgn outp cap_cmim w=9.95u l=9.945u
xcip4 vgn outp cap_cmim w=9.95u l=9.945u
xcip5 vgn outp cap_cmim w=9.95u l=9.945u
xcip6 vgn outp cap_cmim w=9.95u l=9.945u
xcip7 vgn outp cap_cmim w=9.95u l=9.945u
xcip8 vgn outp cap_cmim w=9.95u l=9.945u
xcip9 vgn outp cap_cmim w=9.95u l=9.945u
xcip10 vgn outp cap_cmim w=9.95u l=9.945u
xcip11 vgn outp cap_cmim w=9.95u l=9.945u
xcip12 vgn outp cap_cmim w=9.95u l=9.945u
xcip13 vgn outp cap_cmim w=9.95u l=9.945u
xcip14 vgn outp cap_cmim w=9.95u l=9.945u
xcip15 vgn outp cap_cmim w=9.95u l=9.945u
xcip16 vgn outp cap_cmim w=9.95u l=9.945u
xcip17 vgn outp cap_cmim w=8.63u l=8.635u
xcip18 vgn outp cap_cmim w=8.63u l=8.635u
xcin1 vgp outn cap_cmim w=9.95u l=9.945u
xcin2 vgp outn cap_cmim w=9.95u l=9.945u
xcin3 vgp outn cap_cmim w=9.95u l=9.945u
xcin4 vgp outn cap_cmim w=9.95u l=9.945u
xcin5 vgp outn cap_cmim w=9.95u l=9.945u
xcin6 vgp outn cap_cmim w=9.95u l=9.945u
xcin7 vgp outn cap_cmim w=9.95u l=9.945u
xcin8 vgp outn cap_cmim w=9.95u l=9.945u
xcin9 vgp outn cap_cmim w=9.95u l=9.945u
xcin10 vgp outn cap_cmim w=9.95u l=9.945u
xcin11 vgp outn cap_cmim w=9.95u l=9.945u
xcin12 vgp outn cap_cmim w=9.95u l=9.945u
xcin13 vgp outn cap_cmim w=9.95u l=9.945u
xcin14 vgp outn cap_cmim w=9.95u l=9.945u
xcin15 vgp outn cap_cmim w=9.95u l=9.945u
xcin16 vgp outn cap_cmim w=9.95u l=9.945u
xcin17 vgp outn cap_cmim w=8.63u l=8.635u
xcin18 vgp outn cap_cmim w=8.63u l=8.635u

* RIGHT PLATES
* Every branch and the trim array share one right-plate node per side, 1.45 pF
xsrpp1 rpp vgn p2e p2en vdd vss kl_switch
xsrpn1 rpn vgp p2e p2en vdd vss kl_switch
xsrpp2 rpp vcmi p1e p1en vdd vss kl_switch
xsrpn2 rpn vcmi p1e p1en vdd vss kl_switch

* FROM INTEGRATOR 3
* 0.6620 pF, cross-coupled for a positive coefficient
xsf3p1 lf3p fromn3 p2 p2n vdd vss kl_switch
xsf3p2 lf3p vcm p1 p1n vdd vss kl_switch
* 4 units and two of 30.96 fF
xcf3p1 rpp lf3p cap_cmim w=9.95u l=9.945u
xcf3p2 rpp lf3p cap_cmim w=9.95u l=9.945u
xcf3p3 rpp lf3p cap_cmim w=9.95u l=9.945u
xcf3p4 rpp lf3p cap_cmim w=9.95u l=9.945u
xcf3p5 rpp lf3p cap_cmim w=4.49u l=4.49u
xcf3p6 rpp lf3p cap_cmim w=4.49u l=4.49u
xsf3n1 lf3n fromp3 p2 p2n vdd vss kl_switch
xsf3n2 lf3n vcm p1 p1n vdd vss kl_switch
xcf3n1 rpn lf3n cap_cmim w=9.95u l=9.945u
xcf3n2 rpn lf3n cap_cmim w=9.95u l=9.945u
xcf3n3 rpn lf3n cap_cmim w=9.95u l=9.945u
xcf3n4 rpn lf3n cap_cmim w=9.95u l=9.945u
xcf3n5 rpn lf3n cap_cmim w=4.49u l=4.49u
xcf3n6 rpn lf3n cap_cmim w=4.49u l=4.49u

* LOAD TERMINATION
* 0.6 pF sampling its own output in the same phase
xsdap1 ldap outp p2 p2n vdd vss kl_switch
xsdap2 ldap vcm p1 p1n vdd vss kl_switch
* 4 units
xcdap1 rpp ldap cap_cmim w=9.95u l=9.945u
xcdap2 rpp ldap cap_cmim w=9.95u l=9.945u
xcdap3 rpp ldap cap_cmim w=9.95u l=9.945u
xcdap4 rpp ldap cap_cmim w=9.95u l=9.945u
xsdan1 ldan outn p2 p2n vdd vss kl_switch
xsdan2 ldan vcm p1 p1n vdd vss kl_switch
xcdan1 rpn ldan cap_cmim w=9.95u l=9.945u
xcdan2 rpn ldan cap_cmim w=9.95u l=9.945u
xcdan3 rpn ldan cap_cmim w=9.95u l=9.945u
xcdan4 rpn ldan cap_cmim w=9.95u l=9.945u

* OFFSET TRIM
xtrim rpp rpn vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_sign p1 p1n p2 p2n vcm vdd vss kl_trim

* RESET
xsrsp vgp vcmi rst rstn vdd vss kl_switch
xsrsn vgn vcmi rst rstn vdd vss kl_switch
xsrso outp outn rst rstn vdd vss kl_switch

.ends kl_integrator4
