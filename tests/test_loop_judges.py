# Loop bench judge tests
# The transistor run's and the settling run's judges read synthetic wave files whose phase errors
# and decisions are known, so a swapped edge, sign or count shows in what they return.

import argparse
import sys
from pathlib import Path

import numpy as np
import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent / "scripts"))
sys.path.insert(0, str(TESTS))

import loop_bench  # noqa: E402
import loop_waves  # noqa: E402
from loop_waves import REFERENCE_PERIOD, VDD  # noqa: E402
from phase_error import MeasurementError  # noqa: E402

FIRST_EDGE = 10e-9
CLOCK_DELAY = 300e-12

# Phase errors of unequal size and both signs, div late where positive
# Each early decision (div ahead) is followed by a later div, and each late one by an earlier div,
# as the kick makes them.
ERRORS = np.array([40, -25, 60, -10, 35, -55, 20, -70, 15, -30]) * 1e-12
CURRENT_ANALOG, CURRENT_BUFFER = -0.30e-3, -0.12e-3

# A fine-2 step of 1 ps a period and the ceiling's kick of 31 quarter codes, which adds 62 ps a
# cycle at M = 8 while it acts
FINE2_HALF = 0.5e-12
KICK_WEIGHT = 31


def setup():
    return argparse.Namespace(vdd=VDD, report=lambda name, value: print(f"{name} = {value:.3f}"))


def reference_edges(cycles):
    return FIRST_EDGE + REFERENCE_PERIOD * np.arange(cycles)


def decision_wave(judged, early):
    """The retimed decision, taken 3 ns after each judged edge and held for the cycle."""
    return loop_waves.level_wave([(edge + 3e-9, int(level)) for edge, level in zip(judged, early)])


def loop_vectors(cycles, errors, stopped_after=None):
    """Reference, detector clock and div of a run whose last len(errors) cycles carry errors.

    Earlier cycles have div 5 ps late. Where stopped_after is given, the detector clock makes no
    edge after that many cycles.
    """
    references = reference_edges(cycles)
    sample = references + CLOCK_DELAY
    divided = sample + 5e-12
    divided[-len(errors):] = sample[-len(errors):] + errors
    clock = sample if stopped_after is None else sample[:stopped_after]
    vectors = {
        "v(ref)": loop_waves.clock_wave(references, REFERENCE_PERIOD / 2),
        "v(xana.xdet.sa_clk)": loop_waves.clock_wave(clock),
        "v(xana.div)": loop_waves.clock_wave(divided, 1.25e-9),
    }
    return vectors, sample[-len(errors):]


# Transistor run

def write_locked(path, errors=ERRORS, early=None):
    """A transistor run's waves with the judged errors and decisions, and its start vectors."""
    stop = loop_bench.run_stop(loop_bench.LOCKED_CYCLES)
    vectors, judged = loop_vectors(loop_bench.LOCKED_CYCLES + 1, errors)
    early = errors < 0 if early is None else early

    # Act with the kick from each early decision to the next edge
    kicks = [(edge + 0.3e-9, int(level)) for edge, level in zip(judged, early)] + [(judged[-1] + 1e-9, 0)]
    vectors.update({f"v({port})": VDD * ((KICK_WEIGHT >> bit) & 1) for bit, port in enumerate(loop_bench.BANK_PORTS)})
    vectors.update({
        "v(early)": decision_wave(judged, early),
        "v(xana.kick)": loop_waves.level_wave(kicks),
        "v(track)": loop_waves.level_wave([(1.1e-9, 1)]),
        "i(vanalog)": CURRENT_ANALOG,
        "i(vbuffer)": CURRENT_BUFFER,
        "v(xana.vbn)": 0.6806, "v(xana.vbp)": 0.3828,
        "v(xana.xdiv.q1)": 0.0, "v(xana.xdiv.q2)": 0.0, "v(xana.xdiv.q3)": 0.0,
        "v(xana.run)": loop_waves.level_wave([(FIRST_EDGE + 0.1e-9, 1)]),
        "v(xana.clk)": VDD,
    })
    loop_waves.write_waves(path / "waves.dat", stop, vectors)
    return judged


def test_locked_judge_known_errors_and_decisions(tmp_path):
    write_locked(tmp_path)
    _, figures, errors, early, _ = loop_bench.judge_locked(setup(), tmp_path, FINE2_HALF)
    print("errors " + ", ".join(f"{value * 1e12:+.2f}" for value in errors) + f" ps, figures {figures}")
    assert errors == pytest.approx(ERRORS, abs=0.01e-12)
    assert list(early) == list(ERRORS < 0)
    assert figures["lock_error_ps"] == pytest.approx(70.0, abs=0.01)
    assert figures["count_ok"] == 1
    assert figures["kick_sign_ok"] == 1
    assert figures["power_mw"] == pytest.approx(VDD * 0.42, rel=1e-6)


def test_locked_judge_kick_against_its_weight_unit_and_ratio(tmp_path):
    # After early decisions the phase moves 72.5 ps on average, after late ones -72 ps, so 144.5 ps
    # against 62 ps expected; with a fine-2 step five times larger, 310 ps are expected and half
    # of that is not reached
    judged = write_locked(tmp_path)
    _, figures, _, early, expected = loop_bench.judge_locked(setup(), tmp_path, FINE2_HALF)
    # The kick acts from 0.3 ns after its edge to 0.3 ns after the next, so 0.3 ns of it falls in
    # the cycle after a late decision where a late one follows an early one
    spill = 62e-12 * 0.3e-9 / REFERENCE_PERIOD
    assert expected[early[:-1]] == pytest.approx(62e-12 - spill, rel=0.01)
    assert expected[~early[:-1]][1:] == pytest.approx(spill, rel=0.05)
    predicted = expected[early[:-1]].mean() - expected[~early[:-1]].mean()
    assert figures["kick_ratio"] == pytest.approx(144.5e-12 / predicted, rel=0.01)
    assert 2.2 < figures["kick_ratio"] < 2.5
    assert figures["entry_error_ps"] == pytest.approx(40.0, abs=0.01)
    assert (figures["early_decisions"], figures["late_decisions"], figures["decision_reversals"]) == (5, 5, 9)
    _, figures, _, _, _ = loop_bench.judge_locked(setup(), tmp_path, 5 * FINE2_HALF)
    assert figures["kick_ratio"] == pytest.approx(144.5e-12 / (5 * predicted), rel=0.01)
    assert figures["kick_sign_ok"] == 0
    assert len(judged) == 10


def test_locked_judge_of_a_kick_the_wrong_way(tmp_path):
    # The same errors with every decision inverted show a kick that pushes the phase further out
    write_locked(tmp_path, early=ERRORS > 0)
    _, figures, errors, early, _ = loop_bench.judge_locked(setup(), tmp_path, FINE2_HALF)
    assert errors == pytest.approx(ERRORS, abs=0.01e-12)
    assert list(early) == list(ERRORS > 0)
    assert figures["kick_sign_ok"] == 0
    assert figures["count_ok"] == 1


def test_locked_judge_of_div_late_in_every_cycle(tmp_path):
    # Late errors only, the largest first, and a count that holds
    late = np.array([90, 80, 70, 60, 50, 40, 30, 20, 10, 5]) * 1e-12
    write_locked(tmp_path, errors=late, early=np.zeros(10, dtype=bool))
    _, figures, errors, early, _ = loop_bench.judge_locked(setup(), tmp_path, FINE2_HALF)
    assert errors == pytest.approx(late, abs=0.01e-12)
    assert np.all(errors > 0)
    assert figures["lock_error_ps"] == pytest.approx(90.0, abs=0.01)
    assert figures["kick_sign_ok"] == 0


def test_locked_judge_of_a_missing_div_edge(tmp_path):
    # A div edge more than half a period away fails the measurement, not the count
    errors = ERRORS.copy()
    errors[4] = 10.5e-9
    write_locked(tmp_path, errors=errors)
    with pytest.raises(MeasurementError, match="half a period"):
        loop_bench.judge_locked(setup(), tmp_path, FINE2_HALF)


def test_locked_judge_of_a_wrong_spacing(tmp_path):
    # One div edge 1.5 ns late keeps the count and breaks the spacing, and the error shows it
    errors = ERRORS.copy()
    errors[5] = 1.5e-9
    write_locked(tmp_path, errors=errors)
    _, figures, found, _, _ = loop_bench.judge_locked(setup(), tmp_path, FINE2_HALF)
    assert found[5] == pytest.approx(1.5e-9, abs=0.01e-12)
    assert figures["count_ok"] == 0


def test_locked_judge_without_a_vector_fails(tmp_path):
    write_locked(tmp_path)
    text = (tmp_path / "waves.dat").read_text().splitlines()
    header = text[0].split()
    column = header.index("v(early)")
    rows = [" ".join(word for index, word in enumerate(line.split()) if index != column) for line in text]
    (tmp_path / "waves.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(KeyError):
        loop_bench.judge_locked(setup(), tmp_path, FINE2_HALF)


def test_locked_judge_of_a_garbled_file_fails(tmp_path):
    write_locked(tmp_path)
    lines = (tmp_path / "waves.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "waves.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="unparsed"):
        loop_bench.judge_locked(setup(), tmp_path, FINE2_HALF)


# Settling run

SETTLE_CYCLES = loop_bench.SETTLE_TRACKING_CYCLES + loop_bench.CYCLES_JUDGED
TRACK_RISE = 1.1e-9


def write_settle(path, errors=ERRORS, stopped_after=None, track=TRACK_RISE):
    """A settling run's waves with the judged errors, tracking from track (None for never)."""
    stop = loop_bench.run_stop(SETTLE_CYCLES - 1)
    vectors, judged = loop_vectors(SETTLE_CYCLES, errors, stopped_after)
    vectors["v(track)"] = 0.0 if track is None else loop_waves.level_wave([(track, 1)])
    loop_waves.write_waves(path / "waves.dat", stop, vectors)
    return judged


def test_settle_judge_known_errors(tmp_path):
    judged = write_settle(tmp_path)
    worst, cycles, errors = loop_bench.judge_settle(setup(), tmp_path)
    print("errors " + ", ".join(f"{value * 1e12:+.2f}" for value in errors) + f" ps after {cycles:.4f} cycles")
    assert errors == pytest.approx(ERRORS, abs=0.01e-12)
    assert worst == pytest.approx(70e-12, abs=0.01e-12)
    assert cycles == pytest.approx((judged[0] - TRACK_RISE) / REFERENCE_PERIOD, abs=1e-9)


def test_settle_judge_of_div_early_in_every_cycle(tmp_path):
    early = -np.array([5, 15, 25, 35, 45, 55, 65, 75, 85, 95]) * 1e-12
    write_settle(tmp_path, errors=early)
    worst, _, errors = loop_bench.judge_settle(setup(), tmp_path)
    assert errors == pytest.approx(early, abs=0.01e-12)
    assert np.all(errors < 0)
    assert worst == pytest.approx(95e-12, abs=0.01e-12)


def test_settle_judge_carries_a_stopped_detector_clock_on_from_the_reference(tmp_path):
    # The clock stops before the judged cycles, and div is judged against the reference at its delay
    write_settle(tmp_path, stopped_after=SETTLE_CYCLES - 15)
    worst, _, errors = loop_bench.judge_settle(setup(), tmp_path)
    assert errors == pytest.approx(ERRORS, abs=0.01e-12)
    assert worst == pytest.approx(70e-12, abs=0.01e-12)


def test_settle_judge_needs_its_tracking_cycles(tmp_path):
    # Tracking that starts two cycles late leaves two cycles too few before the judged ones
    write_settle(tmp_path, track=TRACK_RISE + 2 * REFERENCE_PERIOD)
    with pytest.raises(loop_bench.BenchError, match=f"{loop_bench.SETTLE_TRACKING_CYCLES} are needed"):
        loop_bench.judge_settle(setup(), tmp_path)


def test_settle_judge_without_tracking_fails(tmp_path):
    write_settle(tmp_path, track=None)
    with pytest.raises(loop_bench.BenchError, match="never entered tracking"):
        loop_bench.judge_settle(setup(), tmp_path)
