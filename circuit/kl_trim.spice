.subckt kl_trim platep platen vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_sign
+ p1 p1n p2 p2n vcm vdd vss

* platep is the shared right plate that steers OUTP in integrator 4, platen steers OUTN.
* A set bit swings its left plate from ra in P1 to rb in P2 on the P half, and the other way on
* the N half, so each clock moves C*vref per side into integrator 4. The two ladder terminations
* halve the DC effect, so an LSB of 3 fF against the 0.6 pF load termination is
* 3f x 50 mV / 0.6p = 0.25 mV differential at the output and at the input.

* PIN COMPLEMENTS
xinv0 trim0n trim0 vdd vss sg13g2_inv_1
xinv1 trim1n trim1 vdd vss sg13g2_inv_1
xinv2 trim2n trim2 vdd vss sg13g2_inv_1
xinv3 trim3n trim3 vdd vss sg13g2_inv_1
xinv4 trim4n trim4 vdd vss sg13g2_inv_1
xinv5 trim5n trim5 vdd vss sg13g2_inv_1
xinvs trim_signn trim_sign vdd vss sg13g2_inv_1

* SIGN
* TRIM_SIGN low gives ra = VREFP and rb = VREFN, so a positive code raises the output.
xsra1 ra vrefp trim_signn trim_sign vdd vss kl_switch
xsra2 ra vrefn trim_sign trim_signn vdd vss kl_switch
xsrb1 rb vrefn trim_signn trim_sign vdd vss kl_switch
xsrb2 rb vrefp trim_sign trim_signn vdd vss kl_switch

* PHASE SELECT
xssp1 sp ra p1 p1n vdd vss kl_switch
xssp2 sp rb p2 p2n vdd vss kl_switch
xssn1 sn rb p1 p1n vdd vss kl_switch
xssn2 sn ra p2 p2n vdd vss kl_switch

* BIT SWITCHES
* A cleared bit parks its left plate on VCM, so its capacitor moves no charge.
xsb0p l0p sp trim0 trim0n vdd vss kl_switch
xsv0p l0p vcm trim0n trim0 vdd vss kl_switch
xsb0n l0n sn trim0 trim0n vdd vss kl_switch
xsv0n l0n vcm trim0n trim0 vdd vss kl_switch
xsb1p l1p sp trim1 trim1n vdd vss kl_switch
xsv1p l1p vcm trim1n trim1 vdd vss kl_switch
xsb1n l1n sn trim1 trim1n vdd vss kl_switch
xsv1n l1n vcm trim1n trim1 vdd vss kl_switch
xsb2p l2p sp trim2 trim2n vdd vss kl_switch
xsv2p l2p vcm trim2n trim2 vdd vss kl_switch
xsb2n l2n sn trim2 trim2n vdd vss kl_switch
xsv2n l2n vcm trim2n trim2 vdd vss kl_switch
xsb3p l3p sp trim3 trim3n vdd vss kl_switch
xsv3p l3p vcm trim3n trim3 vdd vss kl_switch
xsb3n l3n sn trim3 trim3n vdd vss kl_switch
xsv3n l3n vcm trim3n trim3 vdd vss kl_switch
xsb4p l4p sp trim4 trim4n vdd vss kl_switch
xsv4p l4p vcm trim4n trim4 vdd vss kl_switch
xsb4n l4n sn trim4 trim4n vdd vss kl_switch
xsv4n l4n vcm trim4n trim4 vdd vss kl_switch
xsb5p l5p sp trim5 trim5n vdd vss kl_switch
xsv5p l5p vcm trim5n trim5 vdd vss kl_switch
xsb5n l5n sn trim5 trim5n vdd vss kl_switch
xsv5n l5n vcm trim5n trim5 vdd vss kl_switch

* BINARY CAPACITORS
* Squares sized with the edge term, 1.5 fF/um2 plus 40 aF/um: 3, 6, 12, 24, 48 and 96 fF.
* The 1.86 um2 LSB is above the 1.3 um2 of MIM.f.
xc0p l0p platep cap_cmim w=1.362u l=1.362u
xc0n l0n platen cap_cmim w=1.362u l=1.362u
xc1p l1p platep cap_cmim w=1.947u l=1.947u
xc1n l1n platen cap_cmim w=1.947u l=1.947u
xc2p l2p platep cap_cmim w=2.776u l=2.776u
xc2n l2n platen cap_cmim w=2.776u l=2.776u
xc3p l3p platep cap_cmim w=3.947u l=3.947u
xc3n l3n platen cap_cmim w=3.947u l=3.947u
xc4p l4p platep cap_cmim w=5.604u l=5.604u
xc4n l4n platen cap_cmim w=5.604u l=5.604u
xc5p l5p platep cap_cmim w=7.947u l=7.947u
xc5n l5n platen cap_cmim w=7.947u l=7.947u

* ESTIMATED WIRING
cwire_sp sp vss 15f
cwire_sn sn vss 15f
cwire_ra ra vss 10f
cwire_rb rb vss 10f

.ends kl_trim
