* Output phase of every coarse state against n times 22.5 degrees at band centre
.include cells/lo_path.spice
.include benches/mixer_load.spice
.include benches/sources.spice

.param fout=46.125e9 tin={3/fout} vcm={0.85*vdd}
.param first=4n slot=1.5n edge=50p band_code=7

* supplies and bias
vdd vdd 0 {vdd}
xiref ibias vdd bias_source
rcal vdd ical 2.5k
xbias ibias bias_ps bias_tri bias_buf ical vdd 0 bias

* LO source, 50 ohm per side, 0.6 V p-p open circuit with 15 ps edges
vsp sp 0 pulse({vcm-0.3} {vcm+0.3} 0 15p 15p {tin/2-15p} {tin})
vsn sn 0 pulse({vcm+0.3} {vcm-0.3} 0 15p 15p {tin/2-15p} {tin})
rsp sp inp 50
rsn sn inn 50
xterm inp inn vdd 0 lo_term

* static pins: trim 16, band code near 46 GHz at tt
xt0 t0 tie_source level=0
xt1 t1 tie_source level=0
xt2 t2 tie_source level=0
xt3 t3 tie_source level=0
xt4 t4 tie_source level={vdd}
xth th tie_source level=0
xb0 b0 tie_source level={vdd*(floor(band_code/1) - 2*floor(band_code/2))}
xb1 b1 tie_source level={vdd*(floor(band_code/2) - 2*floor(band_code/4))}
xb2 b2 tie_source level={vdd*(floor(band_code/4) - 2*floor(band_code/8))}
xb3 b3 tie_source level={vdd*floor(band_code/8)}
venin enin 0 pwl(0 0 0.3n 0 0.32n {vdd})
xen en enin vdd 0 sg13g2_buf_8

* The coarse state counts up by one every slot, from 0 to 15, through 50 ohm.
vc0 c0s 0 pulse(0 {vdd} {first+slot} {edge} {edge} {slot-edge} {2*slot})
vc1 c1s 0 pulse(0 {vdd} {first+2*slot} {edge} {edge} {2*slot-edge} {4*slot})
vc2 c2s 0 pulse(0 {vdd} {first+4*slot} {edge} {edge} {4*slot-edge} {8*slot})
vc3 c3s 0 pulse(0 {vdd} {first+8*slot} {edge} {edge} {8*slot-edge} {16*slot})
rc0 c0s c0 50
rc1 c1s c1 50
rc2 c2s c2 50
rc3 c3s c3 50

xpath inp inn op on c0 c1 c2 c3 t0 t1 t2 t3 t4 th b0 b1 b2 b3 en bias_ps bias_tri bias_buf vdd 0 lo_path

* mixer load and calibration taps, swap switches off
* The steered-side taps sit at vdd, an AC ground, since only one path is simulated.
xmix op on mixer_load
xswap op on vdd vdd quad_p quad_n direct_p direct_n swap_off swap_off tap_bias 0 cal_swap
xswoff swap_off tie_source level=0
vtap tap_supply 0 0.3
rtap tap_supply tap_bias 1k
rqp quad_p tap_bias 10k
rqn quad_n tap_bias 10k
rdp direct_p tap_bias 10k
rdn direct_n tap_bias 10k

.control
save v(op) v(on)
set units=degrees
tran 0.5p 28n 3.5n 0.5p
linearize v(op) v(on)
let fo = 46.125e9
let vout = v(op) - v(on)
let co = cos(360*fo*time)
let si = sin(360*fo*time)

* lag of each state over the last 0.4 ns of its slot
let lags = vector(16)
let amps = vector(16)
let nwin = floor(0.4e-9/0.5e-12)
let n = 0
while n < 16
  let stop = 4e-9 + (n + 1)*1.5e-9
  let b = floor((stop - 3.5e-9)/0.5e-12) - 1
  let a = b - nwin
  let z = mean(vout[a,b]*co[a,b]) + j(mean(vout[a,b]*si[a,b]))
  let lags[n] = ph(z)
  let amps[n] = 2*mag(z)
  let n = n + 1
end

* error against n steps of 22.5 degrees, folded into +/-180
let worst = 0
let small = amps[0]
let n = 0
while n < 16
  let e = lags[n] - lags[0] - 22.5*n
  let e = abs(e - 360*floor(e/360 + 0.5))
  let lag = lags[n]
  let amp = amps[n]
  echo "coarse state $&n: lag $&lag deg, amplitude $&amp V, error $&e deg"
  if e > worst
    let worst = e
  end
  if amps[n] < small
    let small = amps[n]
  end
  let n = n + 1
end

* an output that died or never locked gives no figure
if small > 0.1
  echo "worst_error_deg = $&worst"
  echo "min_amplitude_v = $&small"
else
  echo "coarse: output amplitude $&small V, too small to read a phase"
end
.endc
.end
