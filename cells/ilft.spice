* Injection-locked frequency tripler
.subckt ilft injp injn tp tn b0 b1 b2 b3 en bias bias_ps vdd vss ltank=50p cfix=3.5u cband=3.05u
* tank, band 0 free-running near 51.5 GHz at tt
xlp vdd tp tank_coil l={ltank} q=15 f0=46e9
xln vdd tn tank_coil l={ltank} q=15 f0=46e9
xcfp tp vss cap_cmim w={cfix} l={cfix}
xcfn tn vss cap_cmim w={cfix} l={cfix}

* cross-coupled core
* Nx = 2 per side, half the injection pair's, so the core adds little capacitance to the
* tank and the band keeps its span
xq1 tp bp ecore vss npn13G2 Nx=2
xq2 tn bn ecore vss npn13G2 Nx=2
* base coupling of about 150 fF against the base capacitance, so the base sees part of the
* tank swing only and Vbc stays low with the bases near vdd
xccp tn bp cap_cmim w=10u l=10u
xccn tp bn cap_cmim w=10u l=10u
* about 550 ohm, over 20 times the coupling reactance, and short enough that rectified
* base current moves the base level by a few mV only
xrbp bias bp vss rppd w=1u l=2u
xrbn bias bn vss rppd w=1u l=2u
* The bases are AC-coupled, so the emitters ride on the drive envelope. A current-source
* tail keeps the current from following the swing, which a resistor of the small drop left
* under a 1.08 V supply could not.
* 2.5 mA. At 1.5 mA the core did not start on its own, and the tank only filtered the
* injected third harmonic. At 4 mA it no longer locked at coarse 15 at tt.
xmtc etc bias_ps vss vss sg13_lv_nmos w=100u l=0.26u ng=50 as=17p ad=17p ps=117u pd=117u
xmec ecore en etc vss sg13_lv_nmos w=80u l=0.13u ng=16 as=13.6p ad=13.6p ps=98u pd=98u
* trickle while disabled, about 30 uA
xrkc ecore vss vss rppd w=1u l=20u

* injection pair, driven hard by the last phase-shifter stage
* Nx = 4, twice the core's, so the pair switches fully on the stage swing and its
* collector current carries a strong third harmonic
xq3 tp ip einj vss npn13G2 Nx=4
xq4 tn in einj vss npn13G2 Nx=4
* about 300 fF, so most of the stage swing reaches the bases at coarse 15
xcip injp ip cap_cmim w=14u l=14u
xcin injn in cap_cmim w=14u l=14u
* same base resistors as the core
xrip bias ip vss rppd w=1u l=2u
xrin bias in vss rppd w=1u l=2u
* 5 mA, so the injected third harmonic locks the core over about one band step at coarse 15
xmti eti bias_ps vss vss sg13_lv_nmos w=200u l=0.26u ng=100 as=34p ad=34p ps=234u pd=234u
xmei einj en eti vss sg13_lv_nmos w=120u l=0.13u ng=24 as=20.4p ad=20.4p ps=147u pd=147u
xrki einj vss vss rppd w=1u l=20u

* band capacitors
* a switch between two MIMs, one from each tank side, so the switch resistance is shared
* and both switch nodes sit at ground through 10 kohm. Each 18 um switch unit is wide
* enough that an on unit keeps its Q above the coil's, yet its off capacitance still
* leaves the span.
xb0p tp y0p cap_cmim w={cband} l={cband} m=1
xb0n tn y0n cap_cmim w={cband} l={cband} m=1
xsb0 y0p b0 y0n vss sg13_lv_nmos w=18u l=0.13u ng=9 m=1 as=3.06p ad=3.06p ps=22.5u pd=22.5u
xr0p y0p vss vss rppd w=0.5u l=20u
xr0n y0n vss vss rppd w=0.5u l=20u
xb1p tp y1p cap_cmim w={cband} l={cband} m=2
xb1n tn y1n cap_cmim w={cband} l={cband} m=2
xsb1 y1p b1 y1n vss sg13_lv_nmos w=18u l=0.13u ng=9 m=2 as=3.06p ad=3.06p ps=22.5u pd=22.5u
xr1p y1p vss vss rppd w=0.5u l=20u
xr1n y1n vss vss rppd w=0.5u l=20u
xb2p tp y2p cap_cmim w={cband} l={cband} m=4
xb2n tn y2n cap_cmim w={cband} l={cband} m=4
xsb2 y2p b2 y2n vss sg13_lv_nmos w=18u l=0.13u ng=9 m=4 as=3.06p ad=3.06p ps=22.5u pd=22.5u
xr2p y2p vss vss rppd w=0.5u l=20u
xr2n y2n vss vss rppd w=0.5u l=20u
xb3p tp y3p cap_cmim w={cband} l={cband} m=8
xb3n tn y3n cap_cmim w={cband} l={cband} m=8
xsb3 y3p b3 y3n vss sg13_lv_nmos w=18u l=0.13u ng=9 m=8 as=3.06p ad=3.06p ps=22.5u pd=22.5u
xr3p y3p vss vss rppd w=0.5u l=20u
xr3n y3n vss vss rppd w=0.5u l=20u
.ends ilft
