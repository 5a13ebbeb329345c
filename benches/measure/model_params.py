"""Parameters of the real-number model from the block simulations of one run."""
import argparse
import os
import re
import sys

import numpy as np
from scipy.optimize import least_squares

K_OVER_Q = 8.617333e-5


class ParameterError(Exception):
    pass


def read_table(path, columns, header=True):
    """Rows of numbers from an ngspice wrdata file, exactly `columns` wide."""
    lines = read_lines(path)
    rows = []
    for number, line in enumerate(lines[1:] if header else lines, start=2 if header else 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError as error:
            raise ParameterError(f"{path}:{number}: unreadable line {line!r}") from error
        if len(values) != columns:
            raise ParameterError(f"{path}:{number}: {len(values)} columns, {columns} expected")
        rows.append(values)
    if len(rows) < 3:
        raise ParameterError(f"{path}: only {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ParameterError(f"{path}: a value is not finite")
    return table


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error


def read_named(path):
    """Lines of 'key value value ...' as {key: [values]}."""
    named = {}
    for line in read_lines(path):
        words = line.split()
        if not words:
            continue
        try:
            named[words[0]] = [float(word) for word in words[1:]]
        except ValueError as error:
            raise ParameterError(f"{path}: unreadable line {line!r}") from error
    return named


def need(named, key, count, path):
    values = named.get(key)
    if values is None or len(values) != count:
        raise ParameterError(f"{path}: no line '{key}' with {count} numbers")
    return values


def channel(params, vg, vd, ut):
    """EKV channel current, bulk-referenced, as the model computes it."""
    i_s, vt, n, theta, lam = params
    vp = (vg - vt) / n
    forward = np.logaddexp(0, vp / (2 * ut)) ** 2
    reverse = np.logaddexp(0, (vp - vd) / (2 * ut)) ** 2
    return i_s * (forward - reverse) * (1 + lam * vd) / (1 + theta * 0.05 * np.logaddexp(0, vp / 0.05))


def fit_channel(vg, vd, current, ut, floor):
    """Fit Is, Vt, n, theta, lambda to currents, relative above floor and absolute below."""
    def residual(q):
        params = (np.exp(q[0]), q[1], q[2], np.exp(q[3]), q[4])
        return (channel(params, vg, vd, ut) - current) / (np.abs(current) + floor)
    start = [np.log(np.max(np.abs(current)) / 100), 0.8, 1.5, np.log(0.5), 0.02]
    result = least_squares(residual, start, bounds=([-40, -1, 0.8, -20, -0.5], [5, 3, 4, 5, 1]))
    if not result.success:
        raise ParameterError(f"channel fit failed: {result.message}")
    params = (float(np.exp(result.x[0])), float(result.x[1]), float(result.x[2]),
              float(np.exp(result.x[3])), float(result.x[4]))
    return params, float(np.sqrt(np.mean(result.fun ** 2)))


def fit_logistic(x, first, second):
    """Two off-to-on steps with a common centre and width: (off1, on1, off2, on2, centre, width)."""
    scale = float(np.max(first))
    first, second = first / scale, second / scale

    def residual(q):
        step = 1 / (1 + np.exp(-(x - q[4]) / q[5]))
        return np.concatenate([q[0] + (q[1] - q[0]) * step - first, q[2] + (q[3] - q[2]) * step - second])
    start = [first[0], first[-1], second[0], second[-1], 0.5, 0.2]
    result = least_squares(residual, start, bounds=([0, 0, 0, 0, -2, 0.01], [10, 10, 10, 10, 5, 2]))
    if not result.success or np.max(np.abs(result.fun)) > 0.1:
        raise ParameterError("a capacitance does not fit one off-to-on step")
    return [float(value) * scale for value in result.x[:4]] + [float(value) for value in result.x[4:]]


def slope_resistance(voltage, current):
    """Resistance of a line through the origin fitted to I(V)."""
    if np.all(current == 0):
        raise ParameterError("no current in a resistance sweep")
    conductance = float(np.sum(voltage * current) / np.sum(voltage * voltage))
    if conductance <= 0:
        raise ParameterError("a resistance sweep gives a negative conductance")
    return 1 / conductance


def crossing_time(time, signal, level):
    """First time the signal reaches level, interpolated."""
    above = np.nonzero(signal >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise ParameterError("a waveform never crosses its level")
    k = above[0]
    return float(time[k - 1] + (level - signal[k - 1]) * (time[k] - time[k - 1]) / (signal[k] - signal[k - 1]))


def plate_parameters(table, rail=3.3, step_rise=100e-9, step_fall=600.4e-9):
    """C_det's far plate from the detector's step run: time, plate, rc current, rail current.

    The step rises at step_rise and falls at step_fall with rc held on a 3.3 V rail, so rc's
    current while the plate falls is C_det's charge, and the rail's extra current while the
    plate is up is what the driver and the return draw.
    """
    time, plate, rc_current, rail_current = table.T
    up = (time > step_fall - 100e-9) & (time < step_fall)
    idle = time < step_rise
    if not up.any() or not idle.any() or time[-1] < step_fall + 200e-9:
        raise ParameterError("detector_plate.txt: the run does not cover the step")
    level = float(np.mean(plate[up]))
    if level < 0.1 * rail:
        raise ParameterError(f"detector_plate.txt: the plate rises only to {level:.3f} V")
    drawn = float(np.mean(rail_current[idle]) - np.mean(rail_current[up]))
    if drawn <= 0:
        raise ParameterError("detector_plate.txt: the rail supplies no current while the plate is up")
    after = time >= step_fall
    t90 = crossing_time(time[after], level - plate[after], 0.1 * level)
    t50 = crossing_time(time[after], level - plate[after], 0.5 * level)
    t10 = crossing_time(time[after], level - plate[after], 0.9 * level)
    tau = (t10 - t90) / np.log(9)
    window = after & (time < t10 + 5 * tau)
    charge = abs(float(np.trapezoid(rc_current[window], time[window])))
    return {
        "plate_up_ratio": level / rail,
        "r_return": level / drawn,
        "plate_tau": tau,
        "plate_delay": max(t50 - step_fall - tau * np.log(2), 0.0),
        "c_det": charge / (level - float(plate[window][-1])),
    }


def top_netlist(path):
    """Clamp slices and capacitors to ground of the top netlist: (slices, on the rail, on the gate)."""
    lines = read_lines(path)
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    slices = 0
    rail = 0.0
    gate = 0.0
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].upper().startswith("X") and words[-1] == "clamp_slice":
            slices += 1
        if not words[0].upper().startswith("C"):
            continue
        match = re.fullmatch(r"([0-9.eE+-]+)([fpn]?)", words[3]) if len(words) >= 4 else None
        if not match:
            raise ParameterError(f"{path}: unreadable capacitor {line!r}")
        value = float(match.group(1)) * scale.get(match.group(2), 1.0)
        nodes = {word.split("_")[0] for word in words[1:3]}
        if "vdd5" in nodes:
            rail += value
        elif "gate" in nodes:
            gate += value
    if slices == 0:
        raise ParameterError(f"{path}: no clamp_slice instance")
    if rail == 0 or gate == 0:
        raise ParameterError(f"{path}: no strap capacitance on the rail or the gate")
    return slices, rail, gate


def parameters(folder, top_netlist_path, temperature_c):
    """All the model's parameters from one run folder."""
    ut = K_OVER_Q * (temperature_c + 273.15)
    slices, strap_rail, strap_gate = top_netlist(top_netlist_path)
    result = {"temperature_c": temperature_c, "slices": slices}
    path = lambda name: os.path.join(folder, name)

    # clamp slice channel
    table = read_table(path("slice_iv.txt"), 3)
    vg, vd, current = table[:, 0], table[:, 1], table[:, 2]
    used = vd > 0
    clamp, clamp_error = fit_channel(vg[used], vd[used], current[used], ut, 1e-4)
    result.update(zip(("clamp_is", "clamp_vt", "clamp_n", "clamp_theta", "clamp_lambda"), clamp))

    # clamp slice capacitance
    gate_rows = np.array([[float(bias)] + values for bias, values in _rows(path("slice_cap.txt"), "gate_cap", 4)])
    drain_rows = np.array([[float(bias)] + values for bias, values in _rows(path("slice_cap.txt"), "drain_cap", 3)])
    cgg_off, cgg_on, cdg_off, cdg_on, centre, width = fit_logistic(gate_rows[:, 0], gate_rows[:, 1], gate_rows[:, 2])
    result.update(slice_cgg_off=cgg_off, slice_cgg_on=cgg_on, slice_cdg_off=cdg_off, slice_cdg_on=cdg_on,
                  slice_cap_v=centre, slice_cap_w=width, slice_cgd=float(np.mean(gate_rows[:, 3])))
    span = drain_rows[:, 0] <= 5.5
    result["slice_cdd"] = float(np.trapezoid(drain_rows[span, 1], drain_rows[span, 0]) / 5.5)

    # trigger, with the source at the deck's 7 V
    table = read_table(path("detector_iv.txt"), 3)
    vsg, vsd, current = 7 - table[:, 0], 7 - table[:, 1], table[:, 2]
    used = vsd > 0
    trigger, trigger_error = fit_channel(vsg[used], vsd[used], current[used], ut, 1e-4)
    result.update(zip(("trigger_is", "trigger_vt", "trigger_n", "trigger_theta", "trigger_lambda"), trigger))
    result["r_det"] = need(read_named(path("detector_rc.txt")), "rdet", 1, "detector_rc.txt")[0]
    result.update(plate_parameters(read_table(path("detector_plate.txt"), 4)))

    # hold diode and the share of its current that reaches the gate
    table = read_table(path("hold_iv.txt"), 4)
    kick, gate, kick_out, gate_in = table.T
    forward = kick - gate
    used = forward > 0
    hold, hold_error = fit_channel(forward[used], forward[used], kick_out[used], ut, 1e-4)
    result.update(zip(("hold_is", "hold_vt", "hold_n", "hold_theta", "hold_lambda"), hold))
    shares = []
    for level in np.unique(gate):
        rows = gate == level
        load = gate_in[rows][np.argmin(kick[rows])]
        strong = rows & (kick_out > 1e-3)
        shares.extend((gate_in[strong] - load) / kick_out[strong])
    if not shares:
        raise ParameterError("hold_iv.txt: the diode never carries 1 mA")
    result["hold_gate_share"] = float(np.median(shares))

    # bleed, divider and keeper
    table = read_table(path("hold_bleed.txt"), 2)
    result["r_bleed"] = slope_resistance(table[:, 0], -table[:, 1])
    table = read_table(path("gate_sense_divider.txt"), 2, header=False)
    result["r_divider"] = slope_resistance(table[:, 0], table[:, 1])
    table = read_table(path("hold_keeper.txt"), 3)
    gate, keeper = table[:, 0], -table[:, 1] - table[:, 0] / result["r_bleed"]
    low = np.argmin(np.abs(gate - 0.1))
    result["keeper_g"] = float(keeper[low] / gate[low])
    released = np.nonzero((gate > 0.1) & (keeper < 0.5 * result["keeper_g"] * gate))[0]
    if len(released) == 0:
        raise ParameterError("hold_keeper.txt: the keeper never releases")
    result["keeper_release_v"] = float(gate[released[0]])
    table = read_table(path("hold_keep_step.txt"), 2)
    time, keeper = table[:, 0], -table[:, 1] - 0.1 / result["r_bleed"]
    result["keeper_tau"] = crossing_time(time, keeper, (1 - np.exp(-1)) * keeper[-1]) - 10e-9

    # injector
    table = read_table(path("injector_iv.txt"), 2)
    rc, current = table[:, 0], table[:, 1]
    fit = least_squares(lambda q: q[0] * np.tanh(rc / q[1]) - current, [np.max(current), 0.5],
                        bounds=([0, 1e-3], [1, 10]))
    if not fit.success:
        raise ParameterError(f"injector fit failed: {fit.message}")
    result["injector_i_max"], result["injector_v_knee"] = (float(value) for value in fit.x)

    # source check
    result["source_trip_v"], result["source_delay"] = need(read_named(path("source_sense.txt")), "source", 2,
                                                           "source_sense.txt")

    # comparator and rail-sag detector
    named = read_named(path("gate_sense.txt"))
    result["comparator_delay"], result["comparator_trip_v"] = need(named, "comparator", 2, "gate_sense.txt")
    result["sag_fall_v"], result["sag_rise_v"] = need(named, "rail_sag", 2, "gate_sense.txt")

    # small blocks' Maxwell matrix, symmetric, plus the top's straps
    order = ["rail", "gate", "kick", "rc"]
    named = read_named(path("blocks_cap.txt"))
    matrix = np.array([need(named, node, 4, "blocks_cap.txt") for node in order]).T
    matrix = (matrix + matrix.T) / 2
    result.update(c_rail=matrix[0, 0] + strap_rail, c_gate=matrix[1, 1] + strap_gate,
                  c_kick=matrix[2, 2], c_rc=matrix[3, 3],
                  c_rail_gate=matrix[0, 1], c_rail_kick=matrix[0, 2], c_rail_rc=matrix[0, 3],
                  c_gate_kick=matrix[1, 2], c_gate_rc=matrix[1, 3], c_kick_rc=matrix[2, 3])

    # the trigger's channel on rc and kick, from off to the zap's bias
    rows = np.array([[float(vsg)] + values for vsg, values in _rows(path("blocks_cap.txt"), "trigger_cap", 4)])
    if len(rows) < 5:
        raise ParameterError("blocks_cap.txt: fewer than five trigger_cap rows")
    rc_off, rc_on, kick_off, kick_on, centre, width = fit_logistic(rows[:, 0], rows[:, 3], -rows[:, 2])
    result.update(c_rc_off=result["c_rc"] - (rc_on - rc_off), c_kick_rc_off=result["c_kick_rc"] + (kick_on - kick_off),
                  trigger_cap_v=centre, trigger_cap_w=width)

    fits = {"clamp": clamp_error, "trigger": trigger_error, "hold": hold_error}
    return result, fits


def _rows(path, key, count):
    """Lines of path that start with key, as (first number, remaining numbers)."""
    rows = []
    for line in read_lines(path):
        words = line.split()
        if words and words[0] == key:
            if len(words) != count + 1:
                raise ParameterError(f"{path}: unreadable line {line!r}")
            try:
                rows.append((words[1], [float(word) for word in words[2:]]))
            except ValueError as error:
                raise ParameterError(f"{path}: unreadable line {line!r}") from error
    if len(rows) < 3:
        raise ParameterError(f"{path}: fewer than three '{key}' lines")
    return rows


def write(result, path):
    with open(path, "w") as handle:
        for name, value in result.items():
            handle.write(f"{name} {value:.9g}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        result, fits = parameters(args.folder, args.top, args.temp)
    except ParameterError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    write(result, args.output)
    for name, error in fits.items():
        print(f"model_params: {name} channel fit, rms weighted error {error:.3f}")
    print(f"model_params: {len(result)} parameters in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
