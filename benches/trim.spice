* Steered-path phase per trim code against the reference path at 49.5 GHz
.include cells/lo_path.spice
.include benches/mixer_load.spice
.include benches/sources.spice

.param fout=49.5e9 tin={3/fout} vcm={0.85*vdd}
* Both paths drift by a few tenths of a degree for about 12 ns after enable, so the first
* slot starts at 12.5 ns. A code step settles within 0.6 ns while the triplers hold lock
* firmly, so a slot is 0.8 ns.
.param first=12.5n slot=0.8n edge=20p

* supplies and bias
vdd vdd 0 {vdd}
xiref ibias vdd bias_source
* the calibration sink into a tap-bias-like load
rcal vdd ical 2.5k
xbias ibias bias_ps bias_tri bias_buf ical vdd 0 bias

* LO source, 50 ohm per side, 0.6 V p-p open circuit with 15 ps edges
vsp sp 0 pulse({vcm-0.3} {vcm+0.3} 0 15p 15p {tin/2-15p} {tin})
vsn sn 0 pulse({vcm+0.3} {vcm-0.3} 0 15p 15p {tin/2-15p} {tin})
rsp sp inp 50
rsn sn inn 50
xterm inp inn vdd 0 lo_term

* band code at 49.5 GHz by supply corner, as the lock bench finds it: 1 slow, 3 typical, 5 fast
.param band0=1 band1={vdd > 1.15 && vdd < 1.25 ? 1 : 0} band2={vdd > 1.25 ? 1 : 0}
xhi hi tie_source level={vdd}
xb0 bd0 tie_source level={vdd*band0}
xb1 bd1 tie_source level={vdd*band1}
xb2 bd2 tie_source level={vdd*band2}
venin enin 0 pwl(0 0 0.3n 0 0.32n {vdd})
ren enin en 50

* The first slot has the reference path's half-LSB element on and trim code 0. After it the
* element is off and the trim code counts up by one every slot, from 0 to 31.
vth th_src 0 pwl(0 {vdd} {first+slot} {vdd} {first+slot+edge} 0)
vt0 t0_src 0 pulse(0 {vdd} {first+2*slot} {edge} {edge} {slot-edge} {2*slot})
vt1 t1_src 0 pulse(0 {vdd} {first+3*slot} {edge} {edge} {2*slot-edge} {4*slot})
vt2 t2_src 0 pulse(0 {vdd} {first+5*slot} {edge} {edge} {4*slot-edge} {8*slot})
vt3 t3_src 0 pulse(0 {vdd} {first+9*slot} {edge} {edge} {8*slot-edge} {16*slot})
vt4 t4_src 0 pulse(0 {vdd} {first+17*slot} {edge} {edge} {16*slot-edge} {32*slot})
rth th_src th 50
rt0 t0_src t0 50
rt1 t1_src t1 50
rt2 t2_src t2 50
rt3 t3_src t3 50
rt4 t4_src t4 50

* reference at trim 16, both paths at coarse 0
xref inp inn rp rn 0 0 0 0 0 0 0 0 hi th bd0 bd1 bd2 0 en bias_ps bias_tri bias_buf vdd 0 lo_path
xstr inp inn sp2 sn2 0 0 0 0 t0 t1 t2 t3 t4 0 bd0 bd1 bd2 0 en bias_ps bias_tri bias_buf vdd 0 lo_path

* mixer loads and calibration taps, swap switches off
xmref rp rn mixer_load
xmstr sp2 sn2 mixer_load
xswap rp rn sp2 sn2 quad_p quad_n direct_p direct_n swap_off swap_off tap_bias 0 cal_swap
xswoff swap_off tie_source level=0
vtap tap_supply 0 0.3
rtap tap_supply tap_bias 1k
* the arms' inputs parked at the tap bias, as in the quadrature network
rqp quad_p tap_bias 10k
rqn quad_n tap_bias 10k
rdp direct_p tap_bias 10k
rdn direct_n tap_bias 10k

.control
set wr_singlescale
set wr_vecnames
save v(rp) v(rn) v(sp2) v(sn2)
tran 0.5p 38.95n 12n 0.5p
linearize v(rp) v(rn) v(sp2) v(sn2)
wrdata trim_wave.txt v(rp)-v(rn) v(sp2)-v(sn2)
.endc
.end
