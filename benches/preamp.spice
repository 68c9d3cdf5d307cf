Preamplifier and holds: gain, bandwidth, level, linear range, offset, hold range, mismatch and droop
* Loaded by both holds as in the core. A bootstrapped switch has no tracking state at DC, so gain and
* bandwidth come from a small step in a transient:
*   hold A tracks from 0.5 ns, the input steps by 2 mV at 6 ns, hold B tracks from 16 ns, and both open
*   together at 18 ns, so their difference is the pedestal mismatch; hold A then holds for 12 ns.
* Each hold starts from whatever the operating point left on its capacitor, and the preamplifier takes a
* few nanoseconds to recover from that kick. The step therefore comes 5.5 ns after hold A starts, and the
* gain is read before hold B starts.
* The inputs come through cal_lpf with its equalizers off, as the core drives them.
* A third hold tracks a slow ramp through 100 Ohm for its tracking limits. The ramp starts at ground, the
* lowest level the preamplifier can reach, and runs to twice vdd_cal. At tt and ff_hot the hold still
* tracks at vdd_cal, so a ramp that stopped there would report its own top.
.param incm=0.2
vcal vdd_cal 0 {vdd}
vtrack_a track_a 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 18n 0 18.05n {vdd})
vtrack_b track_b 0 pwl(0 {vdd} 16n {vdd} 16.05n 0 18n 0 18.05n {vdd})
iref tail_gate 0 20u
xdiode tail_gate tail_gate vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vcm cm 0 {incm}
vdiff diff 0 dc 0 pwl(0 0 6n 0 6.01n 2m)
ein_p source_p cm diff 0 0.5
ein_n source_n cm diff 0 -0.5
xlowpass source_p source_n in_p in_n 0 0 cal_lpf
xdut in_p in_n out tail_gate vdd_cal 0 cal_preamp
xhold_a out track_a track_a held_a vdd_cal 0 cal_hold
xhold_b out track_b track_b held_b vdd_cal 0 cal_hold

vtrack_c track_c 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vramp ramp 0 pwl(0 0 2.5n 0 242.5n {2*vdd})
rramp ramp ramp_in 100
xhold_c ramp_in track_c track_c ramp_out vdd_cal 0 cal_hold

.control
save v(out) v(held_a) v(held_b) v(xdut.drop_2n) v(ramp_in) v(ramp_out)
* The holds' capacitors float at DC, and at ss_cold their leakage is too small to fix their voltage.
* Without a shunt every operating point there fell back to a transient solution, which took minutes and
* returned wrong points in the DC sweep. 10 GOhm to ground adds at most 5 uV to the droop in 12 ns.
option rshunt=1e10
op
let out_level = v(out)
echo "out_v = $&out_level"

tran 5p 242.5n 0 20p

* gain and bandwidth, the 10-90% rise of hold A's copy as a single pole
let before = 0
let after = 0
meas tran before find v(held_a) at=5.9n > /dev/null
meas tran after find v(held_a) at=15.9n > /dev/null
let swing = after - before
let gain = swing/2e-3
let level_10 = before + 0.1*swing
let level_90 = before + 0.9*swing
let t_10 = 0
let t_90 = 1
meas tran t_10 when v(held_a)=$&level_10 rise=1 td=6n > /dev/null
meas tran t_90 when v(held_a)=$&level_90 rise=1 td=6n > /dev/null
let bw_mhz = 0.35/(t_90 - t_10)/1e6
echo "gain = $&gain"
echo "bw_mhz = $&bw_mhz"

* pedestal mismatch and droop
let a_open = 0
let b_open = 1
let a_late = 1
meas tran a_open find v(held_a) at=18.5n > /dev/null
meas tran b_open find v(held_b) at=18.5n > /dev/null
meas tran a_late find v(held_a) at=30.5n > /dev/null
* signed, so that 3 sigma is judged about the mean on both sides
let hold_mismatch_mv = (a_open - b_open)*1000
let droop_mv = abs(a_late - a_open)*1000
echo "hold_mismatch_mv = $&hold_mismatch_mv"
echo "droop_mv = $&droop_mv"

* tracking limits: the input span over which the ramp's copy stays within 5 mV
let track_error = abs(v(ramp_out) - v(ramp_in))
let points = length(track_error)
let track_low = 1
let track_high = -1
let i = 0
while i < points
  if time[i] > 3e-9
    if track_error[i] < 5e-3
      if v(ramp_in)[i] < track_low
        let track_low = v(ramp_in)[i]
      end
      if v(ramp_in)[i] > track_high
        let track_high = v(ramp_in)[i]
      end
    end
  end
  let i = i + 1
end
echo "track_low_v = $&track_low"
echo "track_high_v = $&track_high"

* linear range: incremental gain within 80% of its peak
dc vdiff -0.04 0.04 0.2m
let slope = deriv(v(out))
let peak = vecmax(slope)
let points = length(slope)
let i = 0
let low_index = 0
let high_index = 0
let found = 0
while i < points
  if slope[i] >= 0.8*peak
    if found = 0
      let low_index = i
      let found = 1
    end
    let high_index = i
  end
  let i = i + 1
end
let range_low = v(out)[low_index]
let range_high = v(out)[high_index]
let half_range = (range_high - range_low)/2
echo "range_low_v = $&range_low"
echo "range_high_v = $&range_high"
echo "half_range_v = $&half_range"

* input offset: the differential input at which the two output sides balance
let balance = v(out) - v(xdut.drop_2n)
let offset_v = 1
meas dc offset_v when balance=0 cross=1 > /dev/null
let offset_mv = offset_v*1000
echo "offset_mv = $&offset_mv"
.endc
.end
