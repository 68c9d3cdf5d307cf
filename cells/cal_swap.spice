* cal_swap: LO taps and cross switch
.subckt cal_swap ref_p ref_n str_p str_n quad_p quad_n direct_p direct_n straight crossed bias vss

* taps
* 38 fF each: about 85% of the LO swing reaches the tap node while each LO side sees about 20 fF
xtap_rp ref_p tap_rp cap_cmim w=5u l=5u
xtap_rn ref_n tap_rn cap_cmim w=5u l=5u
xtap_sp str_p tap_sp cap_cmim w=5u l=5u
xtap_sn str_n tap_sn cap_cmim w=5u l=5u

* tap bias
* 3 kOhm is still 35 times the node's reactance, and lets the low-pass charge at start-up
xbias_rp tap_rp bias vss rppd w=0.5u l=5.5u
xbias_rn tap_rn bias vss rppd w=0.5u l=5.5u
xbias_sp tap_sp bias vss rppd w=0.5u l=5.5u
xbias_sn tap_sn bias vss rppd w=0.5u l=5.5u

* cross switch at 0.3 V
* W = 6u: about 250 Ohm at ss_cold against the arms' 400 Ohm, while its junctions stay small beside the tap
xstraight_rp tap_rp straight quad_p vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=0.68p ps=7.36u pd=3.68u
xstraight_rn tap_rn straight quad_n vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=0.68p ps=7.36u pd=3.68u
xstraight_sp tap_sp straight direct_p vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=0.68p ps=7.36u pd=3.68u
xstraight_sn tap_sn straight direct_n vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=0.68p ps=7.36u pd=3.68u
xcrossed_rp tap_rp crossed direct_p vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=0.68p ps=7.36u pd=3.68u
xcrossed_rn tap_rn crossed direct_n vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=0.68p ps=7.36u pd=3.68u
xcrossed_sp tap_sp crossed quad_p vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=0.68p ps=7.36u pd=3.68u
xcrossed_sn tap_sn crossed quad_n vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=0.68p ps=7.36u pd=3.68u
.ends cal_swap
