import math

import numpy as np
import pytest

from lo_align import measure, post

STEP = 0.5e-12


def tripler_output(frequency, phase_deg, amplitude, stop, settle=0.0):
    """A locked output whose phase starts 30 degrees off and settles exponentially."""
    time = np.arange(0.0, stop, STEP)
    error = 30.0 * np.exp(-time / settle) if settle else 0.0
    angle = 2 * math.pi * frequency * time - np.radians(phase_deg + error)
    return time, amplitude * np.sin(angle)


def test_lock_case_of_a_settling_output():
    frequency = 49.5e9
    time, signal = tripler_output(frequency, 40.0, 0.4, 8e-9, settle=0.5e-9)
    drift, start, final, amplitude = post.lock_case(time, signal, frequency)
    assert drift < 0.05
    # within 2 degrees of final once 30 exp(-t / 0.5 ns) < 2, less the enable time
    expected = 0.5e-9 * math.log(15.0) - post.ENABLE_AT
    assert start == pytest.approx(expected, abs=30e-12)
    assert amplitude == pytest.approx(0.4, rel=0.01)


def test_lock_case_sees_the_later_output_as_a_larger_phase():
    frequency = 42.75e9
    time, early = tripler_output(frequency, 10.0, 0.3, 6e-9)
    _, late = tripler_output(frequency, 40.0, 0.3, 6e-9)
    shift = post.lock_case(time, late, frequency)[2] - post.lock_case(time, early, frequency)[2]
    assert measure.wrap_deg(shift) == pytest.approx(30.0, abs=0.1)


def test_lock_case_of_an_unlocked_output_drifts():
    frequency = 49.5e9
    time, signal = tripler_output(frequency * 1.001, 0.0, 0.4, 6e-9)
    drift, start, _, _ = post.lock_case(time, signal, frequency)
    assert drift == pytest.approx(360 * 0.001 * 99, rel=0.05)
    assert start == post.NEVER_SETTLED


def test_trim_phases_follow_a_known_delay_per_slot():
    frequency = 49.5e9
    time = np.arange(0.0, post.TRIM_FIRST + (post.TRIM_CODES + 1) * post.TRIM_SLOT, STEP)
    slot = np.clip(np.floor((time - post.TRIM_FIRST) / post.TRIM_SLOT), 0, None)
    reference = 0.3 * np.cos(2 * math.pi * frequency * time)
    steered = 0.3 * np.cos(2 * math.pi * frequency * time - np.radians(1.5 * slot))
    phases = post.trim_phases(time, reference, steered, frequency)
    assert np.diff(phases) == pytest.approx(-1.5 * np.ones(post.TRIM_CODES), abs=0.06)


def test_trim_phases_fail_on_a_dead_output():
    frequency = 49.5e9
    time = np.arange(0.0, post.TRIM_FIRST + (post.TRIM_CODES + 1) * post.TRIM_SLOT, STEP)
    reference = 0.3 * np.cos(2 * math.pi * frequency * time)
    with pytest.raises(measure.MeasureError):
        post.trim_phases(time, reference, 0.01 * reference, frequency)


def test_post_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["align"]) == 1
    assert post.main(["nonsense"]) == 2
    assert "=" not in capsys.readouterr().out
