"""Logic bench: the tester logic around the clamp model in test mode, and its own testbench."""
import os
import re
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from benches.measure.model_params import ParameterError  # noqa: E402
from benches.model.common import (  # noqa: E402
    BenchError, block_parameters, compile_sources, environment, plusargs, run)

MODEL_SOURCES = ["model/petal_clamp.sv", "rtl/selftest_ctrl.sv", "tests/logic/tb_selftest_model.sv"]
STAND_IN_SOURCES = ["rtl/selftest_ctrl.sv", "tests/logic/tb_selftest_ctrl.sv"]

# The model's fixed step in test mode; 20 ps moved the healthy hold time by 34 ns.
STEP_PS = 100

# The source resistance that takes a 2 kV zap to 6.0 V at ss_hot (hbm2kv with rsource swept)
SOURCE_FAULT_OHM = 1.65


def cases(params):
    """Parts around which the logic runs: (name, pass expected, plusargs that change the part)."""
    return [
        ("healthy", 1, ["+want_phase=0"]),
        ("open_clamp", 0, ["+clamp_is=0"]),
        ("slow_hold", 0, [f"+r_bleed={params['r_bleed'] * 2:.6g}", f"+r_divider={params['r_divider'] * 2:.6g}"]),
        ("fast_hold", 0, [f"+r_bleed={params['r_bleed'] / 10:.6g}", f"+r_divider={params['r_divider'] / 10:.6g}"]),
        ("never_falls", 0, ["+stuck_high"]),
        ("never_kicks", 0, ["+never_kicks"]),
        ("source_path_resistive", 0, [f"+r_source={SOURCE_FAULT_OHM}"]),
        ("source_check_stuck", 0, ["+source_stuck", "+want_phase=1"]),
        ("source_check_dead", 0, ["+source_dead", "+want_phase=2"]),
        ("keeper_open", 0, ["+keeper_g=0", "+want_phase=5"]),
        ("keeper_stuck_on", 0, ["+keeper_stuck_on"]),
    ]


def figures(text, log):
    """failures and reset_unknowns as a testbench printed them."""
    found = {}
    for name in ("failures", "reset_unknowns"):
        match = re.search(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if not match:
            raise BenchError(f"{log}: no line '{name} = N'")
        found[name] = int(match.group(1))
    return found


def main():
    try:
        folder, header, netlist, temp = environment()
        params = block_parameters(folder, header, netlist, temp)
        arguments = plusargs(params)

        # run the logic around the model, one part a run; a case's own values come first and win
        compile_sources(folder, MODEL_SOURCES, "model.vvp", "iverilog_model.log")
        totals = {"failures": 0, "reset_unknowns": 0}
        for name, want_pass, changes in cases(params):
            log = f"case_{name}.log"
            text = run(["vvp", "-n", "model.vvp", f"+case={name}", f"+want_pass={want_pass}", "+test",
                        f"+step_ps={STEP_PS}"] + changes + arguments, log, folder)
            for line in text.splitlines():
                if line.startswith(("case ", "hold_ns", "rail_min", "source_max")):
                    print(f"logic bench: {line}")
            for key, value in figures(text, log).items():
                totals[key] += value

        # run the logic's own testbench with its stand-in comparator
        compile_sources(folder, STAND_IN_SOURCES, "stand_in.vvp", "iverilog_stand_in.log")
        # It stops with $fatal when a case fails, after printing its counts.
        text = run(["vvp", "-n", "stand_in.vvp"], "stand_in.log", folder, exits=(0, 1))
        for line in text.splitlines():
            if "FAILED" in line or re.match(r"^\d+ passed", line):
                print(f"logic bench: stand-in {line}")
        for key, value in figures(text, "stand_in.log").items():
            totals[key] += value
    except (BenchError, ParameterError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for key, value in totals.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
