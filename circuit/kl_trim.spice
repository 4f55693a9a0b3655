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
* Bit k is 2^k units of 3.0 fF (1.32 x 1.405 um, the kit's area and edge terms), in the
* layout's common-centroid array. The 1.85 um2 unit is above the 1.3 um2 of MIM.f.
xc0p1 platep l0p cap_cmim w=1.32u l=1.405u
xc0n1 platen l0n cap_cmim w=1.32u l=1.405u
xc1p1 platep l1p cap_cmim w=1.32u l=1.405u
xc1p2 platep l1p cap_cmim w=1.32u l=1.405u
xc1n1 platen l1n cap_cmim w=1.32u l=1.405u
xc1n2 platen l1n cap_cmim w=1.32u l=1.405u
xc2p1 platep l2p cap_cmim w=1.32u l=1.405u
xc2p2 platep l2p cap_cmim w=1.32u l=1.405u
xc2p3 platep l2p cap_cmim w=1.32u l=1.405u
xc2p4 platep l2p cap_cmim w=1.32u l=1.405u
xc2n1 platen l2n cap_cmim w=1.32u l=1.405u
xc2n2 platen l2n cap_cmim w=1.32u l=1.405u
xc2n3 platen l2n cap_cmim w=1.32u l=1.405u
xc2n4 platen l2n cap_cmim w=1.32u l=1.405u
xc3p1 platep l3p cap_cmim w=1.32u l=1.405u
xc3p2 platep l3p cap_cmim w=1.32u l=1.405u
xc3p3 platep l3p cap_cmim w=1.32u l=1.405u
xc3p4 platep l3p cap_cmim w=1.32u l=1.405u
xc3p5 platep l3p cap_cmim w=1.32u l=1.405u
xc3p6 platep l3p cap_cmim w=1.32u l=1.405u
xc3p7 platep l3p cap_cmim w=1.32u l=1.405u
xc3p8 platep l3p cap_cmim w=1.32u l=1.405u
xc3n1 platen l3n cap_cmim w=1.32u l=1.405u
xc3n2 platen l3n cap_cmim w=1.32u l=1.405u
xc3n3 platen l3n cap_cmim w=1.32u l=1.405u
xc3n4 platen l3n cap_cmim w=1.32u l=1.405u
xc3n5 platen l3n cap_cmim w=1.32u l=1.405u
xc3n6 platen l3n cap_cmim w=1.32u l=1.405u
xc3n7 platen l3n cap_cmim w=1.32u l=1.405u
xc3n8 platen l3n cap_cmim w=1.32u l=1.405u
xc4p1 platep l4p cap_cmim w=1.32u l=1.405u
xc4p2 platep l4p cap_cmim w=1.32u l=1.405u
xc4p3 platep l4p cap_cmim w=1.32u l=1.405u
xc4p4 platep l4p cap_cmim w=1.32u l=1.405u
xc4p5 platep l4p cap_cmim w=1.32u l=1.405u
xc4p6 platep l4p cap_cmim w=1.32u l=1.405u
xc4p7 platep l4p cap_cmim w=1.32u l=1.405u
xc4p8 platep l4p cap_cmim w=1.32u l=1.405u
xc4p9 platep l4p cap_cmim w=1.32u l=1.405u
xc4p10 platep l4p cap_cmim w=1.32u l=1.405u
xc4p11 platep l4p cap_cmim w=1.32u l=1.405u
xc4p12 platep l4p cap_cmim w=1.32u l=1.405u
xc4p13 platep l4p cap_cmim w=1.32u l=1.405u
xc4p14 platep l4p cap_cmim w=1.32u l=1.405u
xc4p15 platep l4p cap_cmim w=1.32u l=1.405u
xc4p16 platep l4p cap_cmim w=1.32u l=1.405u
xc4n1 platen l4n cap_cmim w=1.32u l=1.405u
xc4n2 platen l4n cap_cmim w=1.32u l=1.405u
xc4n3 platen l4n cap_cmim w=1.32u l=1.405u
xc4n4 platen l4n cap_cmim w=1.32u l=1.405u
xc4n5 platen l4n cap_cmim w=1.32u l=1.405u
xc4n6 platen l4n cap_cmim w=1.32u l=1.405u
xc4n7 platen l4n cap_cmim w=1.32u l=1.405u
xc4n8 platen l4n cap_cmim w=1.32u l=1.405u
xc4n9 platen l4n cap_cmim w=1.32u l=1.405u
xc4n10 platen l4n cap_cmim w=1.32u l=1.405u
xc4n11 platen l4n cap_cmim w=1.32u l=1.405u
xc4n12 platen l4n cap_cmim w=1.32u l=1.405u
xc4n13 platen l4n cap_cmim w=1.32u l=1.405u
xc4n14 platen l4n cap_cmim w=1.32u l=1.405u
xc4n15 platen l4n cap_cmim w=1.32u l=1.405u
xc4n16 platen l4n cap_cmim w=1.32u l=1.405u
xc5p1 platep l5p cap_cmim w=1.32u l=1.405u
xc5p2 platep l5p cap_cmim w=1.32u l=1.405u
xc5p3 platep l5p cap_cmim w=1.32u l=1.405u
xc5p4 platep l5p cap_cmim w=1.32u l=1.405u
xc5p5 platep l5p cap_cmim w=1.32u l=1.405u
xc5p6 platep l5p cap_cmim w=1.32u l=1.405u
xc5p7 platep l5p cap_cmim w=1.32u l=1.405u
xc5p8 platep l5p cap_cmim w=1.32u l=1.405u
xc5p9 platep l5p cap_cmim w=1.32u l=1.405u
xc5p10 platep l5p cap_cmim w=1.32u l=1.405u
xc5p11 platep l5p cap_cmim w=1.32u l=1.405u
xc5p12 platep l5p cap_cmim w=1.32u l=1.405u
xc5p13 platep l5p cap_cmim w=1.32u l=1.405u
xc5p14 platep l5p cap_cmim w=1.32u l=1.405u
xc5p15 platep l5p cap_cmim w=1.32u l=1.405u
xc5p16 platep l5p cap_cmim w=1.32u l=1.405u
xc5p17 platep l5p cap_cmim w=1.32u l=1.405u
xc5p18 platep l5p cap_cmim w=1.32u l=1.405u
xc5p19 platep l5p cap_cmim w=1.32u l=1.405u
xc5p20 platep l5p cap_cmim w=1.32u l=1.405u
xc5p21 platep l5p cap_cmim w=1.32u l=1.405u
xc5p22 platep l5p cap_cmim w=1.32u l=1.405u
xc5p23 platep l5p cap_cmim w=1.32u l=1.405u
xc5p24 platep l5p cap_cmim w=1.32u l=1.405u
xc5p25 platep l5p cap_cmim w=1.32u l=1.405u
xc5p26 platep l5p cap_cmim w=1.32u l=1.405u
xc5p27 platep l5p cap_cmim w=1.32u l=1.405u
xc5p28 platep l5p cap_cmim w=1.32u l=1.405u
xc5p29 platep l5p cap_cmim w=1.32u l=1.405u
xc5p30 platep l5p cap_cmim w=1.32u l=1.405u
xc5p31 platep l5p cap_cmim w=1.32u l=1.405u
xc5p32 platep l5p cap_cmim w=1.32u l=1.405u
xc5n1 platen l5n cap_cmim w=1.32u l=1.405u
xc5n2 platen l5n cap_cmim w=1.32u l=1.405u
xc5n3 platen l5n cap_cmim w=1.32u l=1.405u
xc5n4 platen l5n cap_cmim w=1.32u l=1.405u
xc5n5 platen l5n cap_cmim w=1.32u l=1.405u
xc5n6 platen l5n cap_cmim w=1.32u l=1.405u
xc5n7 platen l5n cap_cmim w=1.32u l=1.405u
xc5n8 platen l5n cap_cmim w=1.32u l=1.405u
xc5n9 platen l5n cap_cmim w=1.32u l=1.405u
xc5n10 platen l5n cap_cmim w=1.32u l=1.405u
xc5n11 platen l5n cap_cmim w=1.32u l=1.405u
xc5n12 platen l5n cap_cmim w=1.32u l=1.405u
xc5n13 platen l5n cap_cmim w=1.32u l=1.405u
xc5n14 platen l5n cap_cmim w=1.32u l=1.405u
xc5n15 platen l5n cap_cmim w=1.32u l=1.405u
xc5n16 platen l5n cap_cmim w=1.32u l=1.405u
xc5n17 platen l5n cap_cmim w=1.32u l=1.405u
xc5n18 platen l5n cap_cmim w=1.32u l=1.405u
xc5n19 platen l5n cap_cmim w=1.32u l=1.405u
xc5n20 platen l5n cap_cmim w=1.32u l=1.405u
xc5n21 platen l5n cap_cmim w=1.32u l=1.405u
xc5n22 platen l5n cap_cmim w=1.32u l=1.405u
xc5n23 platen l5n cap_cmim w=1.32u l=1.405u
xc5n24 platen l5n cap_cmim w=1.32u l=1.405u
xc5n25 platen l5n cap_cmim w=1.32u l=1.405u
xc5n26 platen l5n cap_cmim w=1.32u l=1.405u
xc5n27 platen l5n cap_cmim w=1.32u l=1.405u
xc5n28 platen l5n cap_cmim w=1.32u l=1.405u
xc5n29 platen l5n cap_cmim w=1.32u l=1.405u
xc5n30 platen l5n cap_cmim w=1.32u l=1.405u
xc5n31 platen l5n cap_cmim w=1.32u l=1.405u
xc5n32 platen l5n cap_cmim w=1.32u l=1.405u

.ends kl_trim
