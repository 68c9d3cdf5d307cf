Low-pass settling and rejection of twice the LO frequency
* Driven through the detector, one switch of each pair held at its quiescent gate bias and the other off,
* and loaded by the preamplifier as in the core.
vcal vdd_cal 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
vbias bias 0 0.3
igate vdd_bias gate_bias 5u
iref tail_gate 0 20u
xdiode tail_gate tail_gate vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 10 mV differential step at 1 ns on the detector's channel side; AC for the transfer
vstep step 0 dc 0 ac 1 pulse(0 10m 1n 10p 10p 1u 2u)
erf_p rf_p bias step 0 0.5
erf_n rf_n bias step 0 -0.5
xdetector gate_bias 0 rf_p rf_n if_p if_n gate_bias bias 0 cal_pd
xdut if_p if_n out_p out_n 0 cal_lpf
xpreamp out_p out_n amplified tail_gate vdd_cal 0 cal_preamp

.control
save v(out_p) v(out_n)
ac dec 50 1e6 1e11
let h = abs(v(out_p) - v(out_n))
let h0 = h[0]
meas ac f3db when h=h0/sqrt(2) fall=1 > /dev/null
meas ac h_low find h at=85.5e9 > /dev/null
meas ac h_high find h at=99e9 > /dev/null
let rejection = -20*log10((h_low + h_high + abs(h_low - h_high))/2/h0)
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"
echo "rejection_db = $&rejection"

* settling: error 8 ns after the step (4 clocks), against the level at 40 ns
tran 2p 41n 0 10p
let out_diff = v(out_p) - v(out_n)
meas tran v_settle find out_diff at=9n > /dev/null
meas tran v_final find out_diff at=40n > /dev/null
let settle_error = abs(v_settle - v_final)/abs(v_final)
echo "settle_error = $&settle_error"
.endc
.end
