# Tracking law stand-in tests

import pytest

from model.law import Gear, Settings


def gear(floor=0, ceiling=5, kick_ceiling=16, fine2=24, kick_per_code=0):
    g = Gear(Settings(floor, ceiling, kick_ceiling, kick_per_code))
    g.load(fine2)
    return g


def test_starts_at_the_ceiling_with_a_whole_code_step():
    g = gear()
    assert g.level == 5 and g.kick_weight() == 16
    g.decide(True)
    assert g.word == 25 * 32
    assert g.fine2() == 25


def test_reversal_lowers_the_gear_and_halves_the_step():
    g = gear()
    g.decide(True)
    g.decide(False)
    assert g.level == 4
    assert g.word == 25 * 32 - 16
    assert g.kick_weight() == 8
    g.decide(True)
    assert g.level == 3
    assert g.word == 25 * 32 - 16 + 8


def test_eight_decisions_one_way_raise_the_gear():
    g = gear(ceiling=5)
    g.level = 2
    g.decide(False)
    g.decide(True)
    assert g.level == 1
    levels = []
    for _ in range(8):
        g.decide(True)
        levels.append(g.level)
    # The reversal counts as the first of the eight
    assert levels == [1] * 6 + [2, 2]


def test_floor_and_ceiling_hold():
    g = gear(floor=1, ceiling=3)
    for early in [True, False] * 5:
        g.decide(early)
    assert g.level == 1
    for _ in range(40):
        g.decide(True)
    assert g.level == 3


def test_word_saturates_at_both_ends():
    g = gear(fine2=47)
    for _ in range(5):
        g.decide(True)
    assert g.word == 48 * 32 and g.fine2() == 48
    g = gear(fine2=1)
    for _ in range(5):
        g.decide(False)
    assert g.word == 0 and g.fine2() == 0


@pytest.mark.parametrize("fraction", [1, 8, 13, 31])
def test_sigma_delta_mean_is_the_fraction(fraction):
    g = gear(floor=0, ceiling=0, kick_ceiling=1)
    g.word = 20 * 32 + fraction
    counts = []
    for _ in range(64):
        g.modulate()
        counts.append(g.fine2())
    assert sum(counts) / 64 == pytest.approx(20 + fraction / 32, abs=1e-9)


@pytest.mark.parametrize("level, weight", [(5, 20), (4, 10), (3, 5), (2, 2), (1, 1), (0, 1)])
def test_kick_weight_follows_the_gear(level, weight):
    g = gear(kick_ceiling=20)
    g.level = level
    assert g.kick_weight() == weight


def test_zero_kick_ceiling_disables_the_kick():
    g = gear(kick_ceiling=0)
    assert g.kick_weight() == 0


def test_defaults_are_the_designed_law():
    assert Settings() == Settings(floor=1, ceiling=4, kick_ceiling=31, kick_per_code=4, kick_least=1)


@pytest.mark.parametrize("level, weight", [(4, 31), (3, 15), (2, 7), (1, 3), (0, 1)])
def test_designed_kick_ladder(level, weight):
    g = gear(floor=0, ceiling=4, kick_ceiling=31)
    g.level = level
    assert g.kick_weight() == weight


def test_least_kick_lifts_the_low_levels_only():
    g = Gear(Settings(floor=0, ceiling=4, kick_ceiling=31, kick_per_code=0, kick_least=3))
    g.load(24)
    weights = []
    for level in range(5):
        g.level = level
        weights.append(g.kick_weight())
    assert weights == [3, 3, 7, 15, 31]


def test_entry_takes_the_mean_kick_off_the_word():
    # 31 units at 4 a code average 3.875 codes while half the decisions are early
    g = gear(ceiling=4, kick_ceiling=31, kick_per_code=4)
    assert g.word == 24 * 32 - 124
    assert g.fine2() == 20


def test_word_follows_half_of_each_kick_change():
    g = gear(ceiling=4, kick_ceiling=31, kick_per_code=4)
    start = g.word
    g.decide(True)
    assert g.word == start + 16
    # The reversal drops the weight from 31 to 15, so the word rises by 8 codes over 4 units
    g.decide(False)
    assert g.kick_weight() == 15
    assert g.word == start + 16 - 8 + 64
    # Eight decisions one way raise the gear again and take the same amount back
    level, weight, word = g.level, g.kick_weight(), g.word
    for _ in range(7):
        g.decide(False)
    assert g.level == level + 1 and g.kick_weight() == 31
    assert g.word == word - 6 * 8 - 16 - 64


def test_bad_settings_fail():
    with pytest.raises(ValueError):
        Gear(Settings(floor=3, ceiling=2))
    with pytest.raises(ValueError):
        Gear(Settings(kick_ceiling=32))
    with pytest.raises(ValueError):
        gear().load(49)
    with pytest.raises(ValueError):
        Gear(Settings(kick_per_code=-1))
    with pytest.raises(ValueError):
        Gear(Settings(kick_least=32))
