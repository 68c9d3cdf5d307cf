import os

import pytest

from lo_align import bench_times

DONE = "No. of Data Rows : 10\nx = 1\nNote: Simulation executed from .control section\n"
QUIT = "x = 1\nngspice-45 done\n"
KILLED = "Circuit: lock\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


def make_run(folder, start, stop, log=DONE, files=("run.sp", "run.log")):
    os.makedirs(folder)
    for name, stamp, text in ((files[0], start, "title\n"), (files[1], stop, log)):
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        os.utime(path, (stamp, stamp))


def test_times_add_up_per_bench(tmp_path):
    make_run(tmp_path / "spec" / "lock" / "tt", 1000.0, 1180.0)
    make_run(tmp_path / "spec" / "lock" / "ff_hot", 1000.0, 1060.0, log=QUIT)
    make_run(tmp_path / "spec" / "idle" / "ff_hot", 1000.0, 1030.0)
    times = bench_times.bench_times(str(tmp_path))
    assert times["lock"] == (2, 240.0, 180.0, 0)
    assert times["idle"] == (1, 30.0, 30.0, 0)


def test_a_killed_run_is_counted_apart(tmp_path, capsys):
    make_run(tmp_path / "spec" / "align" / "tt", 1000.0, 1006.0, log=KILLED)
    make_run(tmp_path / "spec" / "decide" / "tt", 1000.0, 2200.0)
    make_run(tmp_path / "spec" / "decide" / "ss_cold", 1000.0, 1010.0, log=KILLED)
    times = bench_times.bench_times(str(tmp_path))
    assert times["align"] == (1, 0.0, 0.0, 1)
    assert times["decide"] == (2, 1200.0, 1200.0, 1)
    assert bench_times.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "align" in printed and "1 killed or unfinished" in printed
    assert "0.1" not in printed.split("align")[1].splitlines()[0]


def test_an_empty_log_is_unfinished(tmp_path):
    make_run(tmp_path / "spec" / "lock" / "tt", 1000.0, 1100.0, log="")
    assert bench_times.bench_times(str(tmp_path))["lock"] == (1, 0.0, 0.0, 1)


def test_a_missing_build_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times.bench_times(str(tmp_path / "absent"))
    assert bench_times.main([str(tmp_path / "absent")]) == 1


def make_command(folder, start, stop, log):
    make_run(folder, start, stop, log, files=("command.log.cmd", "command.log"))


def test_command_benches_are_timed(tmp_path):
    make_command(tmp_path / "spec" / "flow" / "tt", 1000.0, 1075.0, "slow: setup\nsetup_slack_ns = 0.0236\n")
    make_command(tmp_path / "spec" / "logic" / "tt", 1000.0, 1002.0, "cases = 1000\nrun time: 1.9 s\n")
    times = bench_times.bench_times(str(tmp_path))
    assert times["flow"] == (1, 75.0, 75.0, 0)
    assert times["logic"] == (1, 2.0, 2.0, 0)


def test_a_command_without_a_figure_is_unfinished(tmp_path):
    make_command(tmp_path / "spec" / "flow" / "tt", 1000.0, 1040.0, "error: the flow failed\nslack = none\n")
    assert bench_times.bench_times(str(tmp_path))["flow"] == (1, 0.0, 0.0, 1)
