.subckt kl_cmfb outp outn cmfb vcm vcmr p1 p1n p2 p2n vdd vss

* SENSE CAPACITORS
xcsp cmfb outp cap_cmim w=11.5u l=11.5u  ; 0.2 pF, a little above the gate load of one top source
xcsn cmfb outn cap_cmim w=11.5u l=11.5u

* REFRESH CAPACITORS
* Charged to vcm - vcmr in p1 and put across the sense capacitors in p2. Equal to the sense
* capacitors, so with the 0.28 pF of top-source gates on cmfb each clock leaves about 0.63 of
* the common-mode error, and a start from a rail settles within 20 mV in about 2 us.
xcrp rp lp cap_cmim w=11.5u l=11.5u
xcrn rn ln cap_cmim w=11.5u l=11.5u

* REFRESH SWITCHES
xs1p lp vcm p1 p1n vdd vss kl_switch
xs2p rp vcmr p1 p1n vdd vss kl_switch
xs1n ln vcm p1 p1n vdd vss kl_switch
xs2n rn vcmr p1 p1n vdd vss kl_switch

* SHARING SWITCHES
xs3p lp outp p2 p2n vdd vss kl_switch
xs4p rp cmfb p2 p2n vdd vss kl_switch
xs3n ln outn p2 p2n vdd vss kl_switch
xs4n rn cmfb p2 p2n vdd vss kl_switch

.ends kl_cmfb
