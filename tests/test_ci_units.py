"""CI's CPU units."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import ci_units
from ci_units import UnitError

# A stat line of a shell with utime 100, stime 20, cutime 5000 and cstime 300 ticks
FIELDS = "S 1 2 3 0 -1 4194560 100 200 0 0 100 20 5000 300 20 0 1 0 1234 5000000 300"


def test_stat_seconds_counts_own_and_children():
    assert ci_units.stat_seconds(f"4242 (bash) {FIELDS}", 100) == pytest.approx(54.2)


def test_stat_seconds_reads_a_name_with_spaces_and_parentheses():
    assert ci_units.stat_seconds(f"4242 (run (ci) x) {FIELDS}", 100) == pytest.approx(54.2)


def test_stat_seconds_takes_the_tick_rate():
    assert ci_units.stat_seconds(f"1 (bash) {FIELDS}", 50) == pytest.approx(108.4)


@pytest.mark.parametrize("text", ["", "4242 bash S 1 2", "4242 (bash) S 1 2 3",
                                  "4242 (bash) S 1 2 3 0 -1 4194560 100 200 0 0 x 20 5000 300 20"])
def test_stat_seconds_fails_on_a_garbled_line(text):
    with pytest.raises(UnitError):
        ci_units.stat_seconds(text, 100)


def test_units_divides_by_the_reference():
    assert ci_units.units(5940.0, 108.0) == pytest.approx(55.0)
    assert ci_units.units(108.0, 5940.0 / 55) == pytest.approx(1.0)


@pytest.mark.parametrize("total, reference", [(100.0, 0.0), (100.0, -5.0), (50.0, 108.0)])
def test_units_fails_without_a_reference_that_fits(total, reference):
    with pytest.raises(UnitError):
        ci_units.units(total, reference)


def test_main_fails_on_a_missing_reference(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["ci_units", "--pid", "1", "--reference", str(tmp_path / "none")])
    assert ci_units.main() == 1
    assert "cannot be formed" in capsys.readouterr().err
