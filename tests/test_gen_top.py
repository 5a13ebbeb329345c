"""Tests of the top generator's reading of the drawn slice and its strap network."""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import gen_top  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "top")


def test_reads_each_number():
    numbers = gen_top.read_slice(os.path.join(CASES, "slice_numbers.tcl"))
    assert numbers == {
        "pitch_um": 9.5,
        "row_pitch_um": 42.0,
        "vdd5_strap_um": 20.0,
        "vssc_strap_um": 18.0,
        "gate_strap_um": 3.0,
    }


@pytest.mark.parametrize("name", ["slice_twice.tcl", "slice_missing.tcl", "no_such_slice.tcl"])
def test_refuses_unclear_slice(name):
    with pytest.raises(gen_top.SliceError):
        gen_top.read_slice(os.path.join(CASES, name))


def test_straps_follow_the_slice():
    numbers = gen_top.read_slice(os.path.join(CASES, "slice_numbers.tcl"))
    text = gen_top.build(4, 25, numbers, "slice_numbers.tcl")
    assert "Rvssc_r2_3 vssc_r2_3 vssc_r2_4 sky130_fd_pr__res_generic_m4 w=18 l=9.5" in text
    assert "Rvdd5_r0_0 vdd5_r0_0 vdd5_r0_1 sky130_fd_pr__res_generic_m5 w=20 l=9.5" in text
    # vdd5 over vssc: 68.33 aF/um2 x 9.5 x 20 um
    assert "Cvdd5_r0_0 vdd5_r0_1 vssc_r0_1 13f" in text


def test_every_slice_reaches_its_pins():
    numbers = gen_top.read_slice(os.path.join(CASES, "slice_numbers.tcl"))
    text = gen_top.build(4, 25, numbers, "slice_numbers.tcl")
    slices = re.findall(r"^xc_r\d+_\d+ (\S+) (\S+) (\S+) vss clamp_slice$", text, re.MULTILINE)
    assert len(slices) == 100
    edges = {}
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0].startswith("R"):
            edges.setdefault(parts[1], set()).add(parts[2])
            edges.setdefault(parts[2], set()).add(parts[1])
    for position, pin in enumerate(("vdd5", "gate", "vssc")):
        reached = {pin}
        frontier = [pin]
        while frontier:
            node = frontier.pop()
            for other in edges.get(node, ()):
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
        assert all(nodes[position] in reached for nodes in slices), pin


def test_step_reaches_the_detector():
    numbers = gen_top.read_slice(os.path.join(CASES, "slice_numbers.tcl"))
    text = gen_top.build(4, 25, numbers, "slice_numbers.tcl")
    ports = re.search(r"^\.subckt petal_clamp (.*)$", text, re.MULTILINE).group(1).split()
    assert ports == ["vdd5", "vss", "vssc", "vdd18", "fire", "step", "sense_en", "vref", "sense_out", "rail_low",
                     "source_high", "keep_off"]
    assert re.search(r"^xdet vdd5 rc kick step vss detector$", text, re.MULTILINE)
    assert re.search(r"^xsource vssc vss vref sense_en source_high vdd18 source_sense$", text, re.MULTILINE)


def test_keep_off_reaches_the_keeper():
    numbers = gen_top.read_slice(os.path.join(CASES, "slice_numbers.tcl"))
    text = gen_top.build(4, 25, numbers, "slice_numbers.tcl")
    assert re.search(r"^xhold vdd5 kick gate well keep_off vss hold$", text, re.MULTILINE)
    assert not re.search(r"^xhold .*sense_en", text, re.MULTILINE)
