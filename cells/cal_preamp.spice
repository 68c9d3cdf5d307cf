* cal_preamp: two pMOS pairs over rsil loads to ground
.subckt cal_preamp in_p in_n out tail_gate vdd_cal vss

* Both pairs run in moderate inversion, where gm/ID goes as 1/T. The rsil loads rise with T at about
* the same rate, so the gain holds over temperature with a constant tail current.

* first stage
* 25 units of the mirror, 0.5 mA nominal, about 0.4 mA at the tail's low Vds
xtail_1 tail_1 tail_gate vdd_cal vdd_cal sg13_lv_pmos w=50u l=0.13u ng=10 as=8.5p ad=8.5p ps=60u pd=60u
* 50u x 0.2u: its gate and Miller capacitance is the low-pass capacitance, which the detector's
* resistance turns into the time constant, so the pair is no larger.
xin_1p drop_1p in_p tail_1 vdd_cal sg13_lv_pmos w=50u l=0.2u ng=8 as=8.5p ad=8.5p ps=64u pd=64u
xin_1n drop_1n in_n tail_1 vdd_cal sg13_lv_pmos w=50u l=0.2u ng=8 as=8.5p ad=8.5p ps=64u pd=64u
* 7 kOhm, 0.36 V at tt. A single-ended output halves the second stage's gain, so the sinks below take
* most of each side's current and let the first load be several times larger for the same level.
xload_1p drop_1p vss vss rsil w=0.5u l=500u
xload_1n drop_1n vss vss rsil w=0.5u l=500u
xsink_p drop_1p sink_gate vss vss sg13_lv_nmos w=22u l=0.5u ng=2 as=3.74p ad=3.74p ps=26u pd=26u
xsink_n drop_1n sink_gate vss vss sg13_lv_nmos w=22u l=0.5u ng=2 as=3.74p ad=3.74p ps=26u pd=26u
xsink_source sink_gate tail_gate vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_diode sink_gate sink_gate vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second stage, single-ended output
* 20 units, 0.4 mA nominal
xtail_2 tail_2 tail_gate vdd_cal vdd_cal sg13_lv_pmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=48u pd=48u
* 80u, near weak inversion at 0.15 mA a side
xin_2p out drop_1p tail_2 vdd_cal sg13_lv_pmos w=80u l=0.13u ng=10 as=13.6p ad=13.6p ps=96u pd=96u
xin_2n drop_2n drop_1n tail_2 vdd_cal sg13_lv_pmos w=80u l=0.13u ng=10 as=13.6p ad=13.6p ps=96u pd=96u
* 2 kOhm puts the output near 0.3 V, the middle of the holds' tracking range
xload_2p out vss vss rsil w=0.5u l=140u
xload_2n drop_2n vss vss rsil w=0.5u l=140u
.ends cal_preamp
