* ctrl_cosim: lo_align_ctrl co-simulated by d_cosim, with kit cells at its analog pins
.subckt ctrl_cosim clk reset_n enable dec coarse0 coarse1 coarse2 coarse3 swap hold_a hold_b strobe cal_en done trim0 trim1 trim2 trim3 trim4 ce0 ce1 ce2 ce3 vdd_dig vss

* Comparator receiver
* Only dec comes from an analog block. The bench pins (clk, reset_n, enable, coarse) reach the
* bridge through their sources' 50 ohm, because receivers there would load nothing of the IP's and
* cost four transistor evaluations each on every step of the longest runs.
xin_dec dec_rx dec vdd_dig vss sg13g2_buf_1

* Logic
* The d_cosim model lo_align_ctrl_logic is defined by each deck, because signoff puts the
* project's path in place of $ROOT in a deck only.
ain [clk reset_n enable dec_rx coarse3 coarse2 coarse1 coarse0]
+ [clk_d reset_n_d enable_d dec_d coarse3_d coarse2_d coarse1_d coarse0_d] ctrl_cosim_adc
alogic [clk_d reset_n_d enable_d dec_d coarse3_d coarse2_d coarse1_d coarse0_d]
+ [swap_d hold_a_d hold_b_d strobe_d cal_en_d done_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ ce3_d ce2_d ce1_d ce0_d] lo_align_ctrl_logic
aout [swap_d hold_a_d hold_b_d strobe_d cal_en_d done_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ ce3_d ce2_d ce1_d ce0_d]
+ [swap_tx hold_a_tx hold_b_tx strobe_tx cal_en_tx done_tx trim4_tx trim3_tx trim2_tx trim1_tx trim0_tx
+ ce3_tx ce2_tx ce1_tx ce0_tx] ctrl_cosim_dac

.model ctrl_cosim_adc adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=20p fall_delay=20p
* The bridge drives inverted levels into the output inverters, which restore the polarity. An
* inverter costs two transistor evaluations a step against a buffer's four.
.model ctrl_cosim_dac dac_bridge out_low={vdd_dig} out_high=0 out_undef={vdd_dig/2} input_load=1f
+ t_rise=20p t_fall=20p

* Output drivers
* drive 4 for the trim and coarse lines into the bank switches and the core's logic
xout_swap swap swap_tx vdd_dig vss sg13g2_inv_4
xout_hold_a hold_a hold_a_tx vdd_dig vss sg13g2_inv_4
xout_hold_b hold_b hold_b_tx vdd_dig vss sg13g2_inv_4
xout_strobe strobe strobe_tx vdd_dig vss sg13g2_inv_4
xout_cal_en cal_en cal_en_tx vdd_dig vss sg13g2_inv_4
xout_done done done_tx vdd_dig vss sg13g2_inv_1
xout_trim4 trim4 trim4_tx vdd_dig vss sg13g2_inv_4
xout_trim3 trim3 trim3_tx vdd_dig vss sg13g2_inv_4
xout_trim2 trim2 trim2_tx vdd_dig vss sg13g2_inv_4
xout_trim1 trim1 trim1_tx vdd_dig vss sg13g2_inv_4
xout_trim0 trim0 trim0_tx vdd_dig vss sg13g2_inv_4
xout_ce3 ce3 ce3_tx vdd_dig vss sg13g2_inv_4
xout_ce2 ce2 ce2_tx vdd_dig vss sg13g2_inv_4
xout_ce1 ce1 ce1_tx vdd_dig vss sg13g2_inv_4
xout_ce0 ce0 ce0_tx vdd_dig vss sg13g2_inv_4

.ends ctrl_cosim
