"""Figures from ngspice waveforms: phase, lock drift, settling and amplitude."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


# ngspice wrdata files

def read_wrdata(path, names):
    """Columns of a file written with wr_singlescale and wr_vecnames set.

    Returns a dict of numpy arrays keyed by 'time' and each name. A missing
    file, a missing column or a line that is not all numbers raises.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")

    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but ragged or wrong columns")

    columns = {"time": rows[:, 0]}
    for name in names:
        key = name.lower()
        if key not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = rows[:, header.index(key)]
    if np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return columns


# Crossings

def crossings(time, signal, rising=True, level=0.0):
    """Times where signal passes level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal differ in length or are too short")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("signal holds a NaN or infinity")

    before, after = signal[:-1], signal[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def window(values, start, stop):
    values = np.asarray(values)
    return values[(values >= start) & (values <= stop)]


# Phase

def wrap_deg(angle):
    """Angle folded into (-180, 180]."""
    folded = np.mod(np.asarray(angle, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(folded == -180.0, 180.0, folded)


def phase_lead_deg(time, lead, lag, frequency, start, stop):
    """Mean phase by which `lead` leads `lag`, both differential, in degrees.

    Each rising crossing of `lead` in the window is paired with the next rising
    crossing of `lag`; a positive answer means `lead` crosses first. The pairs
    are averaged as unit vectors, so a phase near 180 does not average to 0.
    """
    if frequency <= 0:
        raise MeasureError("frequency must be positive")
    period = 1.0 / frequency
    edges_lead = window(crossings(time, lead), start, stop - period)
    edges_lag = crossings(time, lag)
    if edges_lead.size < 3:
        raise MeasureError("fewer than 3 cycles in the window")

    delays = []
    for edge in edges_lead:
        later = edges_lag[edges_lag >= edge]
        if later.size == 0:
            break
        delays.append(later[0] - edge)
    if len(delays) < 3:
        raise MeasureError("the lagging signal has too few crossings")

    angle = 360.0 * frequency * np.asarray(delays)
    mean = math.degrees(math.atan2(np.mean(np.sin(np.radians(angle))),
                                   np.mean(np.cos(np.radians(angle)))))
    return float(wrap_deg(mean))


def delay_phase_deg(edges, frequency, smoothing=1):
    """Phase of crossing times against an ideal clock at `frequency`, unwrapped, in degrees.

    A later crossing gives a larger value. With smoothing = n, each value is the
    mean of n neighbouring crossings, which removes a pattern that repeats every
    n cycles (a tripler's output carries spurs at its drive frequency).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < smoothing + 2:
        raise MeasureError("too few crossings")
    phase = np.degrees(np.unwrap(2 * math.pi * np.mod(edges * frequency, 1.0)))
    if smoothing > 1:
        kernel = np.ones(smoothing) / smoothing
        phase = np.convolve(phase, kernel, mode="valid")
        trim = (smoothing - 1) // 2
        edges = edges[trim:trim + phase.size]
    return edges, phase


def phasor(time, signal, frequency, start, stop):
    """Complex amplitude of the component at `frequency` over a window.

    The window should hold whole cycles. The magnitude is the peak amplitude and
    the angle follows cos(2 pi f t + angle).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("fewer than 10 samples in the window")
    t, v = time[inside], signal[inside]
    rotated = v * np.exp(-2j * math.pi * frequency * t)
    return 2 * np.trapezoid(rotated, t) / (t[-1] - t[0])


def drift_deg(phases, cycles):
    """Peak-to-peak movement of the last `cycles` values."""
    phases = np.asarray(phases, dtype=float)
    if phases.size < cycles:
        raise MeasureError(f"only {phases.size} cycles, {cycles} needed")
    tail = phases[-cycles:]
    return float(tail.max() - tail.min())


def settle_time(times, values, tolerance, final_count):
    """First time after which values stay within tolerance of their final mean.

    The final value is the mean of the last `final_count` values. Raises when
    the series never settles.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.size <= final_count:
        raise MeasureError("series shorter than its final window")
    final = values[-final_count:].mean()
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] >= values.size - final_count:
        raise MeasureError("series still moving in its final window")
    return float(times[outside[-1] + 1])


# Amplitude ratio and worst case

def ratio_db(first, second):
    """Magnitude of first over second in dB."""
    if first <= 0 or second <= 0:
        raise MeasureError("amplitudes must be positive")
    return abs(20.0 * math.log10(first / second))


def worst(values):
    """Largest magnitude of a list, raising on an empty list or a NaN."""
    values = [abs(float(value)) for value in values]
    if not values or any(math.isnan(value) for value in values):
        raise MeasureError("no values, or a NaN among them")
    return max(values)
