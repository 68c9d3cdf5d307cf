* cal_drive: limiting npn13G2 CML gate driver
.subckt cal_drive in_p in_n out_p out_n tail_gate en_b vdd_cal vss

* input coupling
* 38 fF, about twice the base capacitance
xcouple_p in_p base_p cap_cmim w=5u l=5u
xcouple_n in_n base_n cap_cmim w=5u l=5u
* The bases sit at vdd_cal, which leaves the tail 0.17 V at ss_cold.
xbase_p vdd_cal base_p vss rppd w=0.5u l=4u
xbase_n vdd_cal base_n vss rppd w=0.5u l=4u

* pair
xpair_p out_n base_p emitter vss npn13G2 Nx=1
xpair_n out_p base_n emitter vss npn13G2 Nx=1
* 390 Ohm puts the collector pole near 20 GHz. Above it the output is gm over the load capacitance, so the
* resistor sets mostly the phase, and the driver's 80 degrees of lag at 49.5 GHz is part of the quadrature.
* 590 Ohm gave 5 more degrees, but at ff_hot the collectors then sat 0.75 V below the bases, and the HBTs
* saturated as cal_en rose.
xload_p vdd_cal out_p vss rppd w=2u l=3u
xload_n vdd_cal out_n vss rppd w=2u l=3u

* tail
* 2 units of the mirror into a 2u diode, ratio 50, about 2 mA
xreference tail_n_gate tail_gate vdd_cal vdd_cal sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u
xdiode tail_n_gate tail_n_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Keep the 5u fingers: with 25u fingers the narrow-width shift against the 2u diode raised the tail
* current until the collectors sat 0.67 V below the bases and the pair saturated.
xtail emitter tail_n_gate vss vss sg13_lv_nmos w=100u l=0.13u ng=20 as=17p ad=17p ps=120u pd=120u
* holds the tail gate down while cal_en is low, so the tail leaks nothing
xpark tail_n_gate en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* trickle
* About 1 uA keeps the pair conducting while cal_en is low. ngspice stalled on an HBT turned on from zero
* current when cal_en rose at ff_hot.
xtrickle emitter vss vss rhigh w=0.5u l=180u
.ends cal_drive
