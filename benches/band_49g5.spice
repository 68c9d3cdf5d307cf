* Band code for 49.5 GHz, as the lock bench's search finds it
xb0 b0 tie_source level={vdd_dig}
xb1 b1 tie_source level=0
xb2 b2 tie_source level=0
xb3 b3 tie_source level=0
