import os
import shutil
import subprocess

import pytest

from lo_align import logic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FINISH = "benches/ctrl_logic_tb.sv:410: $finish called at 179857000 (1ps)\n"


def project_copy(tmp_path, patch=None):
    """The RTL and the benches in tmp_path/project, with a fault of tests/faults patched in."""
    copy = tmp_path / "project"
    for folder in ("rtl", "benches"):
        shutil.copytree(os.path.join(ROOT, folder), copy / folder)
    if patch:
        with open(os.path.join(ROOT, "tests", "faults", patch)) as handle:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=handle, check=True)
    return copy


def run(capsys, root, build, cases):
    status = logic.main(["--root", str(root), "--build", str(build), "--cases", str(cases)])
    printed = capsys.readouterr().out
    figures = {}
    for line in printed.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = int(value)
    return status, figures, printed


# Whole runs

def test_clean_controller_passes_every_case(tmp_path, capsys):
    status, figures, _ = run(capsys, ROOT, tmp_path / "build", 1000)
    assert status == 0
    assert figures == {"failures": 0, "cases": 1000, "unknown_outputs": 0}


def test_flop_without_reset_leaves_unknown_outputs(tmp_path, capsys):
    # done is X as reset_n falls, at the 4 falling edges under reset, and at the 3 falling edges
    # after release before the first edge that finds the reset synchroniser released: 8 checks
    copy = project_copy(tmp_path, "done_without_reset.patch")
    status, figures, _ = run(capsys, copy, tmp_path / "build", 20)
    assert status == 0
    assert figures["unknown_outputs"] == 8
    assert figures["failures"] > 0


def test_planted_hold_fault_fails_the_logic_bench(tmp_path, capsys):
    copy = project_copy(tmp_path, "hold_a_window_wide.patch")
    status, figures, printed = run(capsys, copy, tmp_path / "build", 50)
    assert status == 0
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0
    assert "hold_a high with swap high" in printed


def test_missing_rtl_fails_with_no_figures(tmp_path, capsys):
    copy = project_copy(tmp_path)
    os.remove(copy / "rtl" / "lo_align_ctrl.sv")
    status, figures, _ = run(capsys, copy, tmp_path / "build", 20)
    assert status != 0
    assert figures == {}


def test_rtl_that_does_not_compile_fails(tmp_path, capsys):
    copy = project_copy(tmp_path)
    with open(copy / "rtl" / "lo_align_ctrl.sv", "a") as handle:
        handle.write("module broken (\n")
    status, figures, _ = run(capsys, copy, tmp_path / "build", 20)
    assert status != 0
    assert figures == {}


# Reading the figures

def test_figures_in_either_order():
    names = ("failures", "cases")
    assert logic.figures("failures = 3\ncases = 1000\n" + FINISH, names) == {"failures": 3, "cases": 1000}
    assert logic.figures("cases = 1000\nfailures = 3\n" + FINISH, names) == {"failures": 3, "cases": 1000}


def test_failure_lines_are_not_figures():
    log = "error at 34.000 ns: hold_a high with swap high\ntrim[0]: kept 5 times, cleared 4 times\n"
    assert logic.figures(log + "unknown_outputs = 2\n" + FINISH, ("unknown_outputs",)) == {"unknown_outputs": 2}


@pytest.mark.parametrize("log", [
    "failures = 0\n" + FINISH,
    "failures = 0\ncases = 1000\n",
    "failures = 0\ncases = many\n" + FINISH,
    "failures = 0\ncases = -1\n" + FINISH,
    "failures = 0\nfailures = 0\ncases = 1000\n" + FINISH,
    "failures = 0\ncases = 1000\nunknown_outputs = 0\n" + FINISH,
    "",
])
def test_missing_or_garbled_figures_raise(log):
    with pytest.raises(logic.LogicError):
        logic.figures(log, ("failures", "cases"))
