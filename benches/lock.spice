* Tripler lock of both LO paths at the band edges
.include cells/lo_path.spice
.include benches/mixer_load.spice

.param fout=49.5e9 tin={3/fout} vcm={0.85*vdd} ten=0.3n
.param band0=0 band1=0 band2=0 band3=0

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

* control pins
vhi hi 0 {vdd}
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
venin enin 0 pwl(0 0 {ten} 0 {ten+20p} {vdd})
xenr en_ref enin vdd 0 sg13g2_buf_8
xens en_str enin vdd 0 sg13g2_buf_8

* reference path at coarse 0, steered path at coarse 15, both at trim 16
xref inp inn rp rn 0 0 0 0 0 0 0 0 hi 0 b0 b1 b2 b3 en_ref bias_ps bias_tri bias_buf vdd 0 lo_path
xstr inp inn sp2 sn2 hi hi hi hi 0 0 0 0 hi 0 b0 b1 b2 b3 en_str bias_ps bias_tri bias_buf vdd 0 lo_path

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
set units=degrees
let ftab = vector(2)
let ftab[0] = 42.75e9
let ftab[1] = 49.5e9

* first guesses by supply corner (ss, tt, ff), from single-path band scans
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
let offs = vector(5)
let offs[1] = 1
let offs[2] = -1
let offs[3] = 2
let offs[4] = -2

* A code counts as locked when the phase at f_out holds within 3 degrees between two windows
* and both outputs carry at least 0.15 V of fundamental. The guess gets the full run at once;
* its neighbours are tried in short runs first, and only a code that locks there gets the
* full run, to keep the bench near three minutes a corner.
let minamp = 0.15
let ifr = 0
while ifr < 2
  let fo = ftab[ifr]
  alterparam fout = $&fo
  let k = 0
  set locked = 0
  while k < 5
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

        * phase at f_out over two windows of 15 input periods
        linearize v(rp) v(rn) v(sp2) v(sn2)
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
        let dr = ph(zr2) - ph(zr1)
        let ds = ph(zs2) - ph(zs1)
        let dr = abs(dr - 360*floor(dr/360 + 0.5))
        let ds = abs(ds - 360*floor(ds/360 + 0.5))
        let spread = dr
        if ds > dr
          let spread = ds
        end
        let ampr = 2*mag(zr2)
        let amps = 2*mag(zs2)
        let amp = ampr
        if amps < ampr
          let amp = amps
        end
        echo "band search: $&fo Hz, code $&code, phase moved $&spread deg, smaller amplitude $&amp V, full run $full"
        set pass = 0
        if spread < 3
        if amp > minamp
          if $full = 1
            set locked = 1
            if ifr = 0
              wrdata lock_low.txt v(rp)-v(rn) v(sp2)-v(sn2)
            else
              wrdata lock_high.txt v(rp)-v(rn) v(sp2)-v(sn2)
            end
            echo "band chosen: $&fo Hz, code $&code"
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
    if ifr = 0
      wrdata lock_low.txt v(rp)-v(rn) v(sp2)-v(sn2)
    else
      wrdata lock_high.txt v(rp)-v(rn) v(sp2)-v(sn2)
    end
    destroy all
  end
  let ifr = ifr + 1
end
.endc
.end
