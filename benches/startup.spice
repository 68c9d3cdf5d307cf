Calibration core start-up into the first bits
.include cells/cal_core.spice
.include benches/sources.spice
.include benches/mixer_load.spice

* controller logic, built by make ctrl
.model lo_align_ctrl_logic d_cosim simulation="$ROOT/build/ctrl/lo_align_ctrl_cosim.so" delay=20p

.param freq=49.5e9 amp=0.11 ahead_deg=3
.csparam ahead_deg={ahead_deg}

* Core, bias block and controller from power-up. cal_en rises from its operating point with the
* core off, three clocks after reset_n is released, and the run ends after the third strobe.
xbias ibias bias_ps bias_tri bias_buf ical vdd vss bias
xcal ref_p ref_n str_p str_n swap hold_a hold_b strobe cal_en dec ical vdd_cal vss cal_core
xctrl clk reset_n enable dec vss vss vss vss swap hold_a hold_b strobe cal_en done
+ trim0 trim1 trim2 trim3 trim4 ce0 ce1 ce2 ce3 vdd_dig vss ctrl_cosim

vvdd vdd 0 {vdd}
vvdd_cal vdd_cal 0 {vdd}
vvdd_dig vdd_dig 0 {vdd_dig}
vvss vss 0 0

xclk clk clock_source level={vdd_dig}
xib ibias vdd bias_source
xen enable pin_source t_rise=1n level={vdd_dig}
xrst reset_n pin_source t_rise=2n level={vdd_dig}

* LO buffer stand-ins
* 75 Ohm CML outputs at vdd - 0.3 V with 0.3 V p-p differential at the ports, the least that the
* core must work from, so a millivolt of held difference is the most phase. The steered one is
* ahead.
bref_p lo_ref_p 0 v = vdd - 0.3 + amp*sin(2*pi*freq*time)
bref_n lo_ref_n 0 v = vdd - 0.3 - amp*sin(2*pi*freq*time)
bstr_p lo_str_p 0 v = vdd - 0.3 + amp*sin(2*pi*freq*time + pi/180*ahead_deg)
bstr_n lo_str_n 0 v = vdd - 0.3 - amp*sin(2*pi*freq*time + pi/180*ahead_deg)
rref_p lo_ref_p ref_p 75
rref_n lo_ref_n ref_n 75
rstr_p lo_str_p str_p 75
rstr_n lo_str_n str_n 75
xload_ref ref_p ref_n mixer_load
xload_str str_p str_n mixer_load

.control
* The controller's bridges switch only on clock edges, so the analog trtol is kept (as in align).
set xtrtol=7
option reltol=1e-3
save v(vdd_cal) v(cal_en) v(xcal.eval_b) v(xcal.held_a) v(xcal.held_b)
tran 0.2p 77.5n 0 1p
rusage time

* held voltages as the comparator starts in each of the first three bits
* A failed measure keeps its old value, so each starts from one that no circuit gives.
let supply = -1
meas tran supply find v(vdd_cal) at=1n > /dev/null
let half = supply/2
let start_level = 0.9*supply
set half = "$&half"
set start_level = "$&start_level"
let t_cal_en = -1
meas tran t_cal_en when v(cal_en)=$half rise=1 > /dev/null
let t_1 = -1
let t_2 = -1
let t_3 = -1
meas tran t_1 when v(xcal.eval_b)=$start_level fall=1 > /dev/null
meas tran t_2 when v(xcal.eval_b)=$start_level fall=2 > /dev/null
meas tran t_3 when v(xcal.eval_b)=$start_level fall=3 > /dev/null
let a_1 = 9
let b_1 = -9
let a_2 = 9
let b_2 = -9
let a_3 = 9
let b_3 = -9
if t_1 gt 0 and t_2 gt t_1 and t_3 gt t_2
  meas tran a_1 find v(xcal.held_a) at=$&t_1 > /dev/null
  meas tran b_1 find v(xcal.held_b) at=$&t_1 > /dev/null
  meas tran a_2 find v(xcal.held_a) at=$&t_2 > /dev/null
  meas tran b_2 find v(xcal.held_b) at=$&t_2 > /dev/null
  meas tran a_3 find v(xcal.held_a) at=$&t_3 > /dev/null
  meas tran b_3 find v(xcal.held_b) at=$&t_3 > /dev/null
end
if supply eq -1 or t_cal_en eq -1 or t_1 le 0 or t_2 le t_1 or t_3 le t_2
  echo "error: cal_en or three comparator starts were not found"
  quit 1
end
if a_1 eq 9 or b_1 eq -9 or a_2 eq 9 or b_2 eq -9 or a_3 eq 9 or b_3 eq -9
  echo "error: a held voltage was not read"
  quit 1
end

* The third bit is taken as settled. With the steered path ahead, hold A ends above hold B. The slope
* is the third bit's difference over the phase step, which leaves out the held difference at equal
* phase that the offset bench measures, so the degrees are a scale for the millivolts, not an offset
* figure.
let difference_1 = a_1 - b_1
let difference_2 = a_2 - b_2
let difference_3 = a_3 - b_3
if difference_3 le 0
  echo "error: the settled held difference is not positive with the steered path ahead"
  quit 1
end
let slope = difference_3/ahead_deg
let first_bit_mv = abs(difference_1 - difference_3)*1000
let second_bit_mv = abs(difference_2 - difference_3)*1000
let first_bit_deg = abs(difference_1 - difference_3)/slope
let second_bit_deg = abs(difference_2 - difference_3)/slope
let difference_mv = difference_3*1000
let first_strobe_ns = (t_1 - t_cal_en)*1e9
echo "first_bit_deg = $&first_bit_deg"
echo "second_bit_deg = $&second_bit_deg"
echo "first_bit_mv = $&first_bit_mv"
echo "second_bit_mv = $&second_bit_mv"
echo "settled_difference_mv = $&difference_mv"
echo "first_strobe_ns = $&first_strobe_ns"
.endc
.end
