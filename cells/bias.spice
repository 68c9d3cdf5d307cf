* Bias lines of both LO paths and the calibration sink
.subckt bias ibias bias_ps bias_tri bias_buf ical vdd vss
* reference diode
* 2 um / 0.26 um at 100 uA, the unit of every nMOS mirror below
xmd ibias ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail gate line, decoupled by about 2.4 pF
xrg ibias bias_ps vss rppd w=4u l=0.5u
xcps bias_ps vss cap_cmim w=40u l=40u

* calibration sink, 20 uA
xmcal ical ibias vss vss sg13_lv_nmos w=0.4u l=0.26u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u

* tripler replica
* base level of the tripler pairs: 200 uA into an npn13G2 over a resistor and an on switch,
* so the tail current sources keep about 0.1 V across them
xmtn ptri ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.68p ad=0.68p ps=5.4u pd=5.4u
xmtd ptri ptri vdd vdd sg13_lv_pmos w=20u l=0.26u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
* wide pMOS so the mirror still sources with 0.1 V across it at 1.08 V
xmtm bias_tri ptri vdd vdd sg13_lv_pmos w=20u l=0.26u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
xqtr bias_tri bias_tri etri vss npn13G2 Nx=1
xrtr etri stri vss rppd w=1u l=1.83u
xmtr stri vdd vss vss sg13_lv_nmos w=5.3u l=0.13u ng=1 as=1.8p ad=1.8p ps=11.3u pd=11.3u
xctri bias_tri vss cap_cmim w=26u l=26u

* buffer replica
* base level of the buffer pair, about 0.18 V above the tripler's drop
xmbn pbuf ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.68p ad=0.68p ps=5.4u pd=5.4u
xmbd pbuf pbuf vdd vdd sg13_lv_pmos w=20u l=0.26u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
xmbm bias_buf pbuf vdd vdd sg13_lv_pmos w=20u l=0.26u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
xqbr bias_buf bias_buf ebuf vss npn13G2 Nx=1
xrbr ebuf sbuf vss rppd w=1u l=2.57u
xmbr sbuf vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcbuf bias_buf vss cap_cmim w=26u l=26u
.ends bias
