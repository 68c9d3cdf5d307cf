* ctrl: SAR controller through its co-simulation view, with a comparator stand-in

.param tclk=2n edge=50p
.param vhalf={vdd_dig/2}

xdut clk reset_n enable dec coarse0 coarse1 coarse2 coarse3 swap hold_a hold_b strobe cal_en done
+ trim0 trim1 trim2 trim3 trim4 ce0 ce1 ce2 ce3 vdd_dig 0 ctrl_cosim

vdig vdd_dig 0 {vdd_dig}
.model lo_align_ctrl_logic d_cosim simulation="$ROOT/build/ctrl/lo_align_ctrl_cosim.so" delay=20p

* Clock, rising edges centred on odd ns
vclk clk_src 0 pulse(0 {vdd_dig} {tclk/2-edge/2} {edge} {edge} {tclk/2-edge} {tclk})
rclk clk_src clk 50

* Reset and enable, switched midway between rising clock edges
* Run A: reset released at 6 ns, again mid-search at 60 ns and released at 64 ns.
* Run B: enable low at 188 ns, high at 196 ns, low mid-search at 236 ns and high at 244 ns.
* Reset once more at 368 ns, after done.
vreset reset_src 0 pwl(0 0 5.975n 0 6.025n {vdd_dig} 59.975n {vdd_dig} 60.025n 0 63.975n 0
+ 64.025n {vdd_dig} 367.975n {vdd_dig} 368.025n 0)
rreset reset_src reset_n 50
venable enable_src 0 pwl(0 {vdd_dig} 187.975n {vdd_dig} 188.025n 0 195.975n 0 196.025n {vdd_dig}
+ 235.975n {vdd_dig} 236.025n 0 243.975n 0 244.025n {vdd_dig})
renable enable_src enable 50

* Coarse state 11
vcoarse_one coarse_one 0 {vdd_dig}
rcoarse0 coarse_one coarse0 50
rcoarse1 coarse_one coarse1 50
rcoarse2 0 coarse2 50
rcoarse3 coarse_one coarse3 50

* Comparator stand-in
* dec is high while the trial code is at or below the target (21 in run A, 10 in run B). The code
* is read from the trim pins through a smooth threshold, so the source stays continuous and the
* search must end exactly on the target.
vtarget target 0 pwl(0 21 187.975n 21 188.025n 10)
bcode code 0 v=16/(1+exp(-40*(v(trim4)-vhalf))) + 8/(1+exp(-40*(v(trim3)-vhalf)))
+ + 4/(1+exp(-40*(v(trim2)-vhalf))) + 2/(1+exp(-40*(v(trim1)-vhalf))) + 1/(1+exp(-40*(v(trim0)-vhalf)))
bdec dec_src 0 v=vdd_dig/(1+exp(20*(v(code)-v(target)-0.5)))
rdec dec_src dec 50

* Loads: trim and coarse lines into the bank switches, the rest into a few gates
ctrim0 trim0 0 50f
ctrim1 trim1 0 50f
ctrim2 trim2 0 50f
ctrim3 trim3 0 50f
ctrim4 trim4 0 50f
cce0 ce0 0 50f
cce1 ce1 0 50f
cce2 ce2 0 50f
cce3 ce3 0 50f
cswap swap 0 20f
chold_a hold_a 0 20f
chold_b hold_b 0 20f
cstrobe strobe 0 20f
ccal_en cal_en 0 20f
cdone done 0 20f

.control
save vdd_dig clk reset_n enable dec swap hold_a hold_b strobe cal_en done trim0 trim1 trim2 trim3 trim4
+ ce0 ce1 ce2 ce3
tran 50p 374n

* Measures write to /dev/null, because signoff would read their printout as figures
let vh = v(vdd_dig)[0]/2
let period = 2e-9
let failures = 0

* Done rises once in each run
let done_a = -1
let done_b = -1
meas tran done_a when v(done)=vh rise=1 > /dev/null
meas tran done_b when v(done)=vh rise=2 > /dev/null
if done_a lt 172e-9 or done_a gt 186e-9
  echo "error: run A, done did not rise between 172 and 186 ns"
  let failures = failures + 1
end
if done_b lt 352e-9 or done_b gt 366e-9
  echo "error: run B, done did not rise between 352 and 366 ns"
  let failures = failures + 1
end

* Clocks from the last release to done
let clocks_a = floor((done_a - 64e-9)/period + 0.5)
let clocks_b = floor((done_b - 244e-9)/period + 0.5)
if clocks_a ne clocks_b
  echo "error: the runs took different numbers of clocks to done"
  let failures = failures + 1
end

* Held codes, 2 ns after done
let read_a = done_a + 2e-9
let read_b = done_b + 2e-9
let trim0_a = -1
let trim1_a = -1
let trim2_a = -1
let trim3_a = -1
let trim4_a = -1
meas tran trim0_a find v(trim0) at=$&read_a > /dev/null
meas tran trim1_a find v(trim1) at=$&read_a > /dev/null
meas tran trim2_a find v(trim2) at=$&read_a > /dev/null
meas tran trim3_a find v(trim3) at=$&read_a > /dev/null
meas tran trim4_a find v(trim4) at=$&read_a > /dev/null
if trim0_a lt 0 or trim1_a lt 0 or trim2_a lt 0 or trim3_a lt 0 or trim4_a lt 0
  echo "error: run A, trim not read"
  let failures = failures + 1
end
let code_a = 16*(trim4_a gt vh) + 8*(trim3_a gt vh) + 4*(trim2_a gt vh) + 2*(trim1_a gt vh) + (trim0_a gt vh)
let trim0_b = -1
let trim1_b = -1
let trim2_b = -1
let trim3_b = -1
let trim4_b = -1
meas tran trim0_b find v(trim0) at=$&read_b > /dev/null
meas tran trim1_b find v(trim1) at=$&read_b > /dev/null
meas tran trim2_b find v(trim2) at=$&read_b > /dev/null
meas tran trim3_b find v(trim3) at=$&read_b > /dev/null
meas tran trim4_b find v(trim4) at=$&read_b > /dev/null
if trim0_b lt 0 or trim1_b lt 0 or trim2_b lt 0 or trim3_b lt 0 or trim4_b lt 0
  echo "error: run B, trim not read"
  let failures = failures + 1
end
let code_b = 16*(trim4_b gt vh) + 8*(trim3_b gt vh) + 4*(trim2_b gt vh) + 2*(trim1_b gt vh) + (trim0_b gt vh)
let code_error = abs(code_a - 21)
if abs(code_b - 10) gt code_error
  let code_error = abs(code_b - 10)
end

* After done: no swap, hold, strobe or cal_en, and coarse_eff at 11
let quiet_from = done_a + 1e-9
let quiet_to = 187e-9
let upper_hold = (v(hold_a) + v(hold_b) + abs(v(hold_a) - v(hold_b)))/2
let upper_clock = (v(swap) + v(strobe) + abs(v(swap) - v(strobe)))/2
let upper_pair = (upper_hold + upper_clock + abs(upper_hold - upper_clock))/2
let quiet = (upper_pair + v(cal_en) + abs(upper_pair - v(cal_en)))/2
let lower_pair = (v(ce0) + v(ce1) - abs(v(ce0) - v(ce1)))/2
let coarse_ones = (lower_pair + v(ce3) - abs(lower_pair - v(ce3)))/2
let quiet_peak = -1
let coarse_zero_peak = -1
let coarse_ones_low = -1
meas tran quiet_peak max quiet from=$&quiet_from to=$&quiet_to > /dev/null
meas tran coarse_zero_peak max v(ce2) from=$&quiet_from to=$&quiet_to > /dev/null
meas tran coarse_ones_low min coarse_ones from=$&quiet_from to=$&quiet_to > /dev/null
if quiet_peak lt 0 or quiet_peak gt vh
  echo "error: swap, a hold, strobe or cal_en high after done"
  let failures = failures + 1
end
if coarse_zero_peak lt 0 or coarse_zero_peak gt vh or coarse_ones_low lt vh
  echo "error: coarse_eff does not show coarse 11 after done"
  let failures = failures + 1
end

* Enable low clears done and cal_en within 3 clocks, reset clears done at once
let powered = (v(done) + v(cal_en) + abs(v(done) - v(cal_en)))/2
let disabled_peak = -1
let reset_peak = -1
meas tran disabled_peak max powered from=194n to=196n > /dev/null
meas tran reset_peak max v(done) from=370n to=374n > /dev/null
if disabled_peak lt 0 or disabled_peak gt vh
  echo "error: done or cal_en high while enable is low"
  let failures = failures + 1
end
if reset_peak lt 0 or reset_peak gt vh
  echo "error: done high while reset_n is low"
  let failures = failures + 1
end

* Holds never high together
let lower = (v(hold_a) + v(hold_b) - abs(v(hold_a) - v(hold_b)))/2
let overlap = vecmax(lower) gt vh

echo "run A: done at $&done_a s, code $&code_a for target 21"
echo "run B: done at $&done_b s, code $&code_b for target 10"
if failures eq 0
  echo "code_error = $&code_error"
  echo "done_clocks = $&clocks_a"
  echo "overlap = $&overlap"
else
  echo "error: $&failures checks failed, no figures printed"
end
.endc

.end
