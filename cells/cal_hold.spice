* cal_hold: bootstrapped track-and-hold with dummy switch
.subckt cal_hold in track_n dummy out vdd_cal vss

* bootstrap
* While holding, the boost capacitor charges to vdd_cal and the switch gate sits at ground. While tracking,
* the capacitor stands between the input and the switch gate, so the switch sees about 0.7 x vdd_cal of
* gate drive at any input level.
* 25 fF against about 10 fF on the gate node. The bottom plate charges from the preamplifier when tracking
* starts, so a larger capacitor only kicks the preamplifier harder.
xboost top bottom cap_cmim w=4.1u l=4.1u
xcharge top gate vdd_cal top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xground bottom track_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xconnect gate track_n top top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfollow bottom gate in vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The cascode keeps the discharge device within vdd_cal while the gate is boosted above it.
xrelease_cascode gate vdd_cal release vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrelease release track_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch and half-size dummy
* 2u: about 0.6 kOhm, so the 200 fF tracks within 0.2 ns, with little channel charge to cancel
xswitch in gate out vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdummy out dummy out vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 200 fF as two units, interleaved with the other hold's in the layout
* 8.12u: two units give the 200 fF of one 11.5u plate within 0.2%, edge capacitance included
xcap_1 out vss cap_cmim w=8.12u l=8.12u
xcap_2 out vss cap_cmim w=8.12u l=8.12u
.ends cal_hold
