* cal_quad: RC-CR quadrature network
.subckt cal_quad quad_p quad_n direct_p direct_n lo_p lo_n rf_p rf_n gate_bias bias vss

* CR arm to the detector gates
* 10 fF series, 280 Ohm to the gate bias: with the 3 fF of gates the pole sits near 46 GHz
xcq_p quad_p lo_p cap_cmim w=2.55u l=2.55u
xcq_n quad_n lo_n cap_cmim w=2.55u l=2.55u
xrq_p lo_p gate_bias vss rppd w=1.2u l=1u
xrq_n lo_n gate_bias vss rppd w=1.2u l=1u

* RC arm to the detector channels
* same resistor as the CR arm, 11 fF plus 2 fF of junctions, so both arms share one time constant
xrd_p direct_p rf_p vss rppd w=1.2u l=1u
xrd_n direct_n rf_n vss rppd w=1.2u l=1u
xcd_p rf_p vss cap_cmim w=2.7u l=2.7u
xcd_n rf_n vss cap_cmim w=2.7u l=2.7u

* Keeps the arm inputs at the bias while both swap states are off; 10 kOhm is 25 times the arms' input impedance.
xpark_qp quad_p bias vss rppd w=0.5u l=19u
xpark_qn quad_n bias vss rppd w=0.5u l=19u
xpark_dp direct_p bias vss rppd w=0.5u l=19u
xpark_dn direct_n bias vss rppd w=0.5u l=19u
.ends cal_quad
