* lo_align: two LO paths, calibration core and controller
.subckt lo_align lo_in_p lo_in_n lo_ref_p lo_ref_n lo_str_p lo_str_n
+ coarse0 coarse1 coarse2 coarse3 band0 band1 band2 band3 enable reset_n clk ibias
+ done trim0 trim1 trim2 trim3 trim4 ref_trim0 ref_trim1 ref_trim2 ref_trim3 ref_trim4
+ vdd vdd_cal vdd_dig vss

* input and bias
xterm lo_in_p lo_in_n vdd vss lo_term
xbias ibias bias_ps bias_tri bias_buf ical vdd vss bias

* enable fan-out to every tail switch of both paths
xen_buf en_lo enable vdd_dig vss sg13g2_buf_4

* reference path: coarse 0, trim from ref_trim, half-LSB element on cal_en
xref lo_in_p lo_in_n lo_ref_p lo_ref_n vss vss vss vss
+ ref_trim0 ref_trim1 ref_trim2 ref_trim3 ref_trim4 cal_en
+ band0 band1 band2 band3 en_lo bias_ps bias_tri bias_buf vdd vss lo_path

* steered path
xstr lo_in_p lo_in_n lo_str_p lo_str_n ce0 ce1 ce2 ce3
+ trim0 trim1 trim2 trim3 trim4 vss
+ band0 band1 band2 band3 en_lo bias_ps bias_tri bias_buf vdd vss lo_path

* calibration core and controller
xcal lo_ref_p lo_ref_n lo_str_p lo_str_n swap hold_a hold_b strobe cal_en dec ical vdd_cal vss cal_core
xctrl clk reset_n enable dec coarse0 coarse1 coarse2 coarse3 swap hold_a hold_b strobe cal_en done
+ trim0 trim1 trim2 trim3 trim4 ce0 ce1 ce2 ce3 vdd_dig vss ctrl_cosim

* estimated wire loads
* shared input to both first stages, about 150 um of top metal each way
cw_in_p lo_in_p vss 20f
cw_in_n lo_in_n vss 20f
* outputs to the mixer and the calibration taps, about 80 um each
cw_ref_p lo_ref_p vss 10f
cw_ref_n lo_ref_n vss 10f
cw_str_p lo_str_p vss 10f
cw_str_n lo_str_n vss 10f
.ends lo_align
