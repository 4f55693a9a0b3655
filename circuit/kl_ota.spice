.subckt kl_ota inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss

* TAIL
* 40 uA, four times the bias replica; long channel because its drain moves with the input common mode
xtail1 tail vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xtail2 tail vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* INPUT PAIR
* Wide and in weak inversion so that 0.30 V in leaves the tail in saturation at 1.08 V. The bulk sits
* on the common source to keep body effect out of that headroom.
xinp1 foldn inp tail tail sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp2 foldn inp tail tail sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn1 foldp inn tail tail sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn2 foldp inn tail tail sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* TOP SOURCES
* 20 uA, twice the replica
xtopp topp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xtopn topn vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PMOS CASCODES
xpcp outp vbpc topp vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpcn outn vbpc topn vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* NMOS CASCODES
* 20 uA, twice the replica
xncp outp vbnc foldp vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xncn outn vbnc foldn vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* FOLDING SINKS
* 40 uA a side at the replica density, 15 uA fixed and 25 uA from the common-mode loop. The fixed
* part stays below the top source current so that the outputs rise even with the pair cut off.
xfixp foldp vbn vss vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xfixn foldn vbn vss vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcmp foldp cmfb vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcmn foldn cmfb vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends kl_ota
