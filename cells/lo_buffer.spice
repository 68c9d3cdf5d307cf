* LO output buffer, npn13G2 CML
.subckt lo_buffer inp inn outp outn en bias bias_ps vdd vss rload=1.05u lpeak=100p
* input coupling
* about 55 fF, so most of the tank swing reaches the bases while the tank sees only the
* series combination with the base capacitance
xcp inp bp cap_cmim w=6u l=6u
xcn inn bn cap_cmim w=6u l=6u
* base bias from bias_buf, about 2 kohm, far above the coupling reactance at 43 GHz
xrbp bias bp vss rppd w=1u l=8u
xrbn bias bn vss rppd w=1u l=8u

* pair
* Nx = 4 keeps the switched 7 mA near 1.75 mA per emitter
xq1 outn bp etail vss npn13G2 Nx=4
xq2 outp bn etail vss npn13G2 Nx=4
* loads
* about 40 ohm, so 7 mA gives about 0.3 V per side below vdd and the pair keeps its Vbc low
* The coils peak the load against the mixer gates, the taps and the wiring near 46 GHz.
xrlp vdd pkp vss rppd w=8u l={rload}
xrln vdd pkn vss rppd w=8u l={rload}
xlp pkp outp tank_coil l={lpeak} q=15 f0=46e9
xln pkn outn tank_coil l={lpeak} q=15 f0=46e9

* tail
* 7 mA from bias_ps, 140 fingers of the 2 um unit at 50 uA each
xmt et bias_ps vss vss sg13_lv_nmos w=280u l=0.26u ng=140 as=47.6p ad=47.6p ps=328u pd=328u
xme etail en et vss sg13_lv_nmos w=160u l=0.13u ng=32 as=27.2p ad=27.2p ps=196u pd=196u
xrk etail vss vss rppd w=1u l=20u
.ends lo_buffer
