* Steered-path phase per trim code against the reference path at 49.5 GHz
.include cells/lo_path.spice
.include benches/mixer_load.spice

.param fout=49.5e9 tin={3/fout} vcm={0.85*vdd}
.param first=5.5n slot=1.5n edge=20p

* supplies and bias
vdd vdd 0 {vdd}
iref vdd ibias 100u
vcal vdd ical 0
xbias ibias bias_ps bias_tri bias_buf ical vdd 0 bias

* LO source, 50 ohm per side, 0.6 V p-p open circuit with 15 ps edges
vsp sp 0 pulse({vcm-0.3} {vcm+0.3} 0 15p 15p {tin/2-15p} {tin})
vsn sn 0 pulse({vcm+0.3} {vcm-0.3} 0 15p 15p {tin/2-15p} {tin})
rsp sp inp 50
rsn sn inn 50
xterm inp inn vdd 0 lo_term

* band code 3, as the lock bench finds it at 49.5 GHz and tt
vhi hi 0 {vdd}
venin en 0 pwl(0 0 0.3n 0 0.32n {vdd})

* The first slot has the reference path's half-LSB element on and trim code 0. After it the
* element is off and the trim code counts up by one every slot, from 0 to 31.
vth th 0 pwl(0 {vdd} {first+slot} {vdd} {first+slot+edge} 0)
vt0 t0 0 pulse(0 {vdd} {first+2*slot} {edge} {edge} {slot-edge} {2*slot})
vt1 t1 0 pulse(0 {vdd} {first+3*slot} {edge} {edge} {2*slot-edge} {4*slot})
vt2 t2 0 pulse(0 {vdd} {first+5*slot} {edge} {edge} {4*slot-edge} {8*slot})
vt3 t3 0 pulse(0 {vdd} {first+9*slot} {edge} {edge} {8*slot-edge} {16*slot})
vt4 t4 0 pulse(0 {vdd} {first+17*slot} {edge} {edge} {16*slot-edge} {32*slot})

* reference at trim 16, both paths at coarse 0
xref inp inn rp rn 0 0 0 0 0 0 0 0 hi th hi hi 0 0 en bias_ps bias_tri bias_buf vdd 0 lo_path
xstr inp inn sp2 sn2 0 0 0 0 t0 t1 t2 t3 t4 0 hi hi 0 0 en bias_ps bias_tri bias_buf vdd 0 lo_path

* mixer loads and calibration taps
xmref rp rn mixer_load
xmstr sp2 sn2 mixer_load
ctrp rp 0 30f
ctrn rn 0 30f
ctsp sp2 0 30f
ctsn sn2 0 30f

.control
set wr_singlescale
set wr_vecnames
save v(rp) v(rn) v(sp2) v(sn2)
tran 0.5p 55n 4.5n 0.5p
linearize v(rp) v(rn) v(sp2) v(sn2)
wrdata trim_wave.txt v(rp)-v(rn) v(sp2)-v(sn2)
.endc
.end
