# lo_align

lo_align is an LO phase-alignment macro for a 60 GHz phased-array receiver on IHP SG13G2. It
delivers two 42.75 to 49.5 GHz LO signals to the mixers of one receiver tile and, at start-up,
trims the steered path until its phase matches the reference path. Both paths are the same
chain: a MOS CML phase shifter at the sub-harmonic (14.25 to 16.5 GHz), an npn13G2
injection-locked tripler and a CML buffer into the mixer switches. A calibration core taps both
outputs, detects their phase difference twice with the detector's ports swapped, and a
successive-approximation controller sets a 5-bit trim on the steered path's first stage.

```
                  +-- ps_stage x3 --- ilft --- lo_buffer --+---------------> lo_ref_p/n
 lo_in_p/n -------+   coarse 0, trim from ref_trim         |
 (50 ohm, shared) +-- ps_stage x3 --- ilft --- lo_buffer --|--+------------> lo_str_p/n
                      ^ coarse_eff[3:0], trim[4:0]         |  |
                      |                                    v  v   (cap_cmim taps)
                      |    cal_swap --> cal_drive, cal_quad --> cal_pd --> cal_lpf --> cal_preamp
                      |                                                                   |
                      |    cal_comp <-- cal_hold (A, B) <---------------------------------+
                      |        |
                      +--- lo_align_ctrl (SAR, swap, holds, strobe, cal_en, done) <-- clk, reset_n, enable
```

Swapping is what sets the design apart. For each trim bit the amplified detector output is held
once with the reference on the quadrature port and once with the steered path there. The
difference of the two holds is proportional to the sine of the phase difference, while the
detector offset, the quadrature error and the preamplifier offset are common to both holds and
cancel. Only hold mismatch and comparator offset remain, divided by the preamplifier's gain.

## Results

The calibration core is drawn (layout/cal_core.py) and has its own sign-off configuration,
signoff/cal_core.toml, with DRC, LVS and one row on its extracted netlist. The whole-circuit
benches of signoff/lo_align.toml still simulate the core's schematic, so every figure in the
first table comes from the schematic. The figures are from one run of `.ci/run` in a clean
clone on 2026-12-20 (commit 36682d2), which runs every configuration, except decision and
align_every_corner. That run's decide bench took its bracket with cal_en low, which leaves out
the reference path's half-LSB element (doc/failures.rst), so those two rows come from
`signoff sim signoff/lo_align.toml decide --corner C` runs of the corrected bench on the same
day. A figure that misses its limit stands in [signoff/pending](signoff/pending) with its
reason, and CI prints that list. In the same run signoff/cal_core.toml ended SIGNOFF FAIL,
because its pending row did not cover the item offset_after_swap/schematic, and the row has
been widened since.

| row | limit | figure | corners |
|---|---|---|---|
| align_typical | at most 3 deg | 0.47 deg (reference trim 21, search ends on 22) | tt |
| power | at most 80 mW | 61.4 mW | tt |
| decision | 1 | 1 at every corner with the corrected bench (1, 0, 1, 1 with the cal_en-low bracket) | tt, ss_cold, ss_hot, ff_hot |
| align_every_corner | at most 3 deg | 0.80, 0.33, 0.78, 0.73 deg with the corrected bench | tt, ss_cold, ss_hot, ff_hot |
| tripler_lock | at most 2 deg | 0.51, 1.03, no lock, 1.16 deg | tt, ss_cold, ss_hot, ff_hot |
| tripler_start | at most 10 ns | 7.23, 8.02, no lock, 8.39 ns | tt, ss_cold, ss_hot, ff_hot |
| offset_after_swap | at most 1 deg | 27 of 30 samples within 1 deg (worst 1.64) | ss_cold, 30 samples |
| cal_current_after_done | at most 5 uA | 2.95 uA | ff_hot |
| calibrated_error, model_yield, model_agreement | | not built yet | |
| logic and flow rows | | not built yet | |
| amplitude_mismatch (stretch) | at most 0.35 dB | 1.48, 2.52, no lock, 1.14 dB | tt, ss_cold, ss_hot, ff_hot |
| coarse_states (stretch) | at most 3 deg | 67 deg | tt |

The decide bench feeds the reference path through about 4 ohm of extra input routing, so
alignment falls a few codes and a fraction away from the reference code, as it will between
real paths. It finds the two codes that bracket alignment from phases taken with cal_en high,
so that the reference path's half-LSB element is on as in a detection, runs a detection at the
upper code and then at the lower one, and measures both codes with cal_en low. The error is that of the code the comparator selects, so it holds the
quantization (at most half an LSB) and any wrong decision. Phases are read as the 49.5 GHz
component over 48 output cycles.

The drawn core (signoff/cal_core.toml, same run) is 118.6 by 479.6 um, has no DRC error and
matches its schematic in LVS, and the planted layout fault (one swap switch drawn 10 um wide
instead of 12) is caught by LVS. Its row, offset after swapping on the extracted core alone,
read 1.056 deg at ss_cold and 5.64 deg at tt against 1 deg, so it stands in signoff/pending.

The project's own rows (signoff/lo_align_checks.toml, same run) hold the trim bank at tt to an
LSB of 1.60 deg of output phase at 49.5 GHz (1.2 to 1.8), a DNL of 0.079 LSB (under 0.15)
and a half-LSB element of 0.44 LSB (0.35 to 0.65), and the comparator to 0.68 ns for 1 mV
at ss_cold. The plan's block budgets for the detector, the preamplifier, the low-pass and the
holds are rows there too, stretch while they miss. doc/corners.rst has the calibration blocks
and the trim bank at crossings of the ranges that the locked corners leave out.

## Commands

The main job, a full search from reset at the typical corner with both paths on transistors
and the controller co-simulated:

    make align

The tests, which CI runs: the measurement code's pytest tests, the core's layout, and
`signoff run` on every configuration in signoff/, side by side, with one core each for the
project's own rows and the drawn core and the rest for the specification's:

    make test

The bench times of each configuration are printed at the end, and .ci/run prints the whole
time. The table below is from the earlier clean-clone run of 2026-12-20 (commit 0e6bba0,
first cut's core), which took 72 minutes on 8 cores, with one or two other simulations beside
it for part of the time, and 345 CPU minutes. The run of commit 36682d2 had not printed its
times when this was written:

| bench | runs | CPU minutes | longest run, minutes |
|---|---|---|---|
| align | 1 | 37.8 | 37.8 |
| decide | 4 | 85.2 | 24.2 |
| offset | 30 | 137.2 | 5.6 |
| lock | 4 | 62.6 | 29.0 |
| coarse | 1 | 5.4 | 5.4 |
| idle | 1 | 1.4 | 1.4 |
| trim (lo_align_checks) | 1 | 13.6 | 13.6 |
| other block benches (lo_align_checks) | 9 | 2.2 | 1.4 |

align is the longest run, and the 30 offset samples are the largest share. The lock bench at
ss_hot, where no band code locks, searches every neighbouring code and takes 29 minutes.

`signoff` is a tool that the project needs. It is installed on the development machines and
is not part of this repository. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Other targets: `make ctrl` builds the controller's co-simulation library with Verilator,
`make layout` draws the calibration core into build/gds/cal_core.gds with the kit's Python
($PYTHON_EXE, which has the klayout module),
`make long` runs the full search at every corner (about 40 minutes a corner, none recorded
yet, so the item long_runs stands in signoff/pending), and `make crossings` runs each block's
shortest bench at the crossed corners of doc/corners.rst.

## Ports

| port | direction | description |
|---|---|---|
| lo_in_p, lo_in_n | in | sub-harmonic LO, 14.25 to 16.5 GHz, from a 50 ohm source, terminated on chip and shared by both paths |
| lo_ref_p, lo_ref_n | out | reference LO, 42.75 to 49.5 GHz, into the mixer-switch load |
| lo_str_p, lo_str_n | out | steered LO into an identical load |
| coarse[3:0] | in | coarse state of the steered path, 22.5 degrees of output phase per step; ignored until done |
| band[3:0] | in | tripler band of both paths; a change needs a new calibration |
| enable | in | powers the LO paths; a rising edge starts a calibration |
| reset_n | in | low clears done and trim; the calibration restarts when it is released with enable high |
| clk | in | 500 MHz logic clock |
| ibias | in | 100 uA reference current, mirrored to every tail |
| ref_trim[4:0] | in | static trim of the reference path; tie to 10000 in the application. Benches set other codes to place alignment away from 16 |
| done | out | high once the trim is held |
| trim[4:0] | out | held trim code |
| vdd, vdd_cal, vdd_dig, vss | supply | LO paths, calibration blocks, controller; 1.08 to 1.32 V each |

## Calibration sequence

After enable rises (or reset_n is released with enable high) the controller parks the steered
path at coarse state 0 and raises cal_en, which powers the calibration blocks and switches a
half-LSB element into the reference path, so the search ends on the code nearest alignment.
The synchronisers and the start edge take 3 clocks, then 4 clocks are given to lock and
settling, and each of the 5 bits takes 9 clocks:

| clocks | swap | action |
|---|---|---|
| 1 to 4 | 0 (reference on the quadrature port) | hold A tracks in clocks 3 and 4 |
| 5 to 8 | 1 (steered on the quadrature port) | hold B tracks in clocks 7 and 8 |
| 9 | 1 | the comparator is strobed; dec high keeps the bit |

done rises 52 clocks (104 ns) after the start. cal_en then falls, the calibration core draws
only leakage from vdd_cal, and coarse[3:0] steers the held trim.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; lo_path, cal_core and lo_align are the parents |
| rtl/ | the controller in SystemVerilog and its Verilator co-simulation wrapper |
| benches/ | ngspice decks of the benches that signoff runs |
| lo_align/ | Python measurement code for the benches |
| models/ | the lumped tank and peaking coil (the PDK has no inductor model) |
| layout/ | the klayout.db script that draws the calibration core, and the one that renders doc/cal_core_layout.png |
| signoff/ | sign-off configuration, the locked limits (a copy) and the pending list |
| doc/ | design review, design failures, crossed corners |
| tests/ | pytest tests of the measurement code; tests/cases/ holds the crossed-corner configuration, tests/faults/ the planted faults |
