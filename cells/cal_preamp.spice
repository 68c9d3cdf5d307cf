* cal_preamp: three pMOS pairs over resistors to ground
.subckt cal_preamp in_p in_n out tail_gate vdd_cal vss

* Every tail is 10 units of the 2u/0.13u mirror unit, 0.2 mA.

* first stage
xtail_1 tail_1 tail_gate vdd_cal vdd_cal sg13_lv_pmos w=20u l=0.13u ng=10 as=3.4p ad=3.4p ps=26.8u pd=26.8u
* 16u at minimum length: its gate and Miller capacitance is the low-pass's main capacitance, so the pair is
* kept small and the gain is made up by a third stage.
xin_1p drop_1p in_p tail_1 vdd_cal sg13_lv_pmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
xin_1n drop_1n in_n tail_1 vdd_cal sg13_lv_pmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
* 4.2 kOhm, 0.35 V at tt, the highest next-stage input that leaves its tail in saturation at ss_cold
xload_1p drop_1p vss vss rppd w=1u l=16u
xload_1n drop_1n vss vss rppd w=1u l=16u

* second stage
xtail_2 tail_2 tail_gate vdd_cal vdd_cal sg13_lv_pmos w=20u l=0.13u ng=10 as=3.4p ad=3.4p ps=26.8u pd=26.8u
* 40u, 2.5 uA/um, near weak inversion
xin_2p drop_2n drop_1p tail_2 vdd_cal sg13_lv_pmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=45.44u pd=45.44u
xin_2n drop_2p drop_1n tail_2 vdd_cal sg13_lv_pmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=45.44u pd=45.44u
xload_2p drop_2p vss vss rppd w=1u l=16u
xload_2n drop_2n vss vss rppd w=1u l=16u

* third stage, single-ended output
xtail_3 tail_3 tail_gate vdd_cal vdd_cal sg13_lv_pmos w=20u l=0.13u ng=10 as=3.4p ad=3.4p ps=26.8u pd=26.8u
xin_3p out drop_2p tail_3 vdd_cal sg13_lv_pmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=45.44u pd=45.44u
xin_3n drop_3n drop_2n tail_3 vdd_cal sg13_lv_pmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=45.44u pd=45.44u
* 3.3 kOhm holds the quiescent output near 0.28 V, inside the hold switches' range at ss_cold
xload_3p out vss vss rppd w=1u l=12.5u
xload_3n drop_3n vss vss rppd w=1u l=12.5u
.ends cal_preamp
