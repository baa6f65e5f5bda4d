# Detector offset search tests
# The detector bench's own control script runs here on a stand-in ring and comparator whose flip
# is known.

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEARCH = ROOT / "benches" / "detector_search.sp"
STANDIN = ROOT / "tests" / "cases" / "detector_standin.sp"
RESOLUTION = 2.0


def test_ngspice_is_on_path():
    # Fail, never skip, where the simulator that the search runs in is missing
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"


def run_search(tmp_path, circuit=STANDIN, **params):
    """Run the search on the stand-in with these parameters and return its figures and code."""
    lines = ["* detector search on a stand-in", f".include {circuit}"]
    lines += [f".param {name} = {value}" for name, value in params.items()]
    lines += [f".include {SEARCH}", ".end", ""]
    deck = tmp_path / "search.sp"
    deck.write_text("\n".join(lines))
    print(f"running the search with {params}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)}
    return figures, result.returncode, result.stdout


def assert_flip(figures, code, output, offset):
    # The flip must lie inside a bracket of at most the resolution.
    assert code == 0, output
    assert "offset_failed" not in figures
    assert figures["offset_interval_ps"] <= RESOLUTION
    assert figures["offset_signed_ps"] == pytest.approx(offset, abs=RESOLUTION / 2)
    assert figures["offset_ps"] == pytest.approx(abs(offset), abs=RESOLUTION / 2)


# Known answers

@pytest.mark.parametrize("offset", [25, -40])
def test_search_finds_a_known_flip_of_either_sign(tmp_path, offset):
    figures, code, output = run_search(tmp_path, offset_true=offset)
    assert_flip(figures, code, output, offset)
    assert figures["ring_period_ps"] == pytest.approx(2500, abs=0.5)


@pytest.mark.parametrize("offset, lead_error", [(25, -8), (25, 8), (-40, -8), (-40, 8)])
def test_search_brackets_from_a_wrong_estimate(tmp_path, offset, lead_error):
    # An aperture guess off by 8 ps either way, four times the flop's spread over the samples,
    # must still end on the same flip.
    figures, code, output = run_search(tmp_path, offset_true=offset, lead_error=lead_error)
    assert_flip(figures, code, output, offset)
    assert figures["offset_cycles"] <= 8


@pytest.mark.parametrize("flip_guess", [-60, 60])
def test_search_starts_on_either_side(tmp_path, flip_guess):
    figures, code, output = run_search(tmp_path, offset_true=25, flip_guess=flip_guess)
    assert_flip(figures, code, output, 25)


def test_good_estimate_takes_few_cycles(tmp_path):
    figures, code, output = run_search(tmp_path, offset_true=-40, flip_guess=-40)
    assert_flip(figures, code, output, -40)
    assert figures["offset_cycles"] <= 3


def test_skew_counts_a_longer_ring_period(tmp_path):
    # A ring of 3 ns takes 12 ns for its four periods, and the skew must still be read against it.
    figures, code, output = run_search(tmp_path, offset_true=25, period="3n")
    assert_flip(figures, code, output, 25)
    assert figures["ring_period_ps"] == pytest.approx(3000, abs=0.5)


def test_flop_flip_is_the_lead_at_the_flip(tmp_path):
    # The stand-in's aperture is the flip plus 140 ps of start path less twin.
    figures, code, output = run_search(tmp_path, offset_true=25)
    assert code == 0, output
    assert figures["flop_flip_ps"] == pytest.approx(165, abs=RESOLUTION / 2)


def test_outputs_behind_the_latch_are_read_later(tmp_path):
    # q still holds its last state at the short read, so the cycle must go on to 1 ns.
    figures, code, output = run_search(tmp_path, offset_true=-40, q_delay="0.8n")
    assert "read again 1 ns after the clock" in output
    assert_flip(figures, code, output, -40)


def test_latch_hanging_inside_the_bracket_is_the_flip(tmp_path):
    # A latch at mid-rail 1 ns after its clock, within 1.5 ps of the flip, ends the search there.
    figures, code, output = run_search(tmp_path, offset_true=25, flip_guess=27, latch_stuck=1,
                                       stuck_band=1.5)
    assert code == 0, output
    assert "taken as the flip" in output
    assert figures["offset_signed_ps"] == pytest.approx(25, abs=1.5)


def test_latch_hanging_before_a_bracket_is_stepped_around(tmp_path):
    # The first cycle lands on the flip with neither side seen, so the search steps past it.
    figures, code, output = run_search(tmp_path, offset_true=25, flip_guess=25.3, latch_stuck=1,
                                       stuck_band=0.5)
    assert "latch between the rails 1 ns after the clock" in output
    assert_flip(figures, code, output, 25)


@pytest.mark.parametrize("band", [0.6, 1.5])
def test_flop_band_reads_within_it(tmp_path, band):
    # A flop that keeps its last decision over a band of skew flips at either edge of the band.
    figures, code, output = run_search(tmp_path, offset_true=25, band_ps=band)
    assert code == 0, output
    assert figures["offset_interval_ps"] <= RESOLUTION
    assert figures["offset_signed_ps"] == pytest.approx(25, abs=(band + RESOLUTION) / 2)


@pytest.mark.parametrize("flip_guess, nudge, crossing, middle",
                         [(24, -2, 0.4, 23.8), (26, 2, 0.4, 26.2), (24, -4.5, 2.9, 22.55),
                          (26, 4.5, 2.9, 27.45)])
def test_early_above_late_within_the_band_is_a_bracket(tmp_path, flip_guess, nudge, crossing,
                                                       middle):
    # The second cycle's skew reads 2 or 4.5 ps off its decision, past the first cycle, in
    # either order, which leaves the early cycle less than the 4 ps band above the late one.
    figures, code, output = run_search(tmp_path, offset_true=25, flip_guess=flip_guess,
                                       nudge_ps=nudge)
    assert code == 0, output
    assert "within the flop's band" in output
    assert figures["offset_interval_ps"] == pytest.approx(-crossing, abs=0.05)
    assert figures["offset_signed_ps"] == pytest.approx(middle, abs=0.05)


# Swapped, missing or garbled inputs

def assert_failed(figures, code, output, message):
    assert code != 0, output
    assert figures.get("offset_failed") == 1
    assert "offset_signed_ps" not in figures
    assert message in output


def test_swapped_decision_sense_fails(tmp_path):
    # Late decisions with div well ahead of the flop's expected flip come from the wrong sense.
    figures, code, output = run_search(tmp_path, offset_true=25, swap=1)
    assert_failed(figures, code, output, "against div's lead")


def test_missing_flop_clock_fails(tmp_path):
    figures, code, output = run_search(tmp_path, offset_true=25, clock_missing=1)
    assert_failed(figures, code, output, "has no flop clock")


def test_missing_div_edge_fails(tmp_path):
    figures, code, output = run_search(tmp_path, offset_true=25, div_missing=1)
    assert_failed(figures, code, output, "no div edge")


def test_latch_left_at_mid_rail_fails(tmp_path):
    figures, code, output = run_search(tmp_path, offset_true=25, latch_stuck=1)
    assert_failed(figures, code, output, "left the latch between the rails")


def test_q_and_qb_both_high_count_as_a_hang(tmp_path):
    # q just above mid-rail with qb above the supply is no decision, though they are more than
    # vmid apart, as a slow sample's NAND latch once left them.
    figures, code, output = run_search(tmp_path, offset_true=25, latch_stuck=1, stuck_split=0.02,
                                       stuck_qb=1.3)
    assert_failed(figures, code, output, "between the rails")


@pytest.mark.parametrize("flip_guess, nudge", [(24, -6), (26, 6)])
def test_early_well_above_late_fails(tmp_path, flip_guess, nudge):
    # A crossing of 4.4 ps lies beyond the band and fails in either order.
    figures, code, output = run_search(tmp_path, offset_true=25, flip_guess=flip_guess,
                                       nudge_ps=nudge)
    assert_failed(figures, code, output, "but late at")


def test_q_against_the_latch_fails(tmp_path):
    figures, code, output = run_search(tmp_path, offset_true=25, garble=1)
    assert_failed(figures, code, output, "q against the latch")


def test_flip_beyond_the_cycle_limit_fails(tmp_path):
    # An aperture guess 35 ps high sends the search the wrong way for most of its eight cycles.
    figures, code, output = run_search(tmp_path, offset_true=25, lead_error=35)
    assert_failed(figures, code, output, "no flip within")


def test_ring_that_never_starts_fails(tmp_path):
    # A gate that never falls leaves the search without a start or a period.
    figures, code, output = run_search(tmp_path, offset_true=25, tstart="200n")
    assert_failed(figures, code, output, "did not start")


def test_reference_without_room_for_the_cycles_fails(tmp_path):
    # A circuit whose reference source lacks the unplaced edges is refused.
    text = STANDIN.read_text()
    short = re.sub(r"\n\+ 1\.06000u.*?0\)", ")", text, flags=re.S)
    assert short != text
    circuit = tmp_path / "short_standin.sp"
    circuit.write_text(short)
    figures, code, output = run_search(tmp_path, circuit=circuit, offset_true=25)
    assert_failed(figures, code, output, "no room for the cycles")
