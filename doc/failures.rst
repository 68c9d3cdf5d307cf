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

Decision in one clock at the slow corner
   The first run of the controller through the OpenROAD flow met routing and hold
   but missed setup by 0.548 ns at the slow corner (1.08 V, 125 C, 5% derate),
   from dec into trim[2]. dec was taken on the edge after strobe rose, and that
   one clock held the strobe's path to the core (0.41 ns of clock tree, 0.32 ns of
   flop, 0.13 ns of port buffer), the core's strobe driver (0.26 ns), the
   comparator's 1.0 ns limit and the next-state logic (0.59 ns). Added up from
   these figures, dec wired straight to a flop would have left about 0.05 ns. Other ways
   of splitting the budget between the strobe output and the dec input left the
   same miss.

   The controller now takes dec on the second edge after strobe rises, and the
   SDC gives that path two periods. The decision and the next trial code land on
   the edge where the next bit's hold A starts tracking, so the phase step of a
   trial code settles inside hold A's 3 clocks instead of a clock before them. The
   last bit's decision takes a clock of its own. We first took that clock from the
   settling bit, whose strobe clock does nothing, to keep done at 57 clocks, but
   the start-up bench then read the first bit 0.152 deg off at ss_cold and 0.498
   deg off at ss_hot, against 0.012 and 0.209 with the full settling bit. The
   settling bit keeps its 9 clocks, done comes 58 clocks after reset release, and
   the done_clocks row follows the sequence from 57 to 58. The flow then gave 0
   route violations, +0.024 ns of setup slack (on cal_en's output budget)
   and +0.106 ns of hold slack (``make flow`` on the tree of this change). The
   logic bench's comparator model now lets dec reach the controller up to 3.5 ns
   after strobe, and with the old timing the bench fails.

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

Resistive tripler tail over corners (open)
   We tried the specification's rppd tail under the emitters, sized as scaled
   copies of a replica resistor under an npn13G2 at 200 uA (core 28 times and
   injection 20 times its width). It locked at tt (drift 0.89 degree, start 8.2 ns)
   and at ss_cold (0.91 degree, 7.0 ns). With the bases below vdd only 0.10 to
   0.14 V sat across the tail, so the current rose with swing to 10.6 mA a tripler
   at tt against 6 mA. At ss_hot the core stopped oscillating above band code 6 to
   8 and the steered path at coarse 15 did not lock at 49.5 GHz, at ff_hot no code
   from 9 to 15 locked at 42.75 GHz and the lock bench reached its 30 minute limit,
   and Vbc reached 0.45 V at ss_cold and 49.5 GHz. The tails stay current sources
   for now, and the departure stands in the review table.

Stage 3 swing over the coarse states (open)
   Five variants of the phase shifter were simulated: stage 3's coil at 500 and 430
   pH with smaller units, every coarse unit on stage 2, and more current in stage
   3. None kept stage 3 within 10% over the states or at 0.6 V p-p at ss_hot. With
   every unit on stage 2 the range fell to about 50 degrees of input phase and
   stage 3 still halved its swing, because it does not limit. At ss_hot stage 3
   carries 0.32 to 0.36 V p-p at coarse 15. lo_path is unchanged.

Tripler drive at ss_hot (open)
   Short 5 ns copies of the lock bench at ss_hot showed why nothing locks there.
   At 49.5 GHz stage 3 gives the steered path 0.34 V p-p at coarse 15 against 1.11
   V on the reference path, the steered tank reaches only 0.39 V p-p, and the core
   barely sustains the tank on its own, so its amplitude follows the injection. The
   tripler and buffer tails have 0.13 to 0.17 V across them (bias_tri 0.955 V) and
   sit in triode, at 5.1 to 5.5 mA of 7.5 and about 4.3 mA of 7. ss_cold has the
   same currents and locks, so it is the HBT at 85 C that is short. Three kinds of
   fix were simulated in the lock bench, and none locked at both tt and ss_hot:

   * an npn13G2 CML drive stage with no coarse load between stage 3 and the
     tripler (4 mA, 28 ohm, 600 fF coupling). With a 600 pH load ss_hot locked
     (drift 1.30 degree, start 8.18 ns, 0.166 V), but tt and ss_cold stopped with
     timestep too small in the tripler at 49.5 GHz, where the drive reached 2.1 V
     p-p and Vbc 0.71 V. With 500 pH tt locked (1.67 degree, 8.81 ns, stage 3
     spread 24%) and ss_hot did not (code 8 held phase at 0.121 V);
   * the drive stage at 550 pH with base levels raised (replica resistors 11 and
     14 um) and a 9 mA buffer. ss_hot locked (1.40 degree, 7.96 ns, 0.172 V), but
     at tt code 12 drifted 3.2 to 3.5 degrees at 42.75 GHz and codes 11, 13 and 14
     did not lock;
   * a MOS limiter inside the tripler (60 to 80 um pair, 3 mA). It gained under 2
     at 16.5 GHz and the steered tank fell to 0.2 V p-p.

   The drive stage would cost about 10 mW for both paths. It must limit, so that
   tt gets about half the drive while ss_hot keeps it.

   A fourth trial put a limiting npn13G2 pair (Nx = 4, DC-coupled to stage 3, 57 ohm
   and 700 pH load) inside the tripler, with a 2.5 mA tail of L = 0.5 um on its own
   gate line, 400 uA mirrored from bias_ps, and stage 3 cut from 4 to 3 mA, for
   about 6 mW more. It locked ss_hot (drift 0.63 degree, start 6.75 ns, 0.165 V,
   drive spread 41% over the coarse states) and ss_cold (0.64 degree, 7.35 ns,
   spread 28%). At tt the 49.5 GHz runs stopped with timestep too small in a buffer
   HBT and no code from 0 to 6 locked, and at ff_hot nothing locked at 42.75 GHz.
   Wherever the drive pair's Vbc reached 0.84 to 0.86 V, on stage 3's large coarse 0
   swing, an HBT stopped the transient. The drive's tail also ran 30% over its
   ratio at tt and 80% at ff_hot against ss_hot, because the gate line follows the
   supply. With stage 3 at about 1.7 mA tt locked cleanly (0.46 degree, spread
   17%) but ss_hot gave 0.059 V at 42.75 GHz, and at 2.4 mA both were lost. Stage
   3's swing spans 0.3 V p-p (ss_hot, coarse 15) to 1.5 V p-p (tt, coarse 0), which
   one DC-coupled pair cannot both limit and survive. A supply-independent gate
   line from the bias cell (a new port through lo_align) with stage 3 near 1.7 mA,
   or a stage 3 whose swing does not depend on the coarse state, is the next
   trial. lo_path is unchanged.

Coarse states far from 22.5 degree steps (open)
   The coarse bench reads up to 65 degrees of error at tt (state 14), and coarse
   bits 1 to 3 move the phase by only a few degrees each. Each state gets a 1.5 ns
   slot, and after the larger steps the tripler does not always relock within it,
   so part of the error is settling. The bench's 0.4 ns window also holds a part
   cycle.

False lock in the band search
   A beat whose period matched the 1.4 ns lag between the two phase windows moved
   only 1.4 degrees between them while the output drifted by 328 degrees. The lock
   bench now compares a third window at half the lag.

Short band-search runs rejected settling codes
   The 3.2 ns screening runs held codes that were still settling to the 3 degree
   criterion of the full run. They now screen at 15 degrees, and only the 12 ns
   run decides.

Trim
----

Misleading first trim figures
   Code 0 was measured before lock had settled, and the half-LSB step was taken
   48 ns apart. The half-LSB slot now sits next to code 0.

Trim LSB of 0.88 degree
   The unit step of the first bank was about half the 1.5 degree target, and the
   end-point INL bowed to 0.92 LSB at code 16, with a worst DNL of 0.23 LSB. Every
   bit is now copies of one unit (a minimum MIM in series with a 2.5 um switch), and
   the trim bench at tt reads an LSB of 1.41 degrees, a DNL of 0.042 LSB and a
   half-LSB element of 0.50 LSB (make signoff, 2026-12-20, schematic).

Trim unit switch nodes held a history
   A switch node floated about 0.2 V below vss after its switch turned off, which
   gave 0.2 LSB of DNL at code 16. Each unit now has an rppd from its switch node
   to vss. The rppd's loss falls as units switch on, which also offsets the
   curvature of stage 1's peaked load. An rhigh there spread the LSB by 35% over
   corners, so it is an rppd.

Half-LSB element read 0.015 degree
   Both paths drift by about 0.2 degree a slot for 14 ns after enable, which
   cancelled the half step, and the element's MIM divider read 0.31 LSB at ss_cold.
   The first slot now starts at 12.5 ns, and the element is one unit on one side of
   stage 1, so it follows the unit over corners.

Phase windows of part cycles
   Windows that did not hold whole cycles put 0.4 degree of ripple into the phase
   per code. The trim figures now resample each window onto whole cycles.

LSB over corners and coarse states (open)
   In a bench of the phase shifter alone the bank gives an LSB of 1.41 degrees of
   output phase at tt and 1.64 at ss_cold, but 1.14 at ff_hot, which is below the
   plan's 1.2. The trim bench over both paths runs at tt only. With the
   resistive-tail tripler above it relocked over 0.3 to 0.4 ns after each code
   step, and the 0.8 ns slots read a DNL of 0.16 LSB. Stage 1's 750 pH coil lets
   the LSB move by 12.5% from coarse 0 to coarse 1 against the plan's 4%, and 500
   pH would bring that to 2.4%, but stage 1 is not changed yet.

Trim LSB over the corners (open)
   The trim rows ran at tt alone, 1.60 degree in the clean-clone CI run of commit
   3406cd4. The trim bench at the configuration's other corners (``signoff sim
   signoff/lo_align_checks.toml trim --corner ss_cold`` and ``ff_hot``, schematic
   LO paths, on the tree after commit 667c955) reads an LSB of 1.820 degrees at
   ss_cold, over the row's 1.8, and 1.281 degrees at ff_hot, with a DNL of 0.084
   and 0.060 LSB and a half-LSB element of 0.48 and 0.46 LSB. The rows now run at
   every corner of that configuration, and the clean-clone CI run of commit 4a720ce
   gave the same figures. The spread over the corners has not been analysed, and
   no fix has been tried.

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
   to 18, but its input capacitance held the low-pass near 45 MHz. Three small
   pMOS stages then gave a gain of 30 to 36 and a bandwidth of 117 to 136 MHz, but
   departed from the specification's two stages. They were replaced by two pMOS
   stages on rsil loads with replica-fed sinks and a neutralized first pair (see
   First-stage level over corners and the low-pass residue notes below), which
   gain 24.4, 24.6 and 21.8 at tt, ss_cold and ff_hot in the clean-clone CI run
   of commit bdc0cca (schematic).

Low-pass corner of 23 MHz
   The filter capacitors and a 60 um preamplifier pair sat on a detector output
   resistance of 10 to 40 kohm. The filter capacitors are now minimum size and the
   first preamplifier pair is small, which gives 155 to 168 MHz. The settling
   error after 8 ns is about 1e-3, against 1e-4 in the plan.

Comparator threshold of 3.4 mV inside the core
   Hold B opened on the same edge that started the comparison, and its charge
   injection landed in the decision. Four inverters now delay the strobe, which
   leaves 2.1 mV at tt.

Held voltages clip at ss_cold with mismatch
   In 2 of 3 samples the holds sat at 0.40 V and 0.03 V, outside the linear range
   of 0.12 to 0.37 V. The preamplifier's offset is multiplied by its gain of 36,
   and the residual of hold A minus hold B at equal phase is 7 to 11 mV, which at
   about 5 mV per degree is about 2 degrees. In the 30-sample run of CI only 1
   sample stayed within 1 degree (best 0.32), several clipped, and 7 samples
   stopped at the operating point with timestep too small. signoff also notes
   that some operating points of the offset bench converged only through
   ngspice's transient fallback. With the revised core and the preamplifier of
   replica-fed sinks, all 30 samples at ss_cold are within 1 degree (worst 0.94,
   `signoff sim signoff/lo_align.toml offset --corner ss_cold -j 8`, schematic).

Calibration chain toward the specification (open)
   A revision of the core with a limiting npn13G2 gate driver (2 mA, 390 ohm
   loads), detector gates biased by a 20 um replica at 20 uA, exactly two pMOS
   preamplifier stages on rsil loads, bootstrapped hold switches with 1 um dummies
   and an equalizing switch after each swap edge was simulated in the block
   benches and the offset bench. K rose from about 5 to 17 mV per radian at ss_cold
   against 50, with 40 mV of LO at the gates and 22 mV at the channels against 200
   and 100, because the driver gains only about 1.5 at 49.5 GHz after the tap and
   swap loss. The driver lags by about 85 degrees, so the plan's RC arm on the
   direct port gave a quadrature error of -50 degrees, and with both arms
   high-pass the error is still 10 to 20 degrees. The preamplifier reached a gain
   of 17 with a 49 MHz bandwidth, and the low-pass kept 6% of the previous window.
   offset_after_swap read 0.24 degree at ss_cold without mismatch, 10 of 10
   finished samples within 1 degree on one driver load and 4 of 27 over 1 degree
   (worst 1.31) with a larger comparator pair, at 2 to 2.3 CPU minutes a sample.
   This revision is now the core, with the channel resistor of the layout (0.625
   by 0.5 um). Its K of 17 mV per radian is still short of the plan's 50.

Preamplifier at ss_cold
   The revised preamplifier gained 11.9 at ss_cold against 17.2 at tt, and every
   point of its DC sweep at ss_cold converged only through ngspice's transient
   fallback, so the bench took about 8 CPU minutes there. The fallback came from
   the holds, whose held nodes float and leak almost nothing at -20 C. The bench
   now sets rshunt to 1e10 (1e12 still left 56 of 401 points on the fallback), which
   adds at most 5 uV to the droop, and the ss_cold run takes 8 seconds.

Preamplifier gain read while a hold settled
   The preamp bench started both holds from floating operating-point values and
   read the gain while hold B's kick was still settling. Hold A now tracks from
   0.5 ns, the step comes at 6 ns and the gain is read before hold B opens. The
   earlier preamplifier reads 15.7, 16.0 and 13.0 on the corrected bench (tt,
   ss_cold, ff_hot).

First-stage level over corners
   With the first stage's sinks on a fixed mirror, the level across its loads
   moved from 0.22 to 0.48 V over the corners, because it was the difference of two
   mirrored currents. The sinks now copy a small replica of the pair on the same
   tail, so their current keeps its ratio to the pair's. The second stage does
   the same, and both loads can then be larger.

Low-pass residue from the first pair's Miller charge
   The preamplifier's input capacitance of 265 fF, two thirds of it Miller, set
   the low-pass settling, and the first stage's own settling after an equalizer
   pulse fed the previous window back into the inputs. Two 25 fF capacitors now
   return each input's opposite drain (neutralization), which leaves 60 to 115 fF,
   and the residue fell from 1.4 to 2.5% to 2.4e-4 to 8.9e-4. A second equalizing
   switch on the detector's side gained little (9.5e-4 to 8.9e-4 at tt).

Low-pass residue at ff_hot_wcs
   At the crossed corner ff_hot_wcs the residue was 1.55e-3. The previous window
   was kept in the preamplifier, not in the equalized nodes: when the pulse ended
   the first stage still held about 30% of it and the output about 60%. It came back
   through the output pole (5.3 kohm into the holds' 200 fF, both high at wcs) and
   through the neutralizing capacitors into the inputs. The second stage now runs
   1.5 times the current into two thirds of the load, and the neutralizing
   capacitors are 21 fF. The residue is 2.1e-4, 6.2e-4 and 4.2e-4 at tt, ss_cold and
   ff_hot and at most 6.6e-4 at the crossings, and the gain is 24.4, 24.6 and 21.8.
   The best neutralization size is a narrow point, so it must be checked again on
   the extracted core. A switch across the first stage's outputs during the pulse
   would be a firmer fix.

Preamplifier sizes tried
   The neutralizing capacitors were swept at ff_hot_wcs with the earlier second
   stage (0.6 mA into 5.3 kohm). 4 by 4 um kept 1.5e-3 of the previous window,
   3.7 by 3.7 um kept 8.0e-4 and 3.4 by 3.4 um 1.3e-3, so 3.7 um was kept. The
   runs are not recorded beyond these figures, which stood in the preamplifier's
   comments from commit 7d17df4 (schematic). The second stage's output level was
   also tried both ways. A higher level centred the output in its linear range
   but raised the comparator's threshold in the core, and a lower one compressed
   the samples whose offset pulls the output down.

Low-pass rejection of twice the LO
   A single 2.3 kohm section rejected twice the LO by 41.6 to 42.4 dB against 50,
   and 7 kohm gave 52 dB but a residue of 3.3 to 3.8%. The second resistor is now
   split around 25 fF to ground, a pole of a few GHz that the settling does not
   see, and the rejection is 63 to 68 dB.

Preamplifier bandwidth and linear range (open)
   The preamplifier's bandwidth is 141 to 182 MHz against the plan's 500 MHz, with
   both stages limited by their gain-bandwidth product, and the second tail has
   only 0.15 V left at ss_cold. More current in the second stage with a lower load
   is the next trial. A single-ended pMOS stage over a resistor, with its output
   near 0.3 V for the holds, swings only about +/-0.16 V linearly against the
   plan's +/-0.4 V. A higher output level centred the range but raised the
   comparator's threshold in the core. Both rows stay stretch rows.

Tuned gate driver moved the LO paths between swap states (open)
   A further revision tuned the driver's loads (0.6 nH across 3.1 kohm, 2.5 mA),
   biased the tap nodes through 0.35 nH coils and resonated the channel arm with
   0.5 nH. K rose to 103 to 139 mV per radian, the gates got 0.21 to 0.29 V at every
   corner and both band edges, and offset_after_swap was met on all 30 samples at
   ss_cold (worst 0.785 degree). The quadrature port (driver input) and the direct
   port (resonant arm) load the LO outputs so differently, though, that each output
   moved 14 to 18 degrees between swap states, against 0.1 to 2 degrees for the
   first revision. In decide at tt the two trial codes then sat 5.4 and 7.0 degrees
   from alignment with cal_en low and got the same decision. The decide bench takes
   its bracket in the straight swap state only, which carries half of that move, so
   the bracket was wrong for this core (see the decide bracket below). A second
   driver on the direct port gave both ports the same load (0.2 to 1.0 degree
   between states) and K of 60 to 70, but its quadrature error reached 11.6 degrees
   at ss_cold and 4 of 30 samples missed 1 degree (worst 3.78). Both revisions are
   kept off the core.

Preamplifier offset judged about the mean
   The preamp bench printed the input offset as a magnitude, which signoff judged
   at the mean plus 3 sigma, about 2.6 sigma of a zero-mean offset. It read 5.3 mV
   against 6.0 in the clean-clone CI run of commit bdc0cca. The bench now prints
   the signed offset and the row has a min of -6.0 as well, so 3 sigma is taken
   about the mean on both sides. In `signoff sim signoff/lo_align_checks.toml
   preamp --corner tt` (30 samples, commit 4a2c8eb, schematic) the samples ran
   from -2.49 to 3.75 mV with a sigma of 1.94 mV, and the row read 6.03 mV
   against 6.0.

   We split the offset by turning the kit's mismatch on for one device group at
   a time in a DC deck of the preamplifier alone (300 seeds, tt, schematic, not
   kept in the project). The first pair gave 1.55 mV of the 1.82 mV sigma, the
   first sinks 0.8, the second pair 0.4 and everything else under 0.1. Only 1.0
   mV of the pair's share is threshold mismatch. The rest is the kit's length
   mismatch, 2 nm a device whatever its fingers, which is 1% of a 0.2 um gate.
   A larger pair cuts it but adds input capacitance, and the low-pass residue
   did not survive that: 50 by 0.3 um gave 3.0e-3 at ss_cold with the best
   neutralization, and even 56 by 0.2 um gave 1.2e-3 at ss_cold and ff_hot.

   The first sinks now have L = 2 um at the same width, which halves their share
   without adding drain capacitance. In the same bench on the schematic the row
   reads 5.72 mV (sigma 1.83 mV) and hold_mismatch -2.00 mV, both inside their
   limits with little to spare. The gain is 26.7, 26.9 and 23.4 at tt, ss_cold
   and ff_hot, and the low-pass residue 2.1e-4, 8.8e-4 and 8.0e-4. Drawing each
   side of the first pair as two schematic devices, as the layout already draws
   its halves, brought the row to 3.95 mV in the kit's model, because the model
   draws its length error once an instance. That gain depends on how the model
   counts instances rather than on the silicon, and an extracted netlist whose
   parallel fingers are joined would lose it, so it was not kept. The 4 mV that
   the plan's budget for the detector drive asks for is still open.

First bit decided on a core still powering up
   With ref_trim tied to 10000, as the application ties it, the full search at tt
   cleared the MSB and ended on code 15, 2.67 degrees after done (align bench, the
   core extracted, commit 456a146): inside the row's 3 degrees, but one bit wrong.
   The controller gave 4 clocks after cal_en before the first bit. The 20 uA
   reference pulled the 0.4 pF mirror gate line down in about 12 ns at tt and 16 ns
   at ss_cold, the detector's gate bias then charged from one 20 uA unit for another
   10 ns, and the preamplifier's output followed. In a start-up bench (the core
   extracted, bias block and controller, the steered path 3 degrees ahead at 0.3 V
   p-p of LO) the first bit held a difference of -156 mV against +25 mV settled at
   tt, and -74 against +26 mV at ss_cold.

   Tried in that bench, the first bit's difference less the third's:

   ==============================================================  ==========  ==========
   change                                                          tt (mV)     ss_cold
   ==============================================================  ==========  ==========
   reference and gate bias at 80 uA, the bias line fed through     +1.4        -83
   the replica alone, 4 settling clocks
   the same with 8 or 10 settling clocks                           -1.4, -1.5  -3.8, -3.0
   bias line with its own 80 uA into 1.3 kOhm, 6 settling clocks               -6.1
   and the preamplifier's sink replica a fifth of the pair         -2.4        +0.3
   ==============================================================  ==========  ==========

   The larger replica also raised the preamplifier's input capacitance, and the
   low-pass residue at ss_cold rose to 1.04e-3 (1.08e-3 with longer hold windows)
   against 1e-3, so it was not kept. At tt the first bit stayed 1 to 3 mV off
   however long the settling, also with 3-clock hold windows and with hold A
   tracking from cal_en on. It was the only bit without a bit before it: its holds
   started from their power-up levels, and no swap edge had kicked the bias lines,
   whose recovery every later bit carries into its holds. In the clock before hold
   A, the preamplifier output of the first bit stood 12 to 23 mV below that of the
   second.

   The fix has three parts. The reference and the detector's gate bias run at 80
   uA (a 60u replica beside the 20u one in cal_pd), and the bias line gets 160 uA
   into 1.3 kOhm, which bring the core up in about 20 ns at ss_cold. The settling
   clocks run a whole bit without a strobe (9 clocks, so done comes 57 clocks after
   reset release instead of 52), so the first bit finds the holds and bias lines as
   every later bit does. Each hold tracks for the last 3 clocks of its half
   instead of 2. In the start-up bench the first bit is now within 0.39, 0.12 and
   0.42 mV of the third at tt, ss_cold and ff_hot (0.043, 0.012 and 0.079 degree),
   and the full search at ref_trim 10000 keeps the MSB and ends on code 17, 0.48
   degree after done at tt (runs of the tree of commit 08a1709). The
   low-pass residue with the longer windows is 8.9e-4 at ss_cold against 8.4e-4.

First bit at ss_hot (open)
   At ss_hot the first bit reads 0.98 mV off the third in the start-up bench, 0.21
   degree at the 4.7 mV per degree that the least LO gives there, against 0.1. The
   second bit is within 0.03 mV.

   The start-up bench was run to five strobes at ss_hot and tt, with the core's
   inner nodes saved (outside CI, on the tree of commit 667c955). When cal_en
   rises, the preamplifier's first tail node jumps from 0.18 V to about 1 V, and
   the input pair's gate capacitance carries the preamplifier inputs and the
   detector outputs with it, to 0.44 V at ss_hot against 0.19 V settled. They are
   back at 0.21 V only 13 ns after cal_en. Until then the sink replica of the first
   stage gets little current, its sink gate reaches 0.50 V only 13 ns after cal_en,
   the first stage's outputs sit at 0.8 to 0.9 V and the second stage and its sink
   replica are off. The output stays near 0 V until 14 ns after cal_en, and the
   second stage's sink gate is still rising through bit 1 (0.466 V at hold A's
   start, 0.484 V from 26 ns after cal_en). The settling bit's holds therefore
   ended at 0.02 and 0.22 V against 0.33 and 0.32 V, and in bit 1 the output stood
   2.2 mV low when hold A opened and 0.7 mV low when hold B opened, 1.5 mV on the
   difference, of which the pedestals took back 0.6 mV. At tt the same kick lifts
   the inputs to 0.49 V, but the output is up 10 ns after cal_en and bit 1 is within
   0.4 mV.

   No fix has been tried yet. The kick could be kept off the inputs by holding the
   detector outputs at the bias line while the tail node rises, or the settling
   could last two bits (done 66 clocks after reset release).

Start-up rows in the drawn core's configuration
   The start-up bench and its two rows first stood in signoff/cal_core.toml, and
   that configuration failed in a clean-clone CI run of commit c46b664: a row of a
   drawn block (kind analog) must hold with every block of its bench drawn, and
   the bench needs the bias block and the controller's pin cells, which are
   schematics. The bench and its rows are now in signoff/lo_align.toml, which
   simulates the extracted core with the other blocks as schematics, at all four
   corners.

Calibration core layout
-----------------------

Kit n-tap failed NBL.a
   The kit's ntap1 cell draws its buried layer too narrow for the deck. The core's
   n-taps are drawn in the script.

DRC by-products of placement
   Placement and folded resistor lengths left shapes off the 10 nm grid, the
   HBT's base via sat too close to the emitter's Metal2, and short tracks broke
   the minimum-area rules (M1.d, M3.d, M4.d). Coordinates are snapped to the grid,
   the base via sits below the base contact, and pads and spines are longer.

Channel resistor shorter than the kit draws
   The channel arm's rppd of 0.5 by 0.4 um is under the kit's shortest body
   (Rppd.e), so LVS failed on it. It is now 0.625 by 0.5 um, the same 0.8 squares,
   in the schematic and the layout.

Wiring capacitance set the offset
   The first placement put 50 to 150 fF on many nets, and the holds differed by 43
   mV at equal phase on the extracted core (5.8 degree at ss_cold). Reordered rows,
   Metal4 runs over one of the net's own pins, free tracks beside the holds'
   boosted nodes, equal tap columns and equal spacing of the comparator outputs
   brought most nets to 10 to 30 fF and the held difference to -0.56 mV.

Comparator threshold outside the offset bench's search
   The extracted holds carry a common pedestal of about 11 mV (the schematic's is
   -0.3 mV), which moved hold A just outside the bench's +/-12% strobe search at
   ss_cold, and offset_after_swap read 118 degree. The bench now repeats a pass
   that finds no crossing over +/-30%.

LO-rate wiring loaded the detector
   On the first drawn core each LO-rate net carried 14 to 23 fF of wiring (rf_p
   20.8, rf_n 22.6, quad_p 19.8 fF), as much as the arm capacitors and gates that
   they feed at 49.5 GHz. The detector works near threshold as a square-law
   multiplier, so K falls with the square of the swing. Adding the extracted
   capacitances to the schematic as lumped capacitors reproduced the loss at tt
   (slope from 8.84 to 1.36 mV per degree, holds 46 mV higher). The swap, driver,
   arms, detector quad and replica are now one group, placed and wired by hand,
   and the row code wires only the slow nets. The LO-rate nets carry 3.2 to 9.8 fF,
   and the LO at the gates rose from 15 to 28 mV (44 mV on the schematic).

Switching nets coupled into the IF chain
   With the hand-wired group in place, the logic rows beside it coupled up to 1.5 fF
   into the low-pass outputs, and one hold's bottom plate carried about 6 fF more
   than the other's. The logic rows moved to the top with their spines on the left,
   and the boost capacitors sit right above the hold switch row. The hold gates still
   differ by 13.5 against 16.0 fF.

No operating point for the extracted core at ss_cold
   The extracted core diverged to NaN through every fallback at ss_cold. The
   configuration now sets rshunt to 1e12, which also brought an extracted offset run
   from 10 to 12 CPU minutes down to about 5.

Wider fingers in the driver's tail mirror
   Four 25 um fingers in the driver's tail, against the 2 um fingers of its
   diode, raised the tail current through the narrow-width effect until the
   collectors sat 0.67 V below the bases. The tail keeps its 5 um fingers. Narrower
   detector fingers (1.5 um) put the quad below the replica's threshold and were
   dropped too.

Extracted core misses the offset row (open)
   With the hand-wired group, the revised preamplifier and the split hold
   capacitors, the row on the extracted core alone reads 2.30 degree at tt, and at
   ss_cold the slope comes out negative (-4.95 mV per degree), so the bench reports
   999. The schematic reads 0.01 to 0.07 degree. A copy of the bench at ss_cold with
   no phase step and a third bit shows two separate effects. Both holds move 13 to
   16 mV from bit 1 to bit 2 and under 1 mV from bit 2 to bit 3, so the extracted
   core is still settling during bit 1 after the LO starts, which the slope taken
   from bits 1 and 2 reads as phase. The held difference at equal phase is also 13
   to 16 mV after settling, against about 2 mV on the schematic, so something
   differs between the two swap states that swapping does not cancel. The
   settling needs the LO on for a bit before the first measured one, and the
   difference needs the wiring of the two swap states compared net by net. The
   row stands in signoff/pending.

   The extracted netlist then showed weak boosts, unequal couplings into the quiet
   lines and a late close of hold A, each fixed as the notes above describe. With
   those fixes (commit 4dad972) `signoff run signoff/cal_core.toml` still reads 2.32
   degree at tt and 999 at ss_cold (slope -1.95 mV per degree), since the bench
   still takes the slope from hold A's move out of a bit 1 that starts from the
   operating point. A private copy of the bench ran bit 1 at equal phase to settle,
   stepped the steered phase by 0 or 4 degrees at the start of bit 2, and took the
   slope from both holds' moves in bit 2, with held_b read as the bench reads it and
   the threshold from the bench's own strobe search in the same run of the row:

   =======  ====================  ===============  =====================  ========
   corner   held difference (mV)  threshold (mV)   slope (mV per degree)  offset
   =======  ====================  ===============  =====================  ========
   tt       -2.47                 +0.25            5.71                   0.48 deg
   ss_cold  +1.50                 +1.93            3.70                   0.12 deg
   =======  ====================  ===============  =====================  ========

   For the 4 degree step at ss_cold hold A moved by -5.6 mV and hold B by +9.2 mV,
   so doubling hold A's move reads 2.8 instead of 3.7 mV per degree. The row stays
   open until the bench itself runs a settling bit and both holds' moves.

   With the revised offset bench and the redrawn core, `signoff run
   signoff/cal_core.toml` (commit 01e0a7f, extracted, fingers joined) reads 1.002
   degree at tt and 1.269 at ss_cold. The holds now settle in their first windows
   (0.002 and 0.22 mV at tt, 0.68 and 0.34 mV at ss_cold), the slopes are 8.5 and
   5.8 mV per degree, and the held difference at equal phase is only -1.65 and
   +0.57 mV. What is left is the comparator: on the extracted core it decides at a
   held difference of +6.9 mV at tt and +7.9 mV at ss_cold, where the schematic's
   threshold is under 1 mV. Its latch nodes are not drawn as a mirror pair.
   xcomparator.out_n carries 1.14 fF to eval_b against 0.54 fF on out_p, out_p
   carries 1.40 fF to vdd_cal against 0.68 fF, and the SR latch sits to one side
   of the input pair, so qb_int carries 14.9 fF against 12.7 fF on q_int. The holds
   differ too, held_a carrying 0.97 fF to en and 19.2 fF in all against 20.9 fF on
   held_b. Drawing the comparator and the hold outputs as mirror pairs, as the
   holds themselves now are, is the next step. The layout fault on hold B's control
   line cannot be caught until then, since the row already fails without it.

Hold capacitors in common centroid
   The two hold capacitors were single instances side by side. Each is now two
   8.12 um units (200.4 fF against 200.2 fF). They were first placed A B B A with
   their switches and dummies. Since the holds became mirror images (below), each
   hold keeps its two units beside its own switch.

Hold bootstrap too weak on the drawn core
   The boosted gates carried 13.5 and 16.0 fF of wiring, 4.0 and 2.8 fF of it to
   track_a_n and track_b_n, which fall just as the boost is needed, against a 25 fF
   boost capacitor. At ss_cold the gate reached 0.95 to 0.97 V and the holds ended
   their windows 8 to 11 mV short of the preamplifier output. Hold A is now drawn
   once, with its own track driver, in a cell of its own that the core places twice,
   the second time mirrored, so track_n stays inside the hold and is kept a free
   track away from the boosted nodes. Spines also keep out from under a boost
   capacitor, whose bottom plate moves. The gate carries 11.9 fF (0.56 fF of it to
   track_n) and the boost capacitor is 64 fF. On the extracted core at ss_cold the
   gate sits 0.86 V above the held level in the second bit, and hold A ended its
   first window 0.67 mV from the preamplifier output (private copies of the offset
   bench, the second on the layout before spines left the boost capacitors).

Swap and hold lines coupled unequally into the quiet lines
   The bias line ran up the left edge beside straight but not crossed, hold B's
   boosted gate passed tail_gate, and the track allocator gave each hold's lines
   different neighbours. The couplings below are the sums of the capacitors between
   each pair of nets in build/extracted/cal_core.spice, before (commit ecdaacc) and
   after.

   ==========================  ===========  ==========
   coupling (fF)               before       after
   ==========================  ===========  ==========
   straight, crossed to bias   9.29, 0.08   0.17, 0.21
   straight, crossed to tail   0, 0         0.07, 0.06
   gate A, gate B to tail      0, 1.42      0, 0
   track_a_n, track_b_n to     0.31, 0.44   0.05, 0.05
   own held node
   bottom plate A, B to own    0.00, 0.17   0.14, 0.14
   held node
   bottom plate A, B to the    0.00, 0.47   0, 0
   other held node
   ==========================  ===========  ==========

   A vss line now runs between bias and the swap lines in the LO-rate group, a vss
   spine separates the quiet spines from the logic spines at the left, the spines
   of the core keep four pitches clear of the holds, and hold B's control runs up the
   right edge as hold A's runs up the left. Every coupling from a control line into
   bias, tail_gate, held_a or held_b now equals its mirror within 0.05 fF.

Hold A closed during the swap edge
   The controller closes hold A on the clock edge that toggles swap. On the schematic
   the switch gate falls about 100 ps after that edge, ahead of the disturbance that
   the swap switches send to the preamplifier output. With the drawn wiring the gate
   fell 250 to 450 ps after it, and hold A kept 4.5 to 7 mV of that disturbance,
   which hold B, closing on the quiet strobe edge, does not. A second cause was the
   hold's own ground device, which turned on with track_n while the follower still
   joined the input to the bottom plate and pulled the preamplifier output down by
   about 30 mV. The track driver's pMOS and the release pair are now 2u, the hold
   control lines keep a free track, and the ground device is a weak 0.5u/1u. Hold A
   now keeps -0.9 mV at tt and -0.1 mV at ss_cold across its close on the extracted
   core (same private bench).

Off swap switches pass the wrong LO (open)
   Each swap switch carries 1.40 to 1.51 fF between its tap and its port on the
   extracted core, whether it is on or off, most of it between the source and drain
   strips of its four 3 um fingers. The design review puts the off switches' leak at
   6 to 7% of the wrong LO against 0.2% on the schematic, and the plan asks for under
   1%. At equal phase the leak is the same in both swap states, so it scales the
   slope and adds no offset. No bench on the extracted core prints the leak yet,
   and the switches are drawn as before. A neutralizing coupling from the opposite
   tap of the other path, or a series-shunt switch, is still to be tried.

Extracted offset run over its time budget (open)
   An extracted offset sample took 6.6 and 7.0 minutes (tt, ss_cold) on one thread
   of a loaded machine, against the plan's 4. Magic extracts every finger of a MOS
   and every segment of a folded resistor as a device of its own, so the extracted
   core had 261 MOS and 101 resistors against 115 and 29 in the schematic. The four
   rsil loads were folded into 21 and 11 segments. On a 3 ns slice of the offset
   bench, joining those chains in a copy of the netlist took the run from 34.4 to
   24.9 s, and merging the fingers as well to 10.7 s. The loads are now folded into
   5 and 3 segments, which leaves 257 MOS and 53 resistors and narrows the core
   from 141 to 90 um, but a whole sample still took 6.2 to 6.5 minutes. Fewer,
   wider fingers in the static mirrors and tails would change their sizes in the
   schematic too and are not tried.

   The benches now simulate the extracted core with the parallel fingers of each
   device joined again (`make extracted`, lo_align/extracted.py): 257 fingers
   become the schematic's 115 devices, with their junction areas summed by side
   and every wiring capacitor kept, and signoff checks that netlist against the
   schematic as it checks Magic's. The idle bench at ff_hot took 2.4 CPU minutes
   against 7.1 with every finger apart and read 3.65 against 3.55 uA. An offset
   sample of lo_align.toml at ss_cold took about 6 minutes with the warm-up bit,
   still over the 4 planned.

Holds and preamplifier still settling on the extracted core (open)
   A 36 ns run of the offset bench's LO sequence on the extracted core at ss_cold
   (no mismatch, every hold and chain node saved) shows three effects. The boosted
   gates reach only 0.96 V (hold A) and 0.95 V (hold B), 0.67 to 0.68 V above the
   held level against the 0.8 V the plan asks for, because about 15 fF of gate
   wiring shares the 25 fF boost charge. Hold A then ends its first window 7.4 mV and
   hold B 9.3 mV below the preamplifier output, and even in the second bit, which
   starts within 3 mV, hold B ends 1.9 mV short. The preamplifier output itself
   still moves 5.7 mV during hold A's window of the second bit and sits 10 mV higher
   at the end of that window than in the first bit. About 0.9 ns after hold B opens
   the comparator starts, and its tail lifts both held nodes by 11 to 41 mV, by
   different amounts, so the held voltages must be read as the comparator starts
   and not after it.

   On the redrawn core, with its 64 fF boost capacitor, the nominal case settles in
   the first window at every corner that ran (0.68 and 0.34 mV at ss_cold), but in
   the two mismatch samples at ss_cold hold B ended its first window 1.2 and 2.0 mV
   short, so those samples run the warm-up bit.

Benches
-------

Driver AM-to-PM read exactly 0
   The detector bench took the driver's delay at nominal and at 1 dB more input
   from pairs of crossing times. meas keeps seven digits of a result, so near 16
   ns each time was rounded to 10 fs, 0.18 degree at 49.5 GHz, and at tt and
   ff_hot both delays came out equal. The bench now takes the phase of the LO
   component at the driver's input and output over 20 whole cycles. In
   `signoff sim signoff/lo_align_checks.toml detector --corner C` (commit
   56909f6, schematic) the driver's AM-to-PM reads 0.017 and 0.058 degree per dB
   at tt (42.75 and 49.5 GHz), 0.052 and 0.032 at ss_cold and 0.133 and 0.154 at
   ff_hot, and the driver lags by 59 to 71 degrees. The crossed-corner figures in
   doc/corners.rst came from the old measure.

Hold tracking limit read the ramp's top
   The preamp bench's ramp stopped at 0.8 V, and track_high_v read 0.7998 V at
   every corner, so the stimulus set the figure. The ramp now runs to twice
   vdd_cal, and `signoff sim signoff/lo_align_checks.toml preamp --corner C
   --samples 0` (commit 4a2c8eb, schematic) reads 1.01 V at ss_cold, 1.55 V at tt
   and 2.33 V at ff_hot, so at tt and ff_hot a hold tracks past vdd_cal. The low
   end starts at ground, which the preamplifier's output cannot pass, so
   track_low_v (4 to 6 mV) is the ramp's level where the measurement starts.

A low decision read as not measured
   decide started each decision from -1 and took any value below 0 V as a measure
   that had not run. A low dec that undershot to -18 nV stopped a run at ss_cold
   with "a decision was not measured", although both decisions had been made and
   differed. The bench now tests for the start value itself, and it stops with an
   error unless each decision lies within a tenth of the supply of a rail both
   0.3 ns before and at the moment it is read, so a metastable or half-level dec is
   never taken as a decision. It also stops when a pass's transient ends early.

No operating point for decide at ss_cold on the extracted core
   With the extracted core in signoff/lo_align.toml, decide at ss_cold failed gmin
   and source stepping and the transient operating point ("timestep too small"),
   and went on to print a bracket from empty vectors. The configuration now sets
   rshunt to 1e12 as signoff/cal_core.toml does, and the operating point converges
   by dynamic gmin stepping.

Offset bench took its slope from one hold
   The offset bench took the slope from hold A's move alone, doubled, read hold B
   while it still tracked, and started both holds from the operating point. On the
   extracted core the holds move unequally: at ss_cold (sample 1 of
   ``signoff sim signoff/lo_align.toml offset --corner ss_cold --samples 2``) hold A
   moves 1.45 and hold B 2.53 mV per degree, so doubling hold A gave 2.90 against
   3.98 mV per degree. The bench now keeps the phase step for a whole bit and reads
   both holds as the comparator starts (eval_b falling through 90% of the supply,
   after hold B has opened and before the comparator's own kick). It runs a first
   bit with the LO on whenever a hold ends its first window more than 1 mV from the
   preamplifier output, and it takes the comparator threshold from LO-off runs with
   the controller's 9-clock bits, read at the same instant. On the schematic at tt
   the holds end their first windows within 0.11 and 0.28 mV, so no first bit is
   run, and the figure is 0.10 degree. On the extracted core at tt
   (``signoff sim signoff/cal_core.toml offset --corner tt``) the holds also settle
   from the operating point (0.21 and 0.49 mV), and the figure is 0.53 degree with
   slopes of 1.76 and 2.99 mV per degree.

Threshold runs stopped at their last step
   With the threshold runs ending at 110.5 ns, a multiple of their 20 ps step cap,
   ngspice reported "timestep too small" at exactly 110.5 ns (a step of 2.5e-23 s,
   on the gate driver's npn13G2 or on a supply branch) in runs on the schematic
   and on the extracted core, after every needed point had been computed. signoff
   counts the message as a failed run. The runs now end at 110.13 ns.

Coarse threshold on some samples (open)
   On the schematic at ss_cold, sample 1 of lo_align.toml found the crossing in the
   first threshold run (16 mV step) but not in the second, which spans 0.6 of that
   step each side, so only the third, widened run refined it, to 8.8 mV. Its figure
   of 0.20 degree is therefore uncertain by about 0.3 degree. The bench prints the
   step as comp_step_mv. Why the crossing moved between runs is not found yet.

Cost of an offset sample on the extracted core (open)
   An offset sample on the extracted core took 14.3 minutes at ss_cold (the run
   above), 10.3 of them in the 53 ns LO run and about 80 s in each of the three
   LO-off threshold runs, against 4 minutes planned. A 10 ns slice of the LO run
   with ``rusage all`` stepped at its 1 ps cap throughout, with no rejected step and
   3.0 Newton iterations a step, so no slowly settling node forces small steps. It
   spent 82% of 120 s in device evaluation and 9% in factoring. KLU took 120.9 s
   against 120.2 s, and leaving out all 1615 wiring capacitors saved only 3%. The
   extraction lists every finger as its own instance (261 MOS against 115 in the
   schematic), and the same slice with parallel fingers merged into one instance
   each took 70.5 s. A 2 ps cap halved the time but moved the preamplifier output
   by 3 mV at 8 ns, and a 100 ps cap in a threshold run took a third of the time
   but changed a decision, so both caps stay. The first bit stays while the holds
   miss 1 mV in their first window (open). On the schematic a sample now takes 4.6
   minutes at tt and 4.8 to 8.9 at ss_cold, against about 2.5 before.

decide over its time budget (open)
   In the clean-clone CI run of commit bdc0cca, with eight runs on eight cores,
   decide took 23 CPU minutes at ss_cold, 20 at tt and ff_hot and 16 at ss_hot,
   against a budget of 20 a corner. The revised preamplifier and low-pass added
   eight transistors to the core, and on the core before them decide had taken 18
   minutes at tt and ss_hot. Shorter passes, or fewer devices in the core during
   decide, are still to be tried.

   On the extracted core a corner costs about twice the 25 minutes now booked. At
   tt decide took 44.9 CPU minutes (10.5 in the 14 ns first pass, 34.3 in the 50 ns
   second), and at ss_cold the signoff run stopped at its 40-minute limit in the
   second pass after 11.1 minutes in the first. The first pass averaged 0.64 ps and
   3.8 Newton iterations a step, with 79% of the time in device evaluation. Those
   runs were at reltol 1e-3. At the 1e-4 that decide now takes, the first pass alone
   took 21.8 minutes at tt, so every corner passes the bench's 40-minute limit.

   In the clean-clone CI run of commit 3406cd4 decide again passed its limit at tt
   and ss_cold. At ss_hot the second pass ended with a decision that was not a
   settled logic level (dec read 1.08 V and then 0.74 V, 0.3 ns apart), and at
   ff_hot the second pass stopped at 26.7 ns with "timestep too small" on the gate
   driver's npn13G2.

   In the clean-clone CI run of commit 4a720ce, in which the second code moves to
   hold A's start as the controller now applies it, decide finished at tt and
   ss_cold within the limit (31.4 CPU minutes at most) and met the decision row
   there, with errors of 0.86 and 0.34 degree at code 12. The whole run took 45
   minutes against 71 for commit 3406cd4, and align 24.9 CPU minutes against 40.9,
   so the machine ran faster, and whether the change shortened decide is not known.
   ss_hot and ff_hot failed as before (the second pass stopped at 26.5 ns at
   ff_hot).

Bracket of the decide bench taken with cal_en low
   For a few runs on 2026-12-20 the decide bench took its bracket from phases with
   cal_en low. That leaves out the reference path's half-LSB element, which is on
   while cal_en is high and moves the detector's threshold by half a code, so
   whenever alignment sat in the upper half of a code both trial codes had to get
   the same decision. The first cut's core did so at tt (codes 12 and 13, 0.71 and
   0.80 degree), and the revised core at ss_cold (codes 11 and 12). The bracket is
   taken with cal_en high again. It is still taken in the straight swap state
   only, so a core whose ports load the paths unequally needs the bracket averaged
   over both states.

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
   to 1e-3, which halves the steps (see the reltol note below).

Controller pin cells took a third of the transistors
   The co-simulated controller had a kit buffer on every pin, 96 of the 312
   transistors of the whole circuit, evaluated on every step although they switch
   only on clock edges. Its outputs now drive through kit inverters (two
   transistors each against a buffer's four), with the bridge giving inverted
   levels, and only dec, which comes from the comparator, keeps a receiver. Over
   20 ns of align at tt this took 11% off the run (1066 s against 1195 s, both
   under the same load).

XSPICE tightened the time step of align
   With the d_cosim controller in the circuit ngspice reduces trtol from 7 to 1 for
   the whole circuit. Over 20 ns of align the step was 0.49 ps with 4.8 Newton
   iterations, and align cost about twice as much per nanosecond as decide, which
   has no XSPICE device. align now sets xtrtol to 7, the analog default, in its
   control section, and a whole align at tt took 35 minutes against 81 under the
   same load. Both runs ended on trim code 22, but the phase error read 0.08
   degree with trtol 7 and 0.45 degree with trtol 1, and the 49.5 GHz component
   over the same windows gives 0.07 and 0.45, so this is not the crossing
   measurement. decide, which has no XSPICE device, moved by only 0.029 and 0.009
   degree between trtol 7 and 1 at tt. Why align moves by 0.37 degree is not found
   yet (open).

A killed run reported as 0.1 minute
   lo_align.bench_times took the log's last write as the end of a run, so an align
   run stopped at its time-out showed the few seconds of its first lines. A run
   whose log does not end as a finished ngspice batch run is now counted apart as
   killed or unfinished, and left out of the CPU minutes.

decide measured symmetry
   The two paths are equal in the schematic, so alignment sat exactly on a code
   and the error at the selected code was zero at every corner. The bench now
   feeds the reference path through about 4 ohm of extra input routing (an rsil
   strip), which delays it by a few codes and a fraction. At tt alignment then lies
   between codes 14 and 15, and the selected code 14 is 0.22 degree off.

Single-crossing phases moved with reltol
   decide read each phase from the last zero crossing in a window. At tt with
   reltol 1e-3 against 1e-4 the phase at the upper code moved by 0.18 degree
   (1.07 against 1.25) and the phase per code by 0.06 degree. The interpolation of
   one crossing on a step of about 0.7 ps is that coarse. decide now reads the
   49.5 GHz component over 48 output cycles on a uniform grid, which averages the
   interpolation and drops the tripler's spurs at the drive frequency.

reltol of 1e-3 kept in align and offset, not in decide
   On the extracted core at ss_cold, sample 1 of the offset bench read 1.921 degree
   at reltol 1e-3 and 1.926 at the configuration's 1e-4, with the same slope (3.981
   mV per degree), held voltages within 1 uV and a threshold of 0.270 against 0.291
   mV. It took 14.3 against 16.3 CPU minutes, since the LO run stays at its 1 ps
   step cap either way, so offset keeps 1e-3. decide at tt on the extracted core
   chose code 13 at 0.707 degree at 1e-3 (44.9 CPU minutes). At 1e-4 its first pass
   alone took 21.8 minutes against 10.5, and it read 1.624 degree per code against
   1.494, which moved the bracket from codes 13 and 14 to 12 and 13. decide now runs
   at the configuration's 1e-4. Its second pass at 1e-4 was not run. align still
   sets 1e-3 and was not compared on the extracted core. An earlier comparison of
   decide on the schematic, with the first cut's trim bank, moved the phase error
   by 0.029 and 0.025 degree and the phase per code by 0.076.
