# Twin bench measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import twin  # noqa: E402

VDD = 1.2
STEP = 2e-12
EDGE = 40e-12
START = 22e-9
JUDGED = 42e-9
RATIO = 8


def wave(time, crossings, first):
    """Trapezoid starting at level first (0 or 1) that crosses VDD/2 at each given time."""
    level = np.full_like(time, float(first))
    for index, crossing in enumerate(sorted(crossings)):
        rising = (first + index) % 2 == 0
        ramp = np.clip((time - crossing) / EDGE + 0.5, 0, 1)
        level = level + (ramp if rising else -ramp)
    return VDD * level


def bench_waves(period=2.5e-9, start_path=500e-12, sample_delay=420e-12, ratio=RATIO,
                divider_edge=None):
    """Waves of one aligned start with known delays.

    clk falls half a period after the start path begins and rises ratio times. div falls at the
    fourth clk edge and rises 100 ps after clk edge ratio, unless divider_edge moves it.
    """
    time = np.arange(0, 44.5e-9, STEP)
    first_clk = START + start_path - 100e-12 + period
    clk_rises = [first_clk + k * period for k in range(ratio)]
    clk_falls = [rise - 0.5 * period for rise in clk_rises]
    clk = wave(time, sorted(clk_falls + clk_rises), 1)
    divider = clk_rises[ratio - 1] + 100e-12 if divider_edge is None else divider_edge
    div = wave(time, [clk_rises[3] + 100e-12, divider], 1)
    run = wave(time, [START + 200e-12, clk_rises[-1] + 0.6 * period], 0)
    tc = wave(time, [clk_rises[-2] + 50e-12, clk_rises[-1] + 50e-12], 0)
    ref = wave(time, [2e-9, 12e-9, START, 32e-9, JUDGED], 0)
    go = wave(time, [10e-9, 30e-9], 0)
    sample = wave(time, [2e-9 + sample_delay, 3.3e-9, START + sample_delay, 23.3e-9,
                         JUDGED + sample_delay], 0)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(ref)": ref,
        "v(go)": go,
        "v(run)": run,
        "v(clk)": clk,
        "v(div)": div,
        "v(tc)": tc,
        "v(xdet.sa_clk)": sample,
        "v(vbn)": np.full_like(time, 0.68),
        "v(vbp)": np.full_like(time, 0.38),
    }


def write_waves(path, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*waves.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# Known answers

def test_exact_periods_give_the_path_less_the_twin():
    # A ring of exactly 2.5 ns: div comes start_path after the start plus 8 periods, so the
    # twin error is start_path less the sample delay.
    figures = twin.measure(bench_waves(start_path=500e-12, sample_delay=420e-12), RATIO)
    assert figures["twin_error_signed_ps"] == pytest.approx(80, abs=0.5)
    assert figures["twin_error_ps"] == pytest.approx(80, abs=0.5)
    assert figures["start_path_ps"] == pytest.approx(500, abs=0.5)
    assert figures["sa_clk_after_ref_ps"] == pytest.approx(420, abs=0.5)
    assert figures["clk_period_ps"] == pytest.approx(2500, abs=0.2)
    assert figures["ring_error_ps"] == pytest.approx(0, abs=1)


def test_ring_frequency_error_is_taken_out():
    # A ring 3 ps a period slow puts div 24 ps later, which must not show as twin error.
    exact = twin.measure(bench_waves(period=2.5e-9), RATIO)
    slow = twin.measure(bench_waves(period=2.503e-9), RATIO)
    assert slow["div_after_ref_ps"] - exact["div_after_ref_ps"] == pytest.approx(24, abs=0.5)
    assert slow["ring_error_ps"] == pytest.approx(24, abs=0.5)
    assert slow["twin_error_signed_ps"] == pytest.approx(exact["twin_error_signed_ps"], abs=0.5)


def test_late_twin_gives_a_negative_error_and_a_positive_magnitude():
    # Swap the order: the detector's clock 150 ps after a 100 ps path.
    figures = twin.measure(bench_waves(start_path=100e-12, sample_delay=250e-12), RATIO)
    assert figures["twin_error_signed_ps"] == pytest.approx(-150, abs=0.5)
    assert figures["twin_error_ps"] == pytest.approx(150, abs=0.5)


def test_a_factor_of_two_in_the_path_shows():
    short = twin.measure(bench_waves(start_path=200e-12, sample_delay=180e-12), RATIO)
    long = twin.measure(bench_waves(start_path=400e-12, sample_delay=180e-12), RATIO)
    assert short["twin_error_signed_ps"] == pytest.approx(20, abs=0.5)
    assert long["twin_error_signed_ps"] == pytest.approx(220, abs=0.5)


# Wrong edges

def test_div_on_the_wrong_clk_edge_fails():
    # div rising on clk edge 7 of 8 is a count error, not a twin error.
    waves = bench_waves()
    clocks = twin.edges(waves, "clk", VDD)
    clocks = clocks[clocks > START]
    with pytest.raises(twin.MeasurementError, match="not on it"):
        twin.measure(bench_waves(divider_edge=clocks[6] + 100e-12), RATIO)


def test_wrong_ratio_fails():
    with pytest.raises(twin.MeasurementError):
        twin.measure(bench_waves(ratio=8), 7)


def test_falling_sa_clk_edge_is_not_taken():
    # Remove the judged rising edge of sa_clk, leaving only falls nearby.
    waves = bench_waves()
    time = waves["time"]
    waves["v(xdet.sa_clk)"] = wave(time, [2.4e-9, 3.3e-9, 22.4e-9, 23.3e-9, 41.9e-9, 42.42e-9], 0)
    with pytest.raises(twin.MeasurementError, match="sa_clk did not rise"):
        twin.measure(waves, RATIO)


# Start conditions

def test_running_ring_at_the_start_fails():
    waves = bench_waves()
    waves["v(run)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(twin.MeasurementError, match="not stopped"):
        twin.measure(waves, RATIO)


def test_moving_bias_fails():
    waves = bench_waves()
    time = waves["time"]
    waves["v(vbp)"] = 0.38 + 0.002 * np.clip(time / 20e-9, 0, 1)
    with pytest.raises(twin.MeasurementError, match="vbp moved"):
        twin.measure(waves, RATIO)


def test_bias_off_fails():
    waves = bench_waves()
    waves["v(vbn)"] = np.zeros_like(waves["time"])
    with pytest.raises(twin.MeasurementError, match="bias is off"):
        twin.measure(waves, RATIO)


def test_two_armed_edges_fail():
    waves = bench_waves()
    waves["v(go)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(twin.MeasurementError, match="go high"):
        twin.measure(waves, RATIO)


def test_a_given_start_serves_a_free_running_ring():
    # With go high throughout, the start comes from the caller, and the figures stay the same
    expected = twin.measure(bench_waves(), RATIO)
    waves = bench_waves()
    waves["v(go)"] = np.full_like(waves["time"], VDD)
    figures = twin.measure(waves, RATIO, start=START - 1e-9)
    assert figures["twin_error_signed_ps"] == pytest.approx(expected["twin_error_signed_ps"])
    with pytest.raises(twin.MeasurementError):
        twin.measure(waves, RATIO, start=50e-9)


# Files

def test_file_round_trip_and_command_line(tmp_path, capsys):
    path = tmp_path / "twin.dat"
    write_waves(path, bench_waves(start_path=500e-12, sample_delay=420e-12))
    assert twin.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "twin_error_ps = 80.0" in printed


def test_command_line_start_judges_the_later_of_two_armed_edges(tmp_path, capsys):
    # The bench runs the ring once before the judged start, so two edges find go high
    waves = bench_waves(start_path=500e-12, sample_delay=420e-12)
    waves["v(go)"] = wave(waves["time"], [1e-9, 5e-9, 20e-9, 30e-9], 0)
    path = tmp_path / "twin.dat"
    write_waves(path, waves)
    assert twin.main([str(path)]) == 1
    capsys.readouterr()
    assert twin.main([str(path), "--start", "21e-9"]) == 0
    assert "twin_error_ps = 80.0" in capsys.readouterr().out
    assert twin.main([str(path), "--start", "23e-9"]) == 1


def test_missing_column_fails(tmp_path):
    waves = bench_waves()
    del waves["v(xdet.sa_clk)"]
    path = tmp_path / "twin.dat"
    write_waves(path, waves)
    assert twin.main([str(path)]) == 1


def test_missing_and_garbled_files_fail(tmp_path):
    assert twin.main([str(tmp_path / "absent.dat")]) == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(ref)\n0 0\n1e-9 x\n")
    assert twin.main([str(garbled)]) == 1


# Counting edge

def test_counting_edge_shift_stays_in_the_path():
    # A counting edge 15 ps early moves div and sa_clk apart by 15 ps, and the period is kept.
    exact = bench_waves(start_path=500e-12, sample_delay=420e-12)
    shifted = dict(exact)
    time = exact["time"]
    period = 2.5e-9
    first_clk = START + 500e-12 - 100e-12 + period
    rises = [first_clk + k * period for k in range(RATIO)]
    rises[-1] -= 15e-12
    falls = [first_clk + k * period - 0.5 * period for k in range(RATIO)]
    shifted["v(clk)"] = wave(time, sorted(falls + rises), 1)
    shifted["v(div)"] = wave(time, [rises[3] + 100e-12, rises[-1] + 100e-12], 1)
    figures = twin.measure(shifted, RATIO)
    assert figures["clk_period_ps"] == pytest.approx(2500, abs=0.2)
    assert figures["counting_edge_shift_ps"] == pytest.approx(-15, abs=0.5)
    assert figures["twin_error_signed_ps"] == pytest.approx(65, abs=0.5)
