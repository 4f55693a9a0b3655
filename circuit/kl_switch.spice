.subckt kl_switch a b on off vdd vss
* Each gate takes 3 to 6 fF of charge per volt of swing at typical, about 9 fF for the pair.
xn a on b vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; L at the reverse short-channel peak for the lowest VTN near mid-rail, W for 7.7 kOhm at 0.58 V, ss 1.08 V 0 C
xp a off b vdd sg13_lv_pmos w=3.0u l=0.18u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; L where the PMOS conducts best at 0.6 V, W carries 0.65 to 0.85 V alone
.ends kl_switch
