"""Steps that the model and logic benches share: block simulations and the model's parameters."""
import os
import re
import shutil
import subprocess

from benches.measure import model_params

ROOT = os.getcwd()
BLOCK_DECKS = ["slice", "detector", "plate", "hold", "blocks", "gate_sense", "injector", "source_sense"]


class BenchError(Exception):
    pass


def run(command, log, folder, exits=(0,)):
    """Run one tool in the run folder; another exit or an error line in its log fails the bench."""
    print(f"bench: {' '.join(command[:2])} ...", flush=True)
    with open(os.path.join(folder, log), "w") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, log)) as handle:
        text = handle.read()
    if status not in exits:
        raise BenchError(f"{command[0]} exited with {status}, see {log}")
    for line in text.splitlines():
        if re.match(r"\s*(Error|ERROR|VVP ERROR)", line) or "Timestep too small" in line:
            raise BenchError(f"{log}: {line.strip()}")
    return text


def link(folder, source, name):
    """Make name in the run folder point at source, unless it is that file already."""
    target = os.path.join(folder, name)
    if os.path.exists(target) and os.path.samefile(source, target):
        return
    if os.path.lexists(target):
        os.remove(target)
    os.symlink(os.path.abspath(source), target)


def copy_deck(folder, deck):
    """Copy a deck into the run folder, where ngspice finds its includes."""
    shutil.copy(os.path.join(ROOT, "benches/model", deck), os.path.join(folder, deck))
    return deck


def environment():
    """The run folder, netlists and temperature that signoff gives a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return [os.environ[name] for name in names]


def standard_cells():
    """The kit's standard cells as transistors, for the logic's port cell on step."""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not os.path.isfile(path):
        raise BenchError(f"no standard cells at {path}: PDK_ROOT must hold sky130A")
    return path


def block_parameters(folder, header, netlist, temp):
    """Simulate the blocks at this corner and fit the model's parameters, {name: value}."""
    link(folder, header, "header.spice")
    link(folder, netlist, "cells.spice")
    link(folder, "spice/petal_clamp.spice", "petal_clamp.spice")
    link(folder, "benches/include/hbm_network.spice", "hbm_network.spice")
    link(folder, standard_cells(), "sky130_fd_sc_hd.spice")
    for deck in BLOCK_DECKS:
        stale = os.path.join(folder, f"{deck}_cap.txt")
        if os.path.exists(stale):
            os.remove(stale)
        run(["ngspice", "-b", copy_deck(folder, f"{deck}.sp")], f"{deck}.log", folder)
    params, fits = model_params.parameters(folder, "spice/petal_clamp.spice", float(temp))
    model_params.write(params, os.path.join(folder, "model_params.txt"))
    for name, error in fits.items():
        print(f"model parameters: {name} channel fit, rms weighted error {error:.3f}")
    return params


def compile_sources(folder, sources, output, log):
    """Compile SystemVerilog from the project into the run folder."""
    run(["iverilog", "-g2012", "-Wall", "-o", output] + [os.path.join(ROOT, source) for source in sources], log, folder)


def plusargs(params):
    """The model's parameters as vvp plusargs."""
    return [f"+{name}={value:.9g}" for name, value in params.items()]
