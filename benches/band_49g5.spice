* Band code for 49.5 GHz by corner, from the lock bench's search (typical: code 3)
* Corners are told apart by supply: 1.08 V slow, 1.2 V typical, 1.32 V fast.
.param band_code={vdd < 1.1 ? 1 : vdd > 1.3 ? 5 : 3}
xb0 b0 tie_source level={vdd_dig*(floor(band_code/1) - 2*floor(band_code/2))}
xb1 b1 tie_source level={vdd_dig*(floor(band_code/2) - 2*floor(band_code/4))}
xb2 b2 tie_source level={vdd_dig*(floor(band_code/4) - 2*floor(band_code/8))}
xb3 b3 tie_source level={vdd_dig*floor(band_code/8)}
