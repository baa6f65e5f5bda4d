# Loop bench measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import loop_measure  # noqa: E402
from phase_error import MeasurementError  # noqa: E402

VDD = 1.2
PERIOD = 20e-9
STEP = 2e-12


def edges_to_wave(time, rises, falls, start_high=False, edge=40e-12):
    """A logic wave with ramps of the given length centred on each rise and fall."""
    wave = np.full_like(time, VDD if start_high else 0.0)
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level = 1.0 if start_high else 0.0
    for moment, new in events:
        ramp = np.clip((time - (moment - edge / 2)) / edge, 0, 1)
        wave = np.where(time >= moment - edge / 2, VDD * (level + (new - level) * ramp), wave)
        level = new
    return wave


def ring_waves(period, start, clk_to_div, ratio=8, first=5e-9, stop=40e-9):
    """Reference, clk and div of a ring started from rest (clk high) on the first reference edge."""
    time = np.arange(0, stop, STEP)
    reference = edges_to_wave(time, [first, first + PERIOD], [first + PERIOD / 2])
    falls = first + start + period / 2 + period * np.arange(20)
    rises = falls + period / 2
    keep = lambda values: values[values < stop - 0.2e-9]
    clock = edges_to_wave(time, keep(rises), keep(falls), start_high=True)
    divided_rise = rises[ratio - 1] + clk_to_div
    divided = edges_to_wave(time, [divided_rise], [first + 1e-9], start_high=True)
    return time, reference, clock, divided


# Ring figures

@pytest.mark.parametrize("period, start, clk_to_div", [
    (2.5e-9, 300e-12, 96e-12),
    (1.25e-9, 150e-12, 192e-12),
])
def test_ring_figures_known_answer(period, start, clk_to_div):
    time, reference, clock, divided = ring_waves(period, start, clk_to_div)
    figures = loop_measure.ring_figures(time, reference, clock, divided, VDD)
    print(f"period {figures['period'] * 1e12:.3f} ps, start {figures['start'] * 1e12:.3f} ps, "
          f"clk to div {figures['clk_to_div'] * 1e12:.3f} ps")
    assert figures["period"] == pytest.approx(period, abs=0.05e-12)
    assert figures["start"] == pytest.approx(start, abs=0.2e-12)
    assert figures["clk_to_div"] == pytest.approx(clk_to_div, abs=0.2e-12)


def test_ring_without_div_has_no_clk_to_div():
    time, reference, clock, _ = ring_waves(2.5e-9, 300e-12, 96e-12, stop=20e-9)
    divided = np.full_like(time, VDD)
    figures = loop_measure.ring_figures(time, reference, clock, divided, VDD)
    assert "clk_to_div" not in figures


def test_ring_with_too_few_edges_fails():
    time, reference, clock, divided = ring_waves(2.5e-9, 300e-12, 96e-12, stop=12e-9)
    with pytest.raises(MeasurementError, match="clk edges"):
        loop_measure.ring_figures(time, reference, clock, divided, VDD)


def test_ring_without_reference_fails():
    time, _, clock, divided = ring_waves(2.5e-9, 300e-12, 96e-12)
    with pytest.raises(MeasurementError, match="reference"):
        loop_measure.ring_figures(time, np.zeros_like(time), clock, divided, VDD)


# Fit

def test_coarse_code_for_a_period_in_either_order():
    for runs in [((4, 2.0e-9), (20, 4.0e-9)), ((20, 4.0e-9), (4, 2.0e-9))]:
        step, code = loop_measure.coarse_for_period(*runs, 2.5e-9)
        assert step == pytest.approx(125e-12)
        assert code == pytest.approx(8.0)


def test_coarse_code_fails_on_a_shorter_period_or_one_code():
    with pytest.raises(MeasurementError, match="shorter"):
        loop_measure.coarse_for_period((4, 4.0e-9), (20, 2.0e-9), 2.5e-9)
    with pytest.raises(MeasurementError, match="one coarse code"):
        loop_measure.coarse_for_period((4, 2.0e-9), (4, 2.1e-9), 2.5e-9)



# Start state

def start_waves(bias_error=0.0, divider_high=True, run_high=False):
    time = np.arange(0, 8e-9, 10e-12)
    reference = edges_to_wave(time, [5e-9], [])
    waves = {
        "vbn": np.full_like(time, 0.68 + bias_error),
        "vbp": np.full_like(time, 0.38),
        "div": np.full_like(time, VDD if divider_high else 0.0),
        "q1": np.zeros_like(time),
        # The ring starts just after the edge, which must not count against the start
        "run": edges_to_wave(time, [4.0e-9 if run_high else 5.05e-9], []),
    }
    return time, reference, waves


def check_start(time, reference, waves):
    return loop_measure.start_state(time, waves, reference, dict(vbn=0.68, vbp=0.38),
                                    dict(div=1, q1=0), dict(run=0), VDD)


def test_start_state_of_a_clean_start():
    error, wrong = check_start(*start_waves(bias_error=0.4e-3))
    assert error == pytest.approx(0.4e-3, abs=1e-9)
    assert wrong == []


def test_start_state_reports_a_bias_error_of_either_sign():
    assert check_start(*start_waves(bias_error=2e-3))[0] == pytest.approx(2e-3, abs=1e-9)
    assert check_start(*start_waves(bias_error=-2e-3))[0] == pytest.approx(2e-3, abs=1e-9)


def test_start_state_reports_the_divider_and_the_ring():
    _, wrong = check_start(*start_waves(divider_high=False))
    assert [item.split()[0] for item in wrong] == ["div"]
    _, wrong = check_start(*start_waves(run_high=True))
    assert [item.split()[0] for item in wrong] == ["run"]


def test_start_state_reports_a_bias_error_on_vbp_alone():
    time, reference, waves = start_waves()
    waves["vbp"] = waves["vbp"] + 1.5e-3
    error, wrong = check_start(time, reference, waves)
    assert error == pytest.approx(1.5e-3, abs=1e-9)
    assert wrong == []


def test_start_state_takes_the_worst_bias_error_in_either_order():
    # The larger error lies on the second vector, then on the first
    for vbn_error, vbp_error in [(0.3e-3, -1.2e-3), (1.2e-3, 0.3e-3)]:
        time, reference, waves = start_waves(bias_error=vbn_error)
        waves["vbp"] = waves["vbp"] + vbp_error
        error, _ = check_start(time, reference, waves)
        print(f"vbn {vbn_error * 1e3:+.1f} mV, vbp {vbp_error * 1e3:+.1f} mV: worst {error * 1e3:.3f} mV")
        assert error == pytest.approx(1.2e-3, abs=1e-9)


def test_start_state_without_a_reference_edge_fails():
    time, reference, waves = start_waves()
    with pytest.raises(MeasurementError, match="reference edge"):
        check_start(time, np.zeros_like(time), waves)


def test_settled_values_reject_a_moving_bias():
    time = np.linspace(0, 800e-9, 801)
    moving = {"v(vbn)": 0.68 - 0.1 * np.exp(-time / 200e-9)}
    with pytest.raises(MeasurementError, match="still moves"):
        loop_measure.settled_values(time, moving, ["v(vbn)"], 100e-9, 0.1e-3)
    settled = {"v(vbn)": 0.68 - 0.1 * np.exp(-time / 20e-9)}
    values = loop_measure.settled_values(time, settled, ["v(vbn)"], 100e-9, 0.1e-3)
    assert values["v(vbn)"] == pytest.approx(0.68, abs=1e-9)


# Drift

@pytest.mark.parametrize("slope", [4.8e-12, -4.8e-12, 0.3e-12])
def test_drift_known_answer(slope):
    sample = 25.3e-9 + PERIOD * np.arange(5)
    divided = sample + 40e-12 + slope * np.arange(5)
    measured, errors = loop_measure.drift(sample, divided, PERIOD)
    print(f"drift {measured * 1e12:+.4f} ps a cycle, expected {slope * 1e12:+.4f}")
    assert measured == pytest.approx(slope, abs=1e-15)
    assert errors[0] == pytest.approx(40e-12, abs=1e-15)


def test_complete_clock_carries_a_stopped_clock_on_from_the_reference():
    reference = 10e-9 + PERIOD * np.arange(12)
    sample = reference[:5] + np.array([330e-12, 331e-12, 329e-12, 330e-12, 332e-12])
    edges, stopped = loop_measure.complete_clock(sample, reference, reference[-1] + 0.6 * PERIOD, PERIOD)
    assert stopped == pytest.approx(sample[-1])
    assert len(edges) == 12
    assert edges[:5] == pytest.approx(sample)
    assert edges[5:] == pytest.approx(reference[5:] + 330e-12)


def test_complete_clock_keeps_a_running_clock():
    reference = 10e-9 + PERIOD * np.arange(12)
    sample = reference + 330e-12
    edges, stopped = loop_measure.complete_clock(sample, reference, reference[-1] + 0.6 * PERIOD, PERIOD)
    assert stopped is None
    assert edges == pytest.approx(sample)


def test_complete_clock_fails_on_too_few_edges_or_a_clock_before_the_reference():
    reference = 10e-9 + PERIOD * np.arange(12)
    with pytest.raises(MeasurementError, match="2 are needed"):
        loop_measure.complete_clock(reference[:1] + 330e-12, reference, reference[-1] + 0.6 * PERIOD, PERIOD)
    with pytest.raises(MeasurementError, match="before any reference edge"):
        loop_measure.complete_clock(reference[:4] - 1e-9, reference, reference[-1] + 0.6 * PERIOD, PERIOD)


def test_drift_needs_three_cycles():
    sample = 25e-9 + PERIOD * np.arange(2)
    with pytest.raises(MeasurementError, match="3 are needed"):
        loop_measure.drift(sample, sample + 1e-12, PERIOD)


# Judged cycles

def test_judged_edges_keep_the_last_whole_cycles():
    sample = 5.3e-9 + PERIOD * np.arange(13)
    judged = loop_measure.judged_edges(sample, 5.3e-9 + 12 * PERIOD + 2e-9, PERIOD, 10)
    assert judged[0] == pytest.approx(5.3e-9 + 2 * PERIOD)
    assert judged[-1] == pytest.approx(5.3e-9 + 11 * PERIOD)
    with pytest.raises(MeasurementError, match="10 are needed"):
        loop_measure.judged_edges(sample[:5], sample[4] + PERIOD, PERIOD, 10)


def test_count_accepts_one_div_a_cycle():
    judged = 45e-9 + PERIOD * np.arange(10)
    assert loop_measure.count_ok(judged, judged + 30e-12, PERIOD, 8)


def test_count_rejects_a_wrong_count():
    judged = 45e-9 + PERIOD * np.arange(10)
    # Nine periods of 2.5 ns a count drift 2.5 ns a cycle
    assert not loop_measure.count_ok(judged, judged + 2.5e-9 * np.arange(10), PERIOD, 8)
    # A missing and an extra div edge
    assert not loop_measure.count_ok(judged, np.delete(judged, 4) + 30e-12, PERIOD, 8)
    assert not loop_measure.count_ok(judged, np.sort(np.append(judged, judged[3] + 5e-9)), PERIOD, 8)


def test_count_rejects_a_right_count_with_a_wrong_spacing():
    judged = 45e-9 + PERIOD * np.arange(10)
    divided = judged + 30e-12
    # Move one div edge 2 ns late, which leaves one edge in every cycle
    divided[6] += 2e-9
    assert not loop_measure.count_ok(judged, divided, PERIOD, 8)
    # Move two neighbouring edges, one early and one late, which keeps the count as well
    divided = judged + 30e-12
    divided[3] -= 1.6e-9
    divided[4] += 1.6e-9
    assert not loop_measure.count_ok(judged, divided, PERIOD, 8)


def test_count_rejects_a_missing_last_edge_with_right_spacings():
    judged = 45e-9 + PERIOD * np.arange(10)
    assert not loop_measure.count_ok(judged, judged[:9] + 30e-12, PERIOD, 8)


@pytest.mark.parametrize("ratio", [4, 8])
@pytest.mark.parametrize("sign", [1, -1])
def test_count_spacing_tolerance_is_half_a_count(ratio, sign):
    # Every other div edge is moved, so every spacing is off by the same share of period / (2M)
    judged = 45e-9 + PERIOD * np.arange(10)
    tolerance = PERIOD / (2 * ratio)
    for share, expected in [(0.96, True), (1.04, False)]:
        offset = sign * share * tolerance
        divided = judged + 30e-12 + offset * (np.arange(10) % 2)
        print(f"M = {ratio}, spacing off by {offset * 1e12:+.0f} ps: count_ok {expected}")
        assert loop_measure.count_ok(judged, divided, PERIOD, ratio) is expected


def test_decisions_are_read_after_each_edge():
    time = np.arange(0, 120e-9, 10e-12)
    judged = 5.3e-9 + PERIOD * np.arange(5)
    # The retimed decision follows each edge by 3 ns and holds for a cycle
    levels = [1, 0, 0, 1, 0]
    early = np.zeros_like(time)
    for edge, level in zip(judged, levels):
        early[time >= edge + 3e-9] = VDD * level
    decided = loop_measure.decisions(time, early, judged, VDD, 8e-9)
    assert list(decided) == [True, False, False, True, False]
    with pytest.raises(MeasurementError):
        loop_measure.decisions(time[time < 90e-9], early[time < 90e-9], judged, VDD, 8e-9)


# Scatter of the drift

def test_drift_scatter_known_answer_in_both_orders():
    # Changes of 10, 13 and 11 ps a cycle spread by 3 ps, whichever way the errors run
    errors = np.array([0.0, 10.0, 23.0, 34.0]) * 1e-12
    assert loop_measure.drift_scatter(errors) == pytest.approx(3e-12)
    assert loop_measure.drift_scatter(errors[::-1]) == pytest.approx(3e-12)
    with pytest.raises(MeasurementError):
        loop_measure.drift_scatter(errors[:2])


# Kick against its expected size

def kick_waves(levels, weights, first=5e-9, edge_delay=0.5e-9):
    """Kick and weight bits over cycles of the reference: the kick high for a whole cycle where its level is 1."""
    time = np.arange(0, first + PERIOD * (len(levels) + 1), 10e-12)
    judged = first + PERIOD * np.arange(len(levels) + 1)
    kick = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(5)]
    for index, (level, weight) in enumerate(zip(levels, weights)):
        inside = (time >= judged[index] + edge_delay) & (time < judged[index + 1] + edge_delay)
        kick[inside] = VDD * level
        for bit in range(5):
            bits[bit][inside] = VDD * ((weight >> bit) & 1)
    return time, kick, bits, judged


def test_weight_wave_reads_the_bits_least_first():
    time, _, bits, _ = kick_waves([1, 1], [1, 20])
    weight = loop_measure.weight_wave(time, bits, VDD)
    assert weight[np.searchsorted(time, 6e-9)] == 1
    assert weight[np.searchsorted(time, 26e-9)] == 20
    with pytest.raises(MeasurementError):
        loop_measure.weight_wave(time, [], VDD)
    with pytest.raises(MeasurementError):
        loop_measure.weight_wave(time, [bits[0][:-1]], VDD)


def test_kick_phase_known_answer():
    # A kick of weight 31 for a whole cycle, then none, then weight 3 for half a cycle
    time, kick, bits, judged = kick_waves([1, 0, 1], [31, 31, 3], edge_delay=0.0)
    kick[(time >= judged[2] + PERIOD / 2) & (time < judged[3])] = 0.0
    weight = loop_measure.weight_wave(time, bits, VDD)
    scale = 0.25e-12 * 8 / PERIOD
    phase = loop_measure.kick_phase(time, kick, weight, judged, VDD, scale)
    assert phase == pytest.approx([31 * 0.25e-12 * 8, 0.0, 1.5 * 0.25e-12 * 8], abs=0.02e-12)
    with pytest.raises(MeasurementError):
        loop_measure.kick_phase(time, kick, weight, judged[:1], VDD, scale)
    with pytest.raises(MeasurementError):
        loop_measure.kick_phase(time, kick, weight, judged + 30e-9, VDD, scale)


def ratio_case(effect, expected_size, drift=3e-12):
    """Errors whose change after early decisions is effect more than after late ones."""
    early = np.array([0, 0, 1, 1, 0, 1, 0, 0, 1, 0], dtype=bool)
    errors = [60e-12]
    for decision in early[:-1]:
        errors.append(errors[-1] + drift + (effect / 2 if decision else -effect / 2))
    expected = np.where(early[:-1], expected_size, 0.0)
    return np.array(errors), early, expected


@pytest.mark.parametrize("effect, ratio", [(40e-12, 1.0), (20e-12, 0.5), (-40e-12, -1.0), (80e-12, 2.0)])
def test_kick_ratio_known_answer_and_sign(effect, ratio):
    errors, early, expected = ratio_case(effect, 40e-12)
    assert loop_measure.kick_ratio(errors, early, expected) == pytest.approx(ratio)


def test_kick_ratio_needs_both_decisions_and_an_expected_kick():
    errors, early, expected = ratio_case(40e-12, 40e-12)
    assert loop_measure.kick_ratio(errors, np.ones(10, dtype=bool), expected) is None
    assert loop_measure.kick_ratio(errors, np.zeros(10, dtype=bool), expected) is None
    with pytest.raises(MeasurementError):
        loop_measure.kick_ratio(errors, early, expected[:-1])
    with pytest.raises(MeasurementError):
        loop_measure.kick_ratio(errors, early, -expected)


def test_reversals_count_changes_of_decision():
    assert loop_measure.reversals([0, 0, 1, 1, 0, 1]) == 3
    assert loop_measure.reversals([1, 1, 1]) == 0


# Ring period in the whole top

def test_ring_periods_skip_the_first_period_and_take_count():
    # The first period runs 40 ps long from rest, which the measurement must leave out
    time = np.arange(0, 40e-9, STEP)
    first, start, period = 5e-9, 300e-12, 2.5e-9
    falls = first + start + period / 2 + period * np.arange(14)
    falls[1:] += 40e-12
    reference = edges_to_wave(time, [first], [first + PERIOD / 2])
    clock = edges_to_wave(time, falls + period / 2, falls, start_high=True)
    periods = loop_measure.ring_periods(time, clock, first, VDD, 8)
    print("single periods " + ", ".join(f"{value * 1e12:.2f}" for value in periods) + " ps")
    assert len(periods) == 8
    assert periods == pytest.approx(np.full(8, period), abs=0.05e-12)


def test_ring_periods_keep_each_period_in_its_place():
    # One longer period in the middle of the count stays at its place
    time = np.arange(0, 40e-9, STEP)
    first, period = 5e-9, 2.5e-9
    falls = first + 1.5e-9 + period * np.arange(14)
    falls[5:] += 20e-12
    clock = edges_to_wave(time, falls + period / 2, falls, start_high=True)
    periods = loop_measure.ring_periods(time, clock, first, VDD, 8)
    assert periods[3] == pytest.approx(period + 20e-12, abs=0.05e-12)
    assert np.delete(periods, 3) == pytest.approx(np.full(7, period), abs=0.05e-12)


def test_ring_periods_with_one_falling_edge_too_few_fail():
    # A run that ends just before the tenth falling edge gives 8 edges after the first period
    time = np.arange(0, 40e-9, STEP)
    first, period = 5e-9, 2.5e-9
    falls = first + 1.5e-9 + period * np.arange(14)
    stop = falls[9] - 0.2e-9
    time = time[time < stop]
    clock = edges_to_wave(time, falls + period / 2, falls, start_high=True)
    with pytest.raises(MeasurementError, match="8 falling clk edges after the ring's first period, 9 are needed"):
        loop_measure.ring_periods(time, clock, first, VDD, 8)


def test_fine2_from_periods_known_answer_in_either_order():
    # Codes 16 and 24 at 2496.0 and 2504.4 ps give 1.05 ps a code and zero error at 19.81
    step, zero = loop_measure.fine2_from_periods(2496.0e-12, 16, 2504.4e-12, 24, 2.5e-9)
    assert step == pytest.approx(1.05e-12)
    assert zero == pytest.approx(16 + 4.0 / 1.05)
    assert loop_measure.fine2_from_periods(2504.4e-12, 24, 2496.0e-12, 16, 2.5e-9) == pytest.approx((step, zero))


def test_fine2_from_periods_of_a_step_the_wrong_way_or_one_code_fail():
    with pytest.raises(MeasurementError, match="does not slow"):
        loop_measure.fine2_from_periods(2504.4e-12, 16, 2496.0e-12, 24, 2.5e-9)
    with pytest.raises(MeasurementError, match="one fine-2 code"):
        loop_measure.fine2_from_periods(2496.0e-12, 16, 2504.4e-12, 16, 2.5e-9)


# The divider's count loads one period in eight, which both runs share
PATTERN = np.array([0.0, 0.5, -4.5, 0.0, 0.0, -0.8, 4.4, 0.4]) * 1e-12


def test_step_spread_cancels_the_divider_pattern():
    low = 2496e-12 + PATTERN
    high = low + 8 * 1.05e-12
    assert loop_measure.step_spread(low, 16, high, 24) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("moved", ["low", "high"])
@pytest.mark.parametrize("place", [0, 7])
def test_step_spread_known_answer_whichever_run_holds_the_scatter(moved, place):
    # A period 2.1 ps off in either run moves that place's step by 2.1 / 8 ps, a quarter of 1.05 ps,
    # and the mean step by an eighth of that
    low = 2496e-12 + PATTERN
    high = low + 8 * 1.05e-12
    runs = dict(low=low.copy(), high=high.copy())
    runs[moved][place] += 2.1e-12
    spread = loop_measure.step_spread(runs["low"], 16, runs["high"], 24)
    print(f"{moved} run, period {place} moved: spread {spread:.4f} of the step")
    moved_step = 2.1e-12 / 8 * (1 if moved == "low" else -1)
    assert spread == pytest.approx(abs(moved_step) / (1.05e-12 - moved_step / 8), rel=1e-6)
    assert 0.24 < spread < 0.26
    # The same pair handed over the other way round gives the same figure
    assert loop_measure.step_spread(runs["high"], 24, runs["low"], 16) == pytest.approx(spread)


def test_step_spread_of_a_coarse_time_step_exceeds_a_third():
    # Periods of the tt probe at a 20 ps step, where single steps ran 0.82 to 1.52 ps
    steps = np.array([0.82, 1.52, 1.24, 0.89, 0.86, 0.84, 1.26, 0.83]) * 1e-12
    low = 2528e-12 + PATTERN
    assert loop_measure.step_spread(low, 15, low + 8 * steps, 23) > 1 / 3


def test_step_spread_of_missing_or_garbled_periods_fails():
    low = 2496e-12 + PATTERN
    high = low + 8 * 1.05e-12
    with pytest.raises(MeasurementError, match="equal counts"):
        loop_measure.step_spread(low, 16, high[:7], 24)
    with pytest.raises(MeasurementError, match="equal counts"):
        loop_measure.step_spread([], 16, [], 24)
    garbled = high.copy()
    garbled[4] = np.nan
    with pytest.raises(MeasurementError, match="not a number"):
        loop_measure.step_spread(low, 16, garbled, 24)
    with pytest.raises(MeasurementError, match="does not slow"):
        loop_measure.step_spread(high, 16, low, 24)
