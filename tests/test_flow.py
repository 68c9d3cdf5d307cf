import json

import pytest

from lo_align import flow

# the tail of a timing run as flow/timing.tcl writes it
SLOW_LOG = """Found 5 unannotated drivers.
 clkload0/Y
trim[4]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)    2.154    2.553   -0.398 (VIOLATED)
slack setup slow -0.3982
slack hold slow 0.1132
"""


def log(corner, setup, hold):
    return f"report lines\nslack setup {corner} {setup}\nslack hold {corner} {hold}\n"


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 52,
                       "detailedroute__route__drc_errors": count})


def test_known_answer():
    assert flow.corner_slacks(SLOW_LOG) == ("slow", -0.3982, 0.1132)
    assert flow.route_violations(metrics(3)) == 3


def test_worst_setup_and_hold_in_either_order():
    slow_worse = [log("slow", -0.25, 0.30), log("fast", 0.60, 0.05)]
    fast_worse = [log("slow", 0.40, 0.02), log("fast", -0.10, 0.12)]
    for logs, setup, hold in ((slow_worse, -0.25, 0.05), (fast_worse, -0.10, 0.02)):
        for order in (logs, logs[::-1]):
            result, _ = flow.figures(metrics(0), order)
            assert result == {"route_violations": 0, "setup_slack_ns": setup, "hold_slack_ns": hold}


def test_figures_printed(tmp_path, capsys):
    paths = [tmp_path / "route.json", tmp_path / "slow.log", tmp_path / "fast.log"]
    for path, text in zip(paths, (metrics(2), SLOW_LOG, log("fast", 0.8, 0.0412))):
        path.write_text(text)
    assert flow.main([str(path) for path in paths]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-3:] == ["route_violations = 2", "setup_slack_ns = -0.3982",
                            "hold_slack_ns = 0.0412"]


@pytest.mark.parametrize("text", [
    "",
    "slack setup slow -0.3982\n",
    "slack setup slow -0.39x\nslack hold slow 0.1\n",
    "slack setup slow nan\nslack hold slow 0.1\n",
    "slack setup slow 1e+30\nslack hold slow 0.1\n",
    "slack setup slow 0.2\nslack setup slow 0.3\nslack hold slow 0.1\n",
    "slack setup slow 0.2\nslack hold fast 0.1\n",
])
def test_a_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FigureError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("text", ["", "{}", "[3]", json.dumps({"detailedroute__route__drc_errors": -1}),
                                  json.dumps({"detailedroute__route__drc_errors": "0"})])
def test_a_missing_or_garbled_route_count_fails(text):
    with pytest.raises(flow.FigureError):
        flow.route_violations(text)


def test_a_corner_timed_twice_fails():
    with pytest.raises(flow.FigureError):
        flow.figures(metrics(0), [log("slow", 0.1, 0.1), log("slow", 0.2, 0.2)])


def test_a_missing_file_exits_non_zero(tmp_path, capsys):
    (tmp_path / "route.json").write_text(metrics(0))
    arguments = [str(tmp_path / "route.json"), str(tmp_path / "absent.log")]
    assert flow.main(arguments) == 1
    assert "= 0" not in capsys.readouterr().out
