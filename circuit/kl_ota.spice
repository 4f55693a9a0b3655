.subckt kl_ota inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss

* TAIL
xtail tail vbp vdd vdd sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u  ; 40 uA, four PMOS bias units

* INPUT PAIR
* The bulk sits on the common source to keep body effect out of the tail headroom.
xinp foldn inp tail tail sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; weak inversion, leaves the tail 0.28 V with 0.30 V in at 1.08 V, slow, 0 C
xinn foldp inn tail tail sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* TOP SOURCES AND PMOS CASCODES
* Only 5 uA, at a low density. These two devices share 0.28 V with an output at 0.80 V on a
* 1.08 V supply, and their output resistance there sets the gain at that end of the swing.
xtopp topp vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; half a PMOS bias unit
xtopn topn vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xpcp outp vbpc topp vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; half the bias replica cascode
xpcn outn vbpc topn vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* NMOS CASCODES
* Gates come from the boost amplifiers below, not from vbnc.
xncp outp gp foldp vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 5 uA at the bias replica density
xncn outn gn foldn vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* FOLDING SINKS
* 25 uA a side. The fixed part carries less than the top source, so the outputs still rise with
* the pair cut off and cmfb at ground.
xfixp foldp vbn vss vss sg13_lv_nmos w=3.2u l=1u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  ; 4 uA, 0.4 NMOS bias unit
xfixn foldn vbn vss vss sg13_lv_nmos w=3.2u l=1u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
xcmp foldp cmfb vss vss sg13_lv_nmos w=16.8u l=1u ng=2 as=5.712p ad=3.192p ps=34.96u pd=17.56u  ; 21 uA with cmfb at vbn
xcmn foldn cmfb vss vss sg13_lv_nmos w=16.8u l=1u ng=2 as=5.712p ad=3.192p ps=34.96u pd=17.56u

* FOLDING REFERENCE
* vbnc less one cascode Vgs is the folding level that the bias network intends.
xreff vdd vbnc fref vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; follower at the cascode density
xrefs fref vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2.5 uA

* BOOST AMPLIFIERS
* One per side, holding its folding node at fref through the NMOS cascode gate. Without them
* the gain is near 55 dB at slow 0 C. The pair bulk is on vdd, so body effect lifts the common
* source and leaves the pair 0.2 V of drain headroom under a cascode gate near 0.5 V.
xatp atp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 2.5 uA, a quarter PMOS bias unit
xa1p gp foldp atp vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; narrow and long for a high common source
xa2p adp fref atp vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3p adp adp vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small mirror, little load on gp
xa4p gp adp vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xatn atn vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xa1n gn foldn atn vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2n adn fref atn vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3n adn adn vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa4n gn adn vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BOOST COMPENSATION
* Without these the boost loops peak near 120 MHz and leave the OTA loop 4 dB of gain margin.
xcgp gp vss cap_cmim w=7.2u l=7.2u  ; 80 fF, boost crossover well below the folding node pole
xcgn gn vss cap_cmim w=7.2u l=7.2u

.ends kl_ota
