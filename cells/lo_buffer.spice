* LO output buffer, npn13G2 CML
.subckt lo_buffer inp inn outp outn en bias bias_ps vdd vss rload=1.05u
* input coupling
xcp inp bp cap_cmim w=4u l=4u
xcn inn bn cap_cmim w=4u l=4u
xrbp bias bp vss rppd w=1u l=8u
xrbn bias bn vss rppd w=1u l=8u

* pair
xq1 outn bp etail vss npn13G2 Nx=4
xq2 outp bn etail vss npn13G2 Nx=4
xrlp vdd outp vss rppd w=8u l={rload}
xrln vdd outn vss rppd w=8u l={rload}

* tail
* 80 times the bias diode, 8 mA
xmt et bias_ps vss vss sg13_lv_nmos w=160u l=0.26u ng=32 as=27.2p ad=27.2p ps=196u pd=196u
xme etail en et vss sg13_lv_nmos w=160u l=0.13u ng=32 as=27.2p ad=27.2p ps=196u pd=196u
xrk etail vss vss rppd w=1u l=20u
.ends lo_buffer
