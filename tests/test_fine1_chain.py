# Fine-1 chain of two stages, one thermometer map in every deck

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def stage_enables(text, pattern):
    """Enable nets of each fine1_stage instance whose name matches pattern, in order."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and re.fullmatch(pattern, fields[0]) and fields[-1] == "fine1_stage":
            found.append(fields[3:7])
    return found


def test_stage_ports():
    text = (ROOT / "circuits" / "fine1_stage.sp").read_text()
    assert re.search(r"^\.subckt fine1_stage in out en0 en1 en2 en3 vbn vbp vdd vss$", text, re.M)


def test_dco_alternates_the_bits_between_two_stages():
    enables = stage_enables((ROOT / "circuits" / "dco.sp").read_text(), r"XF1_\d")
    print(enables)
    assert enables == [["f1_0", "f1_2", "f1_4", "f1_6"], ["f1_1", "f1_3", "f1_5", "f1_7"]]


def test_dco_keeps_an_odd_ring():
    text = (ROOT / "circuits" / "dco.sp").read_text()
    assert re.search(r"^XF1_0 gate f1n0 ", text, re.M)
    assert re.search(r"^XF1_1 f1n0 f1n1 ", text, re.M)
    assert re.search(r"^XDRV f1n1 node ", text, re.M)
    assert "fine1_cell" not in text


def test_fine1_bench_uses_the_dco_map():
    enables = stage_enables((ROOT / "benches" / "fine1.sp").read_text(), r"XF\d")
    assert enables == [["f1_0", "f1_2", "f1_4", "f1_6"], ["f1_1", "f1_3", "f1_5", "f1_7"]]


@pytest.mark.parametrize("deck", ["fine2.sp", "kick.sp"])
def test_ring_copies_hold_two_stages_at_minimum(deck):
    text = (ROOT / "benches" / deck).read_text()
    enables = stage_enables(text, r"XF\S+")
    print(deck, enables)
    assert enables == [["vss"] * 4, ["vss"] * 4]
    assert "fine1_cell" not in text


def test_a_swapped_map_is_caught(tmp_path):
    text = (ROOT / "circuits" / "dco.sp").read_text().replace("f1_0 f1_2", "f1_2 f1_0", 1)
    enables = stage_enables(text, r"XF1_\d")
    assert enables != [["f1_0", "f1_2", "f1_4", "f1_6"], ["f1_1", "f1_3", "f1_5", "f1_7"]]
