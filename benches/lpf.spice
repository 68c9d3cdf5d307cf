Low-pass settling and rejection of twice the LO frequency
* The detector runs at the LO with the gate amplitude that the detector bench measures at ss_cold, behind
* the source impedances of the gate arm and the channel arm, and is loaded by the
* preamplifier and both holds as in the core. The equalizer is closed for the first 4 ns, which gives
* the preamplifier's output at zero input. Four 10 ns windows follow, each opened by a 1 ns equalizer
* pulse as a swap edge gives it. The channel phase is 180 degrees in the first window, 0 in the second,
* and 180 again in the third and fourth, so the third window follows a flip and the fourth does not.
* Hold A reads windows 3 and 4 in their clocks 2 to 4, as the controller holds. The difference of the
* two readings is what a window keeps of the one before, free of pedestal mismatch. Hold A also tracks window 1 from its
* start, which charges it to the level it will read, as the previous bit leaves it in the core. Starting
* from the operating point instead, its kick on the preamplifier had not settled 4 ns later and looked
* like residue. Hold B stays open as a load.
* The channel gets a twentieth of its measured 0.051 V, so that a window's level of about 2.7 mV keeps
* the preamplifier's output within its linear range at a gain of 28. Larger levels clipped the output
* on the flipped side, and the residue then compared two clipped readings.
.param freq=49.5e9 gate_amp=0.21 channel_amp=0.00255
vcal vdd_cal 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
vbias bias 0 0.2
igate vdd_bias gate_bias 20u
xgate_decap gate_bias 0 cap_cmim w=4u l=4u
iref tail_gate 0 20u
xdiode tail_gate tail_gate vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LO stand-ins; the gates through the driver and the gate arm, about 600 Ohm, the channels through
* the channel arm's 60 Ohm to the bias
vflip flip 0 pwl(0 -1 14n -1 14.05n 1 24n 1 24.05n -1)
bgate_p gate_src_p gate_bias v = gate_amp*sin(2*pi*freq*time)
bgate_n gate_src_n gate_bias v = -gate_amp*sin(2*pi*freq*time)
bchannel_p channel_src_p bias v = channel_amp*v(flip)*cos(2*pi*freq*time)
bchannel_n channel_src_n bias v = -channel_amp*v(flip)*cos(2*pi*freq*time)
rgate_p gate_src_p lo_p 600
rgate_n gate_src_n lo_n 600
rchannel_p channel_src_p rf_p 60
rchannel_n channel_src_n rf_n 60

xdetector lo_p lo_n rf_p rf_n if_p if_n gate_bias bias 0 cal_pd
vequalize equalize 0 pwl(0 {vdd} 4n {vdd} 4.05n 0
+ 14n 0 14.05n {vdd} 15n {vdd} 15.05n 0
+ 24n 0 24.05n {vdd} 25n {vdd} 25.05n 0
+ 34n 0 34.05n {vdd} 35n {vdd} 35.05n 0)
xdut if_p if_n out_p out_n equalize 0 cal_lpf
xpreamp out_n out_p amplified tail_gate vdd_cal 0 cal_preamp

vtrack_a track_a 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 12n 0 12.05n {vdd}
+ 26n {vdd} 26.05n 0 32n 0 32.05n {vdd}
+ 36n {vdd} 36.05n 0 42n 0 42.05n {vdd})
vtrack_b track_b 0 {vdd}
xhold_a amplified track_a track_a held_a vdd_cal 0 cal_hold
xhold_b amplified track_b track_b held_b vdd_cal 0 cal_hold

.control
save v(if_p) v(if_n) v(out_p) v(out_n) v(amplified) v(held_a) v(held_b)
tran 0.5p 42.6n 0 1p

* residue: hold A's reading of window 3 saw the level flip, that of window 4 did not, so the difference of
* the two readings against the window's level is what the equalizer leaves of the window before
let zero = 1e30
let held_flip = 1e30
let held_steady = 1e30
meas tran zero avg v(amplified) from=3.5n to=3.95n > /dev/null
meas tran held_flip find v(held_a) at=32.5n > /dev/null
meas tran held_steady find v(held_a) at=42.5n > /dev/null
if zero > 1e29 or held_flip > 1e29 or held_steady > 1e29
  echo "error: a reading of the residue was not measured"
  quit 1
end
let residue = abs(held_steady - held_flip)/abs(held_steady + held_flip - 2*zero)
echo "hold_residue = $&residue"

* rejection of twice the LO, differential, from the Fourier component over 20 of its periods at the end
* of the fourth window. Each trace first loses the line through its two end values: the output still
* drifts by about 0.1 mV in that time, which a peak-to-peak reading took for ripple.
let detector_out = v(if_p) - v(if_n)
let filtered = v(out_p) - v(out_n)
let ripple_period = 1/99e9
let window_start = 42n - 20*ripple_period
let wt = 2*pi*time/ripple_period
let in_start = 1e30
let in_end = 1e30
let out_start = 1e30
let out_end = 1e30
meas tran in_start find detector_out at=$&window_start > /dev/null
meas tran in_end find detector_out at=42n > /dev/null
meas tran out_start find filtered at=$&window_start > /dev/null
meas tran out_end find filtered at=42n > /dev/null
if in_start > 1e29 or in_end > 1e29 or out_start > 1e29 or out_end > 1e29
  echo "error: an end point of the rejection window was not measured"
  quit 1
end
let in_flat = detector_out - in_start - (in_end - in_start)*(time - window_start)/(42n - window_start)
let out_flat = filtered - out_start - (out_end - out_start)*(time - window_start)/(42n - window_start)
let in_sin = in_flat*sin(wt)
let in_cos = in_flat*cos(wt)
let out_sin = out_flat*sin(wt)
let out_cos = out_flat*cos(wt)
let in_s = 1e-6
let in_c = 0
let out_s = 1
let out_c = 1
meas tran in_s integ in_sin from=$&window_start to=42n > /dev/null
meas tran in_c integ in_cos from=$&window_start to=42n > /dev/null
meas tran out_s integ out_sin from=$&window_start to=42n > /dev/null
meas tran out_c integ out_cos from=$&window_start to=42n > /dev/null
let rejection = 20*log10(sqrt(in_s^2 + in_c^2)/sqrt(out_s^2 + out_c^2))
echo "rejection_db = $&rejection"

* time constant of the second window, from three equally spaced points of the preamplifier output
let v_1 = 0
let v_2 = 1
let v_3 = 3
meas tran v_1 find v(amplified) at=16n > /dev/null
meas tran v_2 find v(amplified) at=18n > /dev/null
meas tran v_3 find v(amplified) at=20n > /dev/null
let tau_ns = 2/ln(abs((v_2 - v_1)/(v_3 - v_2)))
echo "tau_ns = $&tau_ns"
.endc
.end
