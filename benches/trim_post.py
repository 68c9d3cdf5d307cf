#!/usr/bin/env python3
"""Trim figures from the waveforms that benches/trim.spice writes."""
import math
import os
import sys

import numpy as np

FREQUENCY = 49.5e9
FIRST_S = 5.5e-9
SLOT_S = 1.5e-9
WINDOW_S = 30 / FREQUENCY
CODES = 32


def phasor(time, signal, start, stop):
    pick = (time >= start) & (time < stop)
    angle = 2 * math.pi * FREQUENCY * time[pick]
    return np.mean(signal[pick] * np.exp(-1j * angle))


def slot_phase(time, reference, steered, slot):
    """Steered output phase minus reference output phase over the end of one slot, in degrees."""
    stop = FIRST_S + (slot + 1) * SLOT_S
    start = stop - WINDOW_S
    ref = phasor(time, reference, start, stop)
    steer = phasor(time, steered, start, stop)
    return math.degrees(np.angle(steer / ref)), abs(ref), abs(steer)


def main(folder):
    path = os.path.join(folder, "trim_wave.txt")
    if not os.path.exists(path):
        print("trim_post: trim_wave.txt missing, the transient did not finish")
        return 1
    data = np.loadtxt(path)
    time, reference, steered = data[:, 0], data[:, 1], data[:, 3]
    if time[-1] < FIRST_S + (CODES + 1) * SLOT_S - 1e-12:
        print("trim_post: waveform ends early")
        return 1

    # slot 0 holds the half-LSB element on at code 0, slots 1 to 32 hold codes 0 to 31
    phases = []
    for slot in range(CODES + 1):
        phase, ref_amp, steer_amp = slot_phase(time, reference, steered, slot)
        if min(ref_amp, steer_amp) < 0.05:
            print(f"trim_post: slot {slot} has no output")
            return 1
        phases.append(phase)
    phases = np.degrees(np.unwrap(np.radians(np.array(phases))))
    half = phases[0] - phases[1]
    phases = phases[1:]

    # A larger code adds delay, so the steered phase falls code by code.
    delay = -(phases - phases[0])
    steps = np.diff(delay)
    lsb = (delay[-1] - delay[0]) / (CODES - 1)
    ideal = delay[0] + lsb * np.arange(CODES)
    inl = (delay - ideal) / lsb
    dnl = steps / lsb - 1
    for code in range(CODES):
        print(f"trim_post: code {code:2d} delay {delay[code]:8.3f} deg, INL {inl[code]:+.3f} LSB")
    print(f"trim_post: half-LSB element moves the reference by {half:+.3f} deg")
    print(f"trim_post: smallest step {steps.min():.3f} deg, largest {steps.max():.3f} deg")
    print(f"lsb_deg = {abs(lsb):.4f}")
    print(f"dnl_lsb = {np.abs(dnl).max():.4f}")
    print(f"span_deg = {abs(delay[-1] - delay[0]):.3f}")
    print(f"half_lsb_deg = {abs(half):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
