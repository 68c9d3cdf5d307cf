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
     - lock bench at coarse 15 at every corner; benches/ps_stage_tb.spice (swing
       for every state). Stage 3 still falls to 0.6 V p-p at coarse 15 at tt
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
       1.41 degrees, 0.042 LSB and 0.50 LSB); the model's rows, not built yet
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
     - lowpass_rejection (met) and lowpass_settling (stretch, 1e-3 of a step left,
       not 1e-4) in lo_align_checks, lpf bench at ss_cold and ff_hot
   * - S1
     - The paths are nominally equal and the reference trim was tied to 16, so
       every search answered 10000 by keep, clear, clear, clear, clear. A
       comparator stuck at clear would still pass every transistor run.
     - blocks a row
     - The reference trim is a static input (ref_trim[4:0]) that the benches set:
       21 in align and 10 in decide, so decisions alternate. decide detects the
       upper code first.
     - align (ref_trim 10101); decide (ref_trim 01010); search_alternates in
       lo_align_checks (ctrl bench, targets 21 and 10)
   * - S2
     - Bias branches that serve only calibration (the preamplifier's pMOS mirror
       leg and the 0.3 V bias) would sit on vdd and keep drawing after done,
       unseen by the 5 uA row, which measures vdd_cal.
     - eats the margin
     - Every calibration-only branch is supplied from vdd_cal inside cal_core and
       switched off with cal_en; the bias block only sinks a 20 uA mirror current
       from cal_core.
     - idle bench (idle.cal_ua at ff_hot); calibration_on_vdd in lo_align_checks

Revision after the first cut
----------------------------

The first cut was read cell by cell against the plan and its bench results, and the plan was
revised. A reviewer who had only the specification and the revised plan then worked cases
through it and added R19 to R23. The state in the last column is from the block benches of
the clean-clone CI run of 2026-12-20 (commit 36682d2), on the schematic.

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
       detector's output resistance is the low-pass's first resistor, but K is 12.6
       to 16.9 mV per radian at the worse band edge (tt, ss_cold, ff_hot), because
       the gates get 39 to 46 mV of LO; detector bench (detector_gain, stretch), offset
       bench (slope)
   * - R14
     - Three preamplifier stages where the specification names two, and a first
       pair whose 3.5 mV offset times a gain of 36 clips the holds at ss_cold.
     - blocks a row
     - Two resistively loaded stages with a gain of about 25, the first pair sized
       for offset.
     - fixed: two pMOS stages on rsil loads with replica-fed sinks, a gain of 24.4,
       24.6 and 21.8 at tt, ss_cold and ff_hot, and 5.3 mV of offset (3 sigma, 30
       samples at tt); preamp bench (preamp_gain, preamp_offset, binding), offset
       bench (held voltages over 30 samples)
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
     - The pMOS-input latch keeps an nMOS cross pair with outputs reset to ground,
       and the departure stands in the datasheet.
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
       its resistive loads give only 39 to 46 mV at the gates; a tuned-load driver
       reached 0.21 to 0.29 V and moved the LO paths between swap states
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
       first pair leave 2.1e-4 to 6.2e-4 of the previous window at a hold (6.6e-4 at
       the worst crossed corner), and a split second resistor rejects twice the LO by
       63 to 68 dB; lpf bench
       (lowpass_residue, lowpass_rejection, binding)
   * - R21
     - The nMOS holds track only 0.12 to 0.37 V at ss_cold, while R1 reserves
       +/-0.4 V around a 0.28 V output.
     - blocks a row
     - Bootstrapped nMOS hold switches with half-size dummies, tracking 0.05 to
       0.55 V at ss_cold.
     - fixed: bootstrapped switches with half-size dummies track 0.005 to 0.80 V at
       tt, ss_cold and ff_hot; preamp bench (hold_tracking_low, hold_tracking_high,
       hold_mismatch, hold_droop), offset bench (held voltages over 30 samples,
       read against these limits)
   * - R22
     - Two pMOS stages over rppd loads with a constant tail current run from a gain
       of 34 at -20 C to 18.5 at 85 C.
     - blocks a row
     - Loads whose drop tracks the thermal voltage (rsil).
     - fixed: rsil loads and sinks that follow a replica of each pair hold the gain
       at 21.8 to 24.6 over tt, ss_cold and ff_hot; preamp bench (preamp_gain)
   * - R23
     - The step is set by the LO (0.46 to 0.83 ps), not by the 1 ps cap, and covering
       the coarse states by a calibration at every state and corner would add about
       290 CPU minutes.
     - blocks landing
     - Time is cut by fewer evaluated devices and shorter transients; coarse states
       at every corner come from the lock bench, and the coarse bench runs lo_path
       alone at tt.
     - CI prints each bench's time; README
