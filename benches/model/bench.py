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

    # compare and count
    peak_2kv = float(np.max(model[2]["rail"]))
    peak_4kv = float(np.max(model[4]["rail"]))
    gate_4kv = model[4]["gate"]
    print(f"peak_rail_model_v = {peak_2kv:.4f}")
    print(f"peak_rail_transistors_v = {transistors:.4f}")
    print(f"peak_rail_error_v = {abs(peak_2kv - transistors):.4f}")
    after = model[2]["time"] >= 1.001e-6
    if not np.any(after):
        print("model bench: the 2 kV model run ends before 1 us", file=sys.stderr)
        return 1
    print(f"rail_after_1us_model_v = {float(np.max(model[2]['rail'][after])):.4f}")
    print(f"peak_rail_model_4kv_v = {peak_4kv:.4f}")
    print(f"gate_peak_model_4kv_v = {float(np.max(gate_4kv)):.4f}")
    print(f"gate_rise_crossings_4kv = {rising_crossings(gate_4kv, 0.5 * float(np.max(gate_4kv)))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
