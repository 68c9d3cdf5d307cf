* Lumped tank and peaking coil: ideal L with series R for a given Q at f0
.subckt tank_coil a b l=100p q=15 f0=46e9
L1 a m {l}
R1 m b {2*3.14159265*f0*l/q}
.ends tank_coil
