"""Tests of the zap measurement on signals with known answers."""
import os
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches.measure import netlist, rawfile, stress, zap  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "measure")


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([vectors[n] for n in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for index, row in enumerate(table):
                handle.write((f" {index}\t" + "\n\t".join(repr(float(v)) for v in row) + "\n").encode())


def pulse(time, start, width, height):
    return np.where((time >= start) & (time < start + width), height, 0.0)


TIME = np.linspace(0, 10e-6, 2001)


def test_one_pulse_crosses_once():
    gate = pulse(TIME, 1e-6, 2e-6, 5.0)
    assert zap.rising_crossings(gate, 2.5) == 1


def test_second_bump_above_half_counts():
    gate = pulse(TIME, 1e-6, 1e-6, 5.0) + pulse(TIME, 4e-6, 1e-6, 3.0)
    assert zap.rising_crossings(gate, 0.5 * gate.max()) == 2


def test_second_bump_below_half_does_not_count():
    gate = pulse(TIME, 1e-6, 1e-6, 5.0) + pulse(TIME, 4e-6, 1e-6, 2.0)
    assert zap.rising_crossings(gate, 0.5 * gate.max()) == 1


def test_falling_edge_is_not_a_rising_crossing():
    gate = 5.0 - pulse(TIME, 1e-6, 1e-6, 5.0)
    assert zap.rising_crossings(gate, 2.5) == 1  # only the return to 5 V


def run_stress(tmp_path, top, mid, low):
    raw = tmp_path / "zap.raw"
    write_raw(raw, {"time": TIME, "v(rail)": top, "v(mid)": mid, "v(lowv)": low})
    return zap.figures(str(raw), os.path.join(CASES, "stress_deck.sp"), "rail", "mid")


def test_stress_known_answer(tmp_path):
    top = 5.0 * np.sin(np.pi * TIME / TIME[-1])
    mid = 1.0 * np.sin(np.pi * TIME / TIME[-1])
    low = np.full_like(TIME, 1.7)
    result = run_stress(tmp_path, top, mid, low)
    # the 5 V device sees the rail itself from drain to source
    assert result["stress_5v_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert result["stress_1v8_v"] == pytest.approx(1.7, abs=1e-6)
    assert result["gate_rise_crossings"] == 1


def test_stress_picks_the_larger_pair_in_either_order(tmp_path):
    top = np.full_like(TIME, 4.0)
    # gate below ground: gate-drain (4.5 V) beats drain-source (4 V); gate up: drain-source wins
    for mid_level, expected in ((-0.5, 4.5 / 4.0), (0.5, 1.0)):
        mid = pulse(TIME, 1e-6, 1e-6, mid_level)
        low = np.zeros_like(TIME)
        low[100] = -1.9
        raw = tmp_path / "zap.raw"
        write_raw(raw, {"time": TIME, "v(rail)": top, "v(mid)": mid, "v(lowv)": low})
        result = zap.figures(str(raw), os.path.join(CASES, "stress_deck.sp"), "rail", "rail")
        assert result["stress_5v_ratio"] == pytest.approx(expected, abs=1e-9)
        assert result["stress_1v8_v"] == pytest.approx(1.9, abs=1e-9)


def test_ascii_and_binary_agree(tmp_path):
    vectors = {"time": TIME[:50], "v(a)": np.arange(50.0)}
    write_raw(tmp_path / "b.raw", vectors, binary=True)
    write_raw(tmp_path / "a.raw", vectors, binary=False)
    binary = rawfile.read_raw(tmp_path / "b.raw")
    text = rawfile.read_raw(tmp_path / "a.raw")
    assert np.array_equal(binary["v(a)"], text["v(a)"])


def test_missing_raw_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read_raw(tmp_path / "absent.raw")


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "z.raw", {"time": TIME, "v(a)": TIME})
    data = (tmp_path / "z.raw").read_bytes()
    (tmp_path / "z.raw").write_bytes(data[:-100])
    with pytest.raises(rawfile.RawError):
        rawfile.read_raw(tmp_path / "z.raw")


def test_garbled_header_fails(tmp_path):
    (tmp_path / "g.raw").write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n" + b"\0" * 64)
    with pytest.raises(rawfile.RawError):
        rawfile.read_raw(tmp_path / "g.raw")


def test_missing_node_fails(tmp_path):
    raw = tmp_path / "zap.raw"
    write_raw(raw, {"time": TIME, "v(rail)": TIME, "v(mid)": TIME})
    with pytest.raises(rawfile.RawError):
        zap.figures(str(raw), os.path.join(CASES, "stress_deck.sp"), "rail", "mid")


def test_flattening_names_nodes_as_ngspice_does():
    found = netlist.devices(os.path.join(CASES, "stress_deck.sp"))
    assert [(d[0], d[2]) for d in found] == [
        ("xdut.xma", ["rail", "mid", "0", "0"]),
        ("xdut.xmb", ["lowv", "mid", "0", "0"]),
    ]


def test_command_fails_without_run_folder(tmp_path):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "-m", "benches.measure.zap", "--dir", str(tmp_path)],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0


def test_spaces_around_equals_do_not_become_nodes():
    found = netlist.devices(os.path.join(CASES, "spaced_deck.sp"))
    assert [(d[0], d[1], d[2]) for d in found] == [
        ("xma", "sky130_fd_pr__nfet_g5v0d10v5", ["rail", "mid", "0", "0"]),
        ("xmb", "sky130_fd_pr__nfet_01v8", ["lowv", "mid", "0", "0"]),
    ]


def write_two_pairs(tmp_path, low_a, low_b):
    """A run of two_pairs_deck.sp with the gates at 0 V and each 1.8 V drain held at its level."""
    zero = np.zeros_like(TIME)
    write_raw(tmp_path / "pairs.raw", {"time": TIME, "v(rail)": zero + 3.0, "v(mid)": zero,
                                       "v(lowa)": zero + low_a, "v(lowb)": zero + low_b})
    deck = tmp_path / "run.sp"
    deck.write_text(open(os.path.join(CASES, "two_pairs_deck.sp")).read())
    (tmp_path / "stress_cells.spice").write_text(open(os.path.join(CASES, "stress_cells.spice")).read())
    return tmp_path / "pairs.raw", deck


def test_stress_reads_only_the_named_instance(tmp_path):
    raw, deck = write_two_pairs(tmp_path, 1.2, 1.6)
    assert stress.worst_1v8(str(raw), str(deck), ["xa"])[0] == pytest.approx(1.2, abs=1e-9)
    assert stress.worst_1v8(str(raw), str(deck), ["xb"])[0] == pytest.approx(1.6, abs=1e-9)


def test_stress_picks_the_worse_instance_in_either_order(tmp_path):
    for low_a, low_b, device in ((1.2, 1.6, "xb.xmb"), (1.6, 1.2, "xa.xmb")):
        raw, deck = write_two_pairs(tmp_path, low_a, low_b)
        volts, worst = stress.worst_1v8(str(raw), str(deck), ["xa", "xb"])
        assert volts == pytest.approx(1.6, abs=1e-9)
        assert device in worst


def test_stress_command_prints_each_figure(tmp_path):
    write_two_pairs(tmp_path, 1.2, 1.6)
    result = subprocess.run([sys.executable, "-m", "benches.measure.stress", "--dir", str(tmp_path),
                             "--raw", "pairs.raw", "--figure", "low_v=xa", "--figure", "both_v=xa,xb"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "low_v = 1.2000" in result.stdout
    assert "both_v = 1.6000" in result.stdout


def test_stress_fails_on_an_absent_instance(tmp_path):
    raw, deck = write_two_pairs(tmp_path, 1.2, 1.6)
    with pytest.raises(netlist.NetlistError):
        stress.worst_1v8(str(raw), str(deck), ["xc"])


def test_stress_command_fails_on_a_missing_raw(tmp_path):
    write_two_pairs(tmp_path, 1.2, 1.6)
    result = subprocess.run([sys.executable, "-m", "benches.measure.stress", "--dir", str(tmp_path),
                             "--raw", "absent.raw", "--figure", "low_v=xa"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "low_v =" not in result.stdout


PDK = os.path.join(CASES, "pdk")


def test_standard_cells_are_read_from_the_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", PDK)
    found = netlist.devices(os.path.join(CASES, "cell_deck.sp"), skip_prefix=os.path.realpath(PDK))
    names = {d[0]: d[2] for d in found}
    assert names["xdrive.x2"] == ["vdd", "xdrive.a_27_47#", "lowv", "vdd"]
    assert names["xdrive.x1"] == ["xdrive.a_27_47#", "in", "0", "0"]
    assert "xdut.xmb" in names
    assert len(names) == 6


def test_only_the_instantiated_cell_is_kept(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", PDK)
    _, subckts = netlist.read_deck(os.path.join(CASES, "cell_deck.sp"), skip_prefix=os.path.realpath(PDK))
    assert "sky130_fd_sc_hd__buf_1" in subckts
    assert "sky130_fd_sc_hd__inv_1" not in subckts


def test_an_absent_standard_cell_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", PDK)
    with pytest.raises(netlist.NetlistError):
        netlist.devices(os.path.join(CASES, "absent_cell_deck.sp"), skip_prefix=os.path.realpath(PDK))


def test_stress_counts_the_cells_devices(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", PDK)
    zero = np.zeros_like(TIME)
    raw = tmp_path / "cells.raw"
    write_raw(raw, {"time": TIME, "v(rail)": zero + 3.0, "v(mid)": zero, "v(lowv)": zero - 0.01,
                    "v(in)": zero + 1.98, "v(vdd)": zero + 1.98, "v(xdrive.a_27_47#)": zero})
    deck = os.path.join(CASES, "cell_deck.sp")
    for order in (["xdut", "xdrive"], ["xdrive", "xdut"]):
        volts, device = stress.worst_1v8(str(raw), deck, order, skip_prefix=os.path.realpath(PDK))
        assert volts == pytest.approx(1.99, abs=1e-9)
        assert device == "xdrive.x2"
    volts, device = stress.worst_1v8(str(raw), deck, ["xdut"], skip_prefix=os.path.realpath(PDK))
    assert volts == pytest.approx(0.01, abs=1e-9)


def test_one_rating_needs_only_its_own_nodes(tmp_path):
    # no v(rail) node for the 5 V device's drain; the 1.8 V device alone is judged
    raw = tmp_path / "zap.raw"
    low = np.full_like(TIME, 1.3)
    low[200] = 1.6
    write_raw(raw, {"time": TIME, "v(mid)": 2.0 * np.sin(np.pi * TIME / TIME[-1]), "v(lowv)": low})
    result = zap.figures(str(raw), os.path.join(CASES, "stress_deck.sp"), "mid", "mid", ratings=("1v8",))
    # lowv against the gate at mid, which peaks at 2 V
    assert result["stress_1v8_v"] == pytest.approx(2.0, abs=1e-3)
    assert "stress_5v_ratio" not in result
    with pytest.raises(rawfile.RawError):
        zap.figures(str(raw), os.path.join(CASES, "stress_deck.sp"), "mid", "mid")


def test_one_rating_fails_without_its_devices(tmp_path):
    raw = tmp_path / "zap.raw"
    write_raw(raw, {"time": TIME, "v(rail)": TIME + 1.0, "v(mid)": TIME + 1.0, "v(lowv)": TIME})
    deck = tmp_path / "deck.sp"
    deck.write_text("only thick\nxma rail mid 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.end\n")
    with pytest.raises(netlist.NetlistError):
        zap.figures(str(raw), str(deck), "rail", "mid", ratings=("1v8",))
    assert zap.figures(str(raw), str(deck), "rail", "mid", ratings=("5v",))["stress_5v_ratio"] > 0


def test_command_prints_only_the_chosen_rating(tmp_path):
    write_raw(tmp_path / "zap.raw", {"time": TIME, "v(rail)": 3.0 + 0 * TIME, "v(mid)": 1.0 + 0 * TIME,
                                     "v(lowv)": 0.5 + 0 * TIME})
    shutil.copy(os.path.join(CASES, "stress_deck.sp"), tmp_path / "run.sp")
    shutil.copy(os.path.join(CASES, "stress_cells.spice"), tmp_path / "stress_cells.spice")
    result = subprocess.run([sys.executable, "-m", "benches.measure.zap", "--dir", str(tmp_path), "--rating", "1v8",
                             "--gate", "mid", "--rail", "rail"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "stress_1v8_v = 1.0000" in result.stdout
    assert "stress_5v_ratio" not in result.stdout


def test_powered_zap_saves_every_1v8_terminal(tmp_path):
    # hbm_powered saves a fixed list; a 1.8 V device added anywhere in the clamp or the bench must join it
    with open(os.path.join(ROOT, "benches", "hbm_powered.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    saved = set()
    for line in body.splitlines():
        words = line.split()
        if words and words[0] == "save":
            saved.update(word[2:-1].lower() for word in words[1:] if word.startswith("v("))
    leaves = ["detector", "hold", "injector", "gate_sense", "clamp_slice", "source_sense"]
    includes = "".join(f".include {os.path.join(ROOT, 'spice', leaf + '.spice')}\n" for leaf in leaves)
    flat = tmp_path / "hbm_powered.sp"
    flat.write_text(title + "\n" + includes + body)
    pdk = os.environ.get("PDK_ROOT")
    found = netlist.devices(str(flat), search=(ROOT,), skip_prefix=os.path.realpath(pdk) if pdk else None)
    # signoff simulates the kit's port cell as extracted from its layout, where a_27_47# is a_27_47
    terminals = {node.rstrip("#") for _, model, nodes in found if netlist.rating(model) == "1v8"
                 for node in nodes} - {"0"}
    assert terminals, "no 1.8 V device found"
    assert not terminals - saved, f"hbm_powered does not save {sorted(terminals - saved)}"


def test_rating_when_follows_the_run_parameter():
    assert zap.extra_rating("5v=up_phase", {"SIGNOFF_UP_PHASE": "1"}) == "5v"
    assert zap.extra_rating("5v=up_phase", {"SIGNOFF_UP_PHASE": "1.0"}) == "5v"
    assert zap.extra_rating("5v=up_phase", {"SIGNOFF_UP_PHASE": "0"}) is None
    assert zap.extra_rating("5v=up_phase", {}) is None


def test_rating_when_refuses_a_garbled_choice_or_value():
    for choice, environment in (("5v", {}), ("3v3=up_phase", {}), ("5v=", {}),
                                ("5v=up_phase", {"SIGNOFF_UP_PHASE": "yes"})):
        with pytest.raises(ValueError):
            zap.extra_rating(choice, environment)


def run_rating_when(tmp_path, up_phase):
    write_raw(tmp_path / "zap.raw", {"time": TIME, "v(rail)": 3.0 + 0 * TIME, "v(mid)": 1.0 + 0 * TIME,
                                     "v(lowv)": 0.5 + 0 * TIME})
    shutil.copy(os.path.join(CASES, "stress_deck.sp"), tmp_path / "run.sp")
    shutil.copy(os.path.join(CASES, "stress_cells.spice"), tmp_path / "stress_cells.spice")
    env = dict(os.environ)
    env.pop("SIGNOFF_UP_PHASE", None)
    if up_phase is not None:
        env["SIGNOFF_UP_PHASE"] = up_phase
    return subprocess.run([sys.executable, "-m", "benches.measure.zap", "--dir", str(tmp_path), "--rating", "1v8",
                           "--rating-when", "5v=up_phase", "--gate", "mid", "--rail", "rail"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_command_adds_the_rating_only_in_the_chosen_case(tmp_path):
    # the 5 V device spans the rail and ground, the whole 3 V peak
    chosen = run_rating_when(tmp_path, "1")
    assert chosen.returncode == 0, chosen.stderr
    assert "stress_5v_ratio = 1.0000" in chosen.stdout
    assert "stress_1v8_v = 1.0000" in chosen.stdout
    for up_phase in ("0", None):
        other = run_rating_when(tmp_path, up_phase)
        assert other.returncode == 0, other.stderr
        assert "stress_5v_ratio" not in other.stdout
        assert "stress_1v8_v = 1.0000" in other.stdout


def test_command_fails_on_a_garbled_parameter(tmp_path):
    assert run_rating_when(tmp_path, "high").returncode != 0
