* cal_hold: bootstrapped track-and-hold with dummy switch
.subckt cal_hold in track_n dummy out vdd_cal vss

* bootstrap
* While holding, the boost capacitor charges to vdd_cal and the switch gate sits at ground. While tracking,
* the capacitor stands between the input and the switch gate, so the switch sees about 0.7 x vdd_cal of
* gate drive at any input level.
* 64 fF: over five times the 11.9 fF that the drawn gate node carries, so the gate stays 0.86 V above the
* input at ss_cold. Its bottom plate charges from the preamplifier as tracking starts, which settles well
* inside the window.
xboost top bottom cap_cmim w=6.5u l=6.5u
xcharge top gate vdd_cal top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Weak on purpose: it turns on with track_n while the follower still joins the input to the bottom plate,
* and a strong device there pulled the preamplifier output down by 30 mV just as the switch opened.
* 0.5u/1u still grounds the bottom plate within about 1 ns of the hold.
xground bottom track_n vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xconnect gate track_n top top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfollow bottom gate in vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The cascode keeps the discharge device within vdd_cal while the gate is boosted above it. Both are 2u,
* so the gate falls within about 50 ps of track_n and the hold closes ahead of the swap edge that the
* controller gives on the same clock edge.
xrelease_cascode gate vdd_cal release vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrelease release track_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* switch and half-size dummy
* 2u: about 0.6 kOhm, so the 200 fF tracks within 0.2 ns, with little channel charge to cancel
xswitch in gate out vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdummy out dummy out vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 200 fF as two units beside the switch, drawn alike in both holds
* 8.12u: two units give the 200 fF of one 11.5u plate within 0.2%, edge capacitance included
xcap_1 out vss cap_cmim w=8.12u l=8.12u
xcap_2 out vss cap_cmim w=8.12u l=8.12u
.ends cal_hold
