* Phase-shifter swing and phase per coarse state and per trim LSB
.include cells/lo_path.spice
.include benches/mixer_load.spice

.param fin=16.5e9 tin={1/fin} vcm={0.85*vdd}
.param cs0=0 cs1=0 cs2=0 cs3=0 tr0=0 tr1=0 tr2=0 tr3=0 tr4=1

vdd vdd 0 {vdd}
iref vdd ibias 100u
vcal vdd ical 0
xbias ibias bias_ps bias_tri bias_buf ical vdd 0 bias

vsp sp 0 pulse({vcm-0.3} {vcm+0.3} 0 15p 15p {tin/2-15p} {tin})
vsn sn 0 pulse({vcm+0.3} {vcm-0.3} 0 15p 15p {tin/2-15p} {tin})
rsp sp inp 50
rsn sn inn 50
xterm inp inn vdd 0 lo_term

vc0 c0 0 {vdd*cs0}
vc1 c1 0 {vdd*cs1}
vc2 c2 0 {vdd*cs2}
vc3 c3 0 {vdd*cs3}
vt0 t0 0 {vdd*tr0}
vt1 t1 0 {vdd*tr1}
vt2 t2 0 {vdd*tr2}
vt3 t3 0 {vdd*tr3}
vt4 t4 0 {vdd*tr4}
vhi en 0 {vdd}
* band 7 sits near the band centre
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 0

xpath inp inn op on c0 c1 c2 c3 t0 t1 t2 t3 t4 0 b0 b1 b2 b3 en bias_ps bias_tri bias_buf vdd 0 lo_path
xload op on mixer_load
ctp op 0 20f
ctn on 0 20f

.control
save v(xpath.a3p) v(xpath.a3n)
let fi = 16.5e9

* coarse states at trim 16
let n = 0
while n < 16
  let b0 = n - 2*floor(n/2)
  let b1 = floor(n/2) - 2*floor(n/4)
  let b2 = floor(n/4) - 2*floor(n/8)
  let b3 = floor(n/8)
  alterparam cs0 = $&b0
  alterparam cs1 = $&b1
  alterparam cs2 = $&b2
  alterparam cs3 = $&b3
  reset
  tran 0.2p 1.0n 0 0.2p
  let vd = v(xpath.a3p) - v(xpath.a3n)
  meas tran tzero when vd=0 rise=1 td=0.8n
  meas tran vhigh max vd from=0.7n to=1.0n
  meas tran vlow min vd from=0.7n to=1.0n
  let phase = 360*(tzero*fi - floor(tzero*fi))
  let swing = vhigh - vlow
  echo "coarse $&n: phase $&phase deg, swing $&swing V p-p differential"
  destroy all
  let n = n + 1
end
.endc
.end
