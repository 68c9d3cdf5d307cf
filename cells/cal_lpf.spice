* cal_lpf: RC low-pass with window equalizer
.subckt cal_lpf in_p in_n out_p out_n equalize vss

* The detector's output resistance is the first resistor, and the junctions on its output the first
* capacitor. No capacitor is added there: the detector then averages the channel voltage rather than its
* current, which gives about twice the gain. The preamplifier's gates are the second capacitor.
* 2.3 kOhm. 7 kOhm rejected twice the LO by 52 dB against 42, but left 3.3 to 3.8% of the previous
* window at a hold against 1.4 to 1.8%, and every decision carries that residue.
xr2_p in_p out_p vss rppd w=0.5u l=3.8u
xr2_n in_n out_n vss rppd w=0.5u l=3.8u

* equalizer
* The detector's resistance with the gates at threshold puts the time constant at 1 to 2 ns, so a window
* would keep several percent of the previous one. The switch shorts the outputs for the first half clock
* of each window, and every window then starts from zero.
* 1u: about 1.2 kOhm, 70 ps against the outputs, with a small common-mode kick when it opens
xequalize out_p equalize out_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cal_lpf
