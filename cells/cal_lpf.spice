* cal_lpf: second-order RC low-pass
.subckt cal_lpf in_p in_n out_p out_n vss

* The detector's output resistance, about 10 kOhm, and the preamplifier's input capacitance, about 70 fF,
* set the corner near 170 MHz. The caps here are minimum size and the resistors only isolate them.

* first pole
xr1_p in_p mid_p vss rppd w=0.5u l=1u
xr1_n in_n mid_n vss rppd w=0.5u l=1u
xc1_p mid_p vss cap_cmim w=1.5u l=1.5u
xc1_n mid_n vss cap_cmim w=1.5u l=1.5u

* second pole, into the preamplifier gates
xr2_p mid_p out_p vss rppd w=0.5u l=2u
xr2_n mid_n out_n vss rppd w=0.5u l=2u
xc2_p out_p vss cap_cmim w=1.14u l=1.14u
xc2_n out_n vss cap_cmim w=1.14u l=1.14u
.ends cal_lpf
