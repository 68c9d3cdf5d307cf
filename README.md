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

The whole-circuit benches of signoff/lo_align.toml simulate the calibration core's schematic,
so every figure in the first table comes from the schematic. The figures are from one run of
`.ci/run` in a clean clone on 2026-12-20 (commit bdc0cca), which runs every configuration. A
figure that misses its limit stands in [signoff/pending](signoff/pending) with its reason, and
CI prints that list.

| row | limit | figure | corners |
|---|---|---|---|
| align_typical | at most 3 deg | 0.47 deg (search ends on code 22) | tt |
| power | at most 80 mW | 62.0 mW | tt |
| decision | 1 | 1 at every corner | tt, ss_cold, ss_hot, ff_hot |
| align_every_corner | at most 3 deg | 0.80, 0.32, 0.78, 0.73 deg | tt, ss_cold, ss_hot, ff_hot |
| tripler_lock | at most 2 deg | 0.51, 1.03, no lock, 1.16 deg | tt, ss_cold, ss_hot, ff_hot |
| tripler_start | at most 10 ns | 7.23, 8.02, no lock, 8.39 ns | tt, ss_cold, ss_hot, ff_hot |
| offset_after_swap | at most 1 deg | 30 of 30 samples within 1 deg (worst 0.94) | ss_cold, 30 samples |
| cal_current_after_done | at most 5 uA | 3.23 uA | ff_hot |
| calibrated_error, model_yield, model_agreement | | not built yet | |
| logic and flow rows | | not built yet | |
| amplitude_mismatch (stretch) | at most 0.35 dB | 1.48, 2.52, no lock, 1.14 dB | tt, ss_cold, ss_hot, ff_hot |
| coarse_states (stretch) | at most 3 deg | 67 deg | tt |

The decide bench feeds the reference path through about 4 ohm of extra input routing, so
alignment falls a few codes and a fraction away from the reference code, as it will between
real paths. It finds the two codes that bracket alignment from phases taken with cal_en high,
so that the reference path's half-LSB element is on as in a detection, runs a detection at the
upper code and then at the lower one, and measures both codes with cal_en low. The error is
that of the code the comparator selects, so it holds the quantization (at most half an LSB) and
any wrong decision. Phases are read as the 49.5 GHz component over 48 output cycles.

The drawn core (signoff/cal_core.toml, same run) is 138.8 by 479.5 um and ends SIGNOFF OPEN. It
has no DRC error, matches its schematic in LVS, and the planted layout fault (one swap switch
drawn 10 um wide instead of 12) is caught by LVS. Its row, offset after swapping on the
extracted core alone, misses: 2.30 deg at tt, and at ss_cold the slope comes out negative, so
the bench reports 999 (doc/failures.rst).

The project's own rows (signoff/lo_align_checks.toml, same run) end SIGNOFF PASS. They hold the
trim bank at tt to an LSB of 1.60 deg of output phase at 49.5 GHz (1.2 to 1.8), a DNL of 0.079
LSB (under 0.15) and a half-LSB element of 0.44 LSB (0.35 to 0.65), and the comparator to 0.68 ns
for 1 mV at ss_cold (1 ns). The
plan's block budgets are rows there too. The preamplifier's gain (24.4, 24.6 and 21.8 at tt,
ss_cold and ff_hot), its offset (5.3 mV, 3 sigma of 30 samples), the low-pass residue (at
most 6.2e-4 against 1e-3) and rejection (at least 62.9 dB against 50) and the holds are binding
and met. The detector's gain (20 mV per radian at ss_cold
against 50), the LO amplitude at its gates and channels, the swap loss, the driver's AM-to-PM at
ff_hot and the preamplifier's bandwidth and linear range are stretch rows that miss.
doc/corners.rst has the calibration blocks, the trim bank and the lock bench at crossings of the
ranges that the locked corners leave out.

The planted circuit fault of signoff/lo_align.toml ties the gate of the core's reference switch
to vdd_cal, so the core keeps drawing its reference current after calibration. The idle bench
catches it (cal_current_after_done).

## Commands

The main job, a full search from reset at the typical corner with both paths on transistors
and the controller co-simulated:

    make align

The tests, which CI runs: the measurement code's pytest tests, the core's layout, and
`signoff run` on every configuration in signoff/, side by side, with one core each for the
project's own rows and the drawn core and the rest for the specification's:

    make test

The bench times of each configuration are printed at the end, and .ci/run prints the whole
time. The table below is from the clean-clone run of commit bdc0cca, which took 63 minutes on 8
cores with nothing else running and 319 CPU minutes in its benches:

| bench | runs | CPU minutes | longest run, minutes |
|---|---|---|---|
| align | 1 | 42.4 | 42.4 |
| decide | 4 | 80.3 | 23.1 |
| offset | 30 | 74.4 | 3.5 |
| lock | 4 | 59.5 | 29.4 |
| coarse | 1 | 5.0 | 5.0 |
| idle | 1 | 1.6 | 1.6 |
| offset on the extracted core (cal_core) | 2 | 21.4 | 13.0 |
| trim (lo_align_checks) | 1 | 10.1 | 10.1 |
| other block benches (lo_align_checks) | 43 | 23.9 | 3.2 |

align is the longest run. decide took 23 minutes at ss_cold, 20 at tt and ff_hot and 16 at
ss_hot, so the 20-minute budget a corner is missed at ss_cold. The lock bench at ss_hot, where
no band code locks, searches every neighbouring code and takes 29 minutes.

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
