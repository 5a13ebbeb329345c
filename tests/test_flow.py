"""Tests of the flow's figures on reports with known answers."""
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches.measure import flow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")
RUN = os.path.join(CASES, "run")


def case(name):
    return os.path.join(CASES, name)


def copy_run(tmp_path, replace):
    """The known run in a folder of its own, with files swapped for other cases or removed (None)."""
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    for target, source in replace.items():
        if source is None:
            os.remove(folder / target)
        else:
            shutil.copy(case(source), folder / target)
    return str(folder)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


# Known answers
def test_slack_known_answer():
    slacks = flow.read_slacks(os.path.join(RUN, "7_routed_slack.txt"))
    assert slacks[("slow", "setup")] == pytest.approx(3.25, abs=1e-4)
    assert slacks[("fast", "hold")] == pytest.approx(0.13, abs=1e-4)
    assert flow.worst(slacks, "setup") == (pytest.approx(3.25, abs=1e-4), "slow")
    assert flow.worst(slacks, "hold") == (pytest.approx(0.13, abs=1e-4), "fast")


def test_violations_known_answer():
    total, found = flow.count_violations(RUN, RUN)
    assert found == {"route DRC": 3, "antenna": 2, "max slew": 1, "max capacitance": 5, "max fanout": 0}
    assert total == 11


def test_main_prints_the_three_figures(capsys):
    assert flow.main(["--reports", RUN, "--logs", RUN]) == 0
    result = figures(capsys.readouterr().out)
    assert result["setup_slack_ns"] == pytest.approx(3.25, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(0.13, abs=1e-4)
    assert result["violations"] == 11


# Worst corner in both orders
def test_worst_corner_swaps_with_the_values():
    slacks = flow.read_slacks(case("slack_fast_worse.txt"))
    assert flow.worst(slacks, "setup") == (pytest.approx(-1.75, abs=1e-4), "fast")
    assert flow.worst(slacks, "hold") == (pytest.approx(0.08, abs=1e-4), "slow")


def test_negative_slack_is_printed_with_its_sign(tmp_path, capsys):
    folder = copy_run(tmp_path, {"7_routed_slack.txt": "slack_fast_worse.txt"})
    assert flow.main(["--reports", folder, "--logs", folder]) == 0
    result = figures(capsys.readouterr().out)
    assert result["setup_slack_ns"] == pytest.approx(-1.75, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(0.08, abs=1e-4)


def test_clean_route_report_counts_zero():
    assert flow.count_route_drc(case("drc_clean.rpt")) == 0


# Missing or garbled input fails
@pytest.mark.parametrize("name", [
    "slack_missing_corner.txt",
    "slack_garbled.txt",
    "slack_no_path.txt",
    "slack_unconstrained.txt",
    "slack_picoseconds.txt",
    "absent.txt",
])
def test_bad_slack_summary_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_slacks(case(name))


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_route_drc(case("drc_garbled.rpt"))


def test_route_report_that_disagrees_with_the_router_fails(tmp_path):
    folder = copy_run(tmp_path, {"5_route_drc.rpt": "drc_clean.rpt"})
    with pytest.raises(flow.FlowError, match="says 3"):
        flow.count_violations(folder, folder)


@pytest.mark.parametrize("replace", [
    {"5_2_route.json": "route_truncated.json"},
    {"5_2_route.json": "route_no_antenna.json"},
    {"6_report.json": None},
    {"5_route_drc.rpt": None},
    {"7_routed_slack.txt": None},
])
def test_main_fails_on_a_bad_run(tmp_path, capsys, replace):
    folder = copy_run(tmp_path, replace)
    assert flow.main(["--reports", folder, "--logs", folder]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert captured.err.startswith("flow: ")
