.subckt kl_ota inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss

* Junction areas are left to the kit's subcircuit, which computes them from w and ng.
* Every current mirror uses one finger shape per polarity (PMOS 10/1 um, NMOS 9/3 um),
* because this kit's PSP models move the threshold by tens of mV with finger width.

* TAIL
xtail tail vbp vdd vdd sg13_lv_pmos w=160u l=1u ng=16  ; 40 uA, four PMOS bias units

* INPUT PAIR
* The bulk sits on the common source to keep body effect out of the tail headroom.
xinp foldn inp tail tail sg13_lv_pmos w=120u l=1u ng=12  ; 120 um2 for 0.2 mV of sigma, gm/Id near 21 at 20 uA; 180 um2 cost 5 deg of phase margin at fast
xinn foldp inn tail tail sg13_lv_pmos w=120u l=1u ng=12

* TOP SOURCES
* The common-mode loop acts here rather than on the sinks. Only 5 uA flows, so a top
* source's mismatch reaches the input at a fifth of its own sigma, and the sinks can stay
* fixed, large and long. The bias network's replica half OTA gives vcmr, the gate level at
* which they balance the sinks against the pair with the outputs at VCM.
xtopp topp cmfb vdd vdd sg13_lv_pmos w=20u l=1u ng=2  ; 5 uA, two bias fingers, as the replica's top source
xtopn topn cmfb vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* PMOS CASCODES
xpcp outp vbpc topp vdd sg13_lv_pmos w=20u l=0.5u ng=2  ; half the bias replica cascode
xpcn outn vbpc topn vdd sg13_lv_pmos w=20u l=0.5u ng=2

* NMOS CASCODES
* Gates come from the boost amplifiers below, not from vbnc.
xncp outp gp foldp vss sg13_lv_nmos w=8u l=1u ng=1  ; 5 uA, wide for a low Vdsat over 0.40 V outputs
xncn outn gn foldn vss sg13_lv_nmos w=8u l=1u ng=1

* FOLDING SINKS
* 25 uA a side from vbn alone. Their gm is about 1.15 times the pair's, so area is the only
* lever: 270 um2 puts their share of the input offset at 0.27 mV.
xsnkp foldp vbn vss vss sg13_lv_nmos w=90u l=3u ng=10  ; ten NMOS bias fingers, 2.5 units
xsnkn foldn vbn vss vss sg13_lv_nmos w=90u l=3u ng=10

* FOLDING REFERENCE
* vbnc less one cascode Vgs is the folding level that the bias network intends.
xreff vdd vbnc fref vss sg13_lv_nmos w=9u l=3u ng=1  ; follower at the bias cascode density
xrefs fref vbn vss vss sg13_lv_nmos w=9u l=3u ng=1  ; 2.5 uA, one bias finger

* BOOST AMPLIFIERS
* One per side, holding its folding node at fref through the NMOS cascode gate. Without them
* the gain is near 55 dB at slow 0 C. The pair bulk is on vdd, so body effect lifts the common
* source and leaves the pair 0.2 V of drain headroom under a cascode gate near 0.5 V.
* A boost offset moves the folding node, and the sinks and pair near the knee turn that into
* current. With 1/1 um mirrors this was 0.44 mV of the OTA's sigma, so the mirrors are 4/4 um.
xatp atp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1  ; 2.5 uA, one PMOS bias finger
xa1p gp foldp atp vdd sg13_lv_pmos w=4u l=2u ng=1  ; long for a high common source, 50 fF on the folding node
xa2p adp fref atp vdd sg13_lv_pmos w=4u l=2u ng=1
xa3p adp adp vss vss sg13_lv_nmos w=4u l=4u ng=1  ; 16 um2 against a 3.9 mV um threshold spread
xa4p gp adp vss vss sg13_lv_nmos w=4u l=4u ng=1
xatn atn vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xa1n gn foldn atn vdd sg13_lv_pmos w=4u l=2u ng=1
xa2n adn fref atn vdd sg13_lv_pmos w=4u l=2u ng=1
xa3n adn adn vss vss sg13_lv_nmos w=4u l=4u ng=1
xa4n gn adn vss vss sg13_lv_nmos w=4u l=4u ng=1

* BOOST COMPENSATION
* Without these the boost loops peak near 120 MHz and leave the OTA loop 4 dB of gain margin.
xcgp gp vss cap_cmim w=7.2u l=7.2u  ; 80 fF, boost crossover well below the folding node pole
xcgn gn vss cap_cmim w=7.2u l=7.2u

.ends kl_ota
