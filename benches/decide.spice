lo_align decision at the two trim codes that bracket alignment
.include cells/lo_path.spice
.include cells/cal_core.spice
.include benches/mixer_load.spice
.include benches/sources.spice

* Both LO paths and the calibration core on transistors; the bench plays the controller.

.param f_out=49.5e9
.param ref_code=10
.param code1=10 code2=12 code3=10 code4=12
.param switch1=8n switch2=30n switch3=31n cal_off=100n

.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

xterm lo_in_p lo_in_n vdd vss lo_term
xbias ibias bias_ps bias_tri bias_buf ical vdd vss bias
xref in_ref_p in_ref_n lo_ref_p lo_ref_n vss vss vss vss r0 r1 r2 r3 r4 cal_en
+ b0 b1 b2 b3 vdd bias_ps bias_tri bias_buf vdd vss lo_path
xstr lo_in_p lo_in_n lo_str_p lo_str_n vss vss vss vss t0 t1 t2 t3 t4 vss
+ b0 b1 b2 b3 vdd bias_ps bias_tri bias_buf vdd vss lo_path
xcal lo_ref_p lo_ref_n lo_str_p lo_str_n swap hold_a hold_b strobe cal_en dec ical vdd_cal vss cal_core
xdec_load dec_rx dec vdd_dig vss sg13g2_buf_1

* path difference
* About 4 ohm of extra input routing on the reference path, an rsil strip, delays it by a few
* trim codes and a fraction, so alignment falls between two codes as it will between real paths.
xroute_p lo_in_p in_ref_p vss rsil w=4u l=1u
xroute_n lo_in_n in_ref_n vss rsil w=4u l=1u

* same wire loads as the top cell
cw_in_p lo_in_p vss 20f
cw_in_n lo_in_n vss 20f
cw_ref_p lo_ref_p vss 10f
cw_ref_n lo_ref_n vss 10f
cw_str_p lo_str_p vss 10f
cw_str_n lo_str_n vss 10f

vvdd vdd 0 {vdd}
vvdd_cal vdd_cal 0 {vdd}
vvdd_dig vdd_dig 0 {vdd_dig}
vvss vss 0 0

xlo lo_in_p lo_in_n lo_source f_in={f_out/3}
xib ibias vdd bias_source
xload_ref lo_ref_p lo_ref_n mixer_load
xload_str lo_str_p lo_str_n mixer_load
.include benches/band_49g5.spice

* reference trim
xr0 r0 tie_source level={vdd_dig*bit(ref_code, 0)}
xr1 r1 tie_source level={vdd_dig*bit(ref_code, 1)}
xr2 r2 tie_source level={vdd_dig*bit(ref_code, 2)}
xr3 r3 tie_source level={vdd_dig*bit(ref_code, 3)}
xr4 r4 tie_source level={vdd_dig*bit(ref_code, 4)}

* steered trim: code1 until switch1, then code2, code3 and code4
* The sources carry inverted levels into kit inverters, which cost half a buffer's evaluations.
.subckt trim_drive out vdd_dig vss k=0
v1 a 0 pwl(0 {vdd_dig*(1-bit(code1, k))} {switch1} {vdd_dig*(1-bit(code1, k))}
+ {switch1+50p} {vdd_dig*(1-bit(code2, k))} {switch2} {vdd_dig*(1-bit(code2, k))}
+ {switch2+50p} {vdd_dig*(1-bit(code3, k))} {switch3} {vdd_dig*(1-bit(code3, k))}
+ {switch3+50p} {vdd_dig*(1-bit(code4, k))})
x1 out a vdd_dig vss sg13g2_inv_4
.ends trim_drive
xt0 t0 vdd_dig vss trim_drive k=0
xt1 t1 vdd_dig vss trim_drive k=1
xt2 t2 vdd_dig vss trim_drive k=2
xt3 t3 vdd_dig vss trim_drive k=3
xt4 t4 vdd_dig vss trim_drive k=4

* calibration sequence, two bits from 8 ns, through kit inverters like the controller's
vswap swap_in 0 pwl(0 {vdd_dig} 16n {vdd_dig} 16.05n 0 26n 0 26.05n {vdd_dig} 34n {vdd_dig} 34.05n 0 44n 0 44.05n {vdd_dig})
vhold_a hold_a_in 0 pwl(0 {vdd_dig} 10n {vdd_dig} 10.05n 0 16n 0 16.05n {vdd_dig} 28n {vdd_dig} 28.05n 0 34n 0 34.05n {vdd_dig})
vhold_b hold_b_in 0 pwl(0 {vdd_dig} 18n {vdd_dig} 18.05n 0 24n 0 24.05n {vdd_dig} 36n {vdd_dig} 36.05n 0 42n 0 42.05n {vdd_dig})
vstrobe strobe_in 0 pwl(0 {vdd_dig} 24n {vdd_dig} 24.05n 0 26n 0 26.05n {vdd_dig} 42n {vdd_dig} 42.05n 0 44n 0 44.05n {vdd_dig})
vcal_en cal_en_in 0 pwl(0 0 {cal_off} 0 {cal_off+50p} {vdd_dig})
xswap swap swap_in vdd_dig vss sg13g2_inv_4
xhold_a hold_a hold_a_in vdd_dig vss sg13g2_inv_4
xhold_b hold_b hold_b_in vdd_dig vss sg13g2_inv_4
xstrobe strobe strobe_in vdd_dig vss sg13g2_inv_4
xcal_en cal_en cal_en_in vdd_dig vss sg13g2_inv_4

.control
* measures print to /dev/null, because signoff reads name = value lines as figures
save v(lo_ref_p) v(lo_ref_n) v(lo_str_p) v(lo_str_n) v(dec) v(vdd_cal)

* Pass 1 finds the phase per code around the reference code (10 is ref_code above). Pass 2
* detects at the upper code, then the lower, then holds each with cal_en low. The lower code
* comes as hold A of the second bit starts tracking, as the controller applies a trial code.
* Pass 1 runs with cal_en high, because the detector compares against the reference path with
* its half-LSB element on, which moves the bracket by half a code from the cal_en-low one.
foreach pass 1 2
  if $pass = 1
    alterparam code1 = 10
    alterparam code2 = 12
    alterparam code3 = 12
    alterparam code4 = 12
    alterparam switch1 = 8n
    alterparam switch2 = 30n
    alterparam switch3 = 31n
    alterparam cal_off = 100n
    set stop = 14n
    let stop_check = 13.9e-9
    set window_a = 8e-9
    set window_b = 14e-9
  else
    alterparam code1 = $hi_code
    alterparam code2 = $lo_code
    alterparam code3 = $hi_code
    alterparam code4 = $lo_code
    alterparam switch1 = 28n
    alterparam switch2 = 44n
    alterparam switch3 = 47n
    alterparam cal_off = 44n
    set stop = 50n
    let stop_check = 49.9e-9
    set window_a = 47e-9
    set window_b = 50e-9
  end
  reset
  tran 1p $stop 0 1p

  * A transient that stopped early leaves short vectors, so the bench stops here.
  let reached = -1
  meas tran reached find v(dec) at=$&stop_check > /dev/null
  if reached eq -1
    echo "error: the transient of pass $pass did not reach its end"
    quit 1
  end

  if $pass = 2
    * A failed find leaves the start value, so the test is for that value itself: a low dec
    * can read a few nV below ground.
    let dec_hi = -1
    let dec_lo = -1
    let early_hi = -1
    let early_lo = -1
    let supply = -1
    meas tran dec_hi find v(dec) at=25.9n > /dev/null
    meas tran dec_lo find v(dec) at=43.9n > /dev/null
    meas tran early_hi find v(dec) at=25.6n > /dev/null
    meas tran early_lo find v(dec) at=43.6n > /dev/null
    meas tran supply find v(vdd_cal) at=25.9n > /dev/null
    if dec_hi eq -1 or dec_lo eq -1 or early_hi eq -1 or early_lo eq -1 or supply eq -1
      echo "error: a decision was not measured"
      quit 1
    end

    * settled logic levels
    * Each decision must sit within a tenth of the supply of a rail at both reads, 0.3 ns apart,
    * so a metastable or half-level dec stops the bench instead of counting as a decision.
    let margin = 0.1 * supply
    let settled_hi = (dec_hi lt margin and early_hi lt margin) or (dec_hi gt supply - margin and early_hi gt supply - margin)
    let settled_lo = (dec_lo lt margin and early_lo lt margin) or (dec_lo gt supply - margin and early_lo gt supply - margin)
    if settled_hi eq 0 or settled_lo eq 0
      echo "error: a decision is not a settled logic level (dec $&early_hi then $&dec_hi V, $&early_lo then $&dec_lo V)"
      quit 1
    end
    set dec_hi = "$&dec_hi"
    set dec_lo = "$&dec_lo"
  end

  * Phases are read as the 49.5 GHz component over 48 output cycles (16 input cycles, so the
  * tripler's spurs at the drive frequency drop out) on a uniform grid, not from single
  * crossings, whose interpolation moved by 0.2 degree with reltol. Each window ends at the
  * end of a code.
  linearize v(lo_ref_p) v(lo_ref_n) v(lo_str_p) v(lo_str_n)
  let ref_diff = v(lo_ref_p) - v(lo_ref_n)
  let str_diff = v(lo_str_p) - v(lo_str_n)
  let step = time[1] - time[0]
  let count = floor(48 / (49.5e9 * step) + 0.5)
  let cosine = cos(2 * pi * 49.5e9 * time)
  let sine = sin(2 * pi * 49.5e9 * time)
  let ends = vector(2)
  let ends[0] = floor($window_a / step + 0.5) - 1
  let ends[1] = floor($window_b / step + 0.5) - 1
  let leads = vector(2)
  let smallest = 1
  let k = 0
  while k < 2
    let b = ends[k]
    let a = b - count
    let zr = mean(ref_diff[a,b] * cosine[a,b]) + j(mean(ref_diff[a,b] * sine[a,b]))
    let zs = mean(str_diff[a,b] * cosine[a,b]) + j(mean(str_diff[a,b] * sine[a,b]))
    let lead = ph(zr) - ph(zs)
    let leads[k] = 180 / pi * (lead - 2 * pi * floor((lead + pi) / (2 * pi)))
    if 2 * mag(zr) < smallest
      let smallest = 2 * mag(zr)
    end
    if 2 * mag(zs) < smallest
      let smallest = 2 * mag(zs)
    end
    let k = k + 1
  end
  if smallest < 0.05
    echo "error: an output carries under 50 mV at 49.5 GHz in a measuring window"
    quit 1
  end
  let lead_first = leads[0]
  let lead_second = leads[1]
  set lead_a = "$&lead_first"
  set lead_b = "$&lead_second"

  if $pass = 1
    let per_code = ($lead_a - $lead_b) / 2
    * Without a usable phase per code there is no bracket to test. The bench then reports no
    * decision and a 999 degree error, so both rows fail with a figure.
    if per_code lt 0.2
      echo "no bracket: phase per trim code $&per_code deg is too small or of the wrong sign"
      echo "per_code_deg = $&per_code"
      echo "opposite_signs = 0"
      echo "error_deg = 999"
      quit 0
    end
    let code_lo = floor(10 + $lead_a / per_code)
    if code_lo lt 0
      let code_lo = 0
    end
    if code_lo gt 30
      let code_lo = 30
    end
    let code_hi = code_lo + 1
    set per_code_value = "$&per_code"
    set lo_code = "$&code_lo"
    set hi_code = "$&code_hi"
    destroy all
  end
end

* dec high keeps the upper code; the upper code was held first
let lead_hi = $lead_a
let lead_lo = $lead_b
let keep_hi = $dec_hi gt 0.5
let keep_lo = $dec_lo gt 0.5
let opposite_signs = keep_hi ne keep_lo
if keep_hi
  let error_deg = abs(lead_hi)
  let chosen = $hi_code
else
  let error_deg = abs(lead_lo)
  let chosen = $lo_code
end
let error_hi = abs(lead_hi)
let error_lo = abs(lead_lo)
echo "per_code_deg = $per_code_value"
echo "code_lo = $lo_code"
echo "error_hi_deg = $&error_hi"
echo "error_lo_deg = $&error_lo"
echo "chosen_code = $&chosen"
echo "opposite_signs = $&opposite_signs"
echo "error_deg = $&error_deg"
.endc
.end
