# Detector offset search tests
# The detector bench's own control script runs here on a stand-in comparator whose flip is known.

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEARCH = ROOT / "benches" / "detector_search.sp"
STANDIN = ROOT / "tests" / "cases" / "detector_standin.sp"



def test_ngspice_is_on_path():
    # Fail, never skip, where the simulator that the search runs in is missing
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"


def run_search(tmp_path, **params):
    """Run the search on the stand-in with these parameters and return its figures and code."""
    lines = ["* detector search on a stand-in", f".include {STANDIN}"]
    lines += [f".param {name} = {value}" for name, value in params.items()]
    lines += [f".include {SEARCH}", ".end", ""]
    deck = tmp_path / "search.sp"
    deck.write_text("\n".join(lines))
    print(f"running the search with {params}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)}
    return figures, result.returncode, result.stdout


# Known answers

@pytest.mark.parametrize("offset", [25, -40])
def test_search_finds_a_known_offset_of_either_sign(tmp_path, offset):
    # Start 30 ps off and check the flip to within half the tolerance.
    figures, code, output = run_search(tmp_path, offset_true=offset, lead_error=30)
    assert code == 0, output
    assert figures["offset_signed_ps"] == pytest.approx(offset, abs=1.6)
    assert figures["offset_ps"] == pytest.approx(abs(offset), abs=1.6)
    assert 0 < figures["offset_interval_ps"] <= 3
    assert "offset_failed" not in figures


@pytest.mark.parametrize("lead_error", [-60, 0, 60])
def test_search_brackets_from_either_side(tmp_path, lead_error):
    # A first estimate early, exact or late must end on the same flip.
    figures, code, output = run_search(tmp_path, offset_true=25, lead_error=lead_error)
    assert code == 0, output
    assert figures["offset_signed_ps"] == pytest.approx(25, abs=1.6)
    assert figures["offset_runs"] <= 10


def test_good_estimate_takes_few_runs(tmp_path):
    figures, code, output = run_search(tmp_path, offset_true=-40, lead_error=1)
    assert code == 0, output
    assert figures["offset_runs"] <= 4


def test_outputs_behind_the_latch_are_read_later(tmp_path):
    # q still holds its last state at the short read, so the run must go on to 1 ns.
    figures, code, output = run_search(tmp_path, offset_true=-40, q_delay="0.5n")
    assert code == 0, output
    assert "read again 1 ns after the clock" in output
    assert figures["offset_signed_ps"] == pytest.approx(-40, abs=1.6)


def test_latch_hanging_inside_the_bracket_is_the_flip(tmp_path):
    # A latch still at mid-rail 1 ns after its clock, within 1 ps of the flip, ends the search there.
    figures, code, output = run_search(tmp_path, offset_true=25, lead_error=3, latch_stuck=1,
                                       stuck_band=1.1)
    assert code == 0, output
    assert "taken as the flip" in output
    assert figures["offset_signed_ps"] == pytest.approx(25, abs=1.6)


def test_latch_hanging_before_a_bracket_is_stepped_around(tmp_path):
    # The second run lands on the flip with only the early side seen, so the search steps past it.
    figures, code, output = run_search(tmp_path, offset_true=25, lead_error=-2.5, latch_stuck=1,
                                       stuck_band=0.5)
    assert code == 0, output
    assert "latch between the rails 1 ns after the clock" in output
    assert figures["offset_signed_ps"] == pytest.approx(25, abs=1.6)


# Missing or garbled inputs

def test_missing_div_edge_fails(tmp_path):
    figures, code, output = run_search(tmp_path, offset_true=25, div_missing=1)
    assert code != 0
    assert figures.get("offset_failed") == 1
    assert "offset_signed_ps" not in figures


def test_latch_left_at_mid_rail_fails(tmp_path):
    figures, code, output = run_search(tmp_path, offset_true=25, latch_stuck=1)
    assert code != 0
    assert figures.get("offset_failed") == 1
    assert "between the rails" in output
    assert "offset_signed_ps" not in figures


def test_q_and_qb_both_high_count_as_a_hang(tmp_path):
    # q just above mid-rail with qb kicked above the supply is no decision, though they are more
    # than vmid apart, as a slow sample's NAND latch once left them.
    figures, code, output = run_search(tmp_path, offset_true=25, latch_stuck=1, stuck_split=0.02,
                                       stuck_qb=1.3)
    assert code != 0
    assert figures.get("offset_failed") == 1
    assert "between the rails" in output


def test_flip_beyond_the_run_limit_fails(tmp_path):
    # A flip 5 ns away is never bracketed within ten runs.
    figures, code, output = run_search(tmp_path, offset_true=5000, lead_error=4950)
    assert code != 0
    assert figures.get("offset_failed") == 1
    assert "offset_signed_ps" not in figures
