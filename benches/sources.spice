* Bench sources with their source impedances

* LO generator: 50 ohm per side, 0.6 V p-p open circuit per side, 15 ps edges, DC block
.subckt lo_source outp outn f_in=16.5e9
vp ap 0 pulse(-0.3 0.3 0 15p 15p {0.5/f_in-15p} {1/f_in})
vn an 0 pulse(0.3 -0.3 0 15p 15p {0.5/f_in-15p} {1/f_in})
rp ap bp 50
rn an bn 50
cp bp outp 2p
cn bn outn 2p
.ends lo_source

* 500 MHz logic clock, 50 ps edges, 50 ohm
.subckt clock_source out level=1.2 period=2n delay=0.5n
v1 a 0 pulse(0 {level} {delay} 50p 50p {period/2-50p} {period})
r1 a out 50
.ends clock_source

* 100 uA reference current with 1 Mohm Norton resistance and pad capacitance
.subckt bias_source out supply current=100u
i1 supply out {current}
r1 supply out 1meg
c1 out 0 0.5p
.ends bias_source

* logic step with 100 ps edges through 50 ohm
.subckt pin_source out t_rise=1n level=1.2
v1 a 0 pulse(0 {level} {t_rise} 100p 100p 1 2)
r1 a out 50
.ends pin_source

* static logic level through 50 ohm
.subckt tie_source out level=0
v1 a 0 {level}
r1 a out 50
.ends tie_source
