* cal_lpf: second-order RC low-pass
.subckt cal_lpf in_p in_n out_p out_n vss

* first pole, with the detector's own output resistance in series
* 5 kOhm, 50 fF
xr1_p in_p mid_p vss rppd w=0.5u l=9.3u
xr1_n in_n mid_n vss rppd w=0.5u l=9.3u
xc1_p mid_p vss cap_cmim w=5.7u l=5.7u
xc1_n mid_n vss cap_cmim w=5.7u l=5.7u

* second pole, into the preamplifier gates
* 5 kOhm, 30 fF plus the preamplifier's input
xr2_p mid_p out_p vss rppd w=0.5u l=9.3u
xr2_n mid_n out_n vss rppd w=0.5u l=9.3u
xc2_p out_p vss cap_cmim w=4.4u l=4.4u
xc2_n out_n vss cap_cmim w=4.4u l=4.4u
.ends cal_lpf
