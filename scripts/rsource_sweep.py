#!/usr/bin/env python3
"""Source path resistance sweep of the self-test."""
import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import shlex
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/petal_clamp.toml"
BENCH = "selftest"
OUT = "build/rsource"
DOC = "doc/rsource_sweep.md"
SIM_LOG = "sim.log"
SOURCE_LOG = "commit.txt"

CORNERS = ("tt", "ss_hot")
RESISTANCES = (0.0, 0.3, 0.5, 0.7, 0.8, 0.9, 1.0, 1.5, 2.0)

# The check must fail every source path of this resistance or more.
MUST_FAIL_OHM = 1.0

# Each run is one ngspice process, and the machine is shared, so never more than two at once.
RUNS_AT_ONCE = 2

PHASES = {0: "none", 1: "settle", 2: "source check", 3: "kick", 4: "fire", 5: "keeper"}
FIGURES = ("pass", "count", "failed_phase")
COUNT_MAX = 255

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


class SweepError(Exception):
    pass


@dataclasses.dataclass
class Run:
    corner: str
    rsource: float
    folder: str
    passed: bool = None
    count: int = None
    failed_phase: int = None
    error: str = ""
    source: str = "an unrecorded commit"


def folder_of(corner, rsource):
    return f"{OUT}/{corner}_{rsource:g}"


def command_of(corner, rsource):
    """signoff sim for one run; mismatch rows are left out and one core is used."""
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", f"rsource={rsource:g}",
            "--out", folder_of(corner, rsource), "--samples", "0", "-j", "1"]


def integer(name, text, low, high):
    """A whole number within low to high, as ngspice prints it."""
    if not re.fullmatch(NUMBER, text):
        raise SweepError(f"{name} = {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value) or value != int(value) or not low <= value <= high:
        raise SweepError(f"{name} = {text!r} is not a whole number from {low} to {high}")
    return int(value)


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise SweepError(f"{os.path.relpath(path, ROOT)}: {error.strerror}") from None


def run_folder(text, corner, rsource):
    """The run's own folder name, from signoff's line of figures for that run."""
    lines = [line for line in text.splitlines() if line.startswith(f"{BENCH} ") and ": " in line]
    found = []
    for line in lines:
        label, _, figures = line.partition(": ")
        words = label.split()
        if words[-1] == "mismatch" or len(words) < 3 or words[1] != corner:
            continue
        values = [re.fullmatch(rf"rsource=({NUMBER})", word) for word in words[2:]]
        if any(value and math.isclose(float(value[1]), rsource, abs_tol=1e-9) for value in values):
            found.append((words[1:], figures))
    if len(found) != 1:
        raise SweepError(f"signoff printed {len(found)} lines of figures for {BENCH} at {corner} "
                         f"rsource={rsource:g}, not one")

    # Take a line that is not name=value as signoff's own reason for the failed run
    words, figures = found[0]
    if not re.match(r"\w+=", figures):
        raise SweepError(f"the run failed: {figures}")
    return re.sub(r"[^\w.+-]", "_", " ".join(words))


def figures_of(text):
    """{name: [text of each value]} of the lines 'name = value' in an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)(?:\s+at=.*)?\s*", line)
        if match:
            found.setdefault(match[1].lower(), []).append(match[2])
    return found


def read_run(corner, rsource, folder):
    """The figures of one finished run from its --out folder."""
    run = Run(corner, rsource, folder)
    path = os.path.join(ROOT, folder)
    if not os.path.isdir(path):
        raise SweepError(f"{folder}: no such run folder")

    # Check that signoff finished and ran the deck without a fault
    text = read_text(os.path.join(path, SIM_LOG))
    if not re.search(r"(?m)^Not a sign-off\.", text):
        raise SweepError(f"{folder}/{SIM_LOG}: signoff did not finish the run")
    log = os.path.join(path, "spec", BENCH, run_folder(text, corner, rsource), "run.log")

    # Read each figure from the bench's own lines
    printed = figures_of(read_text(log))
    values = {}
    for name in FIGURES:
        texts = printed.get(name, [])
        if not texts:
            raise SweepError(f"{os.path.relpath(log, ROOT)}: the bench printed no {name}")
        if len(texts) > 1:
            raise SweepError(f"{os.path.relpath(log, ROOT)}: the bench printed {name} {len(texts)} times")
        values[name] = texts[0]
    run.passed = bool(integer("pass", values["pass"], 0, 1))
    run.count = integer("count", values["count"], 0, COUNT_MAX)
    run.failed_phase = integer("failed_phase", values["failed_phase"], 0, max(PHASES))
    if run.passed != (run.failed_phase == 0):
        raise SweepError(f"{os.path.relpath(log, ROOT)}: pass = {values['pass']} "
                         f"with failed_phase = {values['failed_phase']}")
    return run


def read_or_error(corner, rsource, folder):
    try:
        run = read_run(corner, rsource, folder)
    except SweepError as error:
        run = Run(corner, rsource, folder, error=str(error))
    try:
        with open(os.path.join(ROOT, folder, SOURCE_LOG)) as handle:
            run.source = handle.read().strip() or run.source
    except OSError:
        pass
    return run


def simulate(corner, rsource, source):
    """One run through signoff, its output kept in the run's folder."""
    folder = folder_of(corner, rsource)
    print(f"rsource_sweep: {corner} {rsource:g} ohm started", flush=True)
    start = time.monotonic()
    try:
        done = subprocess.run(command_of(corner, rsource), cwd=ROOT, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        return Run(corner, rsource, folder, error=f"signoff could not be started: {error.strerror}")
    seconds = time.monotonic() - start

    # Keep signoff's output beside the run, which it does not do itself.
    # A folder without signoff's mark is left alone, because signoff refuses to reuse one that holds other files.
    if os.path.exists(os.path.join(ROOT, folder, ".signoff")):
        with open(os.path.join(ROOT, folder, SIM_LOG), "w") as handle:
            handle.write(done.stdout)
        with open(os.path.join(ROOT, folder, SOURCE_LOG), "w") as handle:
            handle.write(source + "\n")

    # Exit 1 is a missed row, which a failing part is expected to give
    if done.returncode not in (0, 1):
        last = done.stdout.strip().splitlines()[-1:] or ["no output"]
        run = Run(corner, rsource, folder, error=f"signoff exited {done.returncode}: {last[0]}")
    else:
        run = read_or_error(corner, rsource, folder)
    print(f"rsource_sweep: {corner} {rsource:g} ohm {describe(run)} ({seconds:.0f} s)", flush=True)
    return run


def describe(run):
    if run.error:
        return f"error: {run.error}"
    return f"pass {int(run.passed)}, count {run.count}, failed phase {PHASES[run.failed_phase]}"


def smallest_fail(runs):
    """The lowest resistance that fails, and the runs that leave it unknown or contradict it."""
    ordered = sorted(runs, key=lambda run: run.rsource)
    fails = [run.rsource for run in ordered if not run.error and not run.passed]
    lowest = fails[0] if fails else None
    unknown = [run for run in ordered if run.error and (lowest is None or run.rsource < lowest)]
    above = [run for run in ordered if not run.error and run.passed and lowest is not None and run.rsource > lowest]
    return lowest, unknown, above


def problems(runs, corners=CORNERS):
    """Why the sweep does not show the check working, or an empty list."""
    found = [f"{run.corner} at {run.rsource:g} ohm: {run.error}" for run in runs if run.error]
    for corner in corners:
        mine = [run for run in runs if run.corner == corner]
        if not any(run.rsource == 0 for run in mine):
            found.append(f"{corner}: 0 ohm was not swept")
        if not any(run.rsource >= MUST_FAIL_OHM for run in mine):
            found.append(f"{corner}: nothing of {MUST_FAIL_OHM:g} ohm or more was swept")
        for run in mine:
            if run.error:
                continue
            if run.rsource == 0 and not run.passed:
                found.append(f"{corner}: the test fails at 0 ohm")
            if run.rsource >= MUST_FAIL_OHM and run.passed:
                found.append(f"{corner}: the test passes at {run.rsource:g} ohm")
    return found


def table(runs):
    lowest, _, above = smallest_fail(runs)
    lines = ["| rsource (ohm) | Pass | Count (clocks) | Failed phase | Note |", "|---|---|---|---|---|"]
    for run in sorted(runs, key=lambda run: run.rsource):
        if run.error:
            cells = ["error", "", "", run.error.replace("|", r"\|")]
        else:
            note = f"passes above the failing {lowest:g} ohm" if run in above else ""
            cells = [str(int(run.passed)), str(run.count), PHASES[run.failed_phase], note]
        lines.append("| " + " | ".join([f"{run.rsource:g}", *cells]) + " |")
    return lines


def conclusion(corner, runs):
    lowest, unknown, above = smallest_fail(runs)
    if unknown:
        listed = ", ".join(f"{run.rsource:g}" for run in unknown)
        return f"The smallest resistance that fails the test at {corner} is not known, because the runs at {listed} ohm gave no figures."
    if lowest is None:
        return f"No resistance up to {max(run.rsource for run in runs):g} ohm fails the test at {corner}."
    text = f"The smallest resistance that fails the test at {corner} is {lowest:g} ohm."
    if above:
        text += " Note that the test passes again at " + ", ".join(f"{run.rsource:g}" for run in above) + " ohm."
    return text


def revision():
    """The commit that the runs simulate, and whether the tree differed from it."""
    try:
        commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  f":!{DOC}"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"cannot read the commit under {ROOT}: {error}") from error
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def document(runs, command, corners=CORNERS):
    lines = [
        "# Source path resistance sweep",
        "",
        f"This file is generated by `make rsource-sweep`, which runs scripts/rsource_sweep.py, this time as `{command}`. "
        "Run the target again rather than editing the file by hand.",
        "",

        f"Each run is `signoff sim {CONFIG} {BENCH}` at one corner without the mismatch rows, with the deck's rsource "
        "(the source path's resistance from the vssc pin to the pad) set through --at, into its own --out folder:",
        "",
        "| Corner | rsource (ohm) | Run folder | Design simulated |",
        "|---|---|---|---|",
    ]
    lines += [f"| {run.corner} | {run.rsource:g} | {run.folder} | {run.source} |" for run in runs]
    lines += ["", f"A part with a sound source path must pass, and every resistance of {MUST_FAIL_OHM:g} ohm "
              "or more must fail the test. The count is the logic's count in 50 ns clocks."]
    for corner in dict.fromkeys(run.corner for run in runs):
        mine = [run for run in runs if run.corner == corner]
        lines += ["", f"## {corner}", "", *table(mine), "", conclusion(corner, mine)]

    found = problems(runs, corners)
    lines += ["", "## Verdict", ""]
    if found:
        lines += ["The sweep does not show that the check works:", ""] + [f"- {problem}" for problem in found]
    else:
        lines.append(f"At {' and '.join(corners)}, 0 ohm passes and every resistance of "
                     f"{MUST_FAIL_OHM:g} ohm or more fails the test.")
    return "\n".join(lines) + "\n"


def numbers(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a list of resistances in ohm") from None
    if not values or any(not math.isfinite(value) or value < 0 for value in values):
        raise argparse.ArgumentTypeError(f"{text} is not a list of resistances in ohm")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=",".join(CORNERS),
                        help="corners, with commas between them (default %(default)s)")
    parser.add_argument("--rsource", type=numbers, default=list(RESISTANCES),
                        help="resistances in ohm, with commas between them (default all)")
    parser.add_argument("--no-run", action="store_true", help="read the runs already in build/rsource")
    parser.add_argument("--doc", default=DOC, help="file to write (default %(default)s)")
    args = parser.parse_args(argv)

    corners = [word.strip() for word in args.corner.split(",") if word.strip()]
    points = [(corner, rsource) for corner in corners for rsource in sorted(set(args.rsource))]
    if not points:
        parser.error("no corner to run")

    # Note the commit, then run the points or read what an earlier sweep left
    if args.no_run:
        runs = [read_or_error(corner, rsource, folder_of(corner, rsource)) for corner, rsource in points]
        for run in runs:
            print(f"rsource_sweep: {run.corner} {run.rsource:g} ohm {describe(run)}")
    else:
        try:
            source = revision()
        except SweepError as error:
            print(f"rsource_sweep: {error}", file=sys.stderr)
            return 1
        with concurrent.futures.ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
            runs = list(pool.map(lambda point: simulate(*point, source), points))

    # Write the document, then judge
    command = " ".join(["python3 scripts/rsource_sweep.py", *map(shlex.quote, sys.argv[1:] if argv is None else argv)])
    path = os.path.join(ROOT, args.doc)
    with open(path, "w") as handle:
        handle.write(document(runs, command.strip()))
    print(f"rsource_sweep: wrote {args.doc}")
    for corner in dict.fromkeys(run.corner for run in runs):
        print(f"rsource_sweep: {conclusion(corner, [run for run in runs if run.corner == corner])}")

    found = problems(runs)
    for problem in found:
        print(f"rsource_sweep: {problem}", file=sys.stderr)
    print("rsource_sweep: " + ("FAILED" if found else "passed"))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
