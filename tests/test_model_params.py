"""Tests of the model's parameter fits."""
import os

import numpy as np
import pytest

from benches.measure import model_params as mp

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
UT = mp.K_OVER_Q * 300.15


def test_channel_strong_inversion_known_answer():
    # vp = 1 V: ln(1 + e^(1 / 2Ut))^2 = (1 / 2Ut)^2 within a part in a million
    current = mp.channel((1e-6, 0.0, 1.0, 0.0, 0.0), 1.0, 5.0, UT)
    assert current == pytest.approx(1e-6 * (1 / (2 * UT)) ** 2, rel=1e-4)


def test_channel_changes_sign_with_the_drain():
    forward = mp.channel((1e-6, 0.5, 1.2, 0.3, 0.05), 2.0, 0.2, UT)
    reverse = mp.channel((1e-6, 0.5, 1.2, 0.3, 0.05), 2.0, -0.2, UT)
    assert forward > 0
    assert reverse < 0


def test_fit_channel_recovers_its_parameters():
    truth = (2e-4, 0.9, 1.8, 1.5, 0.1)
    gate, drain = np.meshgrid(np.arange(0, 6, 0.2), np.arange(0.25, 7, 0.5))
    current = mp.channel(truth, gate.ravel(), drain.ravel(), UT)
    params, error = mp.fit_channel(gate.ravel(), drain.ravel(), current, UT, 1e-6)
    assert error < 1e-3
    assert params[1] == pytest.approx(0.9, abs=0.01)
    assert params[2] == pytest.approx(1.8, rel=0.02)
    assert params[0] == pytest.approx(2e-4, rel=0.05)


def test_slope_resistance_known_answer():
    voltage = np.linspace(0, 5, 11)
    assert mp.slope_resistance(voltage, voltage / 1e3) == pytest.approx(1e3)
    assert mp.slope_resistance(voltage, voltage / 2e3) == pytest.approx(2e3)


def test_slope_resistance_refuses_no_or_negative_current():
    voltage = np.linspace(0, 5, 11)
    with pytest.raises(mp.ParameterError):
        mp.slope_resistance(voltage, np.zeros(11))
    with pytest.raises(mp.ParameterError):
        mp.slope_resistance(voltage, -voltage / 1e3)


def test_crossing_time_interpolates_the_rising_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert mp.crossing_time(time, np.array([0.0, 0.0, 1.0, 1.0]), 0.25) == pytest.approx(1.25)
    assert mp.crossing_time(time, np.array([0.0, 1.0, 1.0, 1.0]), 0.75) == pytest.approx(0.75)


def test_crossing_time_refuses_a_signal_that_never_crosses():
    with pytest.raises(mp.ParameterError):
        mp.crossing_time(np.arange(4.0), np.zeros(4), 0.5)


def test_fit_logistic_recovers_both_steps():
    gate = np.arange(0, 5, 0.4)
    step = 1 / (1 + np.exp(-(gate - 0.6) / 0.15))
    first = 90e-15 + 25e-15 * step
    second = 20e-15 + 20e-15 * step
    off1, on1, off2, on2, centre, width = mp.fit_logistic(gate, first, second)
    assert (off1, on1) == (pytest.approx(90e-15, rel=0.01), pytest.approx(115e-15, rel=0.01))
    assert (off2, on2) == (pytest.approx(20e-15, rel=0.02), pytest.approx(40e-15, rel=0.02))
    assert centre == pytest.approx(0.6, abs=0.02)


def test_top_netlist_counts_slices_and_sums_rail_and_gate_straps():
    slices, rail, gate = mp.top_netlist(os.path.join(CASES, "top.spice"))
    assert slices == 3
    assert rail == pytest.approx(10e-15)
    assert gate == pytest.approx(0.25e-15)


def test_top_netlist_refuses_a_garbled_value():
    with pytest.raises(mp.ParameterError):
        mp.top_netlist(os.path.join(CASES, "top_garbled.spice"))


def test_read_table_refuses_a_short_row_and_a_missing_file():
    with pytest.raises(mp.ParameterError):
        mp.read_table(os.path.join(CASES, "table_short_row.txt"), 3)
    with pytest.raises(mp.ParameterError):
        mp.read_table(os.path.join(CASES, "absent.txt"), 3)


def test_parameters_refuse_an_empty_folder(tmp_path):
    with pytest.raises(mp.ParameterError):
        mp.parameters(str(tmp_path), os.path.join(CASES, "top.spice"), 27.0)


def plate_run(level=2.0, tau=2e-9, delay=5e-9, c_det=1.8e-12, r_return=100.0):
    """A plate that rises at 100 ns and falls after the step's fall, with the currents it draws."""
    time = np.arange(0, 1.6e-6, 0.05e-9)
    fall = 600.4e-9 + delay
    plate = np.where(time < 100e-9, 0.0, level)
    plate = np.where(time > fall, level * np.exp(-(time - fall) / tau), plate)
    rc_current = np.gradient(c_det * plate, time)
    rail_current = np.where((time > 100e-9) & (time < fall), -1e-6 - plate / r_return, -1e-6)
    return np.column_stack([time, plate, rc_current, rail_current])


def test_plate_parameters_known_answer():
    found = mp.plate_parameters(plate_run())
    assert found["plate_up_ratio"] == pytest.approx(2.0 / 3.3, rel=1e-3)
    assert found["r_return"] == pytest.approx(100.0, rel=0.01)
    assert found["plate_tau"] == pytest.approx(2e-9, rel=0.05)
    assert found["plate_delay"] == pytest.approx(5e-9, abs=0.3e-9)
    assert found["c_det"] == pytest.approx(1.8e-12, rel=0.03)


def test_plate_parameters_follow_a_doubled_capacitor_and_a_halved_return():
    found = mp.plate_parameters(plate_run(c_det=3.6e-12, r_return=50.0, tau=4e-9))
    assert found["c_det"] == pytest.approx(3.6e-12, rel=0.03)
    assert found["r_return"] == pytest.approx(50.0, rel=0.01)
    assert found["plate_tau"] == pytest.approx(4e-9, rel=0.05)


def test_plate_parameters_refuse_a_plate_that_never_rises_and_a_short_run():
    run = plate_run()
    run[:, 1] = 0.0
    with pytest.raises(mp.ParameterError):
        mp.plate_parameters(run)
    with pytest.raises(mp.ParameterError):
        mp.plate_parameters(plate_run()[:15000])
