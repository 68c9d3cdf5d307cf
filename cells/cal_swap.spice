* cal_swap: LO taps and cross switch
.subckt cal_swap ref_p ref_n str_p str_n quad_p quad_n direct_p direct_n straight crossed bias vss

* taps
* 63 fF: the gate driver's base and the channel arm both load the swap outputs hard, so the tap is large
xtap_rp ref_p tap_rp cap_cmim w=6.5u l=6.5u
xtap_rn ref_n tap_rn cap_cmim w=6.5u l=6.5u
xtap_sp str_p tap_sp cap_cmim w=6.5u l=6.5u
xtap_sn str_n tap_sn cap_cmim w=6.5u l=6.5u

* tap bias
* 3 kOhm is still 35 times the node's reactance, and lets the low-pass charge at start-up
xbias_rp tap_rp bias vss rppd w=0.5u l=5.5u
xbias_rn tap_rn bias vss rppd w=0.5u l=5.5u
xbias_sp tap_sp bias vss rppd w=0.5u l=5.5u
xbias_sn tap_sn bias vss rppd w=0.5u l=5.5u

* cross switch at 0.2 V
* W = 12u: about 150 Ohm at ss_cold; wider switches load the tap with more junction than they save
xstraight_rp tap_rp straight quad_p vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.72u pd=7.36u
xstraight_rn tap_rn straight quad_n vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.72u pd=7.36u
xstraight_sp tap_sp straight direct_p vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.72u pd=7.36u
xstraight_sn tap_sn straight direct_n vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.72u pd=7.36u
xcrossed_rp tap_rp crossed direct_p vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.72u pd=7.36u
xcrossed_rn tap_rn crossed direct_n vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.72u pd=7.36u
xcrossed_sp tap_sp crossed quad_p vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.72u pd=7.36u
xcrossed_sn tap_sn crossed quad_n vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.72u pd=7.36u
.ends cal_swap
