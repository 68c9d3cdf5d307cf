Crossed corners
===============

The locked corners pair slow transistors with worst-case passives and fast ones with best-case
passives, each at its own supply. The specification's ranges allow other crossings too, so we
run each block's shortest bench once at four more corners, outside CI. The corners are in
tests/cases/crossed_corners.toml and `make crossings` runs them.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - supply
     - temperature
     - resistors, capacitors, HBTs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_hot_high_bcs
     - ss
     - 1.32 V
     - 85 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

Results
-------

The calibration core's block benches were run on the schematic of the first cut's core on
2026-12-20 with `signoff sim tests/cases/crossed_corners.toml swap quad lpf preamp comp
idle_core --corner ss_cold_bcs,ff_hot_low,ss_hot_high_bcs,ff_hot_wcs -j 1`. The lock bench
ran at ff_hot_low and ss_cold_bcs only (below). The trim bench ran at all four on the same
day, with the LO paths of that date (commit 5223501), by `signoff sim
tests/cases/crossed_corners.toml trim --corner ss_cold_bcs,ff_hot_low -j 2` and the same for the
other two. The whole-circuit benches have not been run at these corners yet.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - ss_cold_bcs
     - ff_hot_low
     - ss_hot_high_bcs
     - ff_hot_wcs
     - against the locked corners
   * - swap
     - crossed loss (dB)
     - 12.0
     - 9.6
     - 8.1
     - 7.1
     - worst at ss_cold_bcs, above ss_cold's 11 dB; the stretch row swap_loss (6 dB) is
       missed at every corner already
   * - lpf
     - residue after 4 clocks
     - 3.7e-4
     - 7.1e-4
     - 7.4e-4
     - 1.8e-3
     - worst at ff_hot_wcs, the only one above the 1e-3 of lowpass_residue (a
       later row, read at a hold) in lo_align_checks
   * - lpf
     - rejection of 2 f_LO (dB)
     - 56.6
     - 57.9
     - 58.1
     - 60.7
     - met
   * - preamp
     - gain
     - 23.9
     - 20.1
     - 21.6
     - 34.1
     - the spread of 20 to 34 is wider than at the locked corners
   * - comp
     - resolution of 1 mV (ns)
     - 0.67
     - not measured
     - 0.46
     - 0.38
     - see below
   * - comp
     - offset (mV)
     - 0.28
     - 0.31
     - 0.88
     - 1.03
     - within the 5 mV budget
   * - comp
     - input range (V)
     - 0 to 0.45
     - 0 to 0.60
     - 0 to 0.70
     - 0 to 0.70
     - ss_cold_bcs is the narrowest and still holds the preamplifier's output
   * - quad
     - quadrature error at 49.5 GHz (degree)
     - -6.3
     - -5.0
     - -3.8
     - -4.6
     - cancels by the swap
   * - trim
     - LSB at 49.5 GHz (degree)
     - 1.37
     - 1.26
     - 1.48
     - 1.52
     - within 1.2 to 1.8 (1.59 at tt)
   * - trim
     - DNL (LSB)
     - 0.026
     - 0.045
     - 0.045
     - 0.058
     - under 0.15
   * - trim
     - half-LSB element (LSB)
     - 0.49
     - 0.48
     - 0.48
     - 0.48
     - within 0.35 to 0.65
   * - idle_core
     - current after cal_en falls (uA)
     - 0.04
     - 0.30
     - 0.06
     - 0.34
     - under the 5 uA row

At ff_hot_low the comparator's first decision after power-up went the wrong way: with
-1 mV at the first strobe, dec rose instead of staying low, so the bench's resolution measure
found no rising edge later. Every later decision at +/-1 mV was right, and the strobe search
put the threshold at +0.31 mV. In a calibration the first strobe decides the MSB, which sees
over 100 mV, so this is listed and not mended yet.

The lock bench (both LO paths, the reference at coarse 0 and the steered path at coarse 15) ran
with `signoff sim tests/cases/crossed_corners.toml lock --corner ff_hot_low,ss_cold_bcs -j 1`.

.. list-table::
   :header-rows: 1

   * - corner
     - 42.75 GHz
     - 49.5 GHz
   * - ff_hot_low
     - locked on band code 10 (phase moved 0.73 degree, 0.18 V)
     - locked on band code 4 (0.77 degree, 0.36 V)
   * - ss_cold_bcs
     - locked on band code 11 (0.45 degree, 0.19 V)
     - locked on band code 4 (0.53 degree, 0.31 V)

Both paths lock at both band edges at these two crossings. The band code is not the one of the
locked corner with the same supply, though: at 49.5 GHz ss_cold_bcs needs code 4 where ss_cold
takes code 1, and codes 0 to 3 did not lock there. The whole-circuit benches pick the band code
by supply (benches/band_49g5.spice), so they must take it from the lock bench before they run
at a crossed corner. The drift and start-up figures of these runs were not read.

The trim bench takes the band code by supply too (1 at 1.08 V, 5 at 1.32 V), not from the lock
bench. Its DNL of under 0.06 LSB at every crossing shows that both paths held lock through
every slot on those codes, with both paths at coarse 0.

Revised calibration core
------------------------

The revised core (limiting gate driver, replica-biased detector, two-stage preamplifier,
bootstrapped holds) was run on its schematic on 2026-12-20 with `signoff sim
tests/cases/crossed_corners.toml detector swap quad comp idle_core --corner
ss_cold_bcs,ff_hot_low,ss_hot_high_bcs,ff_hot_wcs -j 1 --samples 0`, and the low-pass and the
preamplifier of the same core (commit e290a10) by the same command with lpf and preamp. The
detector figures are at 49.5 GHz, its worse band edge.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - ss_cold_bcs
     - ff_hot_low
     - ss_hot_high_bcs
     - ff_hot_wcs
     - against the locked corners
   * - detector
     - K (mV per radian)
     - 17.6
     - 12.2
     - 15.1
     - 9.2
     - ff_hot_wcs is the lowest, below ff_hot's 12.6; detector_gain (50, stretch) is
       missed everywhere
   * - detector
     - LO at the gates (V)
     - 0.046
     - 0.041
     - 0.045
     - 0.025
     - ff_hot_wcs is the lowest; gate_amplitude (0.2 V, stretch) is missed everywhere
   * - detector
     - driver AM-to-PM (degree per dB)
     - 0.15
     - 0.00
     - 0.18
     - 0.15
     - met (at most 0.2)
   * - swap
     - crossed loss (dB)
     - 7.9
     - 7.3
     - 6.6
     - 5.9
     - swap_loss (6 dB, stretch) is missed at three of the four
   * - quad
     - quadrature error at 49.5 GHz (degree)
     - 18.5
     - 14.4
     - 15.7
     - 3.8
     - cancels by the swap
   * - comp
     - resolution of 1 mV (ns)
     - 0.67
     - not measured
     - 0.46
     - 0.38
     - ff_hot_low as in the first cut (above)
   * - lpf
     - residue at a hold
     - 4.3e-5
     - 5.1e-4
     - 1.4e-4
     - 6.6e-4
     - met (1e-3); 1.55e-3 at ff_hot_wcs before the preamplifier's second stage
       got more current
   * - lpf
     - rejection of 2 f_LO (dB)
     - 62.5
     - 62.9
     - 62.5
     - 68.0
     - met (at least 50)
   * - preamp
     - gain
     - 21.1
     - 22.9
     - 26.0
     - 29.2
     - met (20 to 32)
   * - preamp
     - bandwidth (MHz)
     - 153
     - 143
     - 139
     - 126
     - missed everywhere, as at the locked corners (500, stretch)
   * - preamp
     - output level (V)
     - 0.25
     - 0.34
     - 0.37
     - 0.43
     - inside the holds' tracking range of 0.005 to 0.80 V
   * - idle_core
     - current after cal_en falls (uA)
     - 0.89
     - 1.97
     - 2.12
     - 1.92
     - under the 5 uA row

The revised core keeps working at every crossing, and its weak spot is the one of the locked
corners: the gate driver's resistive loads leave 25 to 46 mV of LO at the detector gates, and
least with fast transistors on wcs passives. The comparator at ff_hot_low again got its first
decision after power-up wrong and every later one right. The low-pass left 1.55e-3 of the
previous window at a hold at ff_hot_wcs, the only block row that missed at a crossing and not
at the locked corners. The preamplifier's second stage now runs 1.5 times the current into two
thirds of the load (doc/failures.rst), and the low-pass rows above are from that design. The
preamplifier rows are from the design before that change.

The lock bench ran at the two remaining crossings with `signoff sim
tests/cases/crossed_corners.toml lock --corner ss_hot_high_bcs,ff_hot_wcs -j 2 --samples 0`, on
the LO paths of commit a875387.

.. list-table::
   :header-rows: 1

   * - corner
     - result
   * - ss_hot_high_bcs
     - locked on band codes 15 and 5 (phase moved 0.37 degree, start 6.6 ns, 0.41 V)
   * - ff_hot_wcs
     - no band code locked at either frequency, 0.034 V at the outputs

ff_hot_wcs is a new failure of the LO paths: fast transistors at 1.32 V and 85 C with wcs
passives. It stands in signoff/pending under crossed_corners and is not mended yet.
