.subckt kl_ota inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss
xtail tail vbp vdd vdd sg13_lv_pmos w=160u l=1u ng=16
xinp foldn inp tail tail sg13_lv_pmos w=120u l=1u ng=12  ; comment w=3u
xsnkp foldp vbn vss vss sg13_lv_nmos w=90u l=3u ng=10
.ends kl_ota
.subckt kl_bias ibias vbp vbpc vbnc vbn vcmi vcmr vdd vss
xnsr nsr vbn vss vss sg13_lv_nmos w=36u l=3u ng=4
.ends kl_bias
