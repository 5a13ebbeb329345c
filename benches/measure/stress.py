"""Worst voltage across two terminals of any 1.8 V device inside the named instances of a run."""
import argparse
import os
import sys

try:
    from . import netlist, rawfile, zap
except ImportError:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import netlist
    import rawfile
    import zap


def worst_1v8(raw, deck, instances, search=(), skip_prefix=None):
    """(volts, device) of the most stressed 1.8 V device under any of the instance names."""
    vectors = rawfile.read_raw(raw)
    prefixes = tuple(name.lower() + "." for name in instances)
    chosen = [device for device in netlist.devices(deck, search, skip_prefix)
              if device[0].startswith(prefixes) and netlist.rating(device[1]) == "1v8"]
    stress = zap.worst_stress(vectors, chosen)
    if "1v8" not in stress:
        raise netlist.NetlistError(f"no 1.8 V device under {', '.join(instances)} in {deck}")
    return stress["1v8"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--raw", required=True)
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--figure", action="append", required=True, metavar="NAME=INSTANCE[,INSTANCE]",
                        help="print NAME as the worst stress under those instances; repeat for more figures")
    parser.add_argument("--root", default=os.getcwd(), help="project root, for the deck's includes")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    figures = []
    for figure in args.figure:
        name, _, instances = figure.partition("=")
        if not name or not instances:
            parser.error(f"--figure {figure}: write NAME=INSTANCE[,INSTANCE]")
        figures.append((name, instances.split(",")))
    pdk = os.environ.get("PDK_ROOT")
    for name, instances in figures:
        try:
            volts, device = worst_1v8(
                os.path.join(args.dir, args.raw),
                os.path.join(args.dir, args.deck),
                instances,
                search=(args.root,),
                skip_prefix=os.path.realpath(pdk) if pdk else None,
            )
        except (rawfile.RawError, netlist.NetlistError) as error:
            print(f"stress: {error}", file=sys.stderr)
            return 1
        print(f"{name} = {volts:.4f}")
        print(f"stress: {name} from {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
