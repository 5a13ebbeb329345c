"""Tests of the source path resistance sweep."""
import os
import random
import shutil
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import rsource_sweep  # noqa: E402

CASES = os.path.join("tests", "cases", "rsource")
RUN_LOG = os.path.join("spec", "selftest", "tt_rsource_0.0", "run.log")


def load_sweep(name):
    with open(os.path.join(ROOT, CASES, "sweeps.toml"), "rb") as handle:
        rows = tomllib.load(handle)[name]["runs"]
    return [rsource_sweep.Run(corner, rsource, rsource_sweep.folder_of(corner, rsource), bool(passed), count, phase)
            for corner, rsource, passed, count, phase in rows]


def orders(runs):
    shuffled = list(runs)
    random.Random(7).shuffle(shuffled)
    return {"ascending": runs, "shuffled": shuffled, "descending": runs[::-1]}


def at(runs, corner):
    return [run for run in runs if run.corner == corner]


# reading one run
@pytest.mark.parametrize("folder, rsource, figures", [
    ("tt_0", 0, (True, 120, 0)),
    ("tt_1", 1.0, (False, 120, 2)),
])
def test_known_output_is_read(folder, rsource, figures):
    run = rsource_sweep.read_run("tt", rsource, os.path.join(CASES, folder))
    print(rsource_sweep.describe(run))
    assert (run.passed, run.count, run.failed_phase, run.error) == (*figures, "")


def test_other_resistance_is_not_taken():
    with pytest.raises(rsource_sweep.SweepError, match="printed 0 lines"):
        rsource_sweep.read_run("tt", 0.3, os.path.join(CASES, "tt_0"))


@pytest.mark.parametrize("folder, message", [
    ("no_phase", "printed no failed_phase"),
    ("garbled_count", "count = 'nan' is not a number"),
    ("absent", "no such run folder"),
])
def test_bad_run_fails(folder, message):
    with pytest.raises(rsource_sweep.SweepError, match=message) as error:
        rsource_sweep.read_run("tt", 0, os.path.join(CASES, folder))
    print(error.value)


@pytest.mark.parametrize("line, message", [
    ("pass = 0.5", "not a whole number"),
    ("pass = 0", "pass = 0 with failed_phase = 0"),
    ("count = -1", "not a whole number"),
    ("count = 120.4", "not a whole number"),
    ("failed_phase = 6", "not a whole number"),
    ("failed_phase = -nan", "not a number"),
    ("failed_phase = failed", "not a number"),
    ("failed_phase =", "printed no failed_phase"),
])
def test_garbled_figure_fails(tmp_path, line, message):
    folder = tmp_path / "tt_0"
    shutil.copytree(os.path.join(ROOT, CASES, "tt_0"), folder)
    log = folder / RUN_LOG
    name = line.split()[0]
    text = "\n".join(line if row.startswith(f"{name} = ") else row for row in log.read_text().split("\n"))
    log.write_text(text)
    with pytest.raises(rsource_sweep.SweepError, match=message) as error:
        rsource_sweep.read_run("tt", 0, str(folder))
    print(error.value)


def test_twice_printed_figure_fails(tmp_path):
    folder = tmp_path / "tt_0"
    shutil.copytree(os.path.join(ROOT, CASES, "tt_0"), folder)
    with open(folder / RUN_LOG, "a") as handle:
        handle.write("count = 64\n")
    with pytest.raises(rsource_sweep.SweepError, match="printed count 2 times"):
        rsource_sweep.read_run("tt", 0, str(folder))


@pytest.mark.parametrize("summary", [
    "ngspice had not finished after 30 minutes (patience = 3 triples every time-out); "
    "see build/rsource/tt_0/spec/selftest/tt_rsource_0.0/run.log",
    "no line 'name = number' was printed",
])
def test_failed_run_is_an_error(tmp_path, summary):
    folder = tmp_path / "tt_0"
    shutil.copytree(os.path.join(ROOT, CASES, "tt_0"), folder)
    lines = (folder / "sim.log").read_text().split("\n")
    lines[0] = "selftest tt rsource=0.0: " + summary
    (folder / "sim.log").write_text("\n".join(lines))
    run = rsource_sweep.read_or_error("tt", 0, str(folder))
    print(run.error)
    assert run.error.startswith("the run failed: ") and run.passed is None


def test_unfinished_signoff_is_an_error(tmp_path):
    folder = tmp_path / "tt_0"
    shutil.copytree(os.path.join(ROOT, CASES, "tt_0"), folder)
    (folder / "sim.log").write_text("")
    with pytest.raises(rsource_sweep.SweepError, match="did not finish"):
        rsource_sweep.read_run("tt", 0, str(folder))


# smallest failing resistance
@pytest.mark.parametrize("order", ["ascending", "shuffled", "descending"])
def test_smallest_fail_in_any_order(order):
    runs = orders(load_sweep("sound"))[order]
    assert rsource_sweep.smallest_fail(at(runs, "tt")) == (0.7, [], [])
    assert rsource_sweep.smallest_fail(at(runs, "ss_hot")) == (0.5, [], [])


@pytest.mark.parametrize("order", ["ascending", "shuffled", "descending"])
def test_pass_above_a_fail_is_flagged(order):
    runs = orders(load_sweep("non_monotonic"))[order]
    lowest, unknown, above = rsource_sweep.smallest_fail(at(runs, "tt"))
    assert (lowest, unknown, [run.rsource for run in above]) == (0.3, [], [0.5])
    lowest, unknown, above = rsource_sweep.smallest_fail(at(runs, "ss_hot"))
    assert (lowest, unknown, [run.rsource for run in above]) == (0.7, [], [1.5])

    rows = rsource_sweep.table(at(runs, "ss_hot"))
    print("\n".join(rows))
    flagged = [row for row in rows if "passes above the failing 0.7 ohm" in row]
    assert len(flagged) == 1 and flagged[0].startswith("| 1.5 | 1 |")
    assert "passes again at 1.5 ohm" in rsource_sweep.conclusion("ss_hot", at(runs, "ss_hot"))


def test_error_below_the_first_fail_leaves_it_unknown():
    runs = at(load_sweep("sound"), "tt")
    runs[1] = rsource_sweep.Run("tt", 0.3, runs[1].folder, error="the run failed: ngspice: timestep too small")
    lowest, unknown, _ = rsource_sweep.smallest_fail(runs)
    assert lowest == 0.7 and [run.rsource for run in unknown] == [0.3]
    assert "not known" in rsource_sweep.conclusion("tt", runs)
    assert "| 0.3 | error |" in "\n".join(rsource_sweep.table(runs))


# verdict
def test_sound_sweep_passes():
    assert rsource_sweep.problems(load_sweep("sound")) == []


@pytest.mark.parametrize("name, problem", [
    ("non_monotonic", "ss_hot: the test passes at 1.5 ohm"),
    ("zero_fails", "ss_hot: the test fails at 0 ohm"),
])
def test_bad_sweep_fails(name, problem):
    found = rsource_sweep.problems(load_sweep(name))
    print(found)
    assert found == [problem]


def test_errored_run_never_passes():
    runs = load_sweep("sound")
    runs[0] = rsource_sweep.Run("tt", 0.0, runs[0].folder, error="the bench printed no pass")
    assert rsource_sweep.problems(runs) == ["tt at 0 ohm: the bench printed no pass"]


def test_missing_corner_fails():
    assert rsource_sweep.problems(at(load_sweep("sound"), "tt")) == [
        "ss_hot: 0 ohm was not swept", "ss_hot: nothing of 1 ohm or more was swept"]


# the target, on results already read
@pytest.mark.parametrize("name, arguments, status", [
    ("sound", ["--rsource", "0,0.3,0.5,0.7,1,1.5,2"], 0),
    ("non_monotonic", ["--rsource", "0,0.3,0.5,0.7,1,1.5,2"], 1),
    ("zero_fails", ["--rsource", "0,1"], 1),
])
def test_target_verdict(monkeypatch, tmp_path, capsys, name, arguments, status):
    runs = {(run.corner, run.rsource): run for run in load_sweep(name)}
    monkeypatch.setattr(rsource_sweep, "read_or_error", lambda corner, rsource, folder: runs[corner, rsource])
    document = tmp_path / "rsource_sweep.md"
    assert rsource_sweep.main(["--no-run", "--doc", str(document), *arguments]) == status
    print(capsys.readouterr().out)

    text = document.read_text()
    assert text.startswith("# Source path resistance sweep\n\nThis file is generated by `make rsource-sweep`")
    assert "| ss_hot | 0.7 | build/rsource/ss_hot_0.7 |" in text or name == "zero_fails"
    assert "## tt" in text and "## ss_hot" in text
    assert ("does not show that the check works" in text) == bool(status)


def test_target_on_a_missing_run_fails(tmp_path, capsys):
    document = tmp_path / "rsource_sweep.md"
    status = rsource_sweep.main(["--no-run", "--corner", "nowhere", "--rsource", "0", "--doc", str(document)])
    output = capsys.readouterr()
    print(output.err)
    assert status == 1 and "no such run folder" in output.err
    assert "| 0 | error |" in document.read_text()


def test_design_of_each_run_is_named(tmp_path):
    recorded = tmp_path / "tt_0"
    shutil.copytree(os.path.join(ROOT, CASES, "tt_0"), recorded)
    (recorded / rsource_sweep.SOURCE_LOG).write_text("commit 0123abc\n")
    unrecorded = tmp_path / "tt_1"
    shutil.copytree(os.path.join(ROOT, CASES, "tt_1"), unrecorded)
    runs = [rsource_sweep.read_or_error("tt", 0, str(recorded)), rsource_sweep.read_or_error("tt", 1, str(unrecorded))]
    assert [run.source for run in runs] == ["commit 0123abc", "an unrecorded commit"]
    text = rsource_sweep.document(runs, "python3 scripts/rsource_sweep.py", corners=("tt",))
    assert f"| tt | 0 | {recorded} | commit 0123abc |" in text
    assert f"| tt | 1 | {unrecorded} | an unrecorded commit |" in text
