# Parameter set tests

import pytest

from model import ParameterError, Parameters
from model.parameters import FOLDER

CORNERS = ["tt", "slow", "fast"]


@pytest.mark.parametrize("corner", CORNERS)
def test_every_corner_loads_in_seconds(corner):
    p = Parameters.load(corner)
    print(f"{corner}: fine-2 step {2 * p.fine2 * 1e12:.3f} ps a period")
    assert p.corner == corner
    assert 0.3e-12 < p.fine2 < 1e-12
    assert 300e-12 < p.fixed < 1e-9
    assert p.reference_period == pytest.approx(20e-9)
    assert p.fine2_codes == 48 and p.fine1_codes == 8 and p.coarse_codes == 64


def test_whole_top_fine2_steps():
    steps = [2 * Parameters.load(corner).fine2 * 1e12 for corner in CORNERS]
    assert steps == pytest.approx([0.956, 1.176, 1.616], abs=0.001)


def test_corner_from_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    assert Parameters.load().corner == "slow"


def test_missing_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(ParameterError):
        Parameters.load()
    with pytest.raises(ParameterError):
        Parameters.load("typical_hot")


def test_missing_key_fails(tmp_path):
    source = tmp_path / "source.toml"
    lines = (FOLDER / "tt.toml").read_text().splitlines()
    source.write_text("\n".join(line for line in lines if not line.startswith("aperture_ps")))
    with pytest.raises(ParameterError, match="aperture_ps"):
        Parameters.load(path=source)


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text((FOLDER / "tt.toml").read_text().replace("fixed_ps = 646.547", "fixed_ps = = 646"))
    with pytest.raises(ParameterError):
        Parameters.load(path=garbled)
    word = tmp_path / "word.toml"
    word.write_text((FOLDER / "tt.toml").read_text().replace("fixed_ps = 646.547", 'fixed_ps = "646"'))
    with pytest.raises(ParameterError, match="not a number"):
        Parameters.load(path=word)
    negative = tmp_path / "negative.toml"
    negative.write_text((FOLDER / "tt.toml").read_text().replace("coarse_ps = 59.518", "coarse_ps = -59.518"))
    with pytest.raises(ParameterError, match="positive"):
        Parameters.load(path=negative)
