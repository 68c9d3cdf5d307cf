* cal_pd: passive double-balanced phase detector
.subckt cal_pd lo_p lo_n rf_p rf_n if_p if_n gate_bias bias vss

* switching quad
* 6u: about 6 kOhm of output resistance per side with the LO on and the gates at threshold
xquad_1 if_p lo_p rf_p vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=0.68p ps=7.36u pd=3.68u
xquad_2 if_p lo_n rf_n vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=0.68p ps=7.36u pd=3.68u
xquad_3 if_n lo_p rf_n vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=0.68p ps=7.36u pd=3.68u
xquad_4 if_n lo_n rf_p vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=0.68p ps=7.36u pd=3.68u

* gate bias replica
* Source on the bias like the quad, 20 uA into 20u, about 1 uA/um: the gates rest at threshold and each
* switch conducts for about half of the LO cycle.
xreplica gate_bias gate_bias bias vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=2.72p ps=25u pd=20u
.ends cal_pd
