"""Model bench: block simulations, the model's parameters, its zaps, and the transistors' zap."""
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from benches.measure import model_params  # noqa: E402
from benches.measure.zap import rising_crossings  # noqa: E402
from benches.model.common import (  # noqa: E402
    BenchError, block_parameters, compile_sources, copy_deck, environment, plusargs, run)

MODEL_SOURCES = ["model/petal_clamp.sv", "benches/model/zap_model.sv"]

# zaps on the model: (kV, stop, fixed step)
MODEL_ZAPS = [(2, 3000, 20), (4, 3000, 20)]


def read_wave(path):
    try:
        wave = np.genfromtxt(path, delimiter=",", names=True)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if wave.size < 10 or not np.all(np.isfinite(wave["rail"])) or not np.all(np.isfinite(wave["gate"])):
        raise BenchError(f"{path}: too short or not finite")
    return wave


def figures(zap_2kv, zap_4kv, transistors):
    """The model's zap figures, and its 2 kV peak against the transistors' peak."""
    after = zap_2kv["time"] >= 1.001e-6
    if not np.any(after):
        raise BenchError("the 2 kV model run ends before 1 us")
    peak_2kv = float(np.max(zap_2kv["rail"]))
    gate_4kv = zap_4kv["gate"]
    return {
        "peak_rail_model_v": peak_2kv,
        "peak_rail_transistors_v": transistors,
        "peak_rail_error_v": abs(peak_2kv - transistors),
        "rail_after_1us_model_v": float(np.max(zap_2kv["rail"][after])),
        "peak_rail_model_4kv_v": float(np.max(zap_4kv["rail"])),
        "gate_peak_model_4kv_v": float(np.max(gate_4kv)),
        "gate_rise_crossings_4kv": rising_crossings(gate_4kv, 0.5 * float(np.max(gate_4kv))),
    }


def main():
    try:
        folder, header, netlist, temp = environment()
        params = block_parameters(folder, header, netlist, temp)
        arguments = plusargs(params)

        # zap the model
        compile_sources(folder, MODEL_SOURCES, "model.vvp", "iverilog.log")
        model = {}
        for kv, stop_ns, step_ps in MODEL_ZAPS:
            wave_file = f"model_{kv}kv.csv"
            run(["vvp", "-n", "model.vvp"] + arguments +
                [f"+kv={kv}", f"+stop_ns={stop_ns}", f"+step_ps={step_ps}", f"+wave={wave_file}", "+every=5"],
                f"model_{kv}kv.log", folder)
            model[kv] = read_wave(os.path.join(folder, wave_file))

        # zap the transistors
        text = run(["ngspice", "-b", copy_deck(folder, "zap.sp")], "zap.log", folder)
        found = re.search(r"^peak_rail_v\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not found:
            raise BenchError("zap.log: no peak_rail_v")
        transistors = float(found.group(1))
    except (BenchError, model_params.ParameterError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    try:
        found = figures(model[2], model[4], transistors)
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
