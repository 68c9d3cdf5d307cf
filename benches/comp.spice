Comparator offset, input range and resolution time
* Inputs through 1 kOhm onto 200 fF, like the holds. A strobe every 2 ns, high for 1 ns.
.param cm=0.3 delta=1m ramp=0
vcal vdd_cal 0 {vdd}
vstrobe strobe 0 pulse(0 {vdd_dig} 1n 50p 50p 0.95n 2n)
* eval_b as the core's NAND gives it, through a kit-sized inverter
xinv_n eval_b strobe 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_p eval_b strobe vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* differential input: -delta for the strobe at 1 ns, which clears dec, +delta at 3 ns and -delta at 5 ns;
* in the ramp run, -12 mV to +12 mV over 120 ns
vdiff diff 0 pwl(0 {-delta} 2.5n {-delta} 2.6n {delta} 4.5n {delta} 4.6n {-delta} 7n {-delta})
vslope slope 0 pwl(0 -12m 4n -12m 124n 12m)
bin_p src_p 0 v = cm + 0.5*((1-ramp)*v(diff) + ramp*v(slope))
bin_n src_n 0 v = cm - 0.5*((1-ramp)*v(diff) + ramp*v(slope))
rin_p src_p in_p 1k
rin_n src_n in_n 1k
xcap_p in_p 0 cap_cmim w=11.5u l=11.5u
xcap_n in_n 0 cap_cmim w=11.5u l=11.5u
xdut in_p in_n eval_b dec vdd_cal 0 cal_comp

.control
save v(dec) v(strobe) v(in_p) v(in_n)
let half = 0.5

* resolution: dec rises for +delta, falls for -delta; time from the strobe's rising edge
tran 2p 7n 0 10p
* a decision that never comes reads 1 us
let t_up = 1e-6
let t_down = 1e-6
meas tran t_up trig v(strobe) val=$&half rise=2 targ v(dec) val=$&half rise=1 td=2.9n > /dev/null
meas tran t_down trig v(strobe) val=$&half rise=3 targ v(dec) val=$&half fall=1 td=4.9n > /dev/null
let resolve_ns = (t_up + t_down + abs(t_up - t_down))/2*1e9
echo "resolve_ns = $&resolve_ns"

* input range: both decisions right within 1 ns of the strobe, common modes from 0 to 0.7 V
set range_low = 1
set range_high = -1
set low_found = 0
foreach level 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7
  alterparam cm = $level
  alterparam delta = 5m
  reset
  tran 5p 7n 0 20p
  let dec_up = 0
  let dec_down = 1
  meas tran dec_up find v(dec) at=4n > /dev/null
  meas tran dec_down find v(dec) at=6n > /dev/null
  if dec_up > 0.5
    if dec_down < 0.5
      if $low_found = 0
        set range_low = $level
        set low_found = 1
      end
      set range_high = $level
    end
  end
end
echo "range_low_v = $range_low"
echo "range_high_v = $range_high"

* offset: strobe search on a slow ramp at 0.3 V; threshold where dec turns from 0 to 1
alterparam cm = 0.3
alterparam ramp = 1
reset
tran 5p 124n 0 20p
let threshold = 1
let found = 0
let k = 2
while k < 61
  let t_before = 1e-9 + 2e-9*(k-1) - 20e-12
  let t_now = 1e-9 + 2e-9*k - 20e-12
  let t_dec_before = t_before + 1e-9
  let t_dec_now = t_now + 1e-9
  let dec_before = 1
  let dec_now = 0
  meas tran p_before find v(in_p) at=$&t_before > /dev/null
  meas tran n_before find v(in_n) at=$&t_before > /dev/null
  meas tran p_now find v(in_p) at=$&t_now > /dev/null
  meas tran n_now find v(in_n) at=$&t_now > /dev/null
  meas tran dec_before find v(dec) at=$&t_dec_before > /dev/null
  meas tran dec_now find v(dec) at=$&t_dec_now > /dev/null
  if found = 0
    if dec_before < 0.5
      if dec_now > 0.5
        let threshold = (p_before - n_before + p_now - n_now)/2
        let found = 1
      end
    end
  end
  let k = k + 1
end
let offset_mv = abs(threshold)*1000
echo "offset_mv = $&offset_mv"
.endc
.end
