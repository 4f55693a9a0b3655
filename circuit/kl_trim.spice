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
xc0p1 l0p platep cap_cmim w=1.32u l=1.405u
xc0n1 l0n platen cap_cmim w=1.32u l=1.405u
xc1p1 l1p platep cap_cmim w=1.32u l=1.405u
xc1p2 l1p platep cap_cmim w=1.32u l=1.405u
xc1n1 l1n platen cap_cmim w=1.32u l=1.405u
xc1n2 l1n platen cap_cmim w=1.32u l=1.405u
xc2p1 l2p platep cap_cmim w=1.32u l=1.405u
xc2p2 l2p platep cap_cmim w=1.32u l=1.405u
xc2p3 l2p platep cap_cmim w=1.32u l=1.405u
xc2p4 l2p platep cap_cmim w=1.32u l=1.405u
xc2n1 l2n platen cap_cmim w=1.32u l=1.405u
xc2n2 l2n platen cap_cmim w=1.32u l=1.405u
xc2n3 l2n platen cap_cmim w=1.32u l=1.405u
xc2n4 l2n platen cap_cmim w=1.32u l=1.405u
xc3p1 l3p platep cap_cmim w=1.32u l=1.405u
xc3p2 l3p platep cap_cmim w=1.32u l=1.405u
xc3p3 l3p platep cap_cmim w=1.32u l=1.405u
xc3p4 l3p platep cap_cmim w=1.32u l=1.405u
xc3p5 l3p platep cap_cmim w=1.32u l=1.405u
xc3p6 l3p platep cap_cmim w=1.32u l=1.405u
xc3p7 l3p platep cap_cmim w=1.32u l=1.405u
xc3p8 l3p platep cap_cmim w=1.32u l=1.405u
xc3n1 l3n platen cap_cmim w=1.32u l=1.405u
xc3n2 l3n platen cap_cmim w=1.32u l=1.405u
xc3n3 l3n platen cap_cmim w=1.32u l=1.405u
xc3n4 l3n platen cap_cmim w=1.32u l=1.405u
xc3n5 l3n platen cap_cmim w=1.32u l=1.405u
xc3n6 l3n platen cap_cmim w=1.32u l=1.405u
xc3n7 l3n platen cap_cmim w=1.32u l=1.405u
xc3n8 l3n platen cap_cmim w=1.32u l=1.405u
xc4p1 l4p platep cap_cmim w=1.32u l=1.405u
xc4p2 l4p platep cap_cmim w=1.32u l=1.405u
xc4p3 l4p platep cap_cmim w=1.32u l=1.405u
xc4p4 l4p platep cap_cmim w=1.32u l=1.405u
xc4p5 l4p platep cap_cmim w=1.32u l=1.405u
xc4p6 l4p platep cap_cmim w=1.32u l=1.405u
xc4p7 l4p platep cap_cmim w=1.32u l=1.405u
xc4p8 l4p platep cap_cmim w=1.32u l=1.405u
xc4p9 l4p platep cap_cmim w=1.32u l=1.405u
xc4p10 l4p platep cap_cmim w=1.32u l=1.405u
xc4p11 l4p platep cap_cmim w=1.32u l=1.405u
xc4p12 l4p platep cap_cmim w=1.32u l=1.405u
xc4p13 l4p platep cap_cmim w=1.32u l=1.405u
xc4p14 l4p platep cap_cmim w=1.32u l=1.405u
xc4p15 l4p platep cap_cmim w=1.32u l=1.405u
xc4p16 l4p platep cap_cmim w=1.32u l=1.405u
xc4n1 l4n platen cap_cmim w=1.32u l=1.405u
xc4n2 l4n platen cap_cmim w=1.32u l=1.405u
xc4n3 l4n platen cap_cmim w=1.32u l=1.405u
xc4n4 l4n platen cap_cmim w=1.32u l=1.405u
xc4n5 l4n platen cap_cmim w=1.32u l=1.405u
xc4n6 l4n platen cap_cmim w=1.32u l=1.405u
xc4n7 l4n platen cap_cmim w=1.32u l=1.405u
xc4n8 l4n platen cap_cmim w=1.32u l=1.405u
xc4n9 l4n platen cap_cmim w=1.32u l=1.405u
xc4n10 l4n platen cap_cmim w=1.32u l=1.405u
xc4n11 l4n platen cap_cmim w=1.32u l=1.405u
xc4n12 l4n platen cap_cmim w=1.32u l=1.405u
xc4n13 l4n platen cap_cmim w=1.32u l=1.405u
xc4n14 l4n platen cap_cmim w=1.32u l=1.405u
xc4n15 l4n platen cap_cmim w=1.32u l=1.405u
xc4n16 l4n platen cap_cmim w=1.32u l=1.405u
xc5p1 l5p platep cap_cmim w=1.32u l=1.405u
xc5p2 l5p platep cap_cmim w=1.32u l=1.405u
xc5p3 l5p platep cap_cmim w=1.32u l=1.405u
xc5p4 l5p platep cap_cmim w=1.32u l=1.405u
xc5p5 l5p platep cap_cmim w=1.32u l=1.405u
xc5p6 l5p platep cap_cmim w=1.32u l=1.405u
xc5p7 l5p platep cap_cmim w=1.32u l=1.405u
xc5p8 l5p platep cap_cmim w=1.32u l=1.405u
xc5p9 l5p platep cap_cmim w=1.32u l=1.405u
xc5p10 l5p platep cap_cmim w=1.32u l=1.405u
xc5p11 l5p platep cap_cmim w=1.32u l=1.405u
xc5p12 l5p platep cap_cmim w=1.32u l=1.405u
xc5p13 l5p platep cap_cmim w=1.32u l=1.405u
xc5p14 l5p platep cap_cmim w=1.32u l=1.405u
xc5p15 l5p platep cap_cmim w=1.32u l=1.405u
xc5p16 l5p platep cap_cmim w=1.32u l=1.405u
xc5p17 l5p platep cap_cmim w=1.32u l=1.405u
xc5p18 l5p platep cap_cmim w=1.32u l=1.405u
xc5p19 l5p platep cap_cmim w=1.32u l=1.405u
xc5p20 l5p platep cap_cmim w=1.32u l=1.405u
xc5p21 l5p platep cap_cmim w=1.32u l=1.405u
xc5p22 l5p platep cap_cmim w=1.32u l=1.405u
xc5p23 l5p platep cap_cmim w=1.32u l=1.405u
xc5p24 l5p platep cap_cmim w=1.32u l=1.405u
xc5p25 l5p platep cap_cmim w=1.32u l=1.405u
xc5p26 l5p platep cap_cmim w=1.32u l=1.405u
xc5p27 l5p platep cap_cmim w=1.32u l=1.405u
xc5p28 l5p platep cap_cmim w=1.32u l=1.405u
xc5p29 l5p platep cap_cmim w=1.32u l=1.405u
xc5p30 l5p platep cap_cmim w=1.32u l=1.405u
xc5p31 l5p platep cap_cmim w=1.32u l=1.405u
xc5p32 l5p platep cap_cmim w=1.32u l=1.405u
xc5n1 l5n platen cap_cmim w=1.32u l=1.405u
xc5n2 l5n platen cap_cmim w=1.32u l=1.405u
xc5n3 l5n platen cap_cmim w=1.32u l=1.405u
xc5n4 l5n platen cap_cmim w=1.32u l=1.405u
xc5n5 l5n platen cap_cmim w=1.32u l=1.405u
xc5n6 l5n platen cap_cmim w=1.32u l=1.405u
xc5n7 l5n platen cap_cmim w=1.32u l=1.405u
xc5n8 l5n platen cap_cmim w=1.32u l=1.405u
xc5n9 l5n platen cap_cmim w=1.32u l=1.405u
xc5n10 l5n platen cap_cmim w=1.32u l=1.405u
xc5n11 l5n platen cap_cmim w=1.32u l=1.405u
xc5n12 l5n platen cap_cmim w=1.32u l=1.405u
xc5n13 l5n platen cap_cmim w=1.32u l=1.405u
xc5n14 l5n platen cap_cmim w=1.32u l=1.405u
xc5n15 l5n platen cap_cmim w=1.32u l=1.405u
xc5n16 l5n platen cap_cmim w=1.32u l=1.405u
xc5n17 l5n platen cap_cmim w=1.32u l=1.405u
xc5n18 l5n platen cap_cmim w=1.32u l=1.405u
xc5n19 l5n platen cap_cmim w=1.32u l=1.405u
xc5n20 l5n platen cap_cmim w=1.32u l=1.405u
xc5n21 l5n platen cap_cmim w=1.32u l=1.405u
xc5n22 l5n platen cap_cmim w=1.32u l=1.405u
xc5n23 l5n platen cap_cmim w=1.32u l=1.405u
xc5n24 l5n platen cap_cmim w=1.32u l=1.405u
xc5n25 l5n platen cap_cmim w=1.32u l=1.405u
xc5n26 l5n platen cap_cmim w=1.32u l=1.405u
xc5n27 l5n platen cap_cmim w=1.32u l=1.405u
xc5n28 l5n platen cap_cmim w=1.32u l=1.405u
xc5n29 l5n platen cap_cmim w=1.32u l=1.405u
xc5n30 l5n platen cap_cmim w=1.32u l=1.405u
xc5n31 l5n platen cap_cmim w=1.32u l=1.405u
xc5n32 l5n platen cap_cmim w=1.32u l=1.405u

.ends kl_trim
