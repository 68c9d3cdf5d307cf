* cal_hold: track-and-hold capacitor with dummy switch
.subckt cal_hold in track track_b out vss

* 6u: about 0.5 kOhm at 0.3 V input and ss_cold, so 4 ns of tracking is over 8 time constants
xswitch in track out vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=0.68p ps=7.36u pd=3.68u
* half-size dummy, drain and source on the cap, takes back the switch's channel charge
xdummy out track_b out vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 200 fF
xcap out vss cap_cmim w=11.5u l=11.5u
.ends cal_hold
