* One LO path: three phase-shifter stages, tripler and output buffer
.subckt lo_path inp inn outp outn c0 c1 c2 c3 t0 t1 t2 t3 t4 th b0 b1 b2 b3 en bias_ps bias_tri bias_buf vdd vss
* stage 1 carries the coarse LSB and the trim
xs1 inp inn a1p a1n c0 vss vss en bias_ps vdd vss ps_stage
xtrim a1p a1n t0 t1 t2 t3 t4 th vss trim_bank

* stages 2 and 3 each carry half of coarse bits 1 to 3
xs2 a1p a1n a2p a2n c1 c2 c3 en bias_ps vdd vss ps_stage
* stage 3 drives the injection pair. It runs at 4 mA with a smaller peaking coil, so the
* tripler still sees about 0.6 V p-p differential at coarse 15.
xs3 a2p a2n a3p a3n c1 c2 c3 en bias_ps vdd vss ps_stage wpair=45u wtail=176u lpeak=600p

xtri a3p a3n tp tn b0 b1 b2 b3 en bias_tri bias_ps vdd vss ilft
xbuf tp tn outp outn en bias_buf bias_ps vdd vss lo_buffer

* wire estimates
cw1p a1p vss 8f
cw1n a1n vss 8f
cw2p a2p vss 8f
cw2n a2n vss 8f
cw3p a3p vss 15f
cw3n a3n vss 15f
cwtp tp vss 5f
cwtn tn vss 5f
cwop outp vss 15f
cwon outn vss 15f
.ends lo_path
