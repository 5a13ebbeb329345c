"""Flatten the deck that ngspice ran into kit devices with their node names."""
import os
import re

FIVE_VOLT = ("g5v0d10v5",)
LOW_VOLTAGE = ("_01v8",)
STANDARD_CELLS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
CELL_PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    lines = []
    for line in raw:
        line = line.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_deck(deck, search=(), skip_prefix=None):
    """Top-level lines and subcircuits of a deck, following its own includes.

    Files under skip_prefix (the kit) are skipped, except the kit's standard-cell netlist, from
    which only the cells that the deck instantiates are taken.
    """
    subckts = {}
    top = []
    seen = set()
    libraries = []
    cell_file = os.path.join(skip_prefix, STANDARD_CELLS) if skip_prefix else None

    def load(path, base):
        path = os.path.expandvars(path)
        for folder in (base, *search):
            candidate = path if os.path.isabs(path) else os.path.join(folder, path)
            if os.path.exists(candidate):
                break
        else:
            raise NetlistError(f"include {path} not found")
        candidate = os.path.realpath(candidate)
        if candidate in seen:
            return
        seen.add(candidate)
        if candidate == cell_file:
            libraries.append(candidate)
            return
        if skip_prefix and candidate.startswith(skip_prefix):
            return
        current = None
        in_control = False
        for line in logical_lines(candidate):
            lower = line.lower()
            if lower.startswith(".control"):
                in_control = True
            elif lower.startswith(".endc"):
                in_control = False
            elif in_control:
                continue
            elif lower.startswith(".include"):
                load(line.split(None, 1)[1].strip().strip("'\""), os.path.dirname(candidate))
            elif lower.startswith(".subckt"):
                words = lower.split()
                ports = [w for w in words[2:] if "=" not in w]
                current = (words[1], ports, [])
            elif lower.startswith(".ends"):
                if current is None:
                    raise NetlistError(f"{candidate}: .ends without .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(lower)
            else:
                top.append(lower)

    load(deck, os.path.dirname(os.path.abspath(deck)))
    for library in libraries:
        read_cells(library, top, subckts)
    return top, subckts


def instantiated(lines):
    """Subcircuit names that the X lines among lines instantiate."""
    names = set()
    for line in lines:
        if line.startswith("x"):
            words = [w for w in re.sub(r"\s*=\s*", "=", line).split() if "=" not in w]
            names.add(words[-1])
    return names


def read_cells(path, top, subckts):
    """Add to subckts the standard cells that top or subckts instantiate, and only those."""
    wanted = {name for name in instantiated(top).union(*(instantiated(body) for _, body in subckts.values()))
              if name.startswith(CELL_PREFIX) and name not in subckts}
    current = None
    for line in logical_lines(path):
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = lower.split()
            current = (words[1], [w for w in words[2:] if "=" not in w], []) if words[1] in wanted else None
        elif lower.startswith(".ends"):
            if current is not None:
                subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(lower)
    missing = wanted - set(subckts)
    if missing:
        raise NetlistError(f"{path} lacks {', '.join(sorted(missing))}")


def devices(deck, search=(), skip_prefix=None):
    """List of (name, model, [flat node names]) for every kit MOS in the deck."""
    top, subckts = read_deck(deck, search, skip_prefix)
    found = []

    def expand(lines, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError("subcircuits nest too deep")
        for line in lines:
            if not line.startswith("x"):
                continue
            line = re.sub(r"\s*=\s*", "=", line)
            words = [w for w in line.split() if "=" not in w]
            name, nodes, model = words[0], words[1:-1], words[-1]
            flat = [mapping.get(n, n if n == "0" else prefix + n) for n in nodes]
            path = prefix + name
            if model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(flat):
                    raise NetlistError(f"{path}: {len(flat)} nodes for {model} with {len(ports)} ports")
                expand(body, path + ".", dict(zip(ports, flat)), depth + 1)
            elif model.startswith(CELL_PREFIX):
                raise NetlistError(f"{path}: {model} is in no file that the deck includes")
            elif model.startswith("sky130_fd_pr__") and ("fet" in model):
                if len(flat) != 4:
                    raise NetlistError(f"{path}: a MOS needs four nodes")
                found.append((path, model, flat))

    expand(top, "", {}, 0)
    return found


def rating(model):
    """'5v', '1v8' or None for a kit MOS model name."""
    if any(tag in model for tag in FIVE_VOLT):
        return "5v"
    if any(tag in model for tag in LOW_VOLTAGE):
        return "1v8"
    return None
