* Trim bank on the first phase-shifter stage, binary in unit cells
.subckt trim_bank outp outn t0 t1 t2 t3 t4 th vss
* A unit is a minimum MIM (about 2 fF) in series with a switch whose drain also carries a
* second minimum MIM to ground. Off, the output sees the two MIMs in series, so the step is
* about 1 fF, half of the smallest MIM.
xa0p outp x0p cap_cmim w=1.14u l=1.14u m=1
xb0p x0p vss cap_cmim w=1.5u l=1.5u m=1
xs0p x0p t0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa0n outn x0n cap_cmim w=1.14u l=1.14u m=1
xb0n x0n vss cap_cmim w=1.5u l=1.5u m=1
xs0n x0n t0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xa1p outp x1p cap_cmim w=1.14u l=1.14u m=2
xb1p x1p vss cap_cmim w=1.5u l=1.5u m=2
xs1p x1p t1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1n outn x1n cap_cmim w=1.14u l=1.14u m=2
xb1n x1n vss cap_cmim w=1.5u l=1.5u m=2
xs1n x1n t1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xa2p outp x2p cap_cmim w=1.14u l=1.14u m=4
xb2p x2p vss cap_cmim w=1.5u l=1.5u m=4
xs2p x2p t2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2n outn x2n cap_cmim w=1.14u l=1.14u m=4
xb2n x2n vss cap_cmim w=1.5u l=1.5u m=4
xs2n x2n t2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xa3p outp x3p cap_cmim w=1.14u l=1.14u m=8
xb3p x3p vss cap_cmim w=1.5u l=1.5u m=8
xs3p x3p t3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3n outn x3n cap_cmim w=1.14u l=1.14u m=8
xb3n x3n vss cap_cmim w=1.5u l=1.5u m=8
xs3n x3n t3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xa4p outp x4p cap_cmim w=1.14u l=1.14u m=16
xb4p x4p vss cap_cmim w=1.5u l=1.5u m=16
xs4p x4p t4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa4n outn x4n cap_cmim w=1.14u l=1.14u m=16
xb4n x4n vss cap_cmim w=1.5u l=1.5u m=16
xs4n x4n t4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* half-LSB element
* the larger shunt MIM (about 7 fF) halves the step of a unit
xahp outp xhp cap_cmim w=1.14u l=1.14u m=1
xbhp xhp vss cap_cmim w=2.65u l=2.65u m=1
xshp xhp th vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xahn outn xhn cap_cmim w=1.14u l=1.14u m=1
xbhn xhn vss cap_cmim w=2.65u l=2.65u m=1
xshn xhn th vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends trim_bank
