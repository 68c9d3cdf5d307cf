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


def trim_waveforms(lags_deg, frequency=49.5e9, spur=0.0):
    """Reference and steered outputs whose steered phase lags by lags_deg[slot] in each slot.

    Both carry a spur at the tripler's drive frequency, a third of the output.
    """
    time = np.arange(0.0, post.TRIM_FIRST + (post.TRIM_CODES + 1) * post.TRIM_SLOT + 0.05e-9, STEP)
    slot = np.clip(np.floor((time - post.TRIM_FIRST) / post.TRIM_SLOT), 0, post.TRIM_CODES).astype(int)
    drive = spur * np.cos(2 * math.pi * frequency / 3 * time + 1.0)
    reference = 0.3 * np.cos(2 * math.pi * frequency * time) + drive
    steered = 0.3 * np.cos(2 * math.pi * frequency * time - np.radians(np.asarray(lags_deg)[slot])) + drive
    return time, reference, steered


def run_trim(tmp_path, monkeypatch, capsys, time, reference, steered):
    with open(tmp_path / "trim_wave.txt", "w") as handle:
        handle.write("time v(rp)-v(rn) v(sp2)-v(sn2)\n")
        for row in zip(time, reference, steered):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    status = post.main(["trim"])
    printed = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in printed.splitlines())


def test_trim_phases_follow_a_known_delay_per_slot():
    time, reference, steered = trim_waveforms(1.5 * np.arange(post.TRIM_CODES + 1), spur=0.1)
    phases = post.trim_phases(time, reference, steered)
    assert np.diff(phases) == pytest.approx(-1.5 * np.ones(post.TRIM_CODES), abs=0.005)


def test_trim_figures_of_a_known_bank(tmp_path, monkeypatch, capsys):
    # 1.5 degrees a code, 0.2 LSB extra at the MSB step, and a half-LSB element of 0.6 LSB
    # that delays the reference path
    delay = 1.5 * np.arange(post.TRIM_CODES) + 0.3 * (np.arange(post.TRIM_CODES) >= 16)
    time, reference, steered = trim_waveforms(np.concatenate([[-0.9], delay]), spur=0.1)
    status, figures = run_trim(tmp_path, monkeypatch, capsys, time, reference, steered)
    assert status == 0
    lsb = (31 * 1.5 + 0.3) / 31
    assert float(figures["lsb_deg"]) == pytest.approx(lsb, abs=0.002)
    assert float(figures["dnl_lsb"]) == pytest.approx(1.8 / lsb - 1, abs=0.003)
    assert float(figures["span_deg"]) == pytest.approx(46.8, abs=0.01)
    assert float(figures["half_lsb_deg"]) == pytest.approx(0.9, abs=0.002)
    assert float(figures["half_lsb"]) == pytest.approx(0.9 / lsb, abs=0.002)


def test_trim_dnl_of_a_short_step(tmp_path, monkeypatch, capsys):
    # the MSB step is 0.6 degrees short, so its DNL is negative and every other one small and positive
    delay = 1.5 * np.arange(post.TRIM_CODES) - 0.6 * (np.arange(post.TRIM_CODES) >= 16)
    time, reference, steered = trim_waveforms(np.concatenate([[-0.75], delay]), spur=0.1)
    status, figures = run_trim(tmp_path, monkeypatch, capsys, time, reference, steered)
    assert status == 0
    lsb = (31 * 1.5 - 0.6) / 31
    assert float(figures["lsb_deg"]) == pytest.approx(lsb, abs=0.002)
    assert float(figures["dnl_lsb"]) == pytest.approx(1 - 0.9 / lsb, abs=0.003)


def test_trim_figures_keep_the_sign_of_a_reversed_bank(tmp_path, monkeypatch, capsys):
    # the codes advance the steered path while the half-LSB element still delays the reference
    lags = np.concatenate([[-0.75], -1.5 * np.arange(post.TRIM_CODES)])
    time, reference, steered = trim_waveforms(lags)
    status, figures = run_trim(tmp_path, monkeypatch, capsys, time, reference, steered)
    assert status == 0
    assert float(figures["lsb_deg"]) == pytest.approx(-1.5, abs=0.002)
    assert float(figures["half_lsb"]) == pytest.approx(-0.5, abs=0.002)


def test_trim_phases_fail_on_a_dead_output():
    time, reference, steered = trim_waveforms(np.zeros(post.TRIM_CODES + 1))
    with pytest.raises(measure.MeasureError):
        post.trim_phases(time, reference, 0.01 * steered)


def test_trim_phases_fail_on_a_short_waveform():
    time, reference, steered = trim_waveforms(np.zeros(post.TRIM_CODES + 1))
    short = time < post.TRIM_FIRST + post.TRIM_CODES * post.TRIM_SLOT
    with pytest.raises(measure.MeasureError):
        post.trim_phases(time[short], reference[short], steered[short])


def test_trim_fails_on_a_missing_or_garbled_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["trim"]) == 1
    (tmp_path / "trim_wave.txt").write_text("time v(rp)-v(rn) v(sp2)-v(sn2)\n0 0.1 0.1\n1e-12 0.2 nan?\n2e-12 0.1 0.1\n")
    assert post.main(["trim"]) == 1
    assert "=" not in capsys.readouterr().out


def test_post_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["align"]) == 1
    assert post.main(["nonsense"]) == 2
    assert "=" not in capsys.readouterr().out
