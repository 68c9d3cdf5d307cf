* cal_lpf: two-section RC low-pass with window equalizers
.subckt cal_lpf in_p in_n out_p out_n equalize vss

* The detector's output resistance and the junctions on its output are the first section. No capacitor
* is added on the detector's output itself: the detector then averages the channel voltage rather than
* its current, which gives about twice the gain. The second resistor is split around a capacitor to
* ground, which adds a pole of a few GHz. Twice the LO then sees the product of two RC sections, while
* the settling is still set by the detector's resistance into the preamplifier's input capacitance.
* 1.1 kOhm each half at tt, together the single section's 2.1 kOhm. With 25 fF per side the rejection
* is 63 dB at ff_hot and 68 dB at ss_cold, against 42 dB for the single section.
xr2a_p in_p mid_p vss rppd w=0.5u l=1.9u
xr2a_n in_n mid_n vss rppd w=0.5u l=1.9u
xmid_p mid_p vss cap_cmim w=4u l=4u
xmid_n mid_n vss cap_cmim w=4u l=4u
xr2b_p mid_p out_p vss rppd w=0.5u l=1.9u
xr2b_n mid_n out_n vss rppd w=0.5u l=1.9u

* equalizers
* The gates' side is shorted for the first half clock of each window, so every window starts from zero.
* A second switch shorts the detector's side at the same time. Once the preamplifier's Miller charge was
* neutralized it gained little (a residue of 8.9e-4 against 9.5e-4 at tt), but tt has little margin.
* 1u: about 1.2 kOhm, 70 ps against the gates, with a small common-mode kick when it opens
xequalize_in in_p equalize in_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xequalize out_p equalize out_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cal_lpf
