* Mixer-switch load: LO port of a passive double-balanced mixer
.subckt mixer_load lop lon
vchannel channel 0 0.3
rrf_p channel rf_p 50
rrf_n channel rf_n 50
rif_p channel if_p 100
rif_n channel if_n 100
xm1 rf_p lop if_p 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xm2 rf_p lon if_n 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xm3 rf_n lon if_p 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xm4 rf_n lop if_n 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
.ends mixer_load
