Calibration core offset after port swapping
.include cells/cal_core.spice
.include benches/mixer_load.spice

* Two runs on one mismatch sample, which ngspice keeps across reset. The netlist of each run is picked
* by mode, so the threshold search leaves out the LO sources. The holds' tracking limits are the
* preamp bench's; a hold copy here would be a cell with no layout beside the drawn core.
* mode 1: the controller's sequence at the LO, bit 1 at equal phase and the first half of bit 2 with the
*         steered stand-in lagging by step_deg. The LO-rate steps are the whole cost of a sample, so the
*         slope comes from hold A's move alone, doubled: swapping moves hold B by the same amount the
*         other way.
* mode 2: LO off, hold A kept, the bias current ramping so that hold B follows the preamplifier output,
*         and a strobe every 4 ns. The held difference where dec falls is the comparator's threshold. A
*         first pass over +/-12% of the bias finds the crossing and a last pass over an eighth of that span
*         around it resolves it to about 0.5 mV. The extracted core's holds carry a common pedestal of
*         about 10 mV, which can put the crossing outside +/-12%, so a pass that finds none is repeated
*         over +/-30% before the last pass.

.param mode=1 freq=49.5e9 amp=0.11 step_deg=4
.param clock=2n edge=50p bit=18n
.param ramp_start=12n ramp_stop=60n ramp_center=0 ramp_span=0.12

vdig vdd_dig 0 {vdd_dig}
vcal vdd_cal 0 {vdd}
vbias vdd_bias 0 {vdd}

* LO buffer stand-ins, 75 Ohm resistive load of a CML output at vdd - 0.3 V
* amp = 0.11 gives 0.3 V p-p differential at the ports, the least the core must work from
* The steered phase steps by -step_deg over 50 ps at the start of bit 2 (more delay, so it lags).
.param lo_on={mode == 1 ? 1 : 0}
vphase_step phase_step 0 pwl(0 0 {bit} 0 {bit+50p} 1)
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

* bias block stand-in: nMOS mirror sinking 20 uA from ical, ramped in mode 2
.param ramp_on={mode == 2 ? 1 : 0}
iref vdd_bias sink_gate pwl(0 20u {ramp_start-0.5n} 20u {ramp_start} {20u*(1+ramp_on*(ramp_center-ramp_span))} {ramp_stop} {20u*(1+ramp_on*(ramp_center+ramp_span))})
xsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsink ical sink_gate 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* controller stand-ins through kit inverters on vdd_dig, so each source carries the inverse of its pin
* cal_en is high from the operating point on: the core is settled when bit 1 starts.
* mode 1: hold A tracks clocks 3-4 and hold B clocks 7-8 of each 9-clock bit, the strobe rises as hold B opens
* mode 2: hold A tracks 4 to 8 ns; from 12 ns, every 4 ns, hold B tracks for 3 ns, which its own kick on
*         the preamplifier output needs, and the strobe follows for 0.9 ns
.param a_delay={2*clock}
.param a_period={mode == 1 ? bit : 1u}
.param b_delay={mode == 1 ? 6*clock : 12n}
.param b_width={mode == 1 ? 2*clock-edge : 3n-edge}
.param b_period={mode == 1 ? bit : 4n}
.param strobe_delay={mode == 1 ? 8*clock : 15n}
.param strobe_width={mode == 1 ? clock-edge : 0.9n-edge}
.param strobe_period={mode == 1 ? bit : 4n}
.param swap_on={mode == 1 ? 1 : 0}
vcal_en_in cal_en_in 0 0
vswap_in swap_in 0 pulse({vdd_dig} {vdd_dig*(1-swap_on)} {4*clock} {edge} {edge} {5*clock-edge} {bit})
vhold_a_in hold_a_in 0 pulse({vdd_dig} 0 {a_delay} {edge} {edge} {2*clock-edge} {a_period})
vhold_b_in hold_b_in 0 pulse({vdd_dig} 0 {b_delay} {edge} {edge} {b_width} {b_period})
vstrobe_in strobe_in 0 pulse({vdd_dig} 0 {strobe_delay} {edge} {edge} {strobe_width} {strobe_period})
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
* Results are kept as shell variables, since each analysis starts a new plot.
* A measure that fails leaves its old value, so every figure below starts from a value that fails the row.

* mode 1: the holds read just before the strobe of bit 1, where the comparator decides, and hold A again
* once it has opened in bit 2
alterparam mode = 1
reset
save v(xdut.held_a) v(xdut.held_b) v(dec) v(ref_p) v(ref_n)
* Modes 1 and 2 run at reltol 1e-3. Their operating point with cal_en high failed at 1e-4 at ss_cold, and
* the held voltages moved by under 1 uV against a run at 1e-4; the transient also saves a tenth of its
* iterations.
option reltol=1e-3
tran 0.2p 26.4n 0 1p
rusage time
let lo_diff = v(ref_p) - v(ref_n)
let lo_swing = 0
let a1 = 1
let b1 = -1
let a2 = 1
let dec1 = 0.5
meas tran lo_swing pp lo_diff from=2n to=4n > /dev/null
meas tran a1 find v(xdut.held_a) at=15.98n > /dev/null
meas tran b1 find v(xdut.held_b) at=15.98n > /dev/null
meas tran dec1 find v(dec) at=17.9n > /dev/null
meas tran a2 find v(xdut.held_a) at=26.35n > /dev/null
let diff1 = a1 - b1
* volts per degree over the 4 degree step, positive when the lagging steered stand-in pulls A below B
let slope = 2*(a1 - a2)/4
let dec_equal = 0
if dec1 > 0.5
  let dec_equal = 1
end
set a1 = "$&a1"
set b1 = "$&b1"
set diff1 = "$&diff1"
set slope = "$&slope"
set dec_equal = "$&dec_equal"
set lo_swing = "$&lo_swing"

* mode 2: strobe search, no LO; threshold where dec falls from 1 to 0. Strobe k rises at 11 + 4k ns, and
* the bias there stands at ramp_center + ramp_span (2 (11 + 4k - 12)/48 - 1).
alterparam mode = 2
set center = 0
set span = 0.12
set found_any = 0
set fine = 0.015
* A last pass that finds no crossing keeps the earlier threshold.
set threshold = 1
foreach pass 1 2 3
  if $pass = 2
    if $found_any = 1
      continue
    end
    set span = 0.3
  end
  alterparam ramp_center = $center
  alterparam ramp_span = $span
  reset
  save v(xdut.held_a) v(xdut.held_b) v(dec)
  option reltol=1e-3
  tran 2p 60n 0 20p
  let found = 0
  let k = 2
  while k < 13
    let t_before = 11e-9 + 4e-9*(k-1) - 20e-12
    let t_now = 11e-9 + 4e-9*k - 20e-12
    let t_dec_before = t_before + 0.95e-9
    let t_dec_now = t_now + 0.95e-9
    let a_before = 1
    let b_before = -1
    let a_now = 1
    let b_now = -1
    let dec_before = 0
    let dec_now = 1
    meas tran a_before find v(xdut.held_a) at=$&t_before > /dev/null
    meas tran b_before find v(xdut.held_b) at=$&t_before > /dev/null
    meas tran a_now find v(xdut.held_a) at=$&t_now > /dev/null
    meas tran b_now find v(xdut.held_b) at=$&t_now > /dev/null
    meas tran dec_before find v(dec) at=$&t_dec_before > /dev/null
    meas tran dec_now find v(dec) at=$&t_dec_now > /dev/null
    if found = 0
      if dec_before > 0.5
        if dec_now < 0.5
          let threshold = (a_before - b_before + a_now - b_now)/2
          let crossing = $center + $span*((4*k - 3)/24 - 1)
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  if found = 1
    set threshold = "$&threshold"
    set center = "$&crossing"
    if $pass < 3
      set found_any = 1
      let fine = $span/8
      set fine = "$&fine"
    end
  end
  if $pass = 2
    set span = $fine
  end
  if $pass = 1
    if $found_any = 1
      set span = $fine
    end
  end
end
let threshold = $threshold

* figures
* after_deg: the held difference of bit 1 less the comparator threshold, over the slope. Without a
* crossing the threshold stays at 1 V, and a slope of the wrong sign gives 999; either fails the row.
let after = 999
if $slope > 0
  let after = abs($diff1 - threshold)/$slope
end
let comp = abs(threshold)*1000
let slope_mv = $slope*1000
let residual_mv = ($diff1 - threshold)*1000
echo "after_deg = $&after"
echo "slope_mv_deg = $&slope_mv"
echo "residual_mv = $&residual_mv"
echo "hold_a_v = $a1"
echo "hold_b_v = $b1"
echo "comp_mv = $&comp"
echo "dec_equal = $dec_equal"
echo "lo_swing_v = $lo_swing"
.endc
.end
