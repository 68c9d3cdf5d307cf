* LO input termination and first-stage gate bias
.subckt lo_term inp inn vdd vss
* 50 ohm per side to the bias node
xrp inp mid vss rppd w=8u l=1.28u
xrn inn mid vss rppd w=8u l=1.28u

* gate level at 0.85 vdd, near the CML outputs that feed the later stages
* about 200 uA through the divider
xrtop vdd mid vss rppd w=1u l=3.2u
xrbot mid vss vss rppd w=1u l=19u

* common-mode decoupling, about 1.5 pF
xcd mid vss cap_cmim w=32u l=32u
.ends lo_term
