* cal_pd: passive double-balanced phase detector
.subckt cal_pd lo_p lo_n rf_p rf_n if_p if_n gate_bias bias vss

* switching quad
* W = 1u keeps the gate load on the CR arm near 3 fF
xquad_1 if_p lo_p rf_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xquad_2 if_p lo_n rf_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xquad_3 if_n lo_p rf_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xquad_4 if_n lo_n rf_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate bias replica
* Same device as the quad with its source on the 0.3 V bias, so the gates sit near threshold at every corner.
xreplica gate_bias gate_bias bias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cal_pd
