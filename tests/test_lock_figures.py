import math

import numpy as np
import pytest

from lo_align import measure, post

STEP = 0.5e-12


def test_settled_swing_reads_the_last_cycles_only():
    frequency = 49.5e9
    time = np.arange(0.0, 6e-9, STEP)
    # 0.2 V amplitude early, 0.5 V over the last 3 ns
    amplitude = np.where(time < 3e-9, 0.2, 0.5)
    signal = amplitude * np.sin(2 * math.pi * frequency / 3 * time)
    assert post.settled_swing(time, signal, frequency) == pytest.approx(1.0, rel=0.01)


def test_settled_mean_of_a_tail_current_with_ripple():
    frequency = 42.75e9
    time = np.arange(0.0, 6e-9, STEP)
    current = 4e-3 + 1e-3 * np.sin(2 * math.pi * 2 * frequency * time)
    current[time < 2e-9] = 9e-3
    assert post.settled_mean(time, current, frequency) == pytest.approx(4e-3, rel=0.01)


def test_lock_fails_on_a_file_without_the_tail_columns(tmp_path, capsys):
    time = np.arange(0.0, 4e-9, STEP)
    wave = 0.3 * np.sin(2 * math.pi * 49.5e9 * time)
    for name in post.LOCK_FILES:
        with open(tmp_path / name, "w") as handle:
            handle.write("time " + " ".join(post.LOCK_COLUMNS) + "\n")
            for row in zip(time, wave, wave):
                handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    with pytest.raises(measure.MeasureError):
        post.lock(str(tmp_path), 1.2, 1.2)
    assert "tail" not in capsys.readouterr().out


def write_lock_files(folder, tails):
    """Both lock files, locked sines, with the given (reference, steered) tail currents."""
    frequency_of = post.LOCK_FILES
    for (name, frequency), (tail_ref, tail_str) in zip(frequency_of.items(), tails):
        time = np.arange(0.0, 4e-9, STEP)
        wave = 0.3 * np.sin(2 * math.pi * frequency * time)
        stage3 = 0.5 * np.sin(2 * math.pi * frequency / 3 * time)
        columns = [time, wave, wave, stage3, 0.8 * stage3, np.full_like(time, tail_ref), np.full_like(time, tail_str)]
        with open(folder / name, "w") as handle:
            handle.write("time " + " ".join(post.LOCK_COLUMNS + post.LOCK_EXTRA) + "\n")
            for row in zip(*columns):
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.mark.parametrize("tails", [((4e-3, 5e-3), (6e-3, 3e-3)), ((6e-3, 3e-3), (4e-3, 5e-3))])
def test_lock_prints_the_larger_tail_current_in_either_order(tmp_path, capsys, tails):
    write_lock_files(tmp_path, tails)
    post.lock(str(tmp_path), 1.2, 1.2)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["tail_ref_ma"]) == pytest.approx(6.0, abs=0.01)
    assert float(figures["tail_str_ma"]) == pytest.approx(5.0, abs=0.01)
    assert float(figures["stage3_spread_pct"]) == pytest.approx(20.0, abs=0.5)


def locked_output(time, frequency, phase_deg, amplitude, settle, offset=0.0):
    """An output whose phase starts 30 degrees late, settles with time constant `settle`,
    and runs `offset` (relative) off frequency."""
    error = 30.0 * np.exp(-time / settle)
    angle = 2 * math.pi * frequency * (1 + offset) * time - np.radians(phase_deg + error)
    return amplitude * np.sin(angle)


def write_locked_files(folder, steered_amplitudes):
    """Reference outputs of 0.3 V, steered outputs of the given amplitudes.

    At 42.75 GHz the reference runs 1e-5 fast, 0.356 degrees over the 99 cycles that drift
    spans. At 49.5 GHz the steered output settles slowest and lags 338.7 degrees.
    """
    time = np.arange(0.0, 6e-9, STEP)
    for (name, frequency), steered_amplitude in zip(post.LOCK_FILES.items(), steered_amplitudes):
        if frequency < 45e9:
            reference = locked_output(time, frequency, 10.0, 0.3, 0.2e-9, offset=1e-5)
            steered = locked_output(time, frequency, 10.0, steered_amplitude, 0.2e-9)
        else:
            reference = locked_output(time, frequency, 10.0, 0.3, 0.2e-9)
            steered = locked_output(time, frequency, 348.7, steered_amplitude, 0.5e-9)
        stage3 = 0.5 * np.sin(2 * math.pi * frequency / 3 * time)
        tail = np.full_like(time, 4e-3)
        with open(folder / name, "w") as handle:
            handle.write("time " + " ".join(post.LOCK_COLUMNS + post.LOCK_EXTRA) + "\n")
            for row in zip(time, reference, steered, stage3, stage3, tail, tail):
                handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.mark.parametrize("steered_amplitudes", [(0.24, 0.33), (0.33, 0.24)])
def test_lock_figures_of_known_outputs(tmp_path, capsys, steered_amplitudes):
    write_locked_files(tmp_path, steered_amplitudes)
    post.lock(str(tmp_path), 1.2, 1.2)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["drift_deg"]) == pytest.approx(360 * 1e-5 * 99, abs=0.03)
    # the slowest output is within 2 degrees once 30 exp(-t / 0.5 ns) < 2, less the enable time
    assert float(figures["start_ns"]) == pytest.approx(0.5 * math.log(15.0) - post.ENABLE_AT * 1e9, abs=0.03)
    # 0.3 against 0.24 V is the larger mismatch, whichever edge it is on
    assert float(figures["amplitude_mismatch_db"]) == pytest.approx(20 * math.log10(0.3 / 0.24), abs=0.02)
    assert float(figures["coarse15_shift_deg"]) == pytest.approx(338.7, abs=0.05)
    assert float(figures["coarse_shift_deg"]) == pytest.approx(1.2, abs=0.05)
    assert float(figures["min_amplitude_v"]) == pytest.approx(0.24, abs=0.003)
