# Calibration twin script tests

import argparse
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import calibration_twin  # noqa: E402


def test_codes_parse_in_order():
    assert calibration_twin.parse_codes("10,4,24") == dict(coarse=10, fine1=4, fine2=24)
    assert calibration_twin.parse_codes("24,4,10") == dict(coarse=24, fine1=4, fine2=10)


@pytest.mark.parametrize("text", ["10,4", "10,4,24,1", "10,x,24", "", "10;4;24"])
def test_garbled_codes_fail(text):
    with pytest.raises(argparse.ArgumentTypeError):
        calibration_twin.parse_codes(text)


def test_every_corner_has_the_twin_bench_codes():
    assert set(calibration_twin.TWIN_BENCH_CODES) == {"tt", "slow", "fast"}
    for codes in calibration_twin.TWIN_BENCH_CODES.values():
        assert set(codes) == {"coarse", "fine1", "fine2"}


def test_missing_corner_fails(capsys):
    sys.argv = ["calibration_twin.py", "--folder", "build/unused"]
    with pytest.raises(SystemExit):
        calibration_twin.main()
