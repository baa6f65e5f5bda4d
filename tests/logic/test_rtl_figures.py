# Figure measurement tests of the closed loop through the logic

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.cocotb_loop import LoopError, gains_kept, modulation, tracked_errors, transfers  # noqa: E402
from model.figures import FigureError  # noqa: E402

PERIOD = 20e-9
AMPLITUDE = 5e-12
LENGTH = 2000


def modulated_trace(segments, gains, cycles, delay_cycles=0.0):
    """Phase errors of a loop whose output follows each segment's input by a gain and a delay."""
    errors = [0.0] * cycles
    for (start, frequency), gain in zip(segments, gains):
        for n in range(start, start + LENGTH):
            phase = 2 * math.pi * frequency * PERIOD * (n - start)
            reference = AMPLITUDE * math.sin(phase)
            output = gain * AMPLITUDE * math.sin(phase - 2 * math.pi * frequency * PERIOD * delay_cycles)
            errors[n] = output - reference
    return {"phase_error": errors, "track": [1] * cycles, "lol": [0] * cycles}


def test_modulation_is_zero_outside_its_segments():
    reference = modulation(dict(amplitude_ps=5.0, segments=[[10, 1e6]], length=100), PERIOD)
    assert reference(9) == 0.0 and reference(110) == 0.0
    assert reference(10 + 12) == pytest.approx(5e-12 * math.sin(2 * math.pi * 1e6 * PERIOD * 12))


def gains(trace, segments):
    return [abs(value) for value in transfers(trace, segments, AMPLITUDE, LENGTH, PERIOD)]


def test_transfers_read_each_segment_gain():
    segments = [[100, 1e6], [2200, 4e6]]
    trace = modulated_trace(segments, [0.9, 0.3], 4300)
    assert gains(trace, segments) == pytest.approx([0.9, 0.3], abs=1e-3)
    trace = modulated_trace(segments, [0.3, 0.9], 4300)
    assert gains(trace, segments) == pytest.approx([0.3, 0.9], abs=1e-3)


def test_transfers_keep_the_magnitude_and_the_phase_of_a_delay():
    segments = [[100, 2e6]]
    trace = modulated_trace(segments, [0.8], 2200, delay_cycles=3)
    value = transfers(trace, segments, AMPLITUDE, LENGTH, PERIOD)[0]
    assert abs(value) == pytest.approx(0.8, abs=1e-3)
    # A lag of three cycles turns the transfer back by 2 pi f T x 3, which the mean over seeds keeps
    assert math.atan2(value.imag, value.real) == pytest.approx(-2 * math.pi * 2e6 * PERIOD * 3, abs=1e-3)


def test_transfers_fail_a_stopped_ring_or_a_restart():
    segments = [[100, 1e6]]
    trace = modulated_trace(segments, [0.9], 2200)
    trace["phase_error"][500] = None
    with pytest.raises(FigureError):
        transfers(trace, segments, AMPLITUDE, LENGTH, PERIOD)
    trace = modulated_trace(segments, [0.9], 2200)
    trace["track"][700] = 0
    with pytest.raises(LoopError):
        transfers(trace, segments, AMPLITUDE, LENGTH, PERIOD)


def test_tracked_errors_needs_the_whole_window():
    trace = {"phase_error": [1.0] * 10, "track": [1] * 10, "lol": [0] * 10}
    assert tracked_errors(trace, 2, 10) == [1.0] * 8
    with pytest.raises(LoopError):
        tracked_errors(trace, 5, 11)
    trace["track"][3], trace["lol"][3] = 0, 1
    with pytest.raises(LoopError, match="cycle 3 .* with lol high"):
        tracked_errors(trace, 2, 10)


def test_gains_kept_stops_after_the_first_under_a_half():
    assert gains_kept([1.0, 0.9, 0.6, 0.4, 0.2]) == 4
    assert gains_kept([1.0, 0.9, 0.6]) == 3
    assert gains_kept([0.4, 0.9]) == 1
