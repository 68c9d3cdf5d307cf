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
     - offset bench (both held voltages and their margin to clipping, 30 samples at
       ss_cold); quad bench (e over band); decide at every corner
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
     - trim_dnl in lo_align_checks (trim bench, 0.23 LSB against 0.15 in the
       first cut); the model's rows, not built yet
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
     - lowpass_settling and lowpass_rejection in lo_align_checks (lpf bench at
       ss_cold and ff_hot; the first cut leaves 1e-3 of a step, not 1e-4)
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
