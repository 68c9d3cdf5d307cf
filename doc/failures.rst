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
   about 5 mV per degree is about 2 degrees. The offset_after_swap row stays
   pending.
