#!/usr/bin/env python3
"""Value checks and corner choice for make hbm, ramp and selftest."""
import argparse
import re
import sys
import tomllib

# domain ranges
TEMP_RANGE = (-40.0, 125.0)
VDD_RANGE = (2.7, 5.5)

# JS-001's highest HBM class starts at 8 kV, so the zap bench stops there.
KV_MAX = 8.0

# A rise faster than 10 ns is a zap, and one slower than 1 ms draws little more than leakage.
RISE_RANGE = (10e-9, 1e-3)

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?"
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "\u00b5": 1e-6, "n": 1e-9, "p": 1e-12}


def number(name, text, unit, what):
    """A number, optionally followed by its unit."""
    match = re.fullmatch(rf"\s*({NUMBER})\s*(?:{unit})?\s*", text, re.IGNORECASE)
    if not match:
        raise ValueError(f"{name}={text} is not {what} in {unit}")
    return float(match.group(1))


def within(name, text, value, low, high, unit):
    if not low <= value <= high:
        raise ValueError(f"{name}={text} is outside {low:g} to {high:g} {unit}")
    return value


def temperature(text):
    return within("TEMP", text, number("TEMP", text, "C", "a temperature"), *TEMP_RANGE, "C")


def supply(text):
    return within("VDD", text, number("VDD", text, "V", "a supply"), *VDD_RANGE, "V")


def kilovolts(text):
    value = number("KV", text, "kV", "a zap voltage")
    if not 0 < value <= KV_MAX:
        raise ValueError(f"KV={text} must be above 0 and at most {KV_MAX:g} kV")
    return value


def rise_time(text):
    """Seconds from a time such as 500ns, 1us, 0.5u or 1e-6."""
    match = re.fullmatch(rf"\s*({NUMBER})\s*(meg|[mu\u00b5np]?)s?\s*", text.lower())
    if not match or match.group(2) == "meg":
        raise ValueError(f"TRISE={text} is not a time such as 500ns or 1us")
    seconds = float(match.group(1)) * PREFIXES[match.group(2)]
    low, high = RISE_RANGE
    if not low <= seconds <= high:
        raise ValueError(f"TRISE={text} is outside {low * 1e9:g} ns to {high * 1e3:g} ms")
    return seconds


def pick(corners, corner, temp=None):
    """The locked corner named, or the one of that process nearest temp."""
    named = [entry for entry in corners if entry["name"] == corner]
    if named:
        return named[0]["name"]

    matches = [entry for entry in corners if entry.get("process") == corner]
    if not matches:
        processes = ", ".join(dict.fromkeys(str(entry.get("process")) for entry in corners))
        names = ", ".join(entry["name"] for entry in corners)
        raise ValueError(f"CORNER={corner} is not a process ({processes}) or a corner ({names})")
    if len(matches) == 1:
        return matches[0]["name"]
    if temp is None:
        found = ", ".join(f"{entry['name']} at {float(entry['temp']):g} C" for entry in matches)
        raise ValueError(f"CORNER={corner} has {len(matches)} corners ({found}), so give TEMP to choose one")

    # Take the corner nearest in temperature, the hotter one on a tie (ss at 27 C runs ss_cold)
    nearest = min(matches, key=lambda entry: (abs(float(entry["temp"]) - temp), -float(entry["temp"])))
    return nearest["name"]


def options(corners, corner, temp=None, kv=None, vdd=None, trise=None):
    """The options of signoff sim for these values, as a list of words."""
    temp_c = None if temp is None else temperature(temp)
    words = ["--corner", pick(corners, corner.strip().lower(), temp_c)]
    if temp_c is not None:
        words += ["--at", f"temp={temp_c:g}"]
    if vdd is not None:
        words += ["--at", f"vdd={supply(vdd):g}"]
    if kv is not None:
        words += ["--at", f"kv={kilovolts(kv):g}"]
    if trise is not None:
        words += ["--at", f"trise={rise_time(trise):g}"]
    return words


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="file with the [[corner]] tables")
    parser.add_argument("--target", default="pick_corner", help="name to put in front of messages")
    parser.add_argument("--corner", required=True, help="process (tt, ss, ff) or corner name")
    parser.add_argument("--temp")
    parser.add_argument("--vdd")
    parser.add_argument("--kv")
    parser.add_argument("--trise")
    args = parser.parse_args(argv)

    try:
        with open(args.config, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
        words = options(corners, args.corner, args.temp, args.kv, args.vdd, args.trise)
    except (OSError, tomllib.TOMLDecodeError, KeyError, ValueError) as error:
        print(f"{args.target}: {error}", file=sys.stderr)
        return 1

    print(" ".join(words))
    return 0


if __name__ == "__main__":
    sys.exit(main())
