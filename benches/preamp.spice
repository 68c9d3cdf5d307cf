Preamplifier gain, bandwidth, output level and linear range
* Loaded by both holds as in the core, hold A tracking and hold B open.
.param incm=0.3
vcal vdd_cal 0 {vdd}
vhigh track 0 {vdd}
vlow dummy 0 0
vopen open 0 0
vopen_b open_b 0 {vdd}
iref tail_gate 0 20u
xdiode tail_gate tail_gate vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vcm cm 0 {incm}
vdiff diff 0 dc 0 ac 1
ein_p in_p cm diff 0 0.5
ein_n in_n cm diff 0 -0.5
xdut in_p in_n out tail_gate vdd_cal 0 cal_preamp
xhold_a out track dummy held_a 0 cal_hold
xhold_b out open open_b held_b 0 cal_hold

.control
save v(out)
op
let out_level = v(out)
echo "out_v = $&out_level"

* gain and bandwidth
ac dec 20 1e6 1e10
let mag = abs(v(out))
let gain = mag[0]
meas ac bw_hz when mag=gain/sqrt(2) fall=1 > /dev/null
let bw_mhz = bw_hz/1e6
echo "gain = $&gain"
echo "bw_mhz = $&bw_mhz"

* linear range: incremental gain within 80% of its peak
dc vdiff -0.1 0.1 0.5m
let slope = deriv(v(out))
let peak = vecmax(slope)
let points = length(slope)
let i = 0
let low_index = -1
let high_index = -1
while i < points
  if slope[i] >= 0.8*peak
    if low_index < 0
      let low_index = i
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
.endc
.end
