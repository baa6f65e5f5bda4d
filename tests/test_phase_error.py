# Phase error and power measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import phase_error  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 20e-9
VDD = 1.2


def clock(time, delay, period=PERIOD, edge=50e-12):
    """Trapezoidal clock whose rising edges cross VDD/2 at delay + k * period."""
    phase = np.mod(time - delay + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rising - falling)


def write_waves(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# Known offsets

def test_known_offset_is_found(tmp_path):
    time = np.arange(0, 12 * PERIOD, 5e-12)
    reference = clock(time, 1e-9)
    feedback = clock(time, 1e-9 + 37e-12)
    write_waves(tmp_path / "w.dat", ["time", "v(sample)", "v(div)"], [time, reference, feedback])

    waves = phase_error.read_waves(tmp_path / "w.dat")
    low, high = 0.3 * VDD, 0.7 * VDD
    reference_edges = phase_error.rising_edges(time, waves["v(sample)"], low, high)
    feedback_edges = phase_error.rising_edges(time, waves["v(div)"], low, high)
    errors = phase_error.phase_errors(reference_edges, feedback_edges, PERIOD)

    assert len(reference_edges) == 12
    assert np.allclose(errors, 37e-12, atol=0.5e-12)


def test_swapped_edges_flip_the_sign():
    time = np.arange(0, 6 * PERIOD, 5e-12)
    early = phase_error.rising_edges(time, clock(time, 2e-9), 0.36, 0.84)
    late = phase_error.rising_edges(time, clock(time, 2e-9 + 80e-12), 0.36, 0.84)

    assert np.allclose(phase_error.phase_errors(early, late, PERIOD), 80e-12, atol=0.5e-12)
    assert np.allclose(phase_error.phase_errors(late, early, PERIOD), -80e-12, atol=0.5e-12)


def test_rising_not_falling_edges_are_used():
    time = np.arange(0, 4 * PERIOD, 5e-12)
    edges = phase_error.rising_edges(time, clock(time, 3e-9), 0.36, 0.84)
    assert np.allclose(edges, 3e-9 + PERIOD * np.arange(4), atol=1e-12)


def test_ringing_is_one_edge():
    time = np.linspace(0, 1e-9, 101)
    voltage = np.where(time < 0.5e-9, 0.0, VDD)
    voltage[52] = 0.5
    voltage[53] = 0.7
    edges = phase_error.rising_edges(time, voltage, 0.36, 0.84)
    assert len(edges) == 1


# Worst of several

def test_worst_is_the_largest_magnitude_in_either_order():
    assert phase_error.worst_magnitude(np.array([10e-12, -60e-12])) == pytest.approx(60e-12)
    assert phase_error.worst_magnitude(np.array([-60e-12, 10e-12])) == pytest.approx(60e-12)
    assert phase_error.worst_magnitude(np.array([25e-12, 70e-12])) == pytest.approx(70e-12)
    assert phase_error.worst_magnitude(np.array([70e-12, 25e-12])) == pytest.approx(70e-12)


# Power

def test_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(np.mod(time, 10e-9) < 5e-9, -2e-3, 0.0)
    power = phase_error.average_power(time, current, 1.2, 20e-9, 80e-9)
    assert power == pytest.approx(1.2e-3, rel=0.02)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(phase_error.MeasurementError):
        phase_error.average_power(time, np.ones(11), 1.2, 50e-9, 150e-9)


# Missing or garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(phase_error.MeasurementError):
        phase_error.read_waves(tmp_path / "absent.dat")


def test_garbled_file_fails():
    with pytest.raises(phase_error.MeasurementError):
        phase_error.read_waves(CASES / "waves_garbled.dat")


def test_short_row_fails():
    with pytest.raises(phase_error.MeasurementError):
        phase_error.read_waves(CASES / "waves_short_row.dat")


def test_missing_feedback_edge_fails():
    reference = np.array([20e-9, 40e-9, 60e-9])
    feedback = np.array([20.05e-9, 40.05e-9])
    with pytest.raises(phase_error.MeasurementError):
        phase_error.phase_errors(reference, feedback, PERIOD)


def test_no_edges_fails():
    with pytest.raises(phase_error.MeasurementError):
        phase_error.phase_errors(np.array([]), np.array([1e-9]), PERIOD)
    with pytest.raises(phase_error.MeasurementError):
        phase_error.worst_magnitude(np.array([]))


def test_command_fails_on_garbled_input():
    sys.argv = ["phase_error", str(CASES / "waves_garbled.dat")]
    assert phase_error.main() == 1


# Printed figures

def test_command_prints_the_worst_error_of_the_last_cycles(tmp_path, capsys):
    time = np.arange(0, 12 * PERIOD, 5e-12)
    reference = clock(time, 1e-9)
    # div lags by 37 ps, except one early cycle of 60 ps among the last ten and a 500 ps lag before them
    delays = [37e-12, 500e-12] + [37e-12] * 4 + [-60e-12] + [37e-12] * 5
    feedback = np.zeros_like(time)
    for cycle, delay in enumerate(delays):
        start = 1e-9 + cycle * PERIOD + delay
        window = (time >= start - PERIOD / 2 + 1e-9) & (time < start + PERIOD / 2 + 1e-9)
        feedback[window] = clock(time[window], start)
    write_waves(tmp_path / "w.dat", ["time", "v(sample)", "v(div)"], [time, reference, feedback])

    sys.argv = ["phase_error", str(tmp_path / "w.dat"), "--cycles", "10"]
    assert phase_error.main() == 0
    printed = capsys.readouterr().out.strip()
    print(printed)
    assert printed == "lock_error_ps = 60.00"


def test_command_fails_with_fewer_edges_than_cycles(tmp_path, capsys):
    time = np.arange(0, 5 * PERIOD, 5e-12)
    write_waves(tmp_path / "w.dat", ["time", "v(sample)", "v(div)"],
                [time, clock(time, 1e-9), clock(time, 1.02e-9)])
    sys.argv = ["phase_error", str(tmp_path / "w.dat"), "--cycles", "10"]
    assert phase_error.main() == 1
    assert "lock_error_ps" not in capsys.readouterr().out
