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

Every bench of signoff/lo_align.toml now simulates the drawn calibration core extracted (with
the parallel fingers of each device joined, below), while the LO paths, the bias block and the
controller's pin cells are schematics with estimated wire loads. The figures are from one run of
`.ci/run` in a clean clone on 2026-12-22 (commit 4a720ce), which runs every configuration. A
figure that misses its limit stands in [signoff/pending](signoff/pending) with its reason, and
CI prints that list.

| row | limit | figure | corners | core |
|---|---|---|---|---|
| align_typical | at most 3 deg | 0.48 deg at ref_trim 10000, the application's tie (search ends on code 17) | tt | extracted |
| power | at most 80 mW | 62.3 mW | tt | extracted |
| decision | 1 | 1 and 1 at tt and ss_cold; no figure at ss_hot, where the run ended on a decision that was not a settled logic level, nor at ff_hot, where it stopped with "timestep too small" | tt, ss_cold, ss_hot, ff_hot | extracted |
| align_every_corner | at most 3 deg | 0.86 and 0.34 deg at tt and ss_cold; no figure at ss_hot and ff_hot, as for decision | tt, ss_cold, ss_hot, ff_hot | extracted |
| tripler_lock | at most 2 deg | 0.51, 1.03, no lock, 1.16 deg | tt, ss_cold, ss_hot, ff_hot | no core in the bench |
| tripler_start | at most 10 ns | 7.23, 8.04, no lock, 8.39 ns | tt, ss_cold, ss_hot, ff_hot | no core in the bench |
| offset_after_swap | at most 1 deg | 11 of 30 samples within 1 deg, worst 3.98 deg | ss_cold, 30 samples | extracted |
| cal_current_after_done | at most 5 uA | 3.81 uA | ff_hot | extracted |
| calibrated_error, model_yield, model_agreement | | not built yet | | |
| logic_bench | 0 failures | 0 | once, no analog corner | none (Icarus) |
| logic_cases | at least 1000 | 1000 | once | none (Icarus) |
| logic_reset | 0 unknown outputs | 0 | once | none (Icarus) |
| flow_routing | 0 violations | 0 | flow's slow and fast corners | none (OpenROAD) |
| flow_setup | at least 0 ns | +0.024 ns | flow's slow and fast corners, 5% derate | none (OpenROAD) |
| flow_hold | at least 0 ns | +0.106 ns | flow's slow and fast corners, 5% derate | none (OpenROAD) |
| amplitude_mismatch (stretch) | at most 0.35 dB | 1.48, 2.52, 18.7 (no lock), 1.14 dB | tt, ss_cold, ss_hot, ff_hot | no core in the bench |
| coarse_states (stretch) | at most 3 deg | 66.8 deg | tt | no core in the bench |
| first_bit_settled (the project's own) | at most 0.1 deg | 0.043, 0.012, 0.209, 0.079 deg | tt, ss_cold, ss_hot, ff_hot | extracted |
| second_bit_settled (the project's own) | at most 0.1 deg | at most 0.006 deg | tt, ss_cold, ss_hot, ff_hot | extracted |

The lock and coarse benches load the paths with the cal_swap taps' schematic, not the core.
On the schematic core the previous clean-clone run (commit bdc0cca, 2026-12-20) met decision
at every corner with errors of 0.80, 0.32, 0.78 and 0.73 deg and offset_after_swap on all 30
samples (worst 0.94 deg), which the extracted core does not repeat yet.

The decide bench feeds the reference path through about 4 ohm of extra input routing, so
alignment falls a few codes and a fraction away from the reference code, as it will between
real paths. It finds the two codes that bracket alignment from phases taken with cal_en high,
so that the reference path's half-LSB element is on as in a detection, runs a detection at the
upper code and then at the lower one, and measures both codes with cal_en low. The error is
that of the code the comparator selects, so it holds the quantization (at most half an LSB) and
any wrong decision. Phases are read as the 49.5 GHz component over 48 output cycles.

The drawn core (signoff/cal_core.toml) is 89.6 by 592.5 um. It has no DRC error and matches its
schematic in LVS. The two holds are one drawn cell placed twice, the second time mirrored, each
with its own track driver, a 64 fF boost capacitor against the 11.9 fF of its drawn gate, and
its control line up its own edge of the core. A vss line runs between the 0.2 V bias line and
the swap lines. On the extracted netlist every coupling of a control line into bias, tail_gate,
held_a or held_b equals its mirror within 0.05 fF (doc/failures.rst has the table). Magic lists
every finger of a MOS as a device, which tripled the cost of a step, so `make extracted` joins
the parallel fingers of each device again (lo_align/extracted.py) and every bench simulates that
netlist, which signoff checks against the schematic as it checks Magic's.

The core's own row, the offset after swapping on the extracted core alone, still misses: 1.198
deg at tt and 1.130 deg at ss_cold, with the comparator deciding at a held difference of 7.4
and 6.1 mV, because its latch nodes and the hold outputs are not drawn as mirror pairs yet. The
planted layout fault that swaps a 12 um swap switch for a 10 um one is caught by LVS. The
second, hold B's control line routed up the wrong edge, cannot be caught while the row fails
without it, and stands in signoff/pending.

The project's own rows (signoff/lo_align_checks.toml, same CI run) end SIGNOFF OPEN. They run
the leaf blocks as schematics. The trim bank's LSB of output phase at 49.5 GHz is 1.60, 1.82
and 1.28 deg at tt, ss_cold and ff_hot (1.2 to 1.8), so it misses at ss_cold and stands in
signoff/pending, with a DNL of at most 0.084 LSB (under 0.15) and a half-LSB element of 0.44
to 0.48 LSB (0.35 to 0.65). They hold the comparator to 0.68 ns for 1 mV at ss_cold (1 ns),
and the controller to 58 clocks from reset release to done. The plan's block budgets are rows
there too. The preamplifier's gain (23.4 to 26.8 over the corners), its signed input offset
(-5.26 to +5.72 mV at the mean less and plus 3 sigma of 30 samples, against 6), the hold
mismatch (-0.69 to +0.69 mV against 2), the low-pass residue (at most 8.9e-4 against 1e-3) and
rejection (at least 63.0 dB against 50) and the holds' tracking and droop are binding and met. The detector's gain (20 mV per radian at ss_cold against 50), the LO amplitude at its
gates and channels, the swap loss and the preamplifier's bandwidth and linear range are stretch
rows that miss, and the driver's AM-to-PM (0.16 deg per dB at ff_hot) now meets its 0.2.
doc/corners.rst has the calibration blocks, the trim bank and the lock bench at crossings of the
ranges that the locked corners leave out.

The core is brought up before the first bit. Its reference, the detector's gate bias and the
0.2 V bias line each draw 80 uA, and the controller runs one bit without a strobe before the
search, so the first bit finds the core, the holds and the bias lines as every later bit does.
The start-up bench of signoff/lo_align.toml runs the extracted core with the bias block and the
controller from power-up, the steered path 3 degrees ahead at 0.3 V p-p of LO, and judges the
first and second bits' held differences against the third's (first_bit_settled and
second_bit_settled, at most 0.1 deg each, in the table above). The first bit misses at ss_hot,
where the least LO gives only 4.7 mV per degree, and stands in signoff/pending.

The planted circuit fault of signoff/lo_align.toml ties the gate of the core's reference switch
to vdd_cal in the schematic and the layout alike, so the extracted core keeps drawing its
reference current after calibration. The idle bench catches it (cal_current_after_done): 102.1
uA against 5 at ff_hot in a run of the faulted copy of commit 08a1709.

The controller's rows run once, since no analog corner bears on them. Its self-checking
testbench (benches/ctrl_logic_tb.sv, in Icarus) runs 1000 searches with the steered path -6 to
+37 LSB ahead, drawn with a fixed seed, a quarter of them each with a reset, an enable drop or a
coarse change landing at a random phase, around a model of the comparator whose decision
reaches the controller up to 3.5 ns after the strobe. It checks the code held against the
nearest code and the sequence on every clock, and finds every bit both kept and cleared. The
reset test (benches/ctrl_reset_tb.sv) drives every input unknown under reset and counts output
bits left X or Z under reset and for 100 clocks after its release. `make flow` runs the PDK's
stock OpenROAD flow on the controller with a 2 ns clock and times the routed result with its
parasitics at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, each loaded
alone, with a 5% derate. Two planted logic faults are caught: hold A's window one clock too
wide (logic_bench) and the done flop left out of the reset (logic_reset).

## Commands

The main job, a full search from reset at the typical corner with both paths on transistors
and the controller co-simulated:

    make align

The tests, which CI runs: the measurement code's pytest tests, the core's layout, and
`signoff run` on every configuration in signoff/, side by side, with one core each for the
project's own rows and the drawn core and the rest for the specification's:

    make test

The bench times of each configuration are printed at the end, and .ci/run prints the whole
time. The table below is from the clean-clone run of commit 4a720ce, which took 45 minutes on 8
cores with nothing else running, under the 80 that the project aims at and over the
specification's aim of 30, and 288 CPU minutes in the benches. The run of commit 3406cd4 took
71 minutes on the same kind of machine, with align at 40.9 CPU minutes against 24.9 here, so the
times vary by more than half from run to run.

| bench | runs | CPU minutes | longest run, minutes |
|---|---|---|---|
| align | 1 | 24.9 | 24.9 |
| decide | 4 | 102.3 | 31.4 |
| offset | 30 | 70.3 | 3.0 |
| startup | 4 | 15.7 | 4.4 |
| lock | 4 | 22.0 | 10.8 |
| coarse | 1 | 1.7 | 1.7 |
| idle | 1 | 0.8 | 0.8 |
| flow | 1 | 1.2 | 1.2 |
| logic | 1 | under 0.1 | under 0.1 |
| offset on the extracted core (cal_core) | 2 | 7.3 | 4.9 |
| trim (lo_align_checks) | 3 | 22.8 | 10.5 |
| other block benches (lo_align_checks) | 43 | 18.4 | 2.1 |

decide runs at the configuration's reltol of 1e-4 because 1e-3 moved its bracket by a code on
the extracted core. ss_hot and ff_hot ended early on the errors in the results table. The
cal_core run also holds the planted faults' reruns (about 4 more minutes), and lo_align those of
its three faults (about 1 minute).

`signoff` is a tool that the project needs. It is installed on the development machines and
is not part of this repository. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Other targets: `make ctrl` builds the controller's co-simulation library with Verilator,
`make layout` draws the calibration core into build/gds/cal_core.gds with the kit's Python
($PYTHON_EXE, which has the klayout module), `make extracted` extracts it and joins the parallel
fingers into build/extracted/cal_core_joined.spice, which every bench simulates,
`make logic` runs the controller's Icarus testbenches, `make flow` takes the controller through
the PDK's stock OpenROAD flow into build/flow and times it, `make long` runs the full search at
every corner (below), and `make crossings` runs each block's shortest bench at the crossed
corners of doc/corners.rst.

## Full search at every corner

`make long` runs the align bench at each corner, one corner a core, with ref_trim at 01010 so
that the decisions alternate, both paths on transistors, the core extracted and the controller
co-simulated. No run at 01010 is recorded yet. The table below is from the earlier runs at
ref_trim 10000, the application's tie, made on the tree of commit 08a1709 with
`.option minbreak=1e-14` added to the deck, each alone on one thread of a loaded machine. ff_hot
gave the same figures without it.

| corner | band code | code held | error after done | power | wall time |
|---|---|---|---|---|---|
| tt | 3 | 17 | 0.48 deg | 62.3 mW | 41 min |
| ss_cold | 1 | 17 | 0.65 deg | 41.6 mW | 46 min |
| ss_hot | 1 | 16 | 0.37 deg | 43.1 mW | 35 min |
| ff_hot | 5 | 17 | 0.025 deg | 85.8 mW | 42 min |

The power row is judged at tt alone. At ss_hot the lock bench finds no band code on which
both triplers lock with 0.15 V of output (tripler_lock in signoff/pending), so that corner's
figure is not a calibration of locked paths.

## Ports

| port | direction | description |
|---|---|---|
| lo_in_p, lo_in_n | in | sub-harmonic LO, 14.25 to 16.5 GHz, from a 50 ohm source, terminated on chip and shared by both paths |
| lo_ref_p, lo_ref_n | out | reference LO, 42.75 to 49.5 GHz, into the mixer-switch load |
| lo_str_p, lo_str_n | out | steered LO into an identical load |
| coarse[3:0] | in | coarse state of the steered path, nominally 22.5 degrees of output phase per step (the coarse_states row of the results gives how far the states land from it); ignored until done |
| band[3:0] | in | tripler band of both paths, by corner and frequency (table below); a change needs a new calibration |
| enable | in | powers the LO paths; a rising edge starts a calibration |
| reset_n | in | low clears done and trim; the calibration restarts when it is released with enable high |
| clk | in | 500 MHz logic clock |
| ibias | in | 100 uA reference current, mirrored to every tail |
| ref_trim[4:0] | in | static trim of the reference path; tie to 10000 in the application, as the align bench does. Other benches set other codes |
| done | out | high once the trim is held |
| trim[4:0] | out | held trim code |
| vdd, vdd_cal, vdd_dig, vss | supply | LO paths, calibration blocks, controller; 1.08 to 1.32 V each |

The band code depends on the corner, and a neighbouring code may not hold lock at every coarse
state. The lock bench locked both paths at coarse 0 and 15 on these codes (clean-clone CI runs of
commits 3406cd4 and 4a720ce alike, LO paths as schematics):

| corner | 42.75 GHz | 49.5 GHz |
|---|---|---|
| tt | 12 | 3 |
| ss_cold | 8 | 1 |
| ss_hot | none locks | none locks |
| ff_hot | 15 | 5 |

## Calibration sequence

After enable rises (or reset_n is released with enable high) the controller parks the steered
path at coarse state 0 and raises cal_en, which powers the calibration blocks and switches a
half-LSB element into the reference path, so the search ends on the code nearest alignment.
The synchronisers and the start edge take 3 clocks. Then come a bit without a strobe, while
the triplers lock and the calibration core powers up, and the 5 bits of the search, 9 clocks
each:

| clocks | swap | action |
|---|---|---|
| 1 | 0 (reference on the quadrature port) | from the second bit on, the previous bit is kept or cleared and this bit's trial code is set, both at the end of the clock |
| 2 to 4 | 0 | hold A tracks |
| 5 | 1 (steered on the quadrature port) | |
| 6 to 8 | 1 | hold B tracks |
| 9 | 1 | the comparator is strobed |

dec high keeps a bit. The controller takes dec two edges after the strobe rises, because one
clock does not hold the strobe's path into the core, the comparator's 1 ns and the trim logic at
the slow corner, so the trial code's phase step settles while hold A tracks. The last bit's
decision takes one more clock. The core's bias lines and preamplifier take about 20 ns from
cal_en at ss_cold, and the bit without a strobe leaves the holds and the bias lines as every
later bit finds them, so the first bit of the search is decided like the others. done rises 58
clocks (116 ns) after reset release. cal_en then falls, the calibration core draws only
leakage from vdd_cal, and coarse[3:0] steers the held trim.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; lo_path, cal_core and lo_align are the parents |
| rtl/ | the controller in SystemVerilog and its Verilator co-simulation wrapper |
| flow/ | the controller's configuration, constraints and run script for the PDK's stock OpenROAD flow |
| benches/ | ngspice decks of the benches that signoff runs, and the controller's Icarus testbenches |
| lo_align/ | Python measurement code for the benches, and the joining of the extracted core's fingers |
| models/ | the lumped tank and peaking coil (the PDK has no inductor model) |
| layout/ | the klayout.db script that draws the calibration core, and the one that renders doc/cal_core_layout.png |
| signoff/ | sign-off configuration, the locked limits (a copy) and the pending list |
| doc/ | design review, design failures, crossed corners |
| tests/ | pytest tests of the measurement code; tests/cases/ holds the crossed-corner configuration, tests/faults/ the planted faults |
