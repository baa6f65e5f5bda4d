# Duty bench measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import duty  # noqa: E402
from phase_error import MeasurementError  # noqa: E402

VDD = 1.2
STEP = 2e-12
EDGE = 30e-12
PERIOD = 2.5e-9


def clock(time, high_fraction, delay=0.0, period=PERIOD, start_high=False):
    """Trapezoid clock of the given duty whose first rise is at 1 ns plus delay."""
    level = np.full_like(time, 1.0 if start_high else 0.0)
    if start_high:
        level -= np.clip((time - 0.5e-9) / EDGE + 0.5, 0, 1)
    first = 1e-9 + delay
    k = 0
    while first + k * period < time[-1]:
        rise = first + k * period
        fall = rise + high_fraction * period
        level += np.clip((time - rise) / EDGE + 0.5, 0, 1)
        level -= np.clip((time - fall) / EDGE + 0.5, 0, 1)
        k += 1
    return VDD * level


def waves(line=0.5, clk=0.5, out=0.5, length=40e-9, period=PERIOD):
    time = np.arange(0.0, length, STEP)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(xdco.line64)": clock(time, line, period=period),
        "v(clk)": clock(time, clk, 0.3e-9, period=period),
        "v(clk_out)": clock(time, out, 0.5e-9, period=period),
    }


# Known answers

def test_forty_percent_is_forty():
    time = np.arange(0.0, 40e-9, STEP)
    percent, period = duty.duty(time, clock(time, 0.4), VDD)
    print(f"duty {percent:.3f}%, period {period * 1e12:.2f} ps, expected 40% and 2500 ps")
    assert percent == pytest.approx(40.0, abs=0.05)
    assert period == pytest.approx(PERIOD, rel=1e-3)


def test_inverted_clock_gives_the_complement():
    time = np.arange(0.0, 40e-9, STEP)
    percent, _ = duty.duty(time, VDD - clock(time, 0.4), VDD)
    print(f"inverted duty {percent:.3f}%, expected 60%")
    assert percent == pytest.approx(60.0, abs=0.05)


def test_clock_that_starts_high_is_judged_on_whole_periods():
    time = np.arange(0.0, 40e-9, STEP)
    percent, _ = duty.duty(time, clock(time, 0.45, start_high=True), VDD)
    print(f"duty {percent:.3f}%, expected 45%")
    assert percent == pytest.approx(45.0, abs=0.05)


def test_each_net_keeps_its_own_name():
    figures = duty.measure(waves(line=0.47, clk=0.52, out=0.55))
    print(figures)
    assert figures["duty_line_pct"] == pytest.approx(47.0, abs=0.05)
    assert figures["duty_clk_pct"] == pytest.approx(52.0, abs=0.05)
    assert figures["duty_out_pct"] == pytest.approx(55.0, abs=0.05)
    assert figures["clk_buffer_shift_points"] == pytest.approx(5.0, abs=0.1)
    assert figures["out_buffer_shift_points"] == pytest.approx(3.0, abs=0.1)
    assert figures["duty_error_points"] == pytest.approx(5.0, abs=0.05)


def test_shifts_keep_their_sign_in_both_orders():
    low = duty.measure(waves(line=0.53, clk=0.50, out=0.48))
    print(low)
    assert low["clk_buffer_shift_points"] == pytest.approx(-3.0, abs=0.1)
    assert low["out_buffer_shift_points"] == pytest.approx(-2.0, abs=0.1)
    assert low["duty_error_points"] == pytest.approx(2.0, abs=0.05)


def test_frequency_of_a_400_mhz_clock():
    figures = duty.measure(waves())
    print(f"frequency {figures['freq_out_mhz']:.3f} MHz, expected 400")
    assert figures["freq_out_mhz"] == pytest.approx(400.0, rel=1e-3)
    slower = duty.measure(waves(period=2 * PERIOD, length=70e-9))
    assert slower["freq_out_mhz"] == pytest.approx(200.0, rel=1e-3)


# Missing or garbled input

def test_too_short_a_run_fails():
    with pytest.raises(MeasurementError):
        duty.measure(waves(length=20e-9))


def test_a_net_that_never_falls_fails():
    data = waves()
    time = data["time"]
    data["v(clk)"] = VDD * np.clip((time - 1e-9) / EDGE, 0, 1)
    with pytest.raises(MeasurementError):
        duty.measure(data)


def test_a_missing_net_fails():
    data = waves()
    del data["v(clk_out)"]
    with pytest.raises(MeasurementError):
        duty.measure(data)


def test_a_dead_supply_fails():
    data = waves()
    data["v(vdd)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError):
        duty.measure(data)


def test_a_missing_file_fails(tmp_path, capsys):
    status = duty.main([str(tmp_path / "none.dat")])
    assert status != 0
    assert "duty_measure_failed = 1" in capsys.readouterr().out
