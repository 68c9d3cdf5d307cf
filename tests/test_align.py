import math

import numpy as np
import pytest

from lo_align import post

STEP = 1e-12
TRIMS = [f"code{bit}" for bit in range(5)]


def write_align(folder, lead_deg=1.7, code=22, done_at=8e-9, stop=20e-9, done_drop=None):
    """A run that calibrates to `code`, with the steered output leading by lead_deg.

    The supplies draw 40, 10 and 2 mA while calibrating, and twice that before reset
    release and after done, so a wrong window shows in the power.
    """
    time = np.arange(0.0, stop, STEP)
    angle = 2 * math.pi * post.F_OUT * time
    reference = 0.3 * np.sin(angle)
    steered = 0.3 * np.sin(angle + math.radians(lead_deg))
    done = np.where(time > done_at, 1.08, 0.0)
    if done_drop is not None:
        done[time > done_drop] = 0.0
    bits = [np.full_like(time, 1.08 * ((code >> bit) & 1)) for bit in range(5)]
    scale = np.where((time > 4e-9) & (time < done_at), 1.0, 2.0)
    currents = [-40e-3 * scale, -10e-3 * scale, -2e-3 * scale]
    names = ["lo_ref", "lo_str", "done_level", *TRIMS, "i_vdd", "i_cal", "i_dig"]
    with open(folder / "align_wave.txt", "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        for row in zip(time, reference, steered, done, *bits, *currents):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_align(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD_DIG", "1.08")
    status = post.main(["align"])
    printed = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in printed.splitlines())


@pytest.mark.parametrize("lead", [1.7, -2.4])
def test_align_figures_of_a_known_run(tmp_path, monkeypatch, capsys, lead):
    write_align(tmp_path, lead_deg=lead)
    status, figures = run_align(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(figures["error_deg"]) == pytest.approx(abs(lead), abs=0.01)
    # 40 and 10 mA from 1.2 V, 2 mA from vdd_dig at 1.08 V
    assert float(figures["power_mw"]) == pytest.approx(62.16, abs=0.1)
    assert float(figures["done_ns"]) == pytest.approx(8.0, abs=0.002)
    assert int(figures["trim_code"]) == 22


def test_align_fails_when_done_falls_again(tmp_path, monkeypatch, capsys):
    write_align(tmp_path, done_drop=15e-9)
    status, figures = run_align(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}


def test_align_fails_when_done_never_rises(tmp_path, monkeypatch, capsys):
    write_align(tmp_path, done_at=30e-9)
    status, figures = run_align(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}


def test_align_fails_without_its_waveform(tmp_path, monkeypatch, capsys):
    status, figures = run_align(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
