* cal_core: calibration core

.subckt cal_core ref_p ref_n str_p str_n swap hold_a hold_b strobe cal_en dec ical vdd_cal vss

* enable and complements
* Minimum-size logic unless noted, since each gate below drives under 10 fF.
xinv_en_b_n en_b cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_en_b_p en_b cal_en vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_en_n en en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_en_p en en_b vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_swap_b_n swap_b swap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_swap_b_p swap_b swap vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* swap drive, both low while cal_en is low
* 4u/2u gates drive the 60 fF of four swap switches in about 40 ps
xnor_straight_na straight swap vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor_straight_nb straight en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor_straight_pa nor_straight_mid swap vdd_cal vdd_cal sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnor_straight_pb straight en_b nor_straight_mid vdd_cal sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnor_crossed_na crossed swap_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor_crossed_nb crossed en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor_crossed_pa nor_crossed_mid swap_b vdd_cal vdd_cal sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnor_crossed_pb crossed en_b nor_crossed_mid vdd_cal sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* equalizer pulse, high for about 1 ns after each swap edge
* The RC delay reaches the inverter threshold after about 1 ns at every corner, within 25%.
xswap_delay_r swap swap_rc vss rppd w=0.5u l=38u
xswap_delay_c swap_rc vss cap_cmim w=7u l=7u
xinv_late_b_n swap_late_b swap_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_late_b_p swap_late_b swap_rc vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_late_n swap_late swap_late_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_late_p swap_late swap_late_b vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* exclusive or as a mux: swap_late_b while swap is high, swap_late while it is low
xmux_high_n equalize swap swap_late_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmux_high_p equalize swap_b swap_late_b vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmux_low_n equalize swap_b swap_late vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmux_low_p equalize swap swap_late vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold drive
* track_n also drives the dummy, which takes back the switch charge as the bootstrapped gate falls.
* 2u pMOS raise track_n, with its drawn wiring, within about 40 ps, since hold A must close before the
* swap edge of the same clock edge reaches the preamplifier.
xnand_track_a_na track_a_n hold_a nand_track_a_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_track_a_nb nand_track_a_mid en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_track_a_pa track_a_n hold_a vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnand_track_a_pb track_a_n en vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnand_track_b_na track_b_n hold_b nand_track_b_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_track_b_nb nand_track_b_mid en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_track_b_pa track_b_n hold_b vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnand_track_b_pb track_b_n en vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* comparator strobe
* The controller opens hold B on the edge that raises strobe. Four inverters hold the evaluation back
* until hold B's switch and dummy have switched, so their charge kick does not land on the comparator's
* decision.
xdelay_1n strobe_1 strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdelay_1p strobe_1 strobe vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdelay_2n strobe_2 strobe_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdelay_2p strobe_2 strobe_1 vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdelay_3n strobe_3 strobe_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdelay_3p strobe_3 strobe_2 vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdelay_4n strobe_late strobe_3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdelay_4p strobe_late strobe_3 vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_eval_na eval_b strobe_late nand_eval_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_eval_nb nand_eval_mid en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_eval_pa eval_b strobe_late vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_eval_pb eval_b en vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference current
* The diode reaches ical through an nMOS switch, and a pull-up parks the mirror gates at vdd_cal while cal_en is low.
* Every 2u of mirror is a 20 uA unit. The diode takes four units (80 uA), so the 0.4 pF gate line is within
* 2 mV about 9 ns after cal_en at ss_cold; one unit took 16 ns to bring it down, and the first bit was held on a core
* still powering up.
xdiode tail_gate tail_gate vdd_cal vdd_cal sg13_lv_pmos w=8u l=0.13u ng=4 as=1.7p ad=1.36p ps=12.04u pd=9.36u
* 32u: under 0.1 V drop at 80 uA with its gate at vdd_cal at ss_cold
xconnect tail_gate en ical vss sg13_lv_nmos w=32u l=0.13u ng=4 as=6.8p ad=5.44p ps=42.04u pd=33.36u
* 1u is enough to hold the parked line against leakage
xpark tail_gate en vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 0.2 V bias of the taps, swap and detector channels
* Four units plus the replicas' four into 1.3 kOhm, 0.22 V at tt since the short mirror runs above ratio. The
* detector, the low-pass and the preamplifier inputs all charge from this node, so it gets 160 uA and a low
* resistance, which settle it within about 11 ns of cal_en at ss_cold.
xbias_source bias tail_gate vdd_cal vdd_cal sg13_lv_pmos w=8u l=0.13u ng=4 as=1.7p ad=1.36p ps=12.04u pd=9.36u
xbias_load bias vss vss rppd w=2u l=9.7u
* 96 fF against switching kicks from the swap
xbias_decap bias vss cap_cmim w=8u l=8u

* detector gate bias
* Four units into the replica in cal_pd (20u) and this one beside it (60u), both at the 1 uA/um of cal_pd. One
* unit charged the gate arms in 10 ns.
xgate_source gate_bias tail_gate vdd_cal vdd_cal sg13_lv_pmos w=8u l=0.13u ng=4 as=1.7p ad=1.36p ps=12.04u pd=9.36u
xgate_replica gate_bias gate_bias bias vss sg13_lv_nmos w=60u l=0.13u ng=12 as=7.65p ad=7.14p ps=68.8u pd=63.6u
* Only common mode reaches this node, since the gate arms of the two sides meet here in antiphase.
xgate_decap gate_bias vss cap_cmim w=4u l=4u

* signal chain
xswap ref_p ref_n str_p str_n quad_p quad_n direct_p direct_n straight crossed bias vss cal_swap
xdrive quad_p quad_n drive_p drive_n tail_gate en_b vdd_cal vss cal_drive
xquad quad_p quad_n drive_p drive_n direct_p direct_n lo_p lo_n rf_p rf_n gate_bias bias vss cal_quad
xdetector lo_p lo_n rf_p rf_n if_p if_n gate_bias bias vss cal_pd
xlowpass if_p if_n filtered_p filtered_n equalize vss cal_lpf
* The preamplifier inputs are crossed, so that a steered path lagging the reference pulls hold A below hold B.
xpreamp filtered_n filtered_p amplified tail_gate vdd_cal vss cal_preamp
xhold_a amplified track_a_n track_a_n held_a vdd_cal vss cal_hold
xhold_b amplified track_b_n track_b_n held_b vdd_cal vss cal_hold
xcomparator held_a held_b eval_b dec vdd_cal vss cal_comp
.ends cal_core
