* Phase-shifter stage: nMOS CML with shunt-peaked load and switched MIM loads
.subckt ps_stage inp inn outp outn s0 s1 s2 en bias vdd vss rload=0.6u lpeak=750p cunit=3.3u wpair=30u wtail=140u
* load resistors and peaking coils
xrp vdd pkp vss rppd w=8u l={rload}
xrn vdd pkn vss rppd w=8u l={rload}
xlp pkp outp tank_coil l={lpeak} q=15 f0=16e9
xln pkn outn tank_coil l={lpeak} q=15 f0=16e9

* input pair
* 30 um keeps Vgs near 0.6 V at 3 mA, so the tail keeps its headroom; 3 um fingers
xm1 outn inp src vss sg13_lv_nmos w={wpair} l=0.13u ng={wpair/3e-6} as={wpair*0.113e-6} ad={wpair*0.113e-6} ps={wpair*1.23} pd={wpair*1.23}
xm2 outp inn src vss sg13_lv_nmos w={wpair} l=0.13u ng={wpair/3e-6} as={wpair*0.113e-6} ad={wpair*0.113e-6} ps={wpair*1.23} pd={wpair*1.23}

* tail
* 140 um gives 3 mA. The fingers are 2 um wide like the diode's,
* because wider fingers ran up to 30% over the mirror ratio.
xmt tail bias vss vss sg13_lv_nmos w={wtail} l=0.26u ng={wtail/2e-6} as={wtail*0.17e-6} ad={wtail*0.17e-6} ps={wtail*1.17} pd={wtail*1.17}
* The enable switch sits above the current source, whose source then never moves, so
* switching does not kick the shared gate line through the source capacitance.
* Ron about 7 ohm takes 20 mV of headroom.
xme src en tail vss sg13_lv_nmos w=80u l=0.13u ng=16 as=13.6p ad=13.6p ps=98u pd=98u

* switched loads
* each unit is a MIM in series with a switch to ground; off, the switch's small drain capacitance
* leaves only a fraction of the MIM on the output
xc0p outp x0p cap_cmim w={cunit} l={cunit} m=1
xc0n outn x0n cap_cmim w={cunit} l={cunit} m=1
xs0p x0p s0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=0.68p ad=0.68p ps=5.4u pd=5.4u
xs0n x0n s0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=0.68p ad=0.68p ps=5.4u pd=5.4u
xc1p outp x1p cap_cmim w={cunit} l={cunit} m=2
xc1n outn x1n cap_cmim w={cunit} l={cunit} m=2
xs1p x1p s1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=2 as=0.68p ad=0.68p ps=5.4u pd=5.4u
xs1n x1n s1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=2 as=0.68p ad=0.68p ps=5.4u pd=5.4u
xc2p outp x2p cap_cmim w={cunit} l={cunit} m=4
xc2n outn x2n cap_cmim w={cunit} l={cunit} m=4
xs2p x2p s2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=4 as=0.68p ad=0.68p ps=5.4u pd=5.4u
xs2n x2n s2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=4 as=0.68p ad=0.68p ps=5.4u pd=5.4u
.ends ps_stage
