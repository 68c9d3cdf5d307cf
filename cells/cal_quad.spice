* cal_quad: quadrature arms of the detector ports
.subckt cal_quad quad_p quad_n drive_p drive_n direct_p direct_n lo_p lo_n rf_p rf_n gate_bias bias vss

* The gate driver lags its input by about 80 degrees at 49.5 GHz, so both arms are high-pass. The gate arm
* passes the driver almost unshifted, and the channel arm leads by about 15 degrees, which together leave
* the ports 90 degrees apart within 10 to 20 degrees over band and corners.

* gate arm, from the gate driver
xcq_p drive_p lo_p cap_cmim w=5u l=5u
xcq_n drive_n lo_n cap_cmim w=5u l=5u
xrq_p lo_p gate_bias vss rppd w=1.2u l=4.6u
xrq_n lo_n gate_bias vss rppd w=1.2u l=4.6u

* channel arm
* 0.625u x 0.5u keeps 0.8 squares at the shortest body that the kit draws (Rppd.e)
xcd_p direct_p rf_p cap_cmim w=4u l=4u
xcd_n direct_n rf_n cap_cmim w=4u l=4u
xrd_p rf_p bias vss rppd w=0.625u l=0.5u
xrd_n rf_n bias vss rppd w=0.625u l=0.5u

* Keeps the swap outputs at the bias while both swap states are off; 10 kOhm is 25 times the ports' input impedance.
xpark_qp quad_p bias vss rppd w=0.5u l=19u
xpark_qn quad_n bias vss rppd w=0.5u l=19u
xpark_dp direct_p bias vss rppd w=0.5u l=19u
xpark_dn direct_n bias vss rppd w=0.5u l=19u
.ends cal_quad
