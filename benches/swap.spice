Swap network loss, isolation and tap loading
* AC on the reference side only; both states and calibration off. Loaded by the gate driver, the
* quadrature arms and the detector.
.param state=0
vcal vdd_cal 0 {vdd}
vbias bias 0 0.2
igate vdd_cal gate_bias 20u
ven_b en_b 0 0
iref tail_gate 0 20u
xdiode tail_gate tail_gate vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vlo lo_dc 0 {vdd-0.3}
vref_p lo_ref_p lo_dc dc 0 ac 0.5
vref_n lo_ref_n lo_dc dc 0 ac -0.5
rref_p lo_ref_p ref_p 75
rref_n lo_ref_n ref_n 75
rstr_p lo_dc str_p 75
rstr_n lo_dc str_n 75
xload_ref ref_p ref_n mixer_load
xload_str str_p str_n mixer_load
vstraight straight 0 {state == 1 ? vdd : 0}
vcrossed crossed 0 {state == 2 ? vdd : 0}
xdut ref_p ref_n str_p str_n quad_p quad_n direct_p direct_n straight crossed bias 0 cal_swap
xdrive quad_p quad_n drive_p drive_n tail_gate en_b vdd_cal 0 cal_drive
xquad quad_p quad_n drive_p drive_n direct_p direct_n lo_p lo_n rf_p rf_n gate_bias bias 0 cal_quad
xdetector lo_p lo_n rf_p rf_n if_p if_n gate_bias bias 0 cal_pd
.include benches/mixer_load.spice

.control
save v(ref_p) v(ref_n) v(quad_p) v(quad_n) v(direct_p) v(direct_n)

* calibration off
ac lin 1 49.5e9 49.5e9
let ref_off = abs(v(ref_p) - v(ref_n))
set ref_off = "$&ref_off"

* straight: reference on the quadrature port
alterparam state = 1
reset
ac lin 1 49.5e9 49.5e9
let ref_straight = abs(v(ref_p) - v(ref_n))
let loss_straight = -20*log10(abs(v(quad_p) - v(quad_n))/ref_straight)
let isolation_straight = 20*log10(abs(v(quad_p) - v(quad_n))/abs(v(direct_p) - v(direct_n)))
let load_straight = abs(20*log10(ref_straight/$ref_off))
echo "loss_straight_db = $&loss_straight"
echo "isolation_straight_db = $&isolation_straight"
echo "load_change_straight_db = $&load_straight"

* crossed: reference on the direct port
alterparam state = 2
reset
ac lin 1 49.5e9 49.5e9
let ref_crossed = abs(v(ref_p) - v(ref_n))
let loss_crossed = -20*log10(abs(v(direct_p) - v(direct_n))/ref_crossed)
let isolation_crossed = 20*log10(abs(v(direct_p) - v(direct_n))/abs(v(quad_p) - v(quad_n)))
let load_crossed = abs(20*log10(ref_crossed/$ref_off))
echo "loss_crossed_db = $&loss_crossed"
echo "isolation_crossed_db = $&isolation_crossed"
echo "load_change_crossed_db = $&load_crossed"

.endc
.end
