* cal_preamp: two pMOS stages over rsil loads, single-ended output
.subckt cal_preamp in_p in_n out tail_gate vdd_cal vss

* first stage
* 40 mirror units, 0.8 mA nominal, 0.57 to 0.82 mA over the corners at the tail's low Vds
xtail_1 tail_1 tail_gate vdd_cal vdd_cal sg13_lv_pmos w=80u l=0.13u ng=20 as=13.6p ad=13.6p ps=86.8u pd=86.8u
* 50u x 0.2u: 1 mV (1 sigma) of threshold mismatch, at a gate capacitance the detector's resistance settles
xin_1p drop_1p in_p tail_1 vdd_cal sg13_lv_pmos w=50u l=0.2u ng=8 as=8.5p ad=8.5p ps=64u pd=64u
xin_1n drop_1n in_n tail_1 vdd_cal sg13_lv_pmos w=50u l=0.2u ng=8 as=8.5p ad=8.5p ps=64u pd=64u
* sink replica, a tenth of the pair (about 60 uA at tt); its halves see both inputs, so the signal cancels
xreplica_1p sink_gate in_p tail_1 vdd_cal sg13_lv_pmos w=5u l=0.2u ng=2 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xreplica_1n sink_gate in_n tail_1 vdd_cal sg13_lv_pmos w=5u l=0.2u ng=2 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* 8u x 2u, the sinks' current density
xsink_diode sink_gate sink_gate vss vss sg13_lv_nmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4.5 times the diode, 85% of each side's current
* L = 2u halves their offset to 0.4 mV (1 sigma) at the drain capacitance of 1u; a wider sink kept more
* of the previous window in the low-pass.
xsink_p drop_1p sink_gate vss vss sg13_lv_nmos w=36u l=2u ng=8 as=6.1p ad=6.1p ps=38.7u pd=38.7u
xsink_n drop_1n sink_gate vss vss sg13_lv_nmos w=36u l=2u ng=8 as=6.1p ad=6.1p ps=38.7u pd=38.7u
* 7.3 kOhm
xload_1p drop_1p vss vss rsil w=0.5u l=520u
xload_1n drop_1n vss vss rsil w=0.5u l=520u

* second stage
* 45 units, 0.9 mA nominal, for an output pole that settles into the holds at ff_hot_wcs; 0.13 V of Vds at ss_cold
xtail_2 tail_2 tail_gate vdd_cal vdd_cal sg13_lv_pmos w=90u l=0.13u ng=18 as=15.3p ad=15.3p ps=96u pd=96u
* 40u: its gates load the first stage, a pole near 220 MHz
xin_2p out drop_1p tail_2 vdd_cal sg13_lv_pmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=42.7u pd=42.7u
xin_2n drop_2n drop_1n tail_2 vdd_cal sg13_lv_pmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=42.7u pd=42.7u
* 6u beside the pair's 40u, so the sinks follow the tail current
xreplica_2p sink_gate_2 drop_1p tail_2 vdd_cal sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xreplica_2n sink_gate_2 drop_1n tail_2 vdd_cal sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 8u x 1u, the second sinks' current density
xsink_diode_2 sink_gate_2 sink_gate_2 vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2.25 times the diode, two thirds of each side's current; W/L = 18 keeps Vdsat near 0.15 V, under the output's range
xsink_2p out sink_gate_2 vss vss sg13_lv_nmos w=18u l=1u ng=2 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xsink_2n drop_2n sink_gate_2 vss vss sg13_lv_nmos w=18u l=1u ng=2 as=3.06p ad=3.06p ps=18.68u pd=18.68u
* 3.5 kOhm, output at 0.29 to 0.41 V over the corners and 0.46 V at ff_hot_wcs
xload_2p out vss vss rsil w=0.5u l=253u
xload_2n drop_2n vss vss rsil w=0.5u l=253u

* Miller neutralization
* 3.7u x 3.7u (about 21 fF) from each input to the opposite drain. The best size is a narrow point, so check
* the residue again after any change to the first stage.
xneutral_p in_p drop_1n cap_cmim w=3.7u l=3.7u
xneutral_n in_n drop_1p cap_cmim w=3.7u l=3.7u
.ends cal_preamp
