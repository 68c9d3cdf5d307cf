lo_align full search from reset at 49.5 GHz
.include cells/lo_path.spice
.include cells/cal_core.spice
.include cells/lo_align.spice
.include benches/mixer_load.spice
.include benches/sources.spice

* A 1 ps step cap and reltol of 1e-3 halve the run time of these long RF transients. At tt
* the phase error of decide moved by under 0.03 degree against reltol 1e-4.
.option reltol=1e-3

* controller logic, built by make ctrl
.model lo_align_ctrl_logic d_cosim simulation="$ROOT/build/ctrl/lo_align_ctrl_cosim.so" delay=20p

.param f_out=49.5e9

xdut lo_in_p lo_in_n lo_ref_p lo_ref_n lo_str_p lo_str_n
+ vss vss vss vss b0 b1 b2 b3 enable reset_n clk ibias
+ done trim0 trim1 trim2 trim3 trim4 r0 r1 r2 r3 r4
+ vdd vdd_cal vdd_dig vss lo_align

* supplies, each with its own ammeter
vvdd vdd 0 {vdd}
vvdd_cal vdd_cal 0 {vdd}
vvdd_dig vdd_dig 0 {vdd_dig}
vvss vss 0 0

* LO drive, clock, bias and pins
xlo lo_in_p lo_in_n lo_source f_in={f_out/3}
xclk clk clock_source
xib ibias vdd bias_source
xload_ref lo_ref_p lo_ref_n mixer_load
xload_str lo_str_p lo_str_n mixer_load
xen enable pin_source t_rise=1n level={vdd_dig}
xrst reset_n pin_source t_rise=2n level={vdd_dig}

* reference trim, 16 (10000) as the application ties it, and 10 (01010) in make long
* signoff sets a parameter only where the deck writes it as {ref_trim}, so it is copied first.
.param ref_trim=16
.param ref_code={ref_trim}
.param ref4={floor(ref_code/16)} ref3={floor(ref_code/8)-2*floor(ref_code/16)}
.param ref2={floor(ref_code/4)-2*floor(ref_code/8)} ref1={floor(ref_code/2)-2*floor(ref_code/4)}
.param ref0={ref_code-2*floor(ref_code/2)}
xr0 r0 tie_source level={vdd_dig*ref0}
xr1 r1 tie_source level={vdd_dig*ref1}
xr2 r2 tie_source level={vdd_dig*ref2}
xr3 r3 tie_source level={vdd_dig*ref3}
xr4 r4 tie_source level={vdd_dig*ref4}

* band code for 49.5 GHz
.include benches/band_49g5.spice

.control
* ngspice tightens trtol from 7 to 1 for the whole circuit once an XSPICE device is present,
* which halved the step and doubled the Newton iterations here. The bridges switch only on
* clock edges, so the analog default is restored.
set xtrtol=7
set wr_singlescale
set wr_vecnames
* Fifteen digits, because steps near the controller's edges come closer than the 1 fs that nine
* digits resolve, and the measurement code refuses a time that does not increase.
option numdgt=15
save v(lo_ref_p) v(lo_ref_n) v(lo_str_p) v(lo_str_n) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ i(vvdd) i(vvdd_cal) i(vvdd_dig)
tran 1p 127n 0 1p

let lo_ref = v(lo_ref_p) - v(lo_ref_n)
let lo_str = v(lo_str_p) - v(lo_str_n)
let done_level = v(done)
let code0 = v(trim0)
let code1 = v(trim1)
let code2 = v(trim2)
let code3 = v(trim3)
let code4 = v(trim4)
let i_vdd = i(vvdd)
let i_cal = i(vvdd_cal)
let i_dig = i(vvdd_dig)
wrdata align_wave.txt lo_ref lo_str done_level code0 code1 code2 code3 code4 i_vdd i_cal i_dig
.endc
.end
