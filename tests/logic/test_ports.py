# Port decoding and ratio tour tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.cocotb_loop import LoopError, bits_of, coarse_code, one_hot_index, ones, ratio_tour, value_of  # noqa: E402


def test_one_hot_index_counts_from_the_last_character():
    assert one_hot_index("00000001", "group") == 0
    assert one_hot_index("10000000", "group") == 7
    assert one_hot_index("00100000", "group") == 5


def test_coarse_code_takes_group_times_eight_plus_entry():
    assert coarse_code("00000100", "00001000") == 19
    assert coarse_code("00001000", "00000100") == 26
    assert coarse_code("10000000", "10000000") == 63


@pytest.mark.parametrize("text", ["00000000", "00010001", "0000000X", "0000z001", "", "11111111"])
def test_one_hot_index_refuses_other_patterns(text):
    with pytest.raises(LoopError):
        one_hot_index(text, "entry")


def test_ones_counts_thermometer_bits():
    assert ones("00000111", "fine1") == 3
    assert ones("0" * 48, "fine2") == 0
    assert ones("0" * 17 + "1" * 31, "fine2") == 31


@pytest.mark.parametrize("text", ["0001X111", "zzzz", "", "0012"])
def test_ones_refuses_unknown_bits(text):
    with pytest.raises(LoopError):
        ones(text, "fine2")


def test_value_of_reads_binary_msb_first():
    assert value_of("00110", "kick_weight") == 6
    assert value_of("110", "m") == 6
    assert value_of("011", "m") == 3
    with pytest.raises(LoopError):
        value_of("1x0", "m")


def test_bits_of_strips_spaces_only():
    assert bits_of(" 0101\n", "port") == "0101"


def test_ratio_tour_covers_every_ordered_pair_once():
    tour = ratio_tour((4, 5, 6, 7, 8), start=8)
    pairs = list(zip(tour, tour[1:]))
    assert tour[0] == 8
    assert len(pairs) == 20
    assert len(set(pairs)) == 20
    assert all(a != b for a, b in pairs)
    assert set(pairs) == {(a, b) for a in range(4, 9) for b in range(4, 9) if a != b}


def test_ratio_tour_starts_where_asked():
    assert ratio_tour((4, 5, 6, 7, 8), start=4)[0] == 4
    assert len(ratio_tour((5, 6), start=6)) == 3
    with pytest.raises(LoopError):
        ratio_tour((4, 5), start=8)
