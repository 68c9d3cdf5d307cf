Calibration core offset after port swapping
.include cells/cal_core.spice
.include benches/mixer_load.spice

* Three analyses on one mismatch sample, which ngspice keeps across reset.
* dc: a copy of the preamplifier gives the edges of its linear range.
* run 1: two bits of the controller's sequence, bit 1 at equal phase and bit 2 with the steered
* stand-in lagging by step_deg, so the slope comes from the same sample.
* run 2: LO off, hold A kept, and the bias current ramping by +/-8%, which moves the preamplifier
* output; hold B samples it and the comparator is strobed every clock. The held difference where dec
* falls from 1 to 0 is the comparator's threshold.

.param freq=49.5e9 amp=0.11 step_deg=4 search=0
.param clock=2n edge=50p bit1=12n bit=18n
.param ramp_start=31.5n ramp_stop=111.5n ramp_span=0.08

* run 2 timing: hold A tracks 26 to 30 ns; from 32 ns, every 2 ns, hold B tracks for 0.9 ns and the
* strobe follows 1 ns later, so both holds are open at each decision as in the controller's sequence
.param a_delay={search ? 26n : bit1+2*clock}
.param b_delay={search ? 32n : bit1+6*clock}
.param b_width={search ? 0.9n-edge : 2*clock-edge}
.param b_period={search ? 2n : bit}
.param strobe_delay={search ? 33n : bit1+8*clock}
.param strobe_width={search ? 0.9n-edge : clock-edge}
.param strobe_period={search ? 2n : bit}

* LO buffer stand-ins, 75 Ohm resistive load of a CML output at vdd - 0.3 V
* amp = 0.11 gives 0.3 V p-p differential at the ports, the least the core must work from
* The steered phase steps by -step_deg over 50 ps at the start of bit 2 (more delay, so it lags).
vphase_step phase_step 0 pwl(0 0 {bit1+bit} 0 {bit1+bit+50p} 1)
bref_p lo_ref_p 0 v = vdd - 0.3 + amp*(1-search)*sin(2*pi*freq*time)
bref_n lo_ref_n 0 v = vdd - 0.3 - amp*(1-search)*sin(2*pi*freq*time)
bstr_p lo_str_p 0 v = vdd - 0.3 + amp*(1-search)*sin(2*pi*freq*time - pi/180*step_deg*v(phase_step))
bstr_n lo_str_n 0 v = vdd - 0.3 - amp*(1-search)*sin(2*pi*freq*time - pi/180*step_deg*v(phase_step))
rref_p lo_ref_p ref_p 75
rref_n lo_ref_n ref_n 75
rstr_p lo_str_p str_p 75
rstr_n lo_str_n str_n 75
xload_ref ref_p ref_n mixer_load
xload_str str_p str_n mixer_load

* supplies
vcal vdd_cal 0 {vdd}
vbias vdd_bias 0 {vdd}

* bias block stand-in: nMOS mirror sinking 20 uA from ical, ramped in run 2
iref vdd_bias sink_gate pwl(0 20u {ramp_start-0.5n} 20u {ramp_start} {20u*(1-search*ramp_span)} {ramp_stop} {20u*(1+search*ramp_span)})
xsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsink ical sink_gate 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* controller stand-ins, one bit every 18 ns in run 1
vcal_en cal_en 0 pulse(0 {vdd_dig} 0.1n {edge} {edge} 1u 2u)
vswap swap 0 pulse(0 {vdd_dig*(1-search)} {bit1+4*clock} {edge} {edge} {5*clock-edge} {bit})
vhold_a hold_a 0 pulse(0 {vdd_dig} {a_delay} {edge} {edge} {2*clock-edge} {bit+search*1u})
vhold_b hold_b 0 pulse(0 {vdd_dig} {b_delay} {edge} {edge} {b_width} {b_period})
vstrobe strobe 0 pulse(0 {vdd_dig} {strobe_delay} {edge} {edge} {strobe_width} {strobe_period})

xdut ref_p ref_n str_p str_n swap hold_a hold_b strobe cal_en dec ical vdd_cal 0 cal_core

* preamplifier copy for its linear range, biased like the core's
vrange_cm range_cm 0 0.3
vrange_diff range_diff 0 0
erange_p range_p range_cm range_diff 0 0.5
erange_n range_n range_cm range_diff 0 -0.5
irange_bias range_gate 0 20u
xrange_diode range_gate range_gate vdd_bias vdd_bias sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrange range_p range_n range_out range_gate vdd_bias 0 cal_preamp

.control
save v(xdut.held_a) v(xdut.held_b) v(dec) v(ref_p) v(ref_n) v(range_out)

* Results are kept as shell variables, since each analysis starts a new plot.

* linear range: incremental gain at least 80% of its peak
dc vrange_diff -0.2 0.2 1m
let gain = deriv(v(range_out))
let peak = vecmax(gain)
let points = length(gain)
let i = 0
let low_index = -1
let high_index = -1
while i < points
  if gain[i] >= 0.8*peak
    if low_index < 0
      let low_index = i
    end
    let high_index = i
  end
  let i = i + 1
end
let out_low = v(range_out)[low_index]
let out_high = v(range_out)[high_index]
set out_low = "$&out_low"
set out_high = "$&out_high"

* run 1: two bits, the holds read at the rising strobe edge of each bit, where the comparator decides
tran 0.2p 48.2n 0 1p
let lo_diff = v(ref_p) - v(ref_n)
meas tran lo_swing pp lo_diff from=10n to=12n > /dev/null
meas tran a1 find v(xdut.held_a) at=27.98n > /dev/null
meas tran b1 find v(xdut.held_b) at=27.98n > /dev/null
meas tran dec1 find v(dec) at=30n > /dev/null
meas tran a2 find v(xdut.held_a) at=45.98n > /dev/null
meas tran b2 find v(xdut.held_b) at=45.98n > /dev/null
meas tran dec2 find v(dec) at=48n > /dev/null
let diff1 = a1 - b1
let diff2 = a2 - b2
* volts per degree, positive when the lagging steered stand-in pulls A below B
let slope = (diff1 - diff2)/4
let dec_equal = 0
let dec_lagging = 0
if dec1 > 0.5
  let dec_equal = 1
end
if dec2 > 0.5
  let dec_lagging = 1
end
set a1 = "$&a1"
set b1 = "$&b1"
set diff1 = "$&diff1"
set slope = "$&slope"
set dec_equal = "$&dec_equal"
set dec_lagging = "$&dec_lagging"
set lo_swing = "$&lo_swing"

* run 2: strobe search, no LO; threshold where dec falls from 1 to 0
alterparam search = 1
reset
tran 2p 112n 0 20p
let threshold = 1
let found = 0
let k = 1
while k < 39
  let t_before = 33e-9 + 2e-9*(k-1) - 20e-12
  let t_now = 33e-9 + 2e-9*k - 20e-12
  let t_dec_before = t_before + 0.95e-9
  let t_dec_now = t_now + 0.95e-9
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
        let found = 1
      end
    end
  end
  let k = k + 1
end

* figures
* after_deg: the held difference of bit 1 less the comparator threshold, over the slope. Without a
* crossing the threshold stays at 1 V, and a slope of the wrong sign gives 999; either fails the row.
let after = 999
if $slope > 0
  let after = abs($diff1 - threshold)/$slope
end
let a1 = $a1
let b1 = $b1
let out_low = $out_low
let out_high = $out_high
let margin_a = (out_high - out_low - abs(2*a1 - out_low - out_high))/2
let margin_b = (out_high - out_low - abs(2*b1 - out_low - out_high))/2
let margin = (margin_a + margin_b - abs(margin_a - margin_b))/2
let comp = abs(threshold)*1000
let slope_mv = $slope*1000
echo "after_deg = $&after"
echo "hold_a_v = $a1"
echo "hold_b_v = $b1"
echo "margin_v = $&margin"
echo "comp_mv = $&comp"
echo "slope_mv_deg = $&slope_mv"
echo "dec_equal = $dec_equal"
echo "dec_lagging = $dec_lagging"
echo "range_low_v = $out_low"
echo "range_high_v = $out_high"
echo "lo_swing_v = $lo_swing"
.endc
.end
