.subckt kl_integrator4 fromp3 fromn3 outp outn p1 p1n p1e p1en p2 p2n p2e p2en rst rstn
+ vcm vcmi vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_sign vbp vbpc vbnc vbn vdd vss

* Integrates in P2 and holds in P1, when the ADC samples outp/outn.
* A capacitor whose right plate is rpp steers outp through vgn, and rpn steers outn.

* AMPLIFIER
xota vgp vgn outp outn cmfb vbp vbpc vbnc vbn vdd vss kl_ota
xcmfb outp outn cmfb vcm vbp p1 p1n p2 p2n vdd vss kl_cmfb

* INTEGRATING CAPACITORS
* 2.6266 pF, ratios from circuit/kl_ladder.txt
xcip outp vgn cap_cmim w=41.793u l=41.793u
xcin outn vgp cap_cmim w=41.793u l=41.793u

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
xcf3p lf3p rpp cap_cmim w=20.955u l=20.955u
xsf3n1 lf3n fromp3 p2 p2n vdd vss kl_switch
xsf3n2 lf3n vcm p1 p1n vdd vss kl_switch
xcf3n lf3n rpn cap_cmim w=20.955u l=20.955u

* LOAD TERMINATION
* 0.6 pF sampling its own output in the same phase
xsdap1 ldap outp p2 p2n vdd vss kl_switch
xsdap2 ldap vcm p1 p1n vdd vss kl_switch
xcdap ldap rpp cap_cmim w=19.947u l=19.947u
xsdan1 ldan outn p2 p2n vdd vss kl_switch
xsdan2 ldan vcm p1 p1n vdd vss kl_switch
xcdan ldan rpn cap_cmim w=19.947u l=19.947u

* OFFSET TRIM
xtrim rpp rpn vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_sign p1 p1n p2 p2n vcm vdd vss kl_trim

* RESET
xsrsp vgp vcmi rst rstn vdd vss kl_switch
xsrsn vgn vcmi rst rstn vdd vss kl_switch
xsrso outp outn rst rstn vdd vss kl_switch

* ESTIMATED WIRING
cwire_outp outp vss 40f
cwire_outn outn vss 40f
cwire_vgp vgp vss 20f
cwire_vgn vgn vss 20f
cwire_rpp rpp vss 30f
cwire_rpn rpn vss 30f
cwire_lf3p lf3p vss 10f
cwire_lf3n lf3n vss 10f
cwire_ldap ldap vss 10f
cwire_ldan ldan vss 10f

.ends kl_integrator4
