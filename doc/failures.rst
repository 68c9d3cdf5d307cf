Design failures
===============

Each failure met while building the macro, with its cause and its fix. A failure
that is not fixed yet says so, and its row stands in signoff/pending.

Controller
----------

d_cosim could not load the controller
   The model line named ``$ROOT/build/ctrl/...`` inside cells/ctrl_cosim.spice.
   signoff replaces ``$ROOT`` in bench decks only, not in listed cells, so the
   path stayed literal. The ``.model lo_align_ctrl_logic`` line now sits in each
   deck that uses the controller, and the cell refers to it by name.

Measures printed as figures
   Control-mode ``meas`` prints ``name = number``, which signoff judges as a
   figure. Every measure in the decks now writes to ``/dev/null`` or is read
   back with ``$&`` and echoed under its own name.

Figures with the bench name in front
   The first decks printed ``ctrl.code_error = ...``. signoff adds the bench
   name itself, so nothing was read. Decks print the bare name.

Slow controller bench
   ``tran 5p`` also capped the largest step at 5 ps, so 342 ns took 104 s. The
   step is now 50 ps, and the controller bench takes about 60 s.

Output name of the co-simulation library
   vlnggen names its library after the first argument ending in ``.v``, and
   with only ``.sv`` sources the name came out empty. The Makefile links the
   wrapper in as ``lo_align_ctrl_cosim.v``, and ``test -f`` catches a failed
   build, because vlnggen exits 0 on failure.

LO paths
--------

First-stage pair starved
   A 12 um input pair needed about 0.94 V of gate-source voltage at 3 mA and left
   its tail in triode, so each stage drew 2.4 mA. The pair is now 30 um wide.

RC-loaded stages too weak
   With plain resistive loads the tripler got 0.09 to 0.38 V p-p and the coarse
   range was only about 32 degrees, as R6 predicted. Each stage load is now tuned
   near resonance (28 ohm with a 750 pH coil), with coarse units of 3.3 um MIMs in
   series with a switch. The range is 113 degrees at tt.

Tripler stopped oscillating at high band codes
   The band switches' resistance loaded the tank. One switch now sits between two
   MIMs, one from each tank side, the switches are wider and the fixed tank
   capacitance is smaller. The free-running span is about 1.31 at tt.

Resistive tails followed the drive
   With AC-coupled bases the emitters ride the signal envelope, and at 1.08 V the
   tail resistor has under 0.1 V, so the tail current rose from about 12 to 25 mA.
   The tripler and buffer tails are now nMOS current sources on bias_ps, and
   bias_tri and bias_buf set only the base levels. This departs from the plan's
   resistive tail.

Enable collapsed the shared bias line
   Series switches under the current sources kicked bias_ps down to 0.49 V
   through their source capacitance. The switches now sit above the current
   sources and the line is decoupled near the diode.

Weak injection
   The steered path at coarse 15 did not lock. The tripler now runs a 1.5 mA core
   and 6 mA of injection, 7.5 mA against the plan's 6 mA.

Base bias resistors shifted the DC level
   Rectified base current through long bias resistors moved the base level. They
   are now about 590 ohm.

Coil model not found by the listed cells
   signoff rejected every listed cell that used tank_coil, because the model came
   only through the [spice] include. tank_coil is now a listed cell whose
   schematic is models/tank_coil.spice.

The first tripler never oscillated on its own
   With no input it stayed silent, so every lock of the first cut was the tank
   filtering the injected third harmonic, with almost no amplitude at the slow
   corners. The 1.5 mA core was too weak and the tails were starved (0.07 to 0.2 V
   across source and switch, because the replica base level was low). The core now
   runs 2.5 mA with 150 fF of base coupling, and 8 um replica resistors raise the
   base level. The lock bench now counts a code as locked only with 0.15 V of
   output on both paths.

Tail mirrors over their ratio
   Tail fingers of 10 to 15 um against a 2 um diode finger ran up to 30% over
   ratio. Every tail now uses 2 um fingers, and the diode has two.

Buffer output of 0.2 V
   About 100 fF per side (mixer gates, taps and wiring) against about 40 ohm of
   load put a pole near 40 GHz. A 100 pH coil in series with each load resistor
   and a larger input coupling give 0.45 V at tt, coarse 0.

Band plan too low after the core change
   At ss_hot band 0 free-ran at 47.5 GHz. The fixed tank capacitance is smaller,
   the band units larger and the injection pair Nx = 4, so band 0 free-runs near
   51.5 GHz at tt.

Slow gate line after enable
   The 100 uA diode drove 2.4 pF of tail gates with a time constant near 3 ns, and
   the enable step kicked the line through Cgd, so the output phase drifted about
   3 degrees per 0.5 ns at 5 ns. The tail gate line now has its own 400 uA diode,
   which brings the time constant to about 0.8 ns.

Core strength against lock range (open)
   With a 4 mA core ss_hot oscillates well, but at tt the steered path no longer
   locked at 49.5 GHz. With 2.5 mA tt locks and ss_hot does not. The lock range at
   coarse 15 is below half a band step near the top of the band, so tripler_lock
   stays pending at the slow corners.

Stage 3 weak at coarse 15 (open)
   About 114 fF switched onto stage 3 detunes its 750 pH peaked load, and its
   output falls to 0.6 to 0.8 V p-p at tt against 1.5 to 2.3 V at coarse 0. This
   sets the 1.4 dB amplitude mismatch and the 112 degree coarse shift at tt.

Misleading first trim figures
   Code 0 was measured before lock had settled, and the half-LSB step was taken
   48 ns apart. The first slot now starts at 5.5 ns and the half-LSB slot sits
   next to code 0. The half-LSB element still reads 0.015 degree where about 0.5 is
   expected, and stays open.

Trim LSB of 0.88 degree (open)
   The unit step is about half the 1.5 degree target, and the end-point INL bows
   to 0.92 LSB at code 16, with a worst DNL of 0.23 LSB against 0.15.

Calibration core
----------------

Junction areas in square millimetres
   The first front end passed no signal through the taps because as and ad were
   written as W x 0.34 without the micrometre factor. They are now W x 0.34e-6.

Detector gain far below the plan (open)
   The passive quad works as a square-law multiplier near threshold, so its gain K
   falls with the square of the LO swing that reaches it. Only about 23% of the LO
   swing reaches the gates and 25% the channels at tt (17% and 16% at ss_cold),
   and K is about 4.8 mV at 0.31 V p-p of LO, against the plan's 50 mV. Wider swap
   switches, other arm impedances and a 62 fF tap each moved K by 14% or less.

Slow bias start-up
   The 0.3 V bias first rose to 0.39 V because the replica's current also flowed
   into its resistor, and then took 10 to 20 ns to settle through the 10 kohm tap
   resistors and 1 pF of mirror gates. The tap resistors are now 3 kohm, the bias
   gets 60 uA into 4.6 kohm and the mirrors use L = 0.13 um.

Nodes floating with both swap states off
   The operating point failed. The four arm inputs of cal_quad are now parked at
   the bias through 10 kohm.

Comparator did not regenerate at ss_cold
   At 1.08 V there is no room for a pMOS and an nMOS threshold stacked under the
   input pair, and the outputs stalled near 0.5 V. The pMOS cross pair was
   removed, so the nMOS pair alone regenerates, and 1 mV now resolves in 0.68 ns
   at ss_cold.

Preamplifier gain of 5 with two stages
   With the output near 0.3 V for the nMOS hold switches, two resistively loaded
   stages gave a gain of 4.5 to 6. A weak-inversion pair with large devices gave 15
   to 18, but its input capacitance held the low-pass near 45 MHz. The
   preamplifier now has three small pMOS stages with a gain of 30 to 36 and a
   bandwidth of 117 to 136 MHz. This departs from the specification's two stages
   and stays open.

Low-pass corner of 23 MHz
   The filter capacitors and a 60 um preamplifier pair sat on a detector output
   resistance of 10 to 40 kohm. The filter capacitors are now minimum size and the
   first preamplifier pair is small, which gives 155 to 168 MHz. The settling
   error after 8 ns is about 1e-3, against 1e-4 in the plan.

Comparator threshold of 3.4 mV inside the core
   Hold B opened on the same edge that started the comparison, and its charge
   injection landed in the decision. Four inverters now delay the strobe, which
   leaves 2.1 mV at tt.

Held voltages clip at ss_cold with mismatch (open)
   In 2 of 3 samples the holds sat at 0.40 V and 0.03 V, outside the linear range
   of 0.12 to 0.37 V. The preamplifier's offset is multiplied by its gain of 36,
   and the residual of hold A minus hold B at equal phase is 7 to 11 mV, which at
   about 5 mV per degree is about 2 degrees. In the 30-sample run of CI only 1
   sample stayed within 1 degree (best 0.32), several clipped, and 7 samples
   stopped at the operating point with timestep too small. signoff also notes
   that some operating points of the offset bench converged only through
   ngspice's transient fallback. The offset_after_swap row stays pending.

Benches
-------

Trim lines of the decide bench at half supply
   The bench's trim drivers named vdd_dig and vss inside their subcircuit
   without passing them as ports, so the kit buffers sat on floating local
   nodes and the trim pins rested near 0.5 V. The first decide run then saw no
   phase change between codes 10 and 12. The supplies are now ports.

Differential measures in ngspice
   ``meas ... when v(a,b)=0`` finds no vector. The decide bench forms the
   differential outputs with ``let`` first and measures those.

Full search too slow for a 60 minute limit
   With a 0.5 ps step cap and reltol of 1e-4 the whole macro took about 0.41 ps
   a step and 11.6 ms a step, and the 120 ns search had not finished after 60
   minutes. The align and decide decks now cap the step at 1 ps and set reltol
   to 1e-3, which halves the steps. Both paths share every time step, so their
   phase difference is not affected.
