"""Tests of the model and logic benches' figures."""
import os

import numpy as np
import pytest

from benches.logic import bench as logic
from benches.model import bench as model
from benches.model.common import BenchError

CASES = os.path.join(os.path.dirname(__file__), "cases", "benches")


def wave(time, rail, gate):
    return np.rec.fromarrays([np.asarray(time), np.asarray(rail), np.asarray(gate)], names="time,rail,gate")


def test_model_figures_known_answer():
    time = np.linspace(0, 3e-6, 301)
    rail = np.where(time < 1e-6, 3.5 * np.exp(-time / 50e-9), 0.2)
    gate = 2.0 * np.exp(-time / 2e-6)
    found = model.figures(wave(time, rail, gate), wave(time, 2 * rail, gate), 3.3)
    assert found["peak_rail_model_v"] == pytest.approx(3.5)
    assert found["peak_rail_error_v"] == pytest.approx(0.2)
    assert found["rail_after_1us_model_v"] == pytest.approx(0.2)
    assert found["peak_rail_model_4kv_v"] == pytest.approx(7.0)
    assert found["gate_rise_crossings_4kv"] == 0


def test_model_error_takes_no_sign_either_way():
    time = np.linspace(0, 3e-6, 31)
    low = model.figures(wave(time, np.full(31, 3.0), np.ones(31)), wave(time, np.ones(31), np.ones(31)), 3.4)
    high = model.figures(wave(time, np.full(31, 3.4), np.ones(31)), wave(time, np.ones(31), np.ones(31)), 3.0)
    assert low["peak_rail_error_v"] == pytest.approx(0.4)
    assert high["peak_rail_error_v"] == pytest.approx(0.4)


def test_model_counts_a_second_rise_of_the_gate():
    time = np.linspace(0, 3e-6, 7)
    gate = np.array([0.0, 3.0, 0.5, 3.0, 0.5, 0.2, 0.1])
    found = model.figures(wave(time, np.ones(7), np.ones(7)), wave(time, np.ones(7), gate), 1.0)
    assert found["gate_rise_crossings_4kv"] == 2


def test_model_refuses_a_run_that_ends_before_1_us():
    time = np.linspace(0, 0.5e-6, 11)
    with pytest.raises(BenchError):
        model.figures(wave(time, np.ones(11), np.ones(11)), wave(time, np.ones(11), np.ones(11)), 1.0)


def test_model_wave_refuses_a_garbled_or_missing_file():
    with pytest.raises(BenchError):
        model.read_wave(os.path.join(CASES, "wave_garbled.csv"))
    with pytest.raises(BenchError):
        model.read_wave(os.path.join(CASES, "absent.csv"))


def test_logic_figures_read_both_counts():
    text = "case healthy ok\nfailures = 2\nreset_unknowns = 5\n"
    assert logic.figures(text, "case.log") == {"failures": 2, "reset_unknowns": 5}


def test_logic_figures_refuse_a_missing_count():
    with pytest.raises(BenchError):
        logic.figures("failures = 0\n", "case.log")
    with pytest.raises(BenchError):
        logic.figures("failures = two\nreset_unknowns = 0\n", "case.log")
