#!/usr/bin/env python3
"""Draw the datasheet's curves from the raw files of a signoff sim run."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches.measure import rawfile  # noqa: E402


def zap(raw, output):
    vectors = rawfile.read_raw(raw)
    time_ns = vectors["time"] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for name, label in (("vdd5", "vdd5"), ("xdut.gate", "clamp gate"), ("xdut.rc", "rc"), ("xdut.kick", "kick")):
        top.plot(time_ns, rawfile.node(vectors, name), label=label)
    top.set_ylabel("V")
    top.legend(loc="upper right")
    top.grid(True, alpha=0.3)
    bottom.plot(time_ns, vectors["i(vzap_in)"], label="zap current")
    bottom.plot(time_ns, vectors["i(vclamp)"], "--", label="clamp current")
    bottom.set_ylabel("A")
    bottom.set_xlabel("time (ns)")
    bottom.set_xscale("symlog", linthresh=10)
    bottom.legend(loc="upper right")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("2 kV HBM zap on vdd5")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def selftest(raw, output):
    vectors = rawfile.read_raw(raw)
    time_us = vectors["time"] * 1e6
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for name, label in (("vdd5", "vdd5"), ("xdut.gate", "clamp gate"), ("sense_out", "sense_out"), ("rail_low", "rail_low"),
                        ("fire", "fire")):
        axis.plot(time_us, rawfile.node(vectors, name), label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(loc="upper right")
    axis.grid(True, alpha=0.3)
    figure.suptitle("Self-test at 3.3 V through 10 ohm")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["zap", "selftest"])
    parser.add_argument("raw")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        {"zap": zap, "selftest": selftest}[args.kind](args.raw, args.output)
    except (rawfile.RawError, KeyError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    print(f"plot_curves: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
