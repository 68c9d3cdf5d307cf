"""Figures of the whole-circuit benches, read from the waveforms each run wrote.

Run as `python3 -m lo_align.post BENCH` from the project root, with
SIGNOFF_DIR naming the run folder. A figure that cannot be formed ends the
run with an error and prints nothing under its name.
"""

import os
import sys

import numpy as np

from lo_align import measure

F_OUT = 49.5e9


def environment():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_dig = float(os.environ.get("SIGNOFF_VDD_DIG", vdd))
    return folder, vdd, vdd_dig


def first_high(time, signal, level):
    above = np.nonzero(signal > level)[0]
    if above.size == 0:
        return None
    return float(time[above[0]])


def code_at(columns, names, level, index):
    return sum(1 << bit for bit, name in enumerate(names) if columns[name][index] > level)


def align(folder, vdd, vdd_dig):
    trims = [f"code{bit}" for bit in range(5)]
    columns = measure.read_wrdata(os.path.join(folder, "align_wave.txt"),
                                  ["lo_ref", "lo_str", "done_level", *trims, "i_vdd", "i_cal", "i_dig"])
    time = columns["time"]
    stop = float(time[-1])

    # done must rise and stay high
    done_at = first_high(time, columns["done_level"], vdd_dig / 2)
    if done_at is None:
        raise measure.MeasureError("done never rose")
    if np.any(columns["done_level"][time > done_at + 0.1e-9] < vdd_dig / 2):
        raise measure.MeasureError("done fell again")
    if stop - done_at < 9e-9:
        raise measure.MeasureError(f"only {(stop - done_at) * 1e9:.1f} ns after done")

    # phase over the last 5 ns, with the held code and cal_en low
    lead = measure.phase_lead_deg(time, columns["lo_str"], columns["lo_ref"], F_OUT, stop - 5e-9, stop)

    # supply power from reset release to done, every block on
    calibrating = (time > 4e-9) & (time < done_at)
    supply = -(columns["i_vdd"] * vdd + columns["i_cal"] * vdd + columns["i_dig"] * vdd_dig)
    power = np.trapezoid(supply[calibrating], time[calibrating]) / (time[calibrating][-1] - time[calibrating][0])

    print(f"error_deg = {abs(lead):.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"done_ns = {done_at * 1e9:.3f}")
    print(f"trim_code = {code_at(columns, trims, vdd_dig / 2, -1)}")


# Lock bench

LOCK_FILES = {"lock_low.txt": 42.75e9, "lock_high.txt": 49.5e9}
LOCK_COLUMNS = ["v(rp)-v(rn)", "v(sp2)-v(sn2)"]
LOCK_EXTRA = ["stage3_ref", "stage3_str", "tail_ref", "tail_str"]
ENABLE_AT = 0.31e-9
LOCK_CYCLES = 100
SETTLE_DEG = 2.0
NEVER_SETTLED = 999e-9


def lock_case(time, signal, frequency):
    """Drift, start time, final phase and amplitude of one locked output."""
    edges, phase = measure.delay_phase_deg(measure.crossings(time, signal), frequency, smoothing=3)
    drift = measure.drift_deg(phase, LOCK_CYCLES)
    try:
        start = measure.settle_time(edges, phase, SETTLE_DEG, LOCK_CYCLES) - ENABLE_AT
    except measure.MeasureError:
        # an output that never settles reports 999 ns, so the start row fails with a figure
        start = NEVER_SETTLED
    final = float(np.mean(phase[-LOCK_CYCLES:]))
    stop = float(edges[-1])
    amplitude = abs(measure.phasor(time, signal, frequency, stop - LOCK_CYCLES / frequency, stop))
    return drift, max(start, 0.0), final, amplitude


def settled_swing(time, signal, frequency):
    """Peak-to-peak of a waveform over the last LOCK_CYCLES output cycles."""
    last = time >= time[-1] - LOCK_CYCLES / frequency
    if np.count_nonzero(last) < 10:
        raise measure.MeasureError("too few points for a swing")
    return float(np.ptp(signal[last]))


def settled_mean(time, signal, frequency):
    """Time average over the last LOCK_CYCLES output cycles."""
    last = time >= time[-1] - LOCK_CYCLES / frequency
    if np.count_nonzero(last) < 10:
        raise measure.MeasureError("too few points for a mean")
    return float(np.trapezoid(signal[last], time[last]) / (time[last][-1] - time[last][0]))


def lock(folder, vdd, vdd_dig):
    drifts, starts, mismatches, amplitudes = [], [], [], []
    swings = {"stage3_ref": [], "stage3_str": []}
    tails = {"tail_ref": [], "tail_str": []}
    shift = error = None
    for name, frequency in LOCK_FILES.items():
        columns = measure.read_wrdata(os.path.join(folder, name), LOCK_COLUMNS + LOCK_EXTRA)
        time = columns["time"]
        reference = lock_case(time, columns[LOCK_COLUMNS[0]], frequency)
        steered = lock_case(time, columns[LOCK_COLUMNS[1]], frequency)
        drifts += [reference[0], steered[0]]
        starts += [reference[1], steered[1]]
        amplitudes += [reference[3], steered[3]]
        mismatches.append(measure.ratio_db(reference[3], steered[3]))
        if frequency == 49.5e9:
            # coarse 15 delays the steered path by 15 steps of 22.5 degrees
            shift = float(np.mod(steered[2] - reference[2], 360.0))
            error = abs(float(measure.wrap_deg(shift - 337.5)))
        for key in swings:
            swings[key].append(settled_swing(time, columns[key], frequency))
        for key in tails:
            tails[key].append(settled_mean(time, columns[key], frequency))

    # stage 3 runs at coarse 0 on the reference path and at coarse 15 on the steered path
    spreads = [abs(steered / reference - 1) for reference, steered in zip(swings["stage3_ref"], swings["stage3_str"])]

    print(f"drift_deg = {measure.worst(drifts):.3f}")
    print(f"start_ns = {measure.worst(starts) * 1e9:.3f}")
    print(f"amplitude_mismatch_db = {measure.worst(mismatches):.3f}")
    print(f"coarse_shift_deg = {error:.3f}")
    print(f"coarse15_shift_deg = {shift:.3f}")
    print(f"min_amplitude_v = {min(amplitudes):.4f}")
    print(f"stage3_coarse0_vpp = {min(swings['stage3_ref']):.4f}")
    print(f"stage3_coarse15_vpp = {min(swings['stage3_str']):.4f}")
    print(f"stage3_spread_pct = {100 * measure.worst(spreads):.2f}")
    print(f"tail_ref_ma = {max(tails['tail_ref']) * 1e3:.3f}")
    print(f"tail_str_ma = {max(tails['tail_str']) * 1e3:.3f}")


# Trim bench

TRIM_FIRST = 12.5e-9
TRIM_SLOT = 0.8e-9
TRIM_CODES = 32
TRIM_WINDOW_CYCLES = 9
TRIM_POINTS_PER_CYCLE = 32


def trim_phases(time, reference, steered, frequency=F_OUT):
    """Steered minus reference phase at the end of each slot, unwrapped, in degrees."""
    # The window holds whole cycles of the tripler's drive (a third of the output), so its
    # spurs cancel, and it is resampled onto whole cycles, so a short window stays exact.
    time = np.asarray(time, dtype=float)
    points = TRIM_WINDOW_CYCLES * TRIM_POINTS_PER_CYCLE
    phases = []
    for slot in range(TRIM_CODES + 1):
        stop = TRIM_FIRST + (slot + 1) * TRIM_SLOT
        grid = stop - (np.arange(points)[::-1] + 0.5) / (frequency * TRIM_POINTS_PER_CYCLE)
        if grid[0] < time[0] or stop > time[-1]:
            raise measure.MeasureError(f"slot {slot} lies outside the waveform")
        rotation = np.exp(-2j * np.pi * frequency * grid)
        ref = 2 * np.mean(np.interp(grid, time, reference) * rotation)
        steer = 2 * np.mean(np.interp(grid, time, steered) * rotation)
        if not np.isfinite(ref * steer) or min(abs(ref), abs(steer)) < 0.05:
            raise measure.MeasureError(f"slot {slot} has no output")
        phases.append(np.angle(steer / ref))
    return np.degrees(np.unwrap(phases))


def trim(folder, vdd, vdd_dig):
    columns = measure.read_wrdata(os.path.join(folder, "trim_wave.txt"), LOCK_COLUMNS)
    phases = trim_phases(columns["time"], columns[LOCK_COLUMNS[0]], columns[LOCK_COLUMNS[1]])

    # slot 0 is code 0 with the reference path's half-LSB element on, slots 1 to 32 are codes 0 to 31
    half = phases[0] - phases[1]
    delay = -(phases[1:] - phases[1])
    lsb = (delay[-1] - delay[0]) / (TRIM_CODES - 1)
    dnl = np.diff(delay) / lsb - 1

    # A bank that advances the steered path, or a half-LSB element that advances the
    # reference, would steer the search the wrong way, so both figures keep their sign.
    print(f"lsb_deg = {lsb:.4f}")
    print(f"dnl_lsb = {np.abs(dnl).max():.4f}")
    print(f"span_deg = {abs(delay[-1] - delay[0]):.3f}")
    print(f"half_lsb_deg = {half:.4f}")
    print(f"half_lsb = {half / lsb:.4f}")


BENCHES = {"align": align, "lock": lock, "trim": trim}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m lo_align.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](*environment())
    except (measure.MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
