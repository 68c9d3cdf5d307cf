* Tripler lock of both LO paths at the band edges
.include cells/lo_path.spice
.include benches/mixer_load.spice
.include benches/sources.spice

.param fout=49.5e9 tin={3/fout} vcm={0.85*vdd} ten=0.3n
.param band0=0 band1=0 band2=0 band3=0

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

* control pins, each through 50 ohm
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
rb0 b0 b0_pin 50
rb1 b1 b1_pin 50
rb2 b2 b2_pin 50
rb3 b3 b3_pin 50
xrc0 rc0 tie_source level=0
xrc1 rc1 tie_source level=0
xrc2 rc2 tie_source level=0
xrc3 rc3 tie_source level=0
xsc0 sc0 tie_source level={vdd}
xsc1 sc1 tie_source level={vdd}
xsc2 sc2 tie_source level={vdd}
xsc3 sc3 tie_source level={vdd}
xrt0 rt0 tie_source level=0
xrt1 rt1 tie_source level=0
xrt2 rt2 tie_source level=0
xrt3 rt3 tie_source level=0
xrt4 rt4 tie_source level={vdd}
xrth rth tie_source level=0
xst0 st0 tie_source level=0
xst1 st1 tie_source level=0
xst2 st2 tie_source level=0
xst3 st3 tie_source level=0
xst4 st4 tie_source level={vdd}
xsth sth tie_source level=0
venin enin 0 pwl(0 0 {ten} 0 {ten+20p} {vdd})
xenr en_ref enin vdd 0 sg13g2_buf_8
xens en_str enin vdd 0 sg13g2_buf_8

* reference path at coarse 0, steered path at coarse 15, both at trim 16
xref inp inn rp rn rc0 rc1 rc2 rc3 rt0 rt1 rt2 rt3 rt4 rth b0_pin b1_pin b2_pin b3_pin en_ref bias_ps bias_tri bias_buf vdd 0 lo_path
xstr inp inn sp2 sn2 sc0 sc1 sc2 sc3 st0 st1 st2 st3 st4 sth b0_pin b1_pin b2_pin b3_pin en_str bias_ps bias_tri bias_buf vdd 0 lo_path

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
save v(rp) v(rn) v(sp2) v(sn2) v(xref.a3p) v(xref.a3n) v(xstr.a3p) v(xstr.a3n)
save l.xref.xtri.xlp.l1#branch l.xref.xtri.xln.l1#branch l.xstr.xtri.xlp.l1#branch l.xstr.xtri.xln.l1#branch
set units=degrees
let ftab = vector(2)
let ftab[0] = 42.75e9
let ftab[1] = 49.5e9

* first guesses by supply corner (ss, tt, ff), from free-running band scans
let supply = @vdd[dc]
let gtab = vector(2)
let gtab[0] = 12
let gtab[1] = 3
if supply < 1.15
  let gtab[0] = 8
  let gtab[1] = 1
end
if supply > 1.25
  let gtab[0] = 15
  let gtab[1] = 5
end
let offs = vector(7)
let offs[1] = 1
let offs[2] = -1
let offs[3] = 2
let offs[4] = -2
let offs[5] = 3
let offs[6] = -3

* A code counts as locked when the phase at f_out holds within 3 degrees between windows
* and both outputs carry at least 0.15 V of fundamental. The guess gets the full run at once;
* its neighbours are screened in short runs first, and only a code that passes there gets
* the full run. A corner where the guess locks takes about 15 minutes; one where no code
* locks screens every neighbour and took 29 minutes at ss_hot.
let minamp = 0.15
let ifr = 0
while ifr < 2
  let fo = ftab[ifr]
  alterparam fout = $&fo
  let k = 0
  set locked = 0
  while k < 7
    let code = gtab[ifr] + offs[k]
    if $locked = 0
    if code >= 0
    if code <= 15
      let bit0 = code - 2*floor(code/2)
      let bit1 = floor(code/2) - 2*floor(code/4)
      let bit2 = floor(code/4) - 2*floor(code/8)
      let bit3 = floor(code/8)
      alterparam band0 = $&bit0
      alterparam band1 = $&bit1
      alterparam band2 = $&bit2
      alterparam band3 = $&bit3
      set full = 1
      if k > 0
        set full = 0
      end
      set pass = 1
      while $pass > 0
        reset
        if $full = 1
          tran 0.5p 12n 0 0.5p
        else
          tran 0.5p 3.2n 0 0.5p
        end

        * phase at f_out over windows of 15 input periods
        linearize v(rp) v(rn) v(sp2) v(sn2) v(xref.a3p) v(xref.a3n) v(xstr.a3p) v(xstr.a3n) l.xref.xtri.xlp.l1#branch l.xref.xtri.xln.l1#branch l.xstr.xtri.xlp.l1#branch l.xstr.xtri.xln.l1#branch
        let npts = length(time)
        let nwin = floor(45/(fo*0.5e-12) + 0.5)
        let nlag = floor(1.4e-9/0.5e-12)
        if $full = 0
          let nlag = 0
        end
        let b2 = npts - 1
        let a2 = b2 - nwin
        let b1 = a2 - nlag
        let a1 = b1 - nwin
        let co = cos(360*fo*time)
        let si = sin(360*fo*time)
        let vr = v(rp) - v(rn)
        let vs = v(sp2) - v(sn2)
        let zr1 = mean(vr[a1,b1]*co[a1,b1]) + j(mean(vr[a1,b1]*si[a1,b1]))
        let zr2 = mean(vr[a2,b2]*co[a2,b2]) + j(mean(vr[a2,b2]*si[a2,b2]))
        let zs1 = mean(vs[a1,b1]*co[a1,b1]) + j(mean(vs[a1,b1]*si[a1,b1]))
        let zs2 = mean(vs[a2,b2]*co[a2,b2]) + j(mean(vs[a2,b2]*si[a2,b2]))
        * A third window half as far back keeps a beat whose period matches the lag from
        * passing as lock.
        let bm = b2 - floor(nwin/2) - floor(nlag/2)
        let am = bm - nwin
        let zrm = mean(vr[am,bm]*co[am,bm]) + j(mean(vr[am,bm]*si[am,bm]))
        let zsm = mean(vs[am,bm]*co[am,bm]) + j(mean(vs[am,bm]*si[am,bm]))
        let moves = vector(4)
        let moves[0] = ph(zr2) - ph(zr1)
        let moves[1] = ph(zs2) - ph(zs1)
        let moves[2] = ph(zr2) - ph(zrm)
        let moves[3] = ph(zs2) - ph(zsm)
        let moves = abs(moves - 360*floor(moves/360 + 0.5))
        let spread = vecmax(moves)
        let ampr = 2*mag(zr2)
        let amps = 2*mag(zs2)
        let amp = ampr
        if amps < ampr
          let amp = amps
        end
        echo "band search: $&fo Hz, code $&code, phase moved $&spread deg, smaller amplitude $&amp V, full run $full"
        set pass = 0
        * a short run only screens, since the tripler takes 5 ns or more to settle
        let limit = 3
        if $full = 0
          let limit = 15
        end
        if spread < limit
        if amp > minamp
          if $full = 1
            set locked = 1
            let stage3_ref = v(xref.a3p) - v(xref.a3n)
            let stage3_str = v(xstr.a3p) - v(xstr.a3n)
            let tail_ref = l.xref.xtri.xlp.l1#branch + l.xref.xtri.xln.l1#branch
            let tail_str = l.xstr.xtri.xlp.l1#branch + l.xstr.xtri.xln.l1#branch
            if ifr = 0
              wrdata lock_low.txt v(rp)-v(rn) v(sp2)-v(sn2) stage3_ref stage3_str tail_ref tail_str
            else
              wrdata lock_high.txt v(rp)-v(rn) v(sp2)-v(sn2) stage3_ref stage3_str tail_ref tail_str
            end
            echo "band chosen: $&fo Hz, code $&code"
            if ifr = 0
              echo "band_low_code = $&code"
            else
              echo "band_high_code = $&code"
            end
          else
            set full = 1
            set pass = 1
          end
        end
        end
        destroy all
      end
    end
    end
    end
    let k = k + 1
  end
  if $locked = 0
    * keep the first guess's waveform, so the figures show how far it is from lock
    echo "band search: no code locked at $&fo Hz, figures from the first guess"
    let code = gtab[ifr]
    let bit0 = code - 2*floor(code/2)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit2 = floor(code/4) - 2*floor(code/8)
    let bit3 = floor(code/8)
    alterparam band0 = $&bit0
    alterparam band1 = $&bit1
    alterparam band2 = $&bit2
    alterparam band3 = $&bit3
    reset
    tran 0.5p 12n 0 0.5p
    let stage3_ref = v(xref.a3p) - v(xref.a3n)
    let stage3_str = v(xstr.a3p) - v(xstr.a3n)
    let tail_ref = l.xref.xtri.xlp.l1#branch + l.xref.xtri.xln.l1#branch
    let tail_str = l.xstr.xtri.xlp.l1#branch + l.xstr.xtri.xln.l1#branch
    if ifr = 0
      wrdata lock_low.txt v(rp)-v(rn) v(sp2)-v(sn2) stage3_ref stage3_str tail_ref tail_str
    else
      wrdata lock_high.txt v(rp)-v(rn) v(sp2)-v(sn2) stage3_ref stage3_str tail_ref tail_str
    end
    destroy all
  end
  let ifr = ifr + 1
end
.endc
.end
