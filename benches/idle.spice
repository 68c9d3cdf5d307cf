lo_align calibration supply current after done
.include cells/cal_core.spice
.include benches/sources.spice

* controller logic, built by make ctrl
.model lo_align_ctrl_logic d_cosim simulation="$ROOT/build/ctrl/lo_align_ctrl_cosim.so" delay=20p

* Calibration core, bias and controller on transistors. The LO paths are left out to keep the
* run short: their outputs are bench sources at the buffer's DC level and output resistance.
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
xlo_ref_p ref_p tie_source level={vdd-0.3}
xlo_ref_n ref_n tie_source level={vdd-0.3}
xlo_str_p str_p tie_source level={vdd-0.3}
xlo_str_n str_n tie_source level={vdd-0.3}

.control
save v(done) i(vvdd_cal) i(vvdd) v(cal_en)
tran 10p 140n 0 10p

* measures print to /dev/null, because signoff reads name = value lines as figures
let done_at = -1
let cal_off = -1
let i_cal = 1
let i_vdd_on = 1
let i_vdd_off = -1
meas tran done_at when v(done)=0.5 rise=1 > /dev/null
meas tran cal_off when v(cal_en)=0.5 fall=1 > /dev/null
meas tran i_cal avg i(vvdd_cal) from=125n to=140n > /dev/null
meas tran i_vdd_on avg i(vvdd) from=60n to=90n > /dev/null
meas tran i_vdd_off avg i(vvdd) from=125n to=140n > /dev/null
if done_at gt 0 and done_at lt 124e-9 and cal_off gt 0 and cal_off lt 124e-9
  let cal_ua = abs(i_cal) * 1e6
  let done_ns = done_at * 1e9
  echo "cal_ua = $&cal_ua"
  echo "done_ns = $&done_ns"
  * vdd current that calibration adds while cal_en is high, which must be none
  let vdd_share_ua = abs(i_vdd_on - i_vdd_off) * 1e6
  echo "vdd_share_ua = $&vdd_share_ua"
else
  echo "error: done did not rise, or cal_en did not fall, before the idle window"
  quit 1
end
.endc
.end
