Calibration core current after done
.include cells/cal_core.spice

* cal_en high for 10 ns, then low; the current is read once the mirror gate line has parked
vcal vdd_cal 0 {vdd}
vbias vdd_bias 0 {vdd}
vlo lo_dc 0 {vdd-0.3}
rref_p lo_dc ref_p 75
rref_n lo_dc ref_n 75
rstr_p lo_dc str_p 75
rstr_n lo_dc str_n 75

* bias block stand-in, still sinking 80 uA from ical
iref vdd_bias sink_gate 80u
xsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=16u l=1u ng=4 as=3.4p ad=2.72p ps=24.72u pd=18.72u
xsink ical sink_gate 0 0 sg13_lv_nmos w=16u l=1u ng=4 as=3.4p ad=2.72p ps=24.72u pd=18.72u

vcal_en cal_en 0 pulse(0 {vdd_dig} 0.1n 50p 50p 10n 1u)
vswap swap 0 0
vhold_a hold_a 0 0
vhold_b hold_b 0 0
vstrobe strobe 0 0

xdut ref_p ref_n str_p str_n swap hold_a hold_b strobe cal_en dec ical vdd_cal 0 cal_core

.control
save i(vcal) v(dec)
tran 10p 60n 0 100p
meas tran on_current avg i(vcal) from=8n to=10n > /dev/null
meas tran off_current avg i(vcal) from=40n to=60n > /dev/null
meas tran dec_level find v(dec) at=60n > /dev/null
let cal_ua = abs(off_current)*1e6
let on_ma = abs(on_current)*1e3
echo "cal_ua = $&cal_ua"
echo "on_ma = $&on_ma"
echo "dec_v = $&dec_level"
.endc
.end
