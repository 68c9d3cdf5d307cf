Calibration core offset after port swapping
* An LO run for the held difference and the slope, then LO-off runs for the comparator threshold
.include cells/cal_core.spice
.include benches/mixer_load.spice

.param mode=1 freq=49.5e9 amp=0.11 step_deg=4
.param clock=2n edge=50p bit=18n
.param sweep_center=0 sweep_span=0.3 sweep_bits=6

vdig vdd_dig 0 {vdd_dig}
vcal vdd_cal 0 {vdd}
vbias vdd_bias 0 {vdd}

* LO buffer stand-ins
* 75 Ohm resistive load of a CML output at vdd - 0.3 V. amp = 0.11 gives 0.3 V p-p differential at
* the ports, the least that the core must work from. The steered phase steps by -step_deg over 50 ps
* (more delay, so it lags) at the start of bit 1, or of bit 2 when the LO run adds a first bit.
.param lo_on={mode == 1 ? 1 : 0}
vstep_early step_early 0 pwl(0 0 {bit} 0 {bit+50p} 1)
vstep_late step_late 0 pwl(0 0 {2*bit} 0 {2*bit+50p} 1)
vselect select 0 1
bphase phase_step 0 v = v(select)*v(step_early) + (1 - v(select))*v(step_late)
bref_p lo_ref_p 0 v = vdd - 0.3 + amp*lo_on*sin(2*pi*freq*time)
bref_n lo_ref_n 0 v = vdd - 0.3 - amp*lo_on*sin(2*pi*freq*time)
bstr_p lo_str_p 0 v = vdd - 0.3 + amp*lo_on*sin(2*pi*freq*time - pi/180*step_deg*v(phase_step))
bstr_n lo_str_n 0 v = vdd - 0.3 - amp*lo_on*sin(2*pi*freq*time - pi/180*step_deg*v(phase_step))
rref_p lo_ref_p ref_p 75
rref_n lo_ref_n ref_n 75
rstr_p lo_str_p str_p 75
rstr_n lo_str_n str_n 75
xload_ref ref_p ref_n mixer_load
xload_str str_p str_n mixer_load

* bias block stand-in
* nMOS mirror sinking 80 uA from ical. In the threshold runs the current steps after hold A opens and
* returns after the strobe, by an amount that grows from bit to bit, so hold B ends each bit at a level
* that differs from hold A's by a growing amount.
.param sweep_on={mode == 2 ? 1 : 0}
vwindow window 0 pulse(0 1 {4*clock+0.5n} 0.5n 0.5n {5*clock+0.5n} {bit})
vsweep sweep 0 pwl(0 0 {8*clock} 0 {8*clock+(sweep_bits-1)*bit} 1)
bref vdd_bias sink_gate i = 80u*(1 + sweep_on*v(window)*(sweep_center + sweep_span*(2*v(sweep) - 1)))
xsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=16u l=1u ng=4 as=3.4p ad=2.72p ps=24.72u pd=18.72u
xsink ical sink_gate 0 0 sg13_lv_nmos w=16u l=1u ng=4 as=3.4p ad=2.72p ps=24.72u pd=18.72u

* controller stand-ins
* Each 9-clock bit as the controller runs it: swap high in clocks 5 to 9, hold A tracks in clocks 2
* to 4, hold B in 6 to 8, and the strobe rises as hold B opens. The sources carry the inverse of
* each pin into kit inverters on vdd_dig. cal_en is high from the operating point on.
vcal_en_in cal_en_in 0 0
vswap_in swap_in 0 pulse({vdd_dig} 0 {4*clock} {edge} {edge} {5*clock-edge} {bit})
vhold_a_in hold_a_in 0 pulse({vdd_dig} 0 {clock} {edge} {edge} {3*clock-edge} {bit})
vhold_b_in hold_b_in 0 pulse({vdd_dig} 0 {5*clock} {edge} {edge} {3*clock-edge} {bit})
vstrobe_in strobe_in 0 pulse({vdd_dig} 0 {8*clock} {edge} {edge} {clock-edge} {bit})
xcal_en_drive cal_en cal_en_in vdd_dig 0 sg13g2_inv_1
xswap_drive swap swap_in vdd_dig 0 sg13g2_inv_1
xhold_a_drive hold_a hold_a_in vdd_dig 0 sg13g2_inv_1
xhold_b_drive hold_b hold_b_in vdd_dig 0 sg13g2_inv_1
xstrobe_drive strobe strobe_in vdd_dig 0 sg13g2_inv_1

xdut ref_p ref_n str_p str_n swap hold_a hold_b strobe cal_en dec ical vdd_cal 0 cal_core
* The operating point with cal_en high found no solution at ss_cold from its default start, so the
* reference line starts near its level.
.nodeset v(xdut.tail_gate)=0.65 v(ical)=0.3

.control
* Results are kept as shell variables, since each analysis starts a new plot. A failed measure keeps
* its old value, so each starts from a value that no circuit gives and is checked against it.

* LO run
* Bit 0 is read at equal phase and bit 1 with the steered stand-in lagging by step_deg. When a hold
* ends its first window more than 1 mV from the preamplifier output, the run is stopped there and bit 0
* only brings the chain and holds to the LO's level: bit 1 is read at equal phase and bit 2 with the step.
alterparam mode = 1
reset
save v(xdut.held_a) v(xdut.held_b) v(xdut.amplified) v(xdut.eval_b) v(dec) v(vdd_cal) v(ref_p) v(ref_n)
option reltol=1e-3
stop when time = 16.5n
stop when time = 35.2n
tran 0.2p 53.2n 0 1p

let supply = -1
meas tran supply find v(vdd_cal) at=1n > /dev/null
let half = supply/2
let start_level = 0.9*supply
set half = "$&half"
set start_level = "$&start_level"

* hold minus preamplifier output at the end of each first window
let track_a = v(xdut.held_a) - v(xdut.amplified)
let track_b = v(xdut.held_b) - v(xdut.amplified)
let first_a = 1
let first_b = 1
meas tran first_a find track_a at=7.99n > /dev/null
meas tran first_b find track_b at=15.99n > /dev/null
set first_a = "$&first_a"
set first_b = "$&first_b"
set warm_up = 0
if abs(first_a) gt 1e-3 or abs(first_b) gt 1e-3
  set warm_up = 1
  alter vselect dc=0
end
resume
if $warm_up = 1
  resume
end
rusage time
delete all

* the same in the bit that is read
let track_a = v(xdut.held_a) - v(xdut.amplified)
let track_b = v(xdut.held_b) - v(xdut.amplified)
let offset = $warm_up*18e-9
let t_end_a = offset + 7.99e-9
let t_end_b = offset + 15.99e-9
let settle_a = 1
let settle_b = 1
meas tran settle_a find track_a at=$&t_end_a > /dev/null
meas tran settle_b find track_b at=$&t_end_b > /dev/null

* held voltages as the comparator starts, at equal phase and with the step
let t_eval1 = -1
let t_eval2 = -1
if $warm_up = 1
  meas tran t_eval1 when v(xdut.eval_b)=$start_level fall=2 > /dev/null
  meas tran t_eval2 when v(xdut.eval_b)=$start_level fall=3 > /dev/null
else
  meas tran t_eval1 when v(xdut.eval_b)=$start_level fall=1 > /dev/null
  meas tran t_eval2 when v(xdut.eval_b)=$start_level fall=2 > /dev/null
end
let a1 = 1
let b1 = -1
let a2 = 1
let b2 = -1
meas tran a1 find v(xdut.held_a) at=$&t_eval1 > /dev/null
meas tran b1 find v(xdut.held_b) at=$&t_eval1 > /dev/null
meas tran a2 find v(xdut.held_a) at=$&t_eval2 > /dev/null
meas tran b2 find v(xdut.held_b) at=$&t_eval2 > /dev/null
let t_dec = t_eval1 + 1e-9
let dec1 = -1
meas tran dec1 find v(dec) at=$&t_dec > /dev/null
let lo_diff = v(ref_p) - v(ref_n)
let lo_swing = 0
meas tran lo_swing pp lo_diff from=2n to=4n > /dev/null

let lo_measured = 1
if supply eq -1 or $first_a eq 1 or $first_b eq 1 or settle_a eq 1 or settle_b eq 1
  let lo_measured = 0
end
if a1 eq 1 or b1 eq -1 or a2 eq 1 or b2 eq -1 or dec1 eq -1
  let lo_measured = 0
end

* The steered path lagging pulls hold A down and hold B up, so both slopes are positive.
let diff1 = a1 - b1
let slope_a = (a1 - a2)/4
let slope_b = (b2 - b1)/4
let slope = slope_a + slope_b
let dec_equal = dec1 gt half
set lo_measured = "$&lo_measured"
set a1 = "$&a1"
set b1 = "$&b1"
set diff1 = "$&diff1"
set slope = "$&slope"
set slope_a = "$&slope_a"
set slope_b = "$&slope_b"
set settle_a = "$&settle_a"
set settle_b = "$&settle_b"
set dec_equal = "$&dec_equal"
set lo_swing = "$&lo_swing"

* threshold runs
* LO off, bits as above, and hold B's level stepped against hold A's over 6 bits. Where dec changes
* between two bits the threshold is the mean of their held differences. The next pass is centred on
* that crossing and spans 0.6 of the step each side, so each pass refines the step about fourfold.
alterparam mode = 2
set center = 0
set span = 0.3
set threshold = 1
set threshold_step = 1
set threshold_hold = 1
set searching = 1
foreach pass 1 2 3
  if $searching = 0
    continue
  end
  alterparam sweep_center = $center
  alterparam sweep_span = $span
  reset
  save v(xdut.held_a) v(xdut.held_b) v(xdut.eval_b) v(dec) v(sweep)
  option reltol=1e-3
  tran 2p 110.13n 0 20p

  let t_first = -1
  meas tran t_first when v(xdut.eval_b)=$start_level fall=1 > /dev/null
  let found = 0
  let k = 1
  while k < 6
    let t_before = t_first + 18e-9*(k - 1)
    let t_now = t_first + 18e-9*k
    let t_dec_before = t_before + 2.5e-9
    let t_dec_now = t_now + 2.5e-9
    let a_before = 1
    let b_before = -1
    let a_now = 1
    let b_now = -1
    let dec_before = -1
    let dec_now = -1
    let sweep_before = -1
    let sweep_now = -1
    meas tran a_before find v(xdut.held_a) at=$&t_before > /dev/null
    meas tran b_before find v(xdut.held_b) at=$&t_before > /dev/null
    meas tran a_now find v(xdut.held_a) at=$&t_now > /dev/null
    meas tran b_now find v(xdut.held_b) at=$&t_now > /dev/null
    meas tran dec_before find v(dec) at=$&t_dec_before > /dev/null
    meas tran dec_now find v(dec) at=$&t_dec_now > /dev/null
    meas tran sweep_before find v(sweep) at=$&t_before > /dev/null
    meas tran sweep_now find v(sweep) at=$&t_now > /dev/null
    if found eq 0 and dec_before ne -1 and dec_now ne -1 and a_before ne 1 and a_now ne 1
      if (dec_before gt $half) ne (dec_now gt $half)
        let threshold = (a_before - b_before + a_now - b_now)/2
        let threshold_step = abs(a_now - b_now - a_before + b_before)
        let threshold_hold = (a_before + a_now)/2
        let level_before = $center + $span*(2*sweep_before - 1)
        let level_now = $center + $span*(2*sweep_now - 1)
        let crossing = (level_before + level_now)/2
        let next_span = 0.6*abs(level_now - level_before)
        let found = 1
      end
    end
    let k = k + 1
  end

  * A later pass that finds no crossing keeps the earlier one, and the next pass looks again over
  * 2.5 times the span.
  if found = 1
    set threshold = "$&threshold"
    set threshold_step = "$&threshold_step"
    set threshold_hold = "$&threshold_hold"
    set center = "$&crossing"
    set span = "$&next_span"
  else
    if $pass = 1
      set searching = 0
    else
      let wider = 2.5*$span
      set span = "$&wider"
    end
  end
end

* figures
* after_deg is the held difference at equal phase less the threshold, over the slope. It stays at 999 when a
* measure did not run, no crossing was found or the slope has the wrong sign.
let threshold = $threshold
let after = 999
if $lo_measured = 1 and threshold ne 1 and $slope gt 0
  let after = abs($diff1 - threshold)/$slope
end
if $lo_measured = 0
  echo "error: a measure of the LO run did not run"
end
if threshold eq 1
  echo "error: no comparator threshold was found"
end
let slope_mv = $slope*1000
let slope_a_mv = $slope_a*1000
let slope_b_mv = $slope_b*1000
let residual_mv = ($diff1 - threshold)*1000
let comp = abs(threshold)*1000
let comp_step = $threshold_step*1000
let margin_a = $a1 - 0.05
if 0.55 - $a1 lt margin_a
  let margin_a = 0.55 - $a1
end
let margin_b = $b1 - 0.05
if 0.55 - $b1 lt margin_b
  let margin_b = 0.55 - $b1
end
let first_a_mv = $first_a*1000
let first_b_mv = $first_b*1000
let settle_a_mv = $settle_a*1000
let settle_b_mv = $settle_b*1000
echo "after_deg = $&after"
echo "slope_mv_deg = $&slope_mv"
echo "slope_a_mv_deg = $&slope_a_mv"
echo "slope_b_mv_deg = $&slope_b_mv"
echo "residual_mv = $&residual_mv"
echo "hold_a_v = $a1"
echo "hold_b_v = $b1"
echo "hold_a_margin_v = $&margin_a"
echo "hold_b_margin_v = $&margin_b"
echo "first_window_a_mv = $&first_a_mv"
echo "first_window_b_mv = $&first_b_mv"
echo "window_a_mv = $&settle_a_mv"
echo "window_b_mv = $&settle_b_mv"
echo "comp_mv = $&comp"
echo "comp_step_mv = $&comp_step"
echo "threshold_hold_v = $threshold_hold"
echo "warm_up = $warm_up"
echo "dec_equal = $dec_equal"
echo "lo_swing_v = $lo_swing"
.endc
.end
