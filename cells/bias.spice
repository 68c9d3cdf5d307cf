* Bias lines of both LO paths and the calibration sink
.subckt bias ibias bias_ps bias_tri bias_buf ical vdd vss
* reference diode
* two 2 um / 0.26 um fingers at 100 uA; every tail mirror uses the same 2 um fingers, and
* 40 um of tail width gives 1 mA
xmd ibias ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.68p ad=0.68p ps=5.4u pd=5.4u
* tail gate line
* Its own diode runs at 400 uA from a pMOS mirror. With the 100 uA diode alone the line
* recovered from the enable step with a time constant near 3 ns, and the tripler phase
* drifted for several ns after start.
xmgn pgate ibias vss vss sg13_lv_nmos w=16u l=0.26u ng=8 as=2.72p ad=2.72p ps=21.6u pd=21.6u
xmgd pgate pgate vdd vdd sg13_lv_pmos w=40u l=0.26u ng=8 as=6.8p ad=6.8p ps=48u pd=48u
xmgm gdiode pgate vdd vdd sg13_lv_pmos w=40u l=0.26u ng=8 as=6.8p ad=6.8p ps=48u pd=48u
xmgl gdiode gdiode vss vss sg13_lv_nmos w=16u l=0.26u ng=8 as=2.72p ad=2.72p ps=21.6u pd=21.6u
xrg gdiode bias_ps vss rppd w=4u l=0.5u
xcps bias_ps vss cap_cmim w=40u l=40u

* calibration sink, 80 uA
xmcal ical ibias vss vss sg13_lv_nmos w=3.2u l=0.26u ng=4 as=0.68p ad=0.54p ps=5.52u pd=4.16u

* tripler replica
* base level of the tripler pairs: 200 uA into an npn13G2 over a resistor and an on switch,
* so the tail current sources keep about 0.25 V across them at tt. Below about 1.1 V the pMOS
* mirror runs out of headroom and the level stays near vdd - 0.1 V, which still keeps Vbc low.
xmtn ptri ibias vss vss sg13_lv_nmos w=8u l=0.26u ng=4 as=1.36p ad=1.36p ps=10.8u pd=10.8u
xmtd ptri ptri vdd vdd sg13_lv_pmos w=20u l=0.26u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
* wide pMOS so the mirror still sources with 0.1 V across it at 1.08 V
xmtm bias_tri ptri vdd vdd sg13_lv_pmos w=20u l=0.26u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
xqtr bias_tri bias_tri etri vss npn13G2 Nx=1
xrtr etri stri vss rppd w=1u l=8u
xmtr stri vdd vss vss sg13_lv_nmos w=5.3u l=0.13u ng=1 as=1.8p ad=1.8p ps=11.3u pd=11.3u
xctri bias_tri vss cap_cmim w=26u l=26u

* buffer replica
* base level of the buffer pair, built like the tripler's
xmbn pbuf ibias vss vss sg13_lv_nmos w=8u l=0.26u ng=4 as=1.36p ad=1.36p ps=10.8u pd=10.8u
xmbd pbuf pbuf vdd vdd sg13_lv_pmos w=20u l=0.26u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
xmbm bias_buf pbuf vdd vdd sg13_lv_pmos w=20u l=0.26u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
xqbr bias_buf bias_buf ebuf vss npn13G2 Nx=1
xrbr ebuf sbuf vss rppd w=1u l=8u
xmbr sbuf vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcbuf bias_buf vss cap_cmim w=26u l=26u
.ends bias
