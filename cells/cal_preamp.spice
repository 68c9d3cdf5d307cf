* cal_preamp: two pMOS pairs over resistors to ground
.subckt cal_preamp in_p in_n out tail_gate vdd_cal vss

* first stage, 0.4 mA
* tail 20 units of the 2u/0.13u mirror unit
xtail_1 tail_1 tail_gate vdd_cal vdd_cal sg13_lv_pmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=45u pd=45u
* 60u pair at about 3 uA/um for gm/Id near 15; L = 0.2u keeps its output resistance near 10 times the load
xin_1p drop_1p in_p tail_1 vdd_cal sg13_lv_pmos w=60u l=0.2u ng=12 as=10.2p ad=10.2p ps=70u pd=70u
xin_1n drop_1n in_n tail_1 vdd_cal sg13_lv_pmos w=60u l=0.2u ng=12 as=10.2p ad=10.2p ps=70u pd=70u
* 1.6 kOhm puts the stage output at 0.33 V, the highest second-stage input that leaves its tail in saturation at ss_cold
xload_1p drop_1p vss vss rppd w=2u l=12u
xload_1n drop_1n vss vss rppd w=2u l=12u

* second stage, 1.0 mA, single-ended output
* tail 50 units
xtail_2 tail_2 tail_gate vdd_cal vdd_cal sg13_lv_pmos w=100u l=0.13u ng=20 as=17p ad=17p ps=110u pd=110u
* 120u pair at about 4 uA/um for the same gm/Id, L = 0.2u for output resistance
xin_2p out drop_1p tail_2 vdd_cal sg13_lv_pmos w=120u l=0.2u ng=24 as=20.4p ad=20.4p ps=140u pd=140u
xin_2n drop_2n drop_1n tail_2 vdd_cal sg13_lv_pmos w=120u l=0.2u ng=24 as=20.4p ad=20.4p ps=140u pd=140u
* 690 Ohm holds the quiescent output near 0.3 V, inside the hold switches' range at ss_cold
xload_2p out vss vss rppd w=4u l=10.5u
xload_2n drop_2n vss vss rppd w=4u l=10.5u
.ends cal_preamp
