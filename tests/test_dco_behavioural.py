# Behavioural ring kick tests
# The settling run's behavioural ring runs alone in ngspice at fixed codes, with kick held low or
# high at chosen weights, and each period is checked against the stages that it should take.

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import loop_bench  # noqa: E402
import phase_error  # noqa: E402

MODEL = ROOT / "benches" / "behavioural" / "dco_behavioural.sp"
VDD = 1.2
FIXED, COARSE, FINE1, FINE2, KICK = 600e-12, 50e-12, 8e-12, 0.3e-12, 0.7e-12
CODES = dict(coarse=3, fine1=2, fine2=5)


def ring_periods(tmp_path, kick, weight, codes=CODES):
    """Mean clk period of the behavioural ring at fixed codes, kick level and weight."""
    ports = loop_bench.subckt_ports(MODEL, "dco_behavioural")
    levels = loop_bench.Codes(ports).levels(codes)
    levels.update(dict(go=1, acq=0, tc=0, kick=kick))
    levels.update({f"kick_weight{bit}": (weight >> bit) & 1 for bit in range(5)})
    lines = ["* behavioural ring alone", f".param vdd={VDD}", f".include {MODEL}", f"vsupply vdd 0 {VDD}",
             "vreference ref 0 pulse(0 1.2 1n 20p 20p 9.98n 20n)", "vbn vbn 0 0.6", "vbp vbp 0 0.6"]
    lines += [f"v{name} {name} 0 {VDD * level}" for name, level in levels.items()]
    lines.append(loop_bench.instance("xring", ports, f"dco_behavioural FIXED={FIXED} COARSE={COARSE} "
                                     f"FINE1={FINE1} FINE2={FINE2} KICK={KICK} START=50p"))
    lines += [".tran 1p 20n 0 10p", ".control", "set wr_vecnames", "set wr_singlescale", "run",
              "wrdata waves.dat v(clk)", ".endc", ".end", ""]
    folder = tmp_path / f"kick{kick}_weight{weight}"
    folder.mkdir()
    (folder / "ring.sp").write_text("\n".join(lines))
    print(f"running the behavioural ring with kick {kick}, weight {weight}", flush=True)
    result = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    waves = phase_error.read_waves(folder / "waves.dat")
    rises = phase_error.rising_edges(waves["time"], waves["v(clk)"], 0.3 * VDD, 0.7 * VDD)
    assert len(rises) >= 6, f"the ring made {len(rises)} rising edges"
    return np.diff(rises[1:])


def expected_period(codes, added=0.0):
    half = FIXED + codes["coarse"] * COARSE + codes["fine1"] * FINE1 + codes["fine2"] * FINE2 + added
    return 2 * half



# Known answers

def test_ring_without_kick_takes_its_codes(tmp_path):
    # Every select and fine-2 stage's own delay is taken out of the fixed delay
    periods = ring_periods(tmp_path, 0, 0)
    print(f"period {periods.mean() * 1e12:.3f} ps, expected {expected_period(CODES) * 1e12:.3f} ps")
    assert periods == pytest.approx(expected_period(CODES), abs=0.02e-12)


def test_ring_follows_a_fine2_code(tmp_path):
    longer = dict(CODES, fine2=CODES["fine2"] + 7)
    periods = ring_periods(tmp_path, 0, 0, longer)
    assert periods == pytest.approx(expected_period(longer), abs=0.02e-12)


@pytest.mark.parametrize("weight", [1, 2, 4, 8, 16, 31, 21, 10])
def test_kick_adds_its_weight_in_units_to_each_half_period(tmp_path, weight):
    # Both half periods carry the units, so the period grows by twice the weight's delay
    periods = ring_periods(tmp_path, 1, weight)
    added = periods.mean() - expected_period(CODES)
    print(f"weight {weight}: period {added * 1e12:+.3f} ps, expected {2 * weight * KICK * 1e12:+.3f} ps")
    assert periods == pytest.approx(expected_period(CODES, weight * KICK), abs=0.02e-12)


def test_weight_without_kick_adds_nothing(tmp_path):
    periods = ring_periods(tmp_path, 0, 31)
    assert periods == pytest.approx(expected_period(CODES), abs=0.02e-12)


def test_kick_without_weight_adds_nothing(tmp_path):
    periods = ring_periods(tmp_path, 1, 0)
    assert periods == pytest.approx(expected_period(CODES), abs=0.02e-12)


# Ports

def test_behavioural_ring_has_the_dco_ports_in_order():
    assert (loop_bench.subckt_ports(MODEL, "dco_behavioural")
            == loop_bench.subckt_ports(loop_bench.DCO, "dco"))
