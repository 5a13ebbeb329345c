#!/usr/bin/env python3
"""Draw the datasheet's curves from the raw files of a signoff sim run."""
import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches.measure import rawfile  # noqa: E402


def voltages(axis, time, vectors, nodes, legend="upper right"):
    """Plot node voltages by their ngspice names, each with its label."""
    for name, label in nodes:
        axis.plot(time, rawfile.node(vectors, name), label=label)
    axis.set_ylabel("V")
    axis.legend(loc=legend)
    axis.grid(True, alpha=0.3)


def finish(figure, title, output):
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def zap(raw, output, title="2 kV HBM zap on vdd5"):
    vectors = rawfile.read_raw(raw)
    time_ns = vectors["time"] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    voltages(top, time_ns, vectors, (("vdd5", "vdd5"), ("xdut.gate", "clamp gate"), ("xdut.rc", "rc"), ("xdut.kick", "kick")))
    bottom.plot(time_ns, vectors["i(vzap_in)"], label="zap current")
    bottom.plot(time_ns, vectors["i(vclamp)"], "--", label="clamp current")
    bottom.set_ylabel("A")
    bottom.set_xlabel("time (ns)")
    bottom.set_xscale("symlog", linthresh=10)
    bottom.legend(loc="upper right")
    bottom.grid(True, alpha=0.3)
    finish(figure, title, output)


def zap_4kv(raw, output):
    zap(raw, output, "4 kV HBM zap on vdd5")


def selftest(raw, output):
    vectors = rawfile.read_raw(raw)
    time_us = vectors["time"] * 1e6
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 1, 3]})
    voltages(top, time_us, vectors, (("vdd5", "vdd5"), ("xdut.gate", "clamp gate")))
    voltages(middle, time_us, vectors, (("vref", "vref"),))

    # stack the 1.8 V signals two volts apart
    signals = ("step", "fire", "keep_off", "sense_out", "rail_low", "source_high")
    for index, name in enumerate(signals):
        offset = 2.0 * (len(signals) - 1 - index)
        bottom.plot(time_us, rawfile.node(vectors, name) + offset, label=name)
        bottom.text(time_us[-1], offset + 0.3, name, ha="right", fontsize=7)
    bottom.set_yticks([])
    bottom.set_ylabel("1.8 V signals")
    bottom.grid(True, alpha=0.3)
    bottom.set_xlabel("time (us)")
    finish(figure, "Self-test at 3.3 V through 10 ohm", output)


def ramp(raw, output):
    vectors = rawfile.read_raw(raw)
    time_us = vectors["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    voltages(top, time_us, vectors, (("vdd5", "vdd5"), ("xdut.rc", "rc"), ("vdd18", "vdd18"), ("xdut.gate", "clamp gate")),
             legend="upper left")
    bottom.plot(time_us, vectors["i(vclamp)"] * 1e6, label="clamp current")
    bottom.set_ylabel("uA")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right")
    bottom.grid(True, alpha=0.3)
    finish(figure, "1 us power-up to 5.5 V with vdd18 on", output)


def model(folder, output):
    """The model's 2 kV zap against the transistors', from one model bench run folder."""
    wave = np.genfromtxt(os.path.join(folder, "model_2kv.csv"), delimiter=",", names=True)
    transistors = np.loadtxt(os.path.join(folder, "zap_transistors.txt"))
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(transistors[:, 0] * 1e9, transistors[:, 1], label="vdd5, extracted transistors")
    axis.plot(transistors[:, 2] * 1e9, transistors[:, 3], label="clamp gate, extracted transistors")
    axis.plot(wave["time"] * 1e9, wave["rail"], "--", label="vdd5, model")
    axis.plot(wave["time"] * 1e9, wave["gate"], "--", label="clamp gate, model")
    axis.set_xlim(0, 400)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.legend(loc="upper right")
    axis.grid(True, alpha=0.3)
    finish(figure, "2 kV zap: real-number model and transistors", output)


def hold_corners(values, output):
    """Comparator high time at each corner, from a sign-off run's values.csv."""
    with open(values) as handle:
        rows = list(csv.DictReader(handle))
    holds = [(row["where"], float(row["value"])) for row in rows if row["row"] == "test_hold"]
    if not holds:
        raise KeyError(f"{values} has no test_hold row")
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.bar([corner for corner, _ in holds], [hold for _, hold in holds])
    axis.axhline(1, color="grey", linestyle=":")
    axis.axhline(10, color="grey", linestyle=":")
    axis.set_ylabel("hold time (us)")
    axis.set_ylim(0, 11)
    axis.grid(True, axis="y", alpha=0.3)
    finish(figure, "Comparator high time after the kick, extracted, with its 1 to 10 us limits", output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    kinds = {"zap": zap, "zap_4kv": zap_4kv, "selftest": selftest, "ramp": ramp, "model": model,
             "hold_corners": hold_corners}
    parser.add_argument("kind", choices=sorted(kinds))
    parser.add_argument("raw", help="a raw file, a model bench run folder, or a values.csv")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        kinds[args.kind](args.raw, args.output)
    except (rawfile.RawError, KeyError, OSError, ValueError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    print(f"plot_curves: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
