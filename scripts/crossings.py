#!/usr/bin/env python3
"""Run each block's short bench once at the crossings of the specification's ranges."""
import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

# name, process, vdd5, temperature, passives, vdd18, what it crosses
CROSSINGS = [
    ("x_ff_hot_low", "ff", 2.7, 125, "low", 1.62, "fast and hot at the lowest supply"),
    ("x_ss_cold_fast_passives", "ss", 5.5, -40, "low", 1.62, "slow transistors, fast passives"),
    ("x_ff_hot_slow_passives", "ff", 5.5, 125, "high", 1.98, "fast transistors, slow passives"),
]

BENCHES = ["hbm2kv", "hbm_powered", "ramp", "leak", "selftest", "injector_fire", "gate_sense_threshold",
           "rail_sag", "hold_pnp"]


def value(item):
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, bool):
        return "true" if item else "false"
    return repr(item)


def table(header, entries):
    return [header] + [f"{key} = {value(item)}" for key, item in entries.items()]


def configuration(source):
    """The project's cells and benches under the crossing corners, without its rows or faults."""
    with open(source, "rb") as handle:
        project = tomllib.load(handle)
    lines = ['kind = "models"', 'kit = "sky130"', "[models]", 'no_liberty = "crossing runs outside sign-off"']
    for name, process, vdd, temp, passives, vdd18, about in CROSSINGS:
        lines += [
            "",
            f"# {about}",
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{process}"',
            f"vdd = {vdd}",
            f"temp = {temp}",
            f'res = "{passives}"',
            f'cap = "{passives}"',
            f"params = {{vdd18 = {vdd18}}}",
        ]
    lines += [""] + table("[library]", project["library"])
    for cell in project.get("cell", []):
        lines += [""] + table("[[cell]]", cell)
    for bench in project["bench"]:
        lines += [""] + table("[[bench]]", bench)
    return "\n".join(lines) + "\n"


def run(job, config, out):
    bench, corner = job
    folder = os.path.join(out, f"{bench}.{corner}")
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", folder],
                            capture_output=True, text=True)
    lines = result.stdout.strip().splitlines() or ["(no output)"]
    kept = [lines[0]] + [line for line in lines[1:] if line.startswith("row ")]
    return result.returncode, "\n".join(kept)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", default="signoff/petal_clamp.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    config = os.path.join(args.out, "crossings.toml")
    with open(config, "w") as handle:
        handle.write(configuration(args.source))

    jobs = [(bench, corner[0]) for bench in BENCHES for corner in CROSSINGS]
    print(f"crossings: {len(jobs)} runs, {args.jobs} at a time", flush=True)
    failures = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for code, line in pool.map(lambda job: run(job, config, args.out), jobs):
            print(line, flush=True)
            failures += code != 0
    print(f"crossings: {len(jobs) - failures} ran, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
