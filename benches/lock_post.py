#!/usr/bin/env python3
"""Lock figures from the waveforms that benches/lock.spice writes."""
import math
import os
import sys

import numpy as np

ENABLE_S = 0.31e-9
CYCLES = 100
SETTLE_DEG = 2.0
FREQUENCIES = {"lock_low.txt": 42.75e9, "lock_high.txt": 49.5e9}


def rising_crossings(time, signal):
    index = np.where((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def output_phase(time, signal, frequency):
    """Output phase against three times the input phase, in degrees, one value per input period.

    The tripler output carries spurs at the input frequency, so single crossings wobble with a
    period of three output cycles. Averaging three neighbouring crossings removes that pattern.
    """
    crossings = rising_crossings(time, signal)
    if len(crossings) < CYCLES + 3:
        raise ValueError("too few output cycles")
    phase = np.degrees(np.unwrap(2 * math.pi * ((crossings * frequency) % 1.0)))
    averaged = np.convolve(phase, np.ones(3) / 3, mode="valid")
    return crossings[1:-1], averaged


def lock_figures(time, signal, frequency):
    crossings, phase = output_phase(time, signal, frequency)
    window = crossings > crossings[-1] - CYCLES / frequency
    final = phase[window].mean()
    drift = phase[window].max() - phase[window].min()
    outside = np.where(np.abs(phase - final) > SETTLE_DEG)[0]
    start = crossings[outside[-1]] - ENABLE_S if len(outside) else 0.0
    tail = time > crossings[-1] - CYCLES / frequency
    amplitude = fundamental_amplitude(time[tail], signal[tail], frequency)
    return drift, max(start, 0.0), final, amplitude


def fundamental_amplitude(time, signal, frequency):
    angle = 2 * math.pi * frequency * time
    weight = np.gradient(time)
    span = weight.sum()
    cosine = np.sum(signal * np.cos(angle) * weight) / span
    sine = np.sum(signal * np.sin(angle) * weight) / span
    return 2 * math.hypot(cosine, sine)


def read_waveforms(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 4 or data.shape[0] < 1000:
        raise ValueError(f"{path}: unexpected waveform table")
    return data[:, 0], data[:, 1], data[:, 3]


def main(folder):
    drift = start = mismatch = 0.0
    smallest = math.inf
    shift = None
    for name, frequency in FREQUENCIES.items():
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            print(f"lock_post: {name} missing, no band code locked at {frequency / 1e9:g} GHz")
            return 1
        time, reference, steered = read_waveforms(path)
        ref = lock_figures(time, reference, frequency)
        steer = lock_figures(time, steered, frequency)
        drift = max(drift, ref[0], steer[0])
        start = max(start, ref[1], steer[1])
        mismatch = max(mismatch, abs(20 * math.log10(ref[3] / steer[3])))
        smallest = min(smallest, ref[3], steer[3])
        print(f"lock_post: {frequency / 1e9:g} GHz reference drift {ref[0]:.2f} deg, start {ref[1] * 1e9:.2f} ns,"
              f" amplitude {ref[3]:.3f} V; steered drift {steer[0]:.2f} deg, start {steer[1] * 1e9:.2f} ns,"
              f" amplitude {steer[3]:.3f} V")
        if name == "lock_high.txt":
            # Larger coarse codes delay the steered path, so its phase lags the reference.
            lag = (steer[2] - ref[2]) % 360.0
            shift = abs((lag - 337.5 + 180.0) % 360.0 - 180.0)
    print(f"drift_deg = {drift:.3f}")
    print(f"start_ns = {start * 1e9:.3f}")
    print(f"amplitude_mismatch_db = {mismatch:.3f}")
    print(f"coarse_shift_deg = {shift:.3f}")
    print(f"min_amplitude_v = {smallest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
