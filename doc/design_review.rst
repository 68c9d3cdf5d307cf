Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
requirements and the plan. Each finding below is a case that they worked through
and showed to fail, with the fix that went into the first cut and the bench or test
that now covers it. A second review of the plan added S1 and S2.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At alignment both holds carry the common term G (Vos - K sin e + preamplifier
       offset). With an RC-CR all-pass on one port, e reaches 16 degrees over band
       and corners, so both holds clip at the same rail and every bit near
       alignment is decided by the comparator offset.
     - blocks
     - The CR arm feeds the quadrature port and the RC arm the direct port, so e is
       only the arms' mismatch. The preamplifier is linear over +/-0.4 V. In the
       first cut the preamplifier is linear over about +/-0.15 V only, and its own
       offset clips the holds in some mismatch samples at ss_cold.
     - offset bench (both held voltages, 30 samples at ss_cold, read against the
       preamp bench's tracking limits); quad bench (e over band); decide at every corner
   * - R2
     - Taps at vdd - 0.15 V give nMOS swap switches under 0.34 V of gate drive, so
       they never turn on and K collapses to feedthrough.
     - blocks
     - The taps couple through cap_cmim into a swap network and detector biased at
       about 0.3 V, identical for both paths.
     - swap_loss in lo_align_checks (swap bench at ss_cold, loss and isolation in
       both states; the first cut loses 11 dB against 6); decide
   * - R3
     - At ss_cold and 1.08 V neither switch type conducts between about 0.3 and
       0.75 V, where a resistively loaded output sits, and an nMOS-input StrongARM
       needs 0.75 V or more.
     - blocks
     - Preamplifier output near 0.3 V (pMOS second stage over resistors to ground),
       nMOS hold switches with dummies, pMOS-input StrongARM.
     - offset bench at ss_cold (holds track the whole output range);
       comparator_resolve in lo_align_checks and the comp bench (input range)
   * - R4
     - Hold A opening and hold B closing on one edge share charge through 30 ps of
       overlap and move A by about 97 mV (2.2 degrees) on the MSB.
     - eats the margin
     - Each hold tracks only in the last two clocks of its window.
     - holds_never_overlap in lo_align_checks (ctrl bench); align
   * - R5
     - Eight band codes at 3% steps span 1.23 at most, short of the 1.25 that the
       band and the HBT capacitance corners need, so at ff_hot no code locks at
       42.75 GHz.
     - blocks
     - band[3:0] with steps of at most 2.5% and a free-running span at tt of at
       least 1.26 with the switches' off-capacitance.
     - lock bench (band code searched at all four corners). The first cut locks at
       tt, ss_cold and ff_hot but not at ss_hot, where the lock range at coarse 15
       is below half a band step
   * - R6
     - An RC-loaded MOS CML stage with 40 degrees of range has a gain under 1 at
       16.5 GHz at its largest load, so at coarse 15 the tripler gets tens of mV.
     - blocks
     - Shunt-peaking coils in the stage loads; at least 0.6 V p-p differential into
       the tripler at every coarse state at ss_hot.
     - lock bench (stage 3's swing at coarse 0 and 15 at every corner). The swing
       at the other coarse states is not covered, since the coarse bench reads only
       the output of each state at tt. Stage 3 misses 0.6 V p-p at coarse 15
       (doc/failures.rst, Stage 3 swing over the coarse states)
   * - R7
     - The injection amplitude falls with the coarse load, so the locking phase
       moves up to 14 degrees between coarse 0 and 15, and a trim on a stage that
       coarse bits load loses up to 60% of its phase per LSB.
     - blocks steering
     - The injection pair is driven fully switched, and the trim sits on stage 1,
       which carries only the coarse LSB.
     - lock bench (lock.coarse_shift_deg, 108 degrees at tt, so the coarse steps
       are far from 22.5 degrees); the coarse_states stretch row and the model's
       coarse states are not built yet
   * - R8
     - align ended at done with no window to read the phase, and a failed measure
       keeps its old value. decide's bracketing codes differ by half an LSB with
       cal_en, so both codes often gave the same sign.
     - blocks two rows
     - align runs to done plus 10 ns, checks done and reads the last 5 ns. decide
       finds the bracket with cal_en high and measures the chosen code with cal_en
       low.
     - align and decide benches; tests/test_measure.py on signals of known phase
   * - R9
     - Switching the shared mirror gate line with enable takes 5 ns plus settling,
       and HBTs started cold at zero current stall ngspice.
     - eats the margin
     - Diode and gate lines stay biased while enable is low, enable switches the
       tails, and the HBTs keep a trickle current.
     - lock bench (lock.start_ns at every corner)
   * - R10
     - The error budget booked 0.2 degree for a DNL that the block limit let reach
       0.75 degree, and left out the noise sampled on the holds.
     - eats the margin
     - Trim DNL under 0.15 LSB and 0.3 degree of noise from .noise estimates; the
       sum is 2.4 degrees.
     - trim_lsb, trim_dnl and trim_half_lsb in lo_align_checks (trim bench at tt:
       1.60 degrees, 0.079 LSB and 0.44 LSB in the clean-clone CI run of commit
       bdc0cca, schematic); the model's rows, not built yet
   * - R11
     - The CI tally missed the bank switches, the decide length and the fault
       reruns, about 38 minutes on 8 cores.
     - eats the margin
     - Recount at 5.5 ms a step, decide of about 60 ns in two transients, circuit
       faults aimed at short benches. The first cut needs about 13 ms a step, so
       align and decide cap the step at 1 ps with reltol 1e-3.
     - CI prints each bench's time
   * - R12
     - One 200 MHz pole cannot both settle to 1e-4 in 8 ns at wcs and reject
       85.5 GHz by 50 dB at bcs.
     - minor
     - A second-order RC low-pass.
     - lowpass_residue (every corner) and lowpass_rejection (ss_cold and ff_hot) in
       lo_align_checks, both binding, lpf bench
   * - S1
     - The paths are nominally equal and the reference trim was tied to 16, so
       every search answered 10000 by keep, clear, clear, clear, clear. A
       comparator stuck at clear would still pass every transistor run.
     - blocks a row
     - The reference trim is a static input (ref_trim[4:0]) that the benches set:
       10 in decide, so decisions alternate, and the application's 16 in align,
       whose extracted core and half-LSB element put alignment near code 17, so a
       stuck comparator ends 15 or more codes away. decide detects the upper code
       first.
     - align (ref_trim 10000); decide (ref_trim 01010); search_alternates in
       lo_align_checks (ctrl bench, targets 21 and 10)
   * - S2
     - Bias branches that serve only calibration (the preamplifier's pMOS mirror
       leg and the 0.3 V bias) would sit on vdd and keep drawing after done,
       unseen by the 5 uA row, which measures vdd_cal.
     - eats the margin
     - Every calibration-only branch is supplied from vdd_cal inside cal_core and
       switched off with cal_en; the bias block only sinks an 80 uA mirror current
       from cal_core.
     - idle bench (idle.cal_ua at ff_hot); calibration_on_vdd in lo_align_checks

Revision after the first cut
----------------------------

The first cut was read cell by cell against the plan and its bench results, and the plan was
revised. A reviewer who had only the specification and the revised plan then worked cases
through it and added R19 to R23. Each figure in the last column names the run that made it,
and every one comes from the schematic. The detector and preamp runs of 2026-12-21 are
`signoff sim signoff/lo_align_checks.toml BENCH --corner C` on commits 56909f6 (detector) and
4a2c8eb (preamp).

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - The detector gates sit about 0.1 V above threshold with about 36 mV of LO on
       them, so K is about 0.18 of the channel amplitude (4.8 mV per radian) and a
       17 mV residual is 3.4 degrees.
     - blocks a row
     - Gates biased at threshold by a replica at low current density, at least 0.2 V
       of LO at the gates and 0.1 V at the channels; the detector's output
       resistance is the low-pass's first resistor.
     - partly fixed: the gates sit at threshold by a 20 um replica and the
       detector's output resistance is the low-pass's first resistor, but K is 13.8
       to 20.1 mV per radian at the worse band edge (tt, ss_cold, ff_hot), because
       the gates get 39 to 46 mV of LO (detector runs of 2026-12-21); detector
       bench (detector_gain, stretch), offset bench (slope)
   * - R14
     - Three preamplifier stages where the specification names two, and a first
       pair whose 3.5 mV offset times a gain of 36 clips the holds at ss_cold.
     - blocks a row
     - Two resistively loaded stages with a gain of about 25, the first pair sized
       for offset.
     - partly fixed: two pMOS stages on rsil loads with replica-fed sinks gain
       24.4, 24.6 and 21.8 at tt, ss_cold and ff_hot (clean-clone CI run of commit
       bdc0cca), but the signed offset reaches 6.03 mV at 3 sigma about the mean
       against 6.0 (preamp run of 2026-12-21, 30 samples at tt); preamp bench
       (preamp_gain, preamp_offset, binding), offset bench (held voltages over 30
       samples)
   * - R15
     - The tripler's tail became an nMOS current source where the specification
       names a resistive tail.
     - departs from the specification
     - An rppd tail whose quiescent current is set by an npn13G2 replica over a
       scaled copy of the resistor, with the rise with swing designed for.
     - not fixed: a resistive tail locked at tt and ss_cold but lost lock at ss_hot
       and ff_hot (doc/failures.rst), so the tails stay current sources; the lock bench
       prints each tripler's current at every corner
   * - R16
     - A full StrongARM with pMOS inputs at a 0.3 V common mode stalls at 1.08 V and
       -20 C, with its outputs below an nMOS threshold.
     - departs from the specification
     - The pMOS-input latch keeps an nMOS cross pair with outputs reset to ground.
       The departure stands in this table and in doc/failures.rst (Comparator did
       not regenerate at ss_cold), since there is no datasheet yet.
     - comp bench at ss_cold (comparator_resolve, 1 mV within 1 ns)
   * - R17
     - The whole circuit ran about 13 ms a step, so align took 57 minutes and CI 85
       minutes on 8 cores.
     - blocks landing
     - Every bench is booked at its measured cost, and the locked rows put align
       first, because signoff starts runs in the order of the rows.
     - CI prints each bench's time and the total; README
   * - R18
     - About 114 fF of coarse load on stage 3 drops its swing to 0.6 to 0.8 V p-p, the
       tripler's locking phase follows the injection, and coarse 15 lands 108
       degrees from 337.5 at tt.
     - blocks steering
     - The stage that drives the tripler carries no coarse load, or keeps its swing
       within 10% over the states; coarse units sized from the measured phase.
     - not fixed yet (five variants tried, doc/failures.rst); the lock bench prints
       stage 3's swing at coarse 0 and 15 and the coarse 15 shift at every corner, and
       the coarse bench every state at tt (the coarse_states stretch row)
   * - R19
     - A 0.3 V output, 6 dB of tap and swap loss and an arm that passes 0.6 at the
       band edge leave about 45 mV per detector gate at ss_hot against the 0.2 V that
       R13 needs.
     - blocks a row
     - A limiting npn13G2 CML driver (cal_drive) on the quadrature port after the
       swap, on vdd_cal and off with cal_en, with under 0.2 degree per dB of AM-to-PM.
     - partly fixed: cal_drive is in the core, on vdd_cal and off with cal_en, but
       its resistive loads give only 39 to 46 mV at the gates, and its AM-to-PM is
       at most 0.154 degree per dB (detector runs of 2026-12-21); a tuned-load
       driver gave more LO but moved the LO paths between swap states
       (doc/failures.rst); detector bench (gate_amplitude, driver_am_pm, stretch)
   * - R20
     - At 63 kohm of detector output resistance the low-pass keeps 18% of the
       previous window, and bit 2 after a 12 degree MSB trial moves its threshold
       by about 1 degree, which decide cannot see.
     - blocks a row
     - Under 1e-3 of the previous window at a hold at every corner, by an
       equalizing switch across the low-pass outputs where the time constant cannot
       reach it.
     - fixed: equalizing switches on both sides of the low-pass and a neutralized
       first pair leave at most 6.2e-4 of the previous window at a hold, and a split
       second resistor rejects twice the LO by at least 62.9 dB (clean-clone CI run
       of commit bdc0cca), and at most 6.6e-4 at the crossed corners (the crossed-corner
       runs of doc/corners.rst); lpf bench (lowpass_residue, lowpass_rejection,
       binding)
   * - R21
     - The nMOS holds track only 0.12 to 0.37 V at ss_cold, while R1 reserves
       +/-0.4 V around a 0.28 V output.
     - blocks a row
     - Bootstrapped nMOS hold switches with half-size dummies, tracking 0.05 to
       0.55 V at ss_cold.
     - fixed: bootstrapped switches with half-size dummies track from ground up to
       1.01 V at ss_cold and past vdd_cal at tt and ff_hot (preamp runs of
       2026-12-21); preamp bench (hold_tracking_low, hold_tracking_high,
       hold_mismatch, hold_droop), offset bench (held voltages over 30 samples,
       read against these limits)
   * - R22
     - Two pMOS stages over rppd loads with a constant tail current run from a gain
       of 34 at -20 C to 18.5 at 85 C.
     - blocks a row
     - Loads whose drop tracks the thermal voltage (rsil).
     - fixed: rsil loads and sinks that follow a replica of each pair hold the gain
       at 21.8 to 24.6 over tt, ss_cold and ff_hot (clean-clone CI run of commit
       bdc0cca); preamp bench (preamp_gain)
   * - R23
     - The step is set by the LO (0.46 to 0.83 ps), not by the 1 ps cap, and covering
       the coarse states by a calibration at every state and corner would add about
       290 CPU minutes.
     - blocks landing
     - Time is cut by fewer evaluated devices and shorter transients; coarse states
       at every corner come from the lock bench, and the coarse bench runs lo_path
       alone at tt.
     - CI prints each bench's time; README

Review of the drawn core and the corners
----------------------------------------

The LO chain, the drawn calibration core with its extracted netlist, and the benches and
records were read against the plan after the core was drawn, with short benches at the corners
in question. R34 to R38 came from a further pass through R24 to R33 with only the
specification, the plan and this table. Figures in the failing cases come from those benches
and the recorded runs, on the schematic unless the extracted core is named. The LO chain and
the detector drive are revised later, so their rows are not covered yet, and the rows that are
covered get figures once the redrawn core has run.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R24
     - Each coarse-loaded stage sits at resonance at coarse 0 and is detuned one way
       by about its whole resonating capacitance, so its phase runs far along the
       arctangent. At ss_hot the coarse states land 65 to 79 degrees off at the
       output.
     - blocks steering
     - Each coarse-loaded stage centre-tuned on the middle of its own range, the 15
       steps spread so that no stage moves more than about +/-20 degrees of input
       phase, units sized from the measured phase per state (a decode in the
       controller is allowed), and the held trim's phase within 1 degree over the
       coarse states.
     - not yet; coarse bench (coarse_states at tt), lock bench (coarse 15 shift at
       every corner) and the model's coarse states
   * - R25
     - At ss_hot stage 3 gives 0.85 V p-p at coarse 0 and 0.32 V at coarse 15 and
       does not limit. Coarse switches with a Q near 3 add about 3 mS of loss to a
       tank of about 5 mS, and the 550 ohm injection base resistors cut stage 3's
       load by about 27%, so the injection's third harmonic is half of what full
       switching gives.
     - blocks a row
     - Coarse switches with a Q of at least 8, injection base resistors of 3 to 5
       kohm, injection coupling near 150 fF, and with R24 equal swings at coarse 0
       and 15 at band centre.
     - not yet; lock bench (stage 3's swing and amplitude mismatch at every corner)
   * - R26
     - At ss_hot the tripler core sits at its oscillation threshold. Its current
       source keeps 0.15 V and the enable switch 25 mV, the tank's net conductance
       is near zero, and the core's 550 ohm base resistors pull the tank's parallel
       resistance from about 217 to 150 ohm.
     - blocks a row
     - Bases within 50 mV of vdd from a low-drop replica, enable at the mirror
       instead of in series, base resistors near 5 kohm. The tail then keeps about
       0.28 V at 85 C, which allows the specification's resistive tail.
     - not yet; lock bench at ss_hot and the crossed corners, tail current printed
   * - R27
     - With wcs passives band 0 free-runs below 49.5 GHz at ff_hot_wcs and only 0.2%
       above it at ss_hot. The lock bench takes its first code from the supply and
       never tries the codes that resonate at 42.75 GHz at ff_hot_wcs, so part of
       that corner's failure is the search.
     - blocks a row
     - Band 0 about 4% higher and a span of about 1.32. The lock bench screens all
       16 codes free-running and starts from the measured one.
     - not yet; lock bench at every locked and crossed corner
   * - R28
     - On the extracted core the hold bootstrap barely boosts. Each boosted gate
       carries 13.5 or 16.0 fF against a 25 fF boost capacitor, part of it to the
       track lines, which fall just when the boost is needed. At ss_cold the holds
       end their windows 8 to 11 mV from the preamplifier output, so the previous
       window reads as phase and the slope changes sign.
     - blocks a row
     - A boost capacitor of at least three times the boosted node's extracted
       capacitance, no falling line beside a boosted gate, and each hold settled
       within 1 mV by the end of its window on the extracted core.
     - offset bench on the extracted core; offset_after_swap in
       signoff/cal_core.toml. With a 64 fF boost capacitor against 11.9 fF on the
       drawn gate, both holds end their first window within 0.7 mV of the
       preamplifier output at tt and ss_cold (signoff run of cal_core.toml, commit
       01e0a7f, extracted)
   * - R29
     - The extracted detector gain is about 0.37 of the schematic's, because the
       extracted gate and channel swings are each about 0.6 of the schematic's. A
       tuned driver on the quadrature port alone moved each LO output 14 to 18
       degrees between swap states, and drivers on both ports gave 11.6 degrees of
       quadrature error, which clipped the holds in 4 of 30 samples.
     - blocks a row
     - Both LO outputs loaded alike in both swap states (drivers on both ports after
       the swap preferred, since their mismatch cancels), K of at least 50 mV per
       radian on the extracted core at every corner and band edge, and the common
       term inside the preamplifier's linear range.
     - not yet; detector bench on the extracted core (K, gate and channel swing,
       output phase move between swap states) and offset bench
   * - R30
     - With the LO off the extracted core holds 4.6 mV between the swap states at
       tt and 8.7 to 15.7 mV at ss_cold, against under 1 mV on the schematic. Hold
       B's boosted gate couples into tail_gate where hold A's does not, the bias
       line runs beside one control line only, tail_gate and bias each reach one
       latch node, and each off swap switch passes 6 to 7% of the wrong LO.
     - blocks a row
     - Both holds, both control lines, both detector ports and the comparator
       inputs routed as mirror images, bias and tail_gate shielded with vss,
       couplings equal within 0.1 fF, and off switches leaking under 1%.
     - offset bench on the extracted core; offset_after_swap in
       signoff/cal_core.toml; the couplings before and after the holds were
       mirrored are tabled in doc/failures.rst (each control line into bias,
       tail_gate, held_a and held_b now equal within 0.05 fF). Not yet covered: the
       comparator and the hold outputs, which set a 7 to 8 mV threshold on the
       extracted core, and the off switches' leak
   * - R31
     - The offset bench took the slope from hold A's move alone, doubled, assuming
       that hold B moves as much the other way, which is what the extracted core
       breaks. It read held_b while hold B still tracked, and both holds started
       bit 1 from their operating point.
     - blocks a row
     - Both holds' moves simulated, one full bit with the LO on before the measured
       bit, and the comparator threshold measured with the calibration's own timing
       after hold B opens.
     - offset bench
   * - R32
     - The locked decision and offset rows name the core extracted once drawn, but
       lo_align.toml simulated the schematic core, which carries no wire loads, and
       reported both rows met. The pending row for the extracted core gave a
       run-time reason that the measured times contradict.
     - blocks two rows
     - cal_core gets its layout key in lo_align.toml, so decide and offset run on
       the extracted core, and both rows stand in signoff/pending under their own
       keys with the extracted figures until met. An extracted offset sample costs
       at most 2.5 CPU minutes.
     - decide, offset, align and idle on the extracted core in
       signoff/lo_align.toml; decision, align_every_corner and offset_after_swap
       stand in signoff/pending with their extracted figures
   * - R33
     - The preamplifier offset and hold mismatch rows printed a magnitude judged at
       the mean plus 3 sigma, about 2.6 sigma of a zero-mean offset. post.align had
       no known-answer test though it forms two locked rows, post.lock's drift,
       start and mismatch were never asserted, and the trim DNL test had only a
       positive outlier.
     - eats the margin
     - Signed values with a min and a max. Known-answer tests for post.align (a
       factor of 2 and a sign in the power), post.lock's row figures and a negative
       DNL outlier.
     - pytest (tests/test_align.py, tests/test_lock_figures.py, tests/test_post.py);
       preamp_offset and hold_mismatch in lo_align_checks
   * - R34
     - With the bases pinned near vdd over a resistive tail, the tail current
       follows vdd less Vbe, not the replica. At ss_cold it halves, which takes
       back R26's loop gain. At ff_hot it is 1.8 times larger, the lock range falls
       under half the top band step and Vbc reaches about 0.64 V.
     - blocks a row
     - The replica sets the bases at Vbe plus the tail drop, clamped at vdd less 50
       mV. Tail voltage, current, swing, Vbc and lock range are printed at every
       corner, with the current within 25% of typical.
     - not yet; lock bench at every corner and crossing
   * - R35
     - A span of 1.32 in frequency is 1.74 in capacitance, so 42.75 GHz sits on codes
       with about 60% of the capacitance switched on. The tank Q falls to about 6.6,
       and at ss_cold the loop gain is about 0.7 of what starts the core.
     - blocks start-up
     - Tank Q and small-signal loop gain per band code, and the core current sized
       for the code that holds 42.75 GHz at ss_cold.
     - not yet; lock bench (free-running screen of every code)
   * - R36
     - Spreading 112.5 degrees of input phase at +/-20 degrees a stage puts at least
       +/-16 degrees on stage 1, which carries the trim, so the phase per LSB
       changes by 8% at band centre and 27% at 49.5 GHz. A held code 4 LSB from the
       middle then misses by about 1.6 degrees at the coarse states that load stage
       1.
     - blocks steering
     - Stage 1 carries the trim and at most the coarse LSB, and stages 2 and 3 take
       about +/-26 degrees each. The phase per LSB is printed at both band edges and
       at coarse 0 and 15.
     - not yet; trim bench, coarse bench and the model's coarse states
   * - R37
     - The plan booked +/-0.4 V of linear output, but a single-ended output at 0.28 V
       over resistors to ground cannot leave 0 to 0.56 V, and the holds track 0.05
       to 0.55 V. At 50 mV per radian, a 6.1 mV preamplifier offset (3 sigma), 3
       degrees of quadrature error and 3 degrees of signal need 283 mV against about
       230.
     - blocks a row
     - A budget against -0.23 to +0.27 V, a quadrature error under 1 degree on the
       extracted core with both arms loaded alike, and a preamplifier offset under
       4 mV at 3 sigma, 187 mV in all.
     - detector bench (quadrature error on the extracted core); preamp bench
       (signed offset)
   * - R38
     - An extracted offset sample took 10.7 CPU minutes, so the locked 30 samples
       alone take over 320 CPU minutes and CI runs past its 120-minute landing
       limit. The align and decide targets assumed that extraction costs nothing.
     - blocks landing
     - An extracted offset sample under 4 CPU minutes, with the step profiled again
       on the extracted netlist and the first window's start settled rather than
       simulated. align and decide are booked at their measured extracted cost, and
       the locked sample count stays.
     - the bench times that CI prints, and the whole run's time. The benches
       simulate the extracted core with each device's parallel fingers joined
       (lo_align/extracted.py), which took the idle bench from 7.1 to 2.4 CPU
       minutes; an offset sample still costs about 6 and a decide corner more than
       its 40-minute limit
   * - R39
     - At the application's ref_trim the MSB was held 12 to 24 ns after cal_en,
       while the core powered up.
     - blocks a row
     - Faster core bias and a settling bit without a strobe.
     - startup bench (lo_align.toml); align
   * - R40
     - dec was taken one clock after strobe rose. At the slow corner that clock
       must hold the strobe's path into the core, the comparator's 1.0 ns and the
       trim logic, and the routed controller missed setup by 0.548 ns.
     - blocks a row
     - dec is taken on the second edge after strobe, as the next bit's hold A
       starts. The last decision adds a clock, so done comes 58 clocks after
       reset release.
     - flow bench (flow_setup); logic bench; ctrl bench (done_clocks); align
