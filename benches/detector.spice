Detector gain, LO amplitudes, gate driver AM-to-PM and output resistance
* Swap network, gate driver, quadrature arms, detector and low-pass, loaded by the preamplifier, with
* the swap straight (reference on the quadrature port). One transient a band edge, in segments:
*   0 to 5 ns      steered stand-in leading by 20 degrees
*   5 to 10 ns     lagging by 20 degrees
*   10 to 16 ns    as before, with 1 uA injected from if_n into if_p
*   16 to 17.5 ns  as before, with both stand-ins 1 dB larger
* K is the slope of the detector output at equal phase, where the calibration decides.

.param freq=49.5e9 amp=0.11
vcal vdd_cal 0 {vdd}
vbias bias 0 0.2
ven_b en_b 0 0
igate vdd_cal gate_bias 20u
xgate_decap gate_bias 0 cap_cmim w=4u l=4u
iref tail_gate 0 20u
xdiode tail_gate tail_gate vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LO buffer stand-ins as in the offset bench
vlag lag 0 pwl(0 -20 5n -20 5.05n 20)
vgain level 0 pwl(0 1 16n 1 16.05n 1.122)
vinject inject 0 pwl(0 0 10n 0 10.05n 1u)
bref_p lo_ref_p 0 v = vdd - 0.3 + amp*v(level)*sin(2*pi*freq*time)
bref_n lo_ref_n 0 v = vdd - 0.3 - amp*v(level)*sin(2*pi*freq*time)
bstr_p lo_str_p 0 v = vdd - 0.3 + amp*v(level)*sin(2*pi*freq*time - pi/180*v(lag))
bstr_n lo_str_n 0 v = vdd - 0.3 - amp*v(level)*sin(2*pi*freq*time - pi/180*v(lag))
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
xquad quad_p quad_n drive_p drive_n direct_p direct_n lo_p lo_n rf_p rf_n gate_bias bias 0 cal_quad
xdut lo_p lo_n rf_p rf_n if_p if_n gate_bias bias 0 cal_pd
binject if_n if_p i = v(inject)
xlowpass if_p if_n filtered_p filtered_n 0 0 cal_lpf
xpreamp filtered_p filtered_n amplified tail_gate vdd_cal 0 cal_preamp
.include benches/mixer_load.spice

.control
save v(lo_p) v(lo_n) v(rf_p) v(rf_n) v(quad_p) v(quad_n) v(drive_p) v(drive_n) v(filtered_p) v(filtered_n)

* Each edge prints its own figures; the worst over both edges are kept as shell variables, since each
* analysis starts a new plot. Every figure starts from a value that fails its row.
set k_worst = 0
set gate_worst = 0
set channel_worst = 0
set ampm_worst = 99
set rout_worst = 1e9
set first = 1

foreach f 42.75e9 49.5e9
  alterparam freq = $f
  reset
  tran 0.5p 17.5n 0 1p
  let period = 1/$f
  let out = v(filtered_p) - v(filtered_n)
  let quad = v(quad_p) - v(quad_n)
  let drive = v(drive_p) - v(drive_n)
  let v_lead = 0
  let v_lag = 0
  let v_inject = 0
  let gate_pp = 0
  let channel_pp = 0
  meas tran v_lead avg out from=4.5n to=5n > /dev/null
  meas tran v_lag avg out from=9.5n to=10n > /dev/null
  meas tran v_inject avg out from=15.5n to=16n > /dev/null
  meas tran gate_pp pp v(lo_p) from=9n to=10n > /dev/null
  meas tran channel_pp pp v(rf_p) from=9n to=10n > /dev/null

  * driver phase from its input to its output, at nominal and 1 dB larger input
  * Each phase is that of the LO component over 20 whole cycles. meas keeps 7 digits of a time, 10 fs
  * near 16 ns or 0.18 degree at 49.5 GHz, so two crossing times could not resolve the 0.2 degree row.
  let omega = 2*pi*$f
  let quad_cos = quad*cos(omega*time)
  let quad_sin = quad*sin(omega*time)
  let drive_cos = drive*cos(omega*time)
  let drive_sin = drive*sin(omega*time)
  let start_1 = 16n - 20*period
  let start_2 = 17.5n - 20*period
  * a failed integral leaves 90 degrees between the two windows
  let quad_cos_1 = 1
  let quad_sin_1 = 0
  let drive_cos_1 = 1
  let drive_sin_1 = 0
  let quad_cos_2 = 1
  let quad_sin_2 = 0
  let drive_cos_2 = 0
  let drive_sin_2 = -1
  meas tran quad_cos_1 integ quad_cos from=$&start_1 to=16n > /dev/null
  meas tran quad_sin_1 integ quad_sin from=$&start_1 to=16n > /dev/null
  meas tran drive_cos_1 integ drive_cos from=$&start_1 to=16n > /dev/null
  meas tran drive_sin_1 integ drive_sin from=$&start_1 to=16n > /dev/null
  meas tran quad_cos_2 integ quad_cos from=$&start_2 to=17.5n > /dev/null
  meas tran quad_sin_2 integ quad_sin from=$&start_2 to=17.5n > /dev/null
  meas tran drive_cos_2 integ drive_cos from=$&start_2 to=17.5n > /dev/null
  meas tran drive_sin_2 integ drive_sin from=$&start_2 to=17.5n > /dev/null
  let gain_1 = (drive_cos_1 - j(drive_sin_1))/(quad_cos_1 - j(quad_sin_1))
  let gain_2 = (drive_cos_2 - j(drive_sin_2))/(quad_cos_2 - j(quad_sin_2))
  let ampm = abs(ph(gain_2/gain_1))*180/pi
  let driver_lag = -ph(gain_1)*180/pi

  let k = abs(v_lead - v_lag)/(2*sin(pi/9))
  let rout = abs(v_inject - v_lag)/2e-6
  let k_mv = k*1000
  let gate_v = gate_pp/2
  let channel_v = channel_pp/2
  let rout_kohm = rout/1000
  if $f < 45e9
    echo "k_mv_42g75 = $&k_mv"
    echo "gate_v_42g75 = $&gate_v"
    echo "channel_v_42g75 = $&channel_v"
    echo "ampm_deg_db_42g75 = $&ampm"
    echo "driver_lag_deg_42g75 = $&driver_lag"
    echo "rout_kohm_42g75 = $&rout_kohm"
  else
    echo "k_mv_49g5 = $&k_mv"
    echo "gate_v_49g5 = $&gate_v"
    echo "channel_v_49g5 = $&channel_v"
    echo "ampm_deg_db_49g5 = $&ampm"
    echo "driver_lag_deg_49g5 = $&driver_lag"
    echo "rout_kohm_49g5 = $&rout_kohm"
  end

  if $first = 1 or k < $k_worst
    set k_worst = "$&k"
  end
  if $first = 1 or gate_v < $gate_worst
    set gate_worst = "$&gate_v"
  end
  if $first = 1 or channel_v < $channel_worst
    set channel_worst = "$&channel_v"
  end
  if $first = 1 or ampm > $ampm_worst
    set ampm_worst = "$&ampm"
  end
  if $first = 1 or rout > $rout_worst
    set rout_worst = "$&rout"
  end
  set first = 0
end

let k_mv = $k_worst*1000
let rout_kohm = $rout_worst/1000
echo "k_mv = $&k_mv"
echo "gate_v = $gate_worst"
echo "channel_v = $channel_worst"
echo "ampm_deg_db = $ampm_worst"
echo "rout_kohm = $&rout_kohm"
.endc
.end
