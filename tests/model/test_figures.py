# Loop figure tests

import math

import numpy as np
import pytest

from model.figures import (FigureError, bandwidth_mhz, level_share, limit_cycle_ps, longest_run, relock_cycles, rms_ps,
                           transfer)

PERIOD = 20e-9


def sine(amplitude, frequency, count, phase=0.0):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * frequency * PERIOD * n + phase)


# Limit cycle

def test_limit_cycle_of_a_sine_is_twice_its_amplitude():
    assert limit_cycle_ps(sine(15e-12, 2.5e6, 400)) == pytest.approx(30.0, abs=0.01)


def test_limit_cycle_of_unequal_peaks_in_both_orders():
    errors = [10e-12, -25e-12, 5e-12, 40e-12, -3e-12]
    assert limit_cycle_ps(errors) == pytest.approx(65.0)
    assert limit_cycle_ps(errors[::-1]) == pytest.approx(65.0)


@pytest.mark.parametrize("errors", [None, [], [1e-12], [1e-12, None, 2e-12], [1e-12, "late"], [1e-12, math.nan]])
def test_limit_cycle_refuses_missing_or_garbled_errors(errors):
    with pytest.raises(FigureError):
        limit_cycle_ps(errors)


# Relock

def test_relock_counts_cycles_to_the_last_excursion():
    errors = [0, 0, 800e-12, 400e-12, 150e-12, 90e-12, 120e-12, 60e-12, 20e-12, -10e-12]
    # The write is at cycle 2, the excursion at cycle 6 is the last one outside
    assert relock_cycles(errors, 2) == 5
    assert relock_cycles([-value for value in errors], 2) == 5


def test_relock_takes_the_limit():
    errors = [300e-12, 150e-12, 90e-12, 40e-12]
    assert relock_cycles(errors, 0) == 2
    assert relock_cycles(errors, 0, limit=50e-12) == 3
    assert relock_cycles([10e-12, 20e-12], 0) == 0


def test_relock_counts_a_stopped_ring_as_outside():
    assert relock_cycles([None, None, 30e-12, 10e-12], 0) == 2


@pytest.mark.parametrize("errors, write", [
    ([300e-12, 200e-12], 0),
    ([300e-12, None], 0),
    ([10e-12, 20e-12], 5),
    ([10e-12, "x"], 0),
    (None, 0),
])
def test_relock_refuses_a_run_that_does_not_settle_or_is_garbled(errors, write):
    with pytest.raises(FigureError):
        relock_cycles(errors, write)


# Jitter transfer

def test_transfer_of_a_delay_and_gain():
    frequency = 2.5e6
    source = sine(5e-12, frequency, 2000)
    delayed = 0.5 * np.roll(source, 3)
    gain = transfer(source, delayed, frequency, PERIOD)
    assert abs(gain) == pytest.approx(0.5, abs=0.005)
    assert np.angle(gain) == pytest.approx(-2 * np.pi * frequency * PERIOD * 3, abs=0.01)


def test_transfer_of_a_first_order_loop():
    # y[n + 1] = y[n] + a (x[n] - y[n]) has H(z) = a z^-1 / (1 - (1 - a) z^-1)
    a = 0.3
    for frequency in [1e6, 4e6, 10e6]:
        source = sine(5e-12, frequency, 4000)
        output = np.zeros_like(source)
        for n in range(len(source) - 1):
            output[n + 1] = output[n] + a * (source[n] - output[n])
        z = np.exp(2j * np.pi * frequency * PERIOD)
        expected = abs(a / (z - (1 - a)))
        assert abs(transfer(source[1000:], output[1000:], frequency, PERIOD)) == pytest.approx(expected, rel=0.01)


def test_transfer_refuses_bad_input():
    source = sine(5e-12, 1e6, 100)
    with pytest.raises(FigureError):
        transfer(source, source[:-1], 1e6, PERIOD)
    with pytest.raises(FigureError):
        transfer(source, source, 30e6, PERIOD)
    with pytest.raises(FigureError):
        transfer(np.zeros(100), source, 1e6, PERIOD)


# Bandwidth

def first_order(frequencies, corner):
    return 1 / np.sqrt(1 + (np.asarray(frequencies) / corner) ** 2)


@pytest.mark.parametrize("corner", [1.5e6, 3e6, 6e6])
def test_bandwidth_of_a_first_order_transfer(corner):
    frequencies = [0.5e6, 1e6, 2e6, 3e6, 4e6, 6e6, 8e6, 12e6, 16e6]
    assert bandwidth_mhz(frequencies, first_order(frequencies, corner)) == pytest.approx(corner * 1e-6, rel=0.05)


def test_bandwidth_takes_the_last_crossing_after_peaking():
    frequencies = [1e6, 2e6, 3e6, 4e6, 5e6]
    gains = [1.0, 0.6, 1.3, 0.9, 0.5]
    value = bandwidth_mhz(frequencies, gains)
    assert 4.0 < value < 5.0
    # A gain that never returns above the corner gives the first crossing
    assert bandwidth_mhz(frequencies, [1.0, 0.6, 0.5, 0.4, 0.3]) < 2.0


@pytest.mark.parametrize("frequencies, gains", [
    ([1e6, 2e6], [0.5, 0.3]),
    ([1e6, 2e6], [1.0, 0.9]),
    ([2e6, 1e6], [1.0, 0.5]),
    ([1e6, 2e6, 3e6], [1.0, 0.5]),
    ([1e6, None], [1.0, 0.5]),
    ([1e6, 2e6], [1.0, "low"]),
])
def test_bandwidth_refuses_a_range_that_misses_the_corner_or_garbled_input(frequencies, gains):
    with pytest.raises(FigureError):
        bandwidth_mhz(frequencies, gains)


# Rms phase error

def test_rms_of_a_sine_is_its_amplitude_over_root_two():
    assert rms_ps(sine(10e-12, 2.5e6, 400)) == pytest.approx(10 / math.sqrt(2), rel=1e-3)


def test_rms_counts_a_constant_error():
    # An offset from the lock point is part of the error, not removed as a mean
    assert rms_ps([6e-12, 6e-12, -6e-12, 6e-12]) == pytest.approx(6.0)
    assert rms_ps([3e-12, 4e-12]) == pytest.approx(math.sqrt(12.5))


@pytest.mark.parametrize("errors", [None, [1e-12], [1e-12, None], [1e-12, math.inf]])
def test_rms_refuses_missing_or_garbled_errors(errors):
    with pytest.raises(FigureError):
        rms_ps(errors)


# Runs of equal decisions

def test_longest_run_in_both_orders():
    decisions = [1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 1, 1, 0]
    assert longest_run(decisions) == 5
    assert longest_run(decisions[::-1]) == 5
    assert longest_run([1 - value for value in decisions]) == 5


def test_longest_run_at_either_end():
    assert longest_run([0, 0, 0, 0, 1, 0]) == 4
    assert longest_run([1, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1]) == 9
    assert longest_run([0, 1, 0, 1]) == 1
    assert longest_run([True, True, False]) == 2


@pytest.mark.parametrize("decisions", [None, [], [1], [1, 2], [1, None], [0, 0.5], ["early", 0]])
def test_longest_run_refuses_missing_or_garbled_decisions(decisions):
    with pytest.raises(FigureError):
        longest_run(decisions)


# Gear levels

def test_level_share_counts_the_floor_and_one_above():
    levels = [1, 1, 2, 1, 3, 2, 1, 1, 4, 1]
    assert level_share(levels, 1) == pytest.approx(0.6)
    assert level_share(levels, 1, above=1) == pytest.approx(0.8)
    assert level_share(levels[::-1], 1, above=1) == pytest.approx(0.8)
    assert level_share([0, 0, 1, 2], 0, above=1) == pytest.approx(0.75)


@pytest.mark.parametrize("levels, floor", [(None, 0), ([], 0), ([1, 0, 1], 1), ([1, 1.5], 0), ([1, None], 0)])
def test_level_share_refuses_missing_or_garbled_levels(levels, floor):
    with pytest.raises(FigureError):
        level_share(levels, floor)
