import math

import numpy as np
import pytest

from lo_align import measure
from lo_align.measure import MeasureError

F_OUT = 49.5e9
STEP = 0.25e-12


def sine(frequency, phase_deg, stop=4e-9, amplitude=0.3):
    time = np.arange(0.0, stop, STEP)
    return time, amplitude * np.sin(2 * math.pi * frequency * time + math.radians(phase_deg))


# Crossings

def test_crossings_of_a_known_sine():
    time, signal = sine(F_OUT, 0.0, stop=1e-9)
    rising = measure.crossings(time, signal, rising=True)
    falling = measure.crossings(time, signal, rising=False)
    period = 1 / F_OUT
    assert np.allclose(np.diff(rising), period, rtol=1e-4)
    assert rising[0] == pytest.approx(period, abs=1e-14)
    assert falling[0] == pytest.approx(period / 2, abs=1e-14)


def test_crossings_reject_nan_and_mismatched_lengths():
    time, signal = sine(F_OUT, 0.0, stop=0.2e-9)
    bad = signal.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        measure.crossings(time, bad)
    with pytest.raises(MeasureError):
        measure.crossings(time[:-1], signal)


# Phase between two outputs

@pytest.mark.parametrize("lead", [30.0, -30.0, 3.0, 170.0, -170.0])
def test_phase_lead_has_the_right_sign_and_size(lead):
    time, reference = sine(F_OUT, 0.0)
    _, shifted = sine(F_OUT, lead)
    answer = measure.phase_lead_deg(time, shifted, reference, F_OUT, 1e-9, 4e-9)
    assert answer == pytest.approx(lead, abs=0.05)


def test_phase_lead_catches_a_wrong_frequency():
    time, reference = sine(F_OUT, 0.0)
    _, shifted = sine(F_OUT, 20.0)
    wrong = measure.phase_lead_deg(time, shifted, reference, F_OUT / 2, 1e-9, 4e-9)
    assert abs(wrong - 20.0) > 5.0


def test_phase_lead_needs_cycles():
    time, reference = sine(F_OUT, 0.0)
    with pytest.raises(MeasureError):
        measure.phase_lead_deg(time, reference, reference, F_OUT, 1e-9, 1.02e-9)


# Drift

def test_drift_needs_enough_cycles():
    with pytest.raises(MeasureError):
        measure.drift_deg([0.0] * 50, 100)


# Settling

def test_settle_time_of_a_known_exponential():
    times = np.arange(0, 20e-9, 20e-12)
    values = 30.0 * np.exp(-times / 1e-9)
    expected = 1e-9 * math.log(30.0 / 2.0)
    assert measure.settle_time(times, values, 2.0, 50) == pytest.approx(expected, abs=25e-12)


def test_settle_time_of_a_falling_and_a_rising_start_agree():
    times = np.arange(0, 20e-9, 20e-12)
    up = 5.0 - 30.0 * np.exp(-times / 1e-9)
    down = 5.0 + 30.0 * np.exp(-times / 1e-9)
    assert measure.settle_time(times, up, 2.0, 50) == pytest.approx(
        measure.settle_time(times, down, 2.0, 50), abs=1e-15)


def test_settle_time_fails_on_a_moving_series():
    times = np.arange(0, 20e-9, 20e-12)
    with pytest.raises(MeasureError):
        measure.settle_time(times, times * 1e10, 2.0, 50)


# Amplitude ratio and worst case

def test_ratio_db_in_both_orders():
    assert measure.ratio_db(0.3, 0.27) == pytest.approx(0.915, abs=0.01)
    assert measure.ratio_db(0.27, 0.3) == pytest.approx(0.915, abs=0.01)
    with pytest.raises(MeasureError):
        measure.ratio_db(0.0, 0.3)


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert measure.worst([0.5, -2.0, 1.0]) == 2.0
    assert measure.worst([1.0, -2.0, 0.5][::-1]) == 2.0
    assert measure.worst([3.0, 1.0]) == measure.worst([1.0, 3.0]) == 3.0
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])


# wrdata files

def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n 2e-12 5 6\n")
    columns = measure.read_wrdata(path, ["v(a)", "v(b)"])
    assert list(columns["v(b)"]) == [2.0, 4.0, 6.0]
    assert columns["time"][-1] == 2e-12


def test_read_wrdata_rejects_missing_and_garbled_input(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1\n 1e-12 x\n 2e-12 3\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled, ["v(a)"])
    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n 0 1\n 1e-12 2\n 2e-12 3\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(short, ["v(b)"])


# Delay phase and phasors

def test_delay_phase_of_a_late_output_is_positive():
    time, early = sine(F_OUT, 0.0)
    _, late = sine(F_OUT, -30.0)
    _, phase_early = measure.delay_phase_deg(measure.crossings(time, early), F_OUT)
    _, phase_late = measure.delay_phase_deg(measure.crossings(time, late), F_OUT)
    assert measure.wrap_deg(phase_late[-1] - phase_early[-1]) == pytest.approx(30.0, abs=0.05)


def test_delay_phase_smoothing_removes_a_three_cycle_pattern():
    edges = np.arange(60) / F_OUT + np.tile([0.0, 1e-12, -1e-12], 20)
    _, raw = measure.delay_phase_deg(edges, F_OUT)
    _, smooth = measure.delay_phase_deg(edges, F_OUT, smoothing=3)
    assert raw.max() - raw.min() > 30.0
    assert smooth.max() - smooth.min() < 1e-6


def test_phasor_gives_amplitude_and_phase():
    time, signal = sine(F_OUT, 0.0, amplitude=0.3)
    stop = 100 / F_OUT
    value = measure.phasor(time, signal + 0.5, F_OUT, 0.0, stop)
    assert abs(value) == pytest.approx(0.3, rel=0.01)
    # sin is cos delayed by 90 degrees
    assert math.degrees(np.angle(value)) == pytest.approx(-90.0, abs=0.5)
    _, doubled = sine(2 * F_OUT, 0.0, amplitude=0.3)
    assert abs(measure.phasor(time, doubled, F_OUT, 0.0, stop)) < 0.01
