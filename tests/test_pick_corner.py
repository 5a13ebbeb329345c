"""Tests of the value checks and corner choice behind make hbm, ramp and selftest."""
import os
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import pick_corner  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "petal_clamp.limits.toml")
CASES = os.path.join(ROOT, "tests", "cases", "make")

CORNERS = [
    {"name": "tt", "process": "tt", "temp": 27},
    {"name": "ss_cold", "process": "ss", "temp": -40},
    {"name": "ss_hot", "process": "ss", "temp": 125},
    {"name": "ff_hot", "process": "ff", "temp": 125},
]

CHECKS = {
    "kv": pick_corner.kilovolts,
    "temp": pick_corner.temperature,
    "vdd": pick_corner.supply,
    "trise": pick_corner.rise_time,
}


def load_cases():
    with open(os.path.join(CASES, "values.toml"), "rb") as handle:
        cases = tomllib.load(handle)
    taken = [(group["name"], text, value) for group in cases["taken"]
             for text, value in zip(group["text"], group["value"], strict=True)]
    refused = [(group["name"], text) for group in cases["refused"] for text in group["text"]]
    return taken, refused


TAKEN, REFUSED = load_cases()


# values
@pytest.mark.parametrize("name, text, value", TAKEN)
def test_value_is_taken(name, text, value):
    print(f"{name}={text!r} gives {value:g}")
    assert CHECKS[name](text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("name, text", REFUSED)
def test_value_is_refused(name, text):
    print(f"{name}={text!r} must be refused")
    with pytest.raises(ValueError) as error:
        CHECKS[name](text)
    assert "\n" not in str(error.value)


# corner choice
@pytest.mark.parametrize("corners", [CORNERS, CORNERS[::-1]], ids=["listed", "reversed"])
def test_nearest_corner_of_the_process(corners):
    assert pick_corner.pick(corners, "ss", 125) == "ss_hot"
    assert pick_corner.pick(corners, "ss", -40) == "ss_cold"
    assert pick_corner.pick(corners, "ss", 27) == "ss_cold"
    assert pick_corner.pick(corners, "ss", 60) == "ss_hot"
    assert pick_corner.pick(corners, "tt", 125) == "tt"


@pytest.mark.parametrize("corners", [CORNERS, CORNERS[::-1]], ids=["listed", "reversed"])
def test_tie_goes_to_the_hotter_corner(corners):
    assert pick_corner.pick(corners, "ss", 42.5) == "ss_hot"


def test_single_corner_needs_no_temperature():
    assert pick_corner.pick(CORNERS, "ff") == "ff_hot"
    assert pick_corner.pick(CORNERS, "tt") == "tt"


def test_corner_name_is_taken_as_it_is():
    assert pick_corner.pick(CORNERS, "ss_hot", 27) == "ss_hot"


def test_two_corners_without_temperature_fail():
    with pytest.raises(ValueError, match="give TEMP"):
        pick_corner.pick(CORNERS, "ss")


@pytest.mark.parametrize("corner", ["xx", "nokit", "", "ss hot"])
def test_unknown_corner_fails(corner):
    with pytest.raises(ValueError):
        pick_corner.pick(CORNERS, corner, 27)


# options for signoff sim
def test_options_for_each_target():
    assert pick_corner.options(CORNERS, "ss", temp="27", kv="3") == [
        "--corner", "ss_cold", "--at", "temp=27", "--at", "kv=3"]
    assert pick_corner.options(CORNERS, "tt", kv="2") == ["--corner", "tt", "--at", "kv=2"]
    assert pick_corner.options(CORNERS, "tt", vdd="2.7", trise="500ns") == [
        "--corner", "tt", "--at", "vdd=2.7", "--at", "trise=5e-07"]
    assert pick_corner.options(CORNERS, "FF", temp="-40") == ["--corner", "ff_hot", "--at", "temp=-40"]


def test_locked_corners_are_read(capsys):
    assert pick_corner.main(["--config", LIMITS, "--corner=ss", "--temp=27", "--kv=3"]) == 0
    assert capsys.readouterr().out.split() == ["--corner", "ss_cold", "--at", "temp=27", "--at", "kv=3"]


@pytest.mark.parametrize("arguments", [
    ["--corner=xx"],
    ["--corner=ss"],
    ["--corner=ss", "--temp=300"],
    ["--corner=tt", "--vdd=9"],
    ["--corner=tt", "--kv=abc"],
    ["--corner=tt", "--kv=-1"],
    ["--corner=tt", "--trise=fast"],
])
def test_bad_value_gives_one_line(capsys, arguments):
    assert pick_corner.main(["--config", LIMITS, "--target", "make hbm"] + arguments) == 1
    output = capsys.readouterr()
    print(output.err.strip())
    assert output.out == ""
    assert output.err.startswith("make hbm: ") and output.err.count("\n") == 1


def test_missing_corner_file_fails():
    assert pick_corner.main(["--config", os.path.join(ROOT, "absent.toml"), "--corner=tt"]) == 1
