import os

import pytest

from lo_align import bench_times


def make_run(folder, start, stop):
    os.makedirs(folder)
    for name, stamp in (("run.sp", start), ("run.log", stop)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))


def test_times_add_up_per_bench(tmp_path):
    make_run(tmp_path / "spec" / "lock" / "tt", 1000.0, 1180.0)
    make_run(tmp_path / "spec" / "lock" / "ff_hot", 1000.0, 1060.0)
    make_run(tmp_path / "spec" / "idle" / "ff_hot", 1000.0, 1030.0)
    times = bench_times.bench_times(str(tmp_path))
    assert times["lock"] == (2, 240.0, 180.0)
    assert times["idle"] == (1, 30.0, 30.0)


def test_a_missing_build_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times.bench_times(str(tmp_path / "absent"))
    assert bench_times.main([str(tmp_path / "absent")]) == 1
