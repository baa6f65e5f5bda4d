# Corner parameter sets

import os
import tomllib
from dataclasses import dataclass, fields, replace
from pathlib import Path

FOLDER = Path(__file__).parent / "parameters"
PICOSECOND = 1e-12


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    """One corner's parameters in seconds, read from a file in picoseconds."""

    corner: str
    reference_period: float
    fixed: float
    coarse: float
    fine1_low: float
    fine1_high: float
    fine2: float
    top: float
    start: float
    kick_unit: float
    fine1_codes: int
    fine2_codes: int
    coarse_codes: int
    jitter: float
    clk_to_div: float
    tdc_cell: float
    tdc_gate: float
    twin_error: float
    aperture: float
    kick_delay: float
    retime_delay: float
    detector_noise: float
    window: float
    bias_settle: float

    # Fields taken from each section, with the file's name beside the model's
    LAYOUT = {
        "reference": {"period_ps": "reference_period"},
        "dco": {
            "fixed_ps": "fixed", "coarse_ps": "coarse", "fine1_low_ps": "fine1_low",
            "fine1_high_ps": "fine1_high", "fine2_ps": "fine2", "top_ps": "top", "start_ps": "start",
            "kick_unit_ps": "kick_unit", "fine1_codes": "fine1_codes", "fine2_codes": "fine2_codes",
            "coarse_codes": "coarse_codes", "jitter_ps": "jitter",
        },
        "divider": {"clk_to_div_ps": "clk_to_div"},
        "tdc": {"cell_ps": "tdc_cell", "gate_ps": "tdc_gate"},
        "detector": {
            "twin_error_ps": "twin_error", "aperture_ps": "aperture", "kick_delay_ps": "kick_delay",
            "retime_delay_ps": "retime_delay", "noise_ps": "detector_noise",
            "window_ps": "window",
        },
        "bias": {"settle_ps": "bias_settle"},
    }

    @classmethod
    def load(cls, corner=None, path=None):
        """Read the parameter set of a corner, or of a file given by path."""
        corner = corner or os.environ.get("SIGNOFF_CORNER")
        if path is None:
            if not corner:
                raise ParameterError("no corner given and SIGNOFF_CORNER is not set")
            path = FOLDER / f"{corner}.toml"
        path = Path(path)
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError as error:
            raise ParameterError(f"no parameter file {path}") from error
        except tomllib.TOMLDecodeError as error:
            raise ParameterError(f"{path}: {error}") from error
        return cls.from_sections(data, corner or path.stem)

    @classmethod
    def from_sections(cls, data, corner):
        values = {"corner": corner}
        for section, names in cls.LAYOUT.items():
            if section not in data:
                raise ParameterError(f"{corner}: no [{section}] section")
            extra = set(data[section]) - set(names)
            if extra:
                raise ParameterError(f"{corner}: unknown keys in [{section}]: {sorted(extra)}")
            for key, name in names.items():
                if key not in data[section]:
                    raise ParameterError(f"{corner}: [{section}] has no {key}")
                value = data[section][key]
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise ParameterError(f"{corner}: [{section}] {key} is not a number")
                values[name] = int(value) if key.endswith("_codes") else float(value) * PICOSECOND
        parameters = cls(**values)
        parameters.check()
        return parameters

    def check(self):
        """Refuse a set that no ring or detector could have."""
        positive = ["reference_period", "fixed", "coarse", "fine1_low", "fine1_high", "fine2", "start",
                    "clk_to_div", "tdc_cell", "tdc_gate", "aperture", "kick_delay", "retime_delay", "window"]
        for name in positive:
            if getattr(self, name) <= 0:
                raise ParameterError(f"{self.corner}: {name} must be positive")
        for name in ["kick_unit", "jitter", "detector_noise", "bias_settle"]:
            if getattr(self, name) < 0:
                raise ParameterError(f"{self.corner}: {name} must not be negative")
        if self.fine1_codes % 2 or min(self.fine1_codes, self.fine2_codes, self.coarse_codes) <= 0:
            raise ParameterError(f"{self.corner}: code counts must be positive, fine-1 even")

    def with_values(self, **changes):
        """A copy with some values changed, in seconds."""
        names = {field.name for field in fields(self)}
        unknown = set(changes) - names
        if unknown:
            raise ParameterError(f"unknown parameters {sorted(unknown)}")
        changed = replace(self, **changes)
        changed.check()
        return changed
