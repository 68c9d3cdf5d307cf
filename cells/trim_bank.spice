* Trim bank on the first phase-shifter stage, binary in one unit cell
.subckt trim_bank outp outn t0 t1 t2 t3 t4 th vss
* A unit is a minimum MIM in series with a switch to vss. Off, the MIM sees the switch's
* drain and a 3.2 kohm rppd to vss, so it adds a little under 1 fF less than on. Bit k is the
* unit in 2^k copies on each side, so the weights stay binary at every corner.
*
* The rppd holds the switch node at vss. Without it the node sat about 0.2 V below vss after
* turn-off, and the junction's extra capacitance gave 0.2 LSB of DNL at code 16. Its loss
* also falls as units switch on, which cancels the phase curvature of the stage's peaked
* load. At the second stage's output the DNL was 0.14 LSB with 9 kohm and 0.03 LSB with 3.2.

* bit 0
* minimum MIM, about 2 fF
xa0p outp x0p cap_cmim w=1.14u l=1.14u m=1
xa0n outn x0n cap_cmim w=1.14u l=1.14u m=1
* 2.5 um: its drain capacitance sets the step, and it is 270 ohm on
xs0p x0p t0 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xs0n x0n t0 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* 3.2 kohm, near the reactance of the switch node at 16.5 GHz
xr0p x0p vss vss rppd w=0.5u l=6u m=1
xr0n x0n vss vss rppd w=0.5u l=6u m=1

* bit 1
xa1p outp x1p cap_cmim w=1.14u l=1.14u m=2
xa1n outn x1n cap_cmim w=1.14u l=1.14u m=2
xs1p x1p t1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=2 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xs1n x1n t1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=2 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr1p x1p vss vss rppd w=0.5u l=6u m=2
xr1n x1n vss vss rppd w=0.5u l=6u m=2

* bit 2
xa2p outp x2p cap_cmim w=1.14u l=1.14u m=4
xa2n outn x2n cap_cmim w=1.14u l=1.14u m=4
xs2p x2p t2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=4 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xs2n x2n t2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=4 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr2p x2p vss vss rppd w=0.5u l=6u m=4
xr2n x2n vss vss rppd w=0.5u l=6u m=4

* bit 3
xa3p outp x3p cap_cmim w=1.14u l=1.14u m=8
xa3n outn x3n cap_cmim w=1.14u l=1.14u m=8
xs3p x3p t3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=8 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xs3n x3n t3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=8 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr3p x3p vss vss rppd w=0.5u l=6u m=8
xr3n x3n vss vss rppd w=0.5u l=6u m=8

* bit 4
xa4p outp x4p cap_cmim w=1.14u l=1.14u m=16
xa4n outn x4n cap_cmim w=1.14u l=1.14u m=16
xs4p x4p t4 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=16 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xs4n x4n t4 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=16 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr4p x4p vss vss rppd w=0.5u l=6u m=16
xr4n x4n vss vss rppd w=0.5u l=6u m=16

* half-LSB element
* One unit on outp alone moves the differential phase by half as much as a unit on both
* sides, and it tracks the unit over corners and codes. A MIM divider in its place read
* 0.31 LSB at ss_cold.
xahp outp xhp cap_cmim w=1.14u l=1.14u m=1
xshp xhp th vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xrhp xhp vss vss rppd w=0.5u l=6u m=1
.ends trim_bank
