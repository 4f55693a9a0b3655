.subckt kl_prefilter inp inn outp outn vss

* SERIES RESISTORS
* 1 kOhm per side with the 5 kOhm source gives 6 kOhm, so 2 x 6k x 33p puts the pole at 402 kHz.
* 260 ohm/sq x 7.45/2.006 sq plus 2 x 17.5 ohm of heads, width 2 um for matching
xrp inp outp vss rppd w=2u l=7.45u b=0
xrn inn outn vss rppd w=2u l=7.45u b=0

* DIFFERENTIAL CAPACITOR
* 33 pF in four 74 um squares, each below the 5625 um2 of MIM.g
xc1 outp outn cap_cmim w=74u l=74u
xc2 outp outn cap_cmim w=74u l=74u
xc3 outn outp cap_cmim w=74u l=74u
xc4 outn outp cap_cmim w=74u l=74u

.ends kl_prefilter
