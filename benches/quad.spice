Quadrature error over band
* Both LO stand-ins in phase; the quadrature port carries the reference through the gate driver and the
* gate arm, and the direct port the steered one through the channel arm. The gates lag the channels by
* 90 degrees less e. Small signal: the driver's phase against its input amplitude is in the detector bench.
vcal vdd_cal 0 {vdd}
vbias bias 0 0.2
igate vdd_cal gate_bias 20u
ven_b en_b 0 0
iref tail_gate 0 20u
xdiode tail_gate tail_gate vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vlo lo_dc 0 {vdd-0.3}
vref_p lo_ref_p lo_dc dc 0 ac 0.5
vref_n lo_ref_n lo_dc dc 0 ac -0.5
vstr_p lo_str_p lo_dc dc 0 ac 0.5
vstr_n lo_str_n lo_dc dc 0 ac -0.5
rref_p lo_ref_p ref_p 75
rref_n lo_ref_n ref_n 75
rstr_p lo_str_p str_p 75
rstr_n lo_str_n str_n 75
xload_ref ref_p ref_n mixer_load
xload_str str_p str_n mixer_load
vstraight straight 0 {vdd}
vcrossed crossed 0 0
xswap ref_p ref_n str_p str_n quad_p quad_n direct_p direct_n straight crossed bias 0 cal_swap
xdrive quad_p quad_n drive_p drive_n tail_gate en_b vdd_cal 0 cal_drive
xdut quad_p quad_n drive_p drive_n direct_p direct_n lo_p lo_n rf_p rf_n gate_bias bias 0 cal_quad
xdetector lo_p lo_n rf_p rf_n if_p if_n gate_bias bias 0 cal_pd
.include benches/mixer_load.spice

.control
save v(lo_p) v(lo_n) v(rf_p) v(rf_n)

* e, the amplitude ratio of the two ports and the direct port's level against one LO side, at both band edges
ac lin 1 42.75e9 42.75e9
let quadrature = v(lo_p) - v(lo_n)
let direct = v(rf_p) - v(rf_n)
let e_low = 180/pi*cph(quadrature/direct) + 90
let ratio_low = abs(quadrature)/abs(direct)
let port_low = abs(direct)
echo "e_42g75_deg = $&e_low"
echo "amplitude_ratio_42g75 = $&ratio_low"
echo "direct_gain_42g75 = $&port_low"

ac lin 1 49.5e9 49.5e9
let quadrature = v(lo_p) - v(lo_n)
let direct = v(rf_p) - v(rf_n)
let e_high = 180/pi*cph(quadrature/direct) + 90
let ratio_high = abs(quadrature)/abs(direct)
let port_high = abs(direct)
echo "e_49g5_deg = $&e_high"
echo "amplitude_ratio_49g5 = $&ratio_high"
echo "direct_gain_49g5 = $&port_high"
.endc
.end
