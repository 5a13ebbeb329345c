"""Figures of a zap run: device stress and clamp-gate crossings."""
import argparse
import os
import sys

import numpy as np

try:
    from . import netlist, rawfile
except ImportError:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import netlist
    import rawfile


def rising_crossings(signal, level):
    """Number of times the signal goes from below level to at or above it."""
    above = signal >= level
    return int(np.count_nonzero(~above[:-1] & above[1:]))


RATINGS = ("5v", "1v8")


def worst_stress(vectors, device_list, ratings=RATINGS):
    """Highest voltage across any two terminals, per rating: {'5v': (volts, device), ...}."""
    worst = {}
    for name, model, nodes in device_list:
        rating = netlist.rating(model)
        if rating not in ratings:
            continue
        waves = [rawfile.node(vectors, n) for n in nodes]
        for first in range(len(waves)):
            for second in range(first + 1, len(waves)):
                value = float(np.max(np.abs(waves[first] - waves[second])))
                if rating not in worst or value > worst[rating][0]:
                    worst[rating] = (value, name)
    return worst


def figures(raw, deck, rail, gate, search=(), skip_prefix=None, ratings=RATINGS):
    vectors = rawfile.read_raw(raw)
    rail_wave = rawfile.node(vectors, rail)
    gate_wave = rawfile.node(vectors, gate)
    peak_rail = float(np.max(rail_wave))
    peak_gate = float(np.max(gate_wave))
    if peak_rail <= 0 or peak_gate <= 0:
        raise rawfile.RawError("rail or gate never rises")

    device_list = netlist.devices(deck, search, skip_prefix)
    stress = worst_stress(vectors, device_list, ratings)
    for rating in ratings:
        if rating not in stress:
            raise netlist.NetlistError(f"no {rating} device found in {deck}")
    result = {"gate_rise_crossings": rising_crossings(gate_wave, 0.5 * peak_gate)}
    if "5v" in ratings:
        result["stress_5v_ratio"] = stress["5v"][0] / peak_rail
        result["stress_5v_device"] = stress["5v"][1]
    if "1v8" in ratings:
        result["stress_1v8_v"] = stress["1v8"][0]
        result["stress_1v8_device"] = stress["1v8"][1]
    return result


def extra_rating(choice, environment):
    """The rating of RATING=PARAMETER if the run sets that parameter to a non-zero value, else None."""
    rating, _, parameter = choice.partition("=")
    if rating not in RATINGS or not parameter:
        raise ValueError(f"--rating-when {choice}: write RATING=PARAMETER, RATING one of {', '.join(RATINGS)}")
    value = environment.get("SIGNOFF_" + parameter.upper(), "0")
    try:
        chosen = float(value) != 0
    except ValueError:
        raise ValueError(f"--rating-when {choice}: SIGNOFF_{parameter.upper()} is {value!r}, not a number")
    return rating if chosen else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--raw", default="zap.raw")
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--rail", default="vdd5")
    parser.add_argument("--gate", default="xdut.gate")
    parser.add_argument("--root", default=os.getcwd(), help="project root, for the deck's includes")
    parser.add_argument("--rating", action="append", choices=RATINGS,
                        help="judge only these devices' stress; repeat for both (the default)")
    parser.add_argument("--rating-when", action="append", default=[], metavar="RATING=PARAMETER",
                        help="judge RATING too in a run whose parameter (SIGNOFF_PARAMETER) is not zero")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    ratings = tuple(args.rating) if args.rating else RATINGS
    for choice in args.rating_when:
        try:
            rating = extra_rating(choice, os.environ)
        except ValueError as error:
            parser.error(str(error))
        if rating and rating not in ratings:
            ratings += (rating,)
    pdk = os.environ.get("PDK_ROOT")
    try:
        result = figures(
            os.path.join(args.dir, args.raw),
            os.path.join(args.dir, args.deck),
            args.rail,
            args.gate,
            search=(args.root,),
            skip_prefix=os.path.realpath(pdk) if pdk else None,
            ratings=ratings,
        )
    except (rawfile.RawError, netlist.NetlistError) as error:
        print(f"zap: {error}", file=sys.stderr)
        return 1
    print(f"gate_rise_crossings = {result['gate_rise_crossings']}")
    if "5v" in ratings:
        print(f"stress_5v_ratio = {result['stress_5v_ratio']:.4f}")
        print(f"zap: worst 5 V device {result['stress_5v_device']}")
    if "1v8" in ratings:
        print(f"stress_1v8_v = {result['stress_1v8_v']:.4f}")
        print(f"zap: worst 1.8 V device {result['stress_1v8_device']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
