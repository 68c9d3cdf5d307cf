* cal_comp: pMOS-input StrongARM with SR latch
.subckt cal_comp in_p in_n eval_b dec vdd_cal vss

* tail, on while eval_b is low
xtail tail eval_b vdd_cal vdd_cal sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u

* input pair
* 8u x 0.5u: 4 um^2 per side brings the 1-sigma input offset near 2 mV
xin_p out_p in_p tail vdd_cal sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xin_n out_n in_n tail vdd_cal sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u

* regenerative pair
* No pMOS cross pair: at ss_cold, 1.08 V does not cover a pMOS and an nMOS threshold stacked under the
* input pair, and the outputs stalled near 0.5 V. The input drains charge the outputs and the nMOS pair
* alone regenerates. A lower voltage on in_p pulls more current, so out_p rises and sets dec low.
xcross_np out_p out_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_nn out_n out_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset to ground while eval_b is high
xreset_op out_p eval_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_on out_n eval_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR latch of two NOR gates; both inputs low in reset, so it keeps the decision
* out_n high sets q (dec = 1), out_p high clears it
xnor_q_n1 q_int out_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnor_q_n2 q_int qb_int vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnor_q_p1 q_mid out_p vdd_cal vdd_cal sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnor_q_p2 q_int qb_int q_mid vdd_cal sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnor_qb_n1 qb_int out_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnor_qb_n2 qb_int q_int vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnor_qb_p1 qb_mid out_n vdd_cal vdd_cal sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnor_qb_p2 qb_int q_int qb_mid vdd_cal sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* output buffer
xbuf_n dec qb_int vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf_p dec qb_int vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cal_comp
