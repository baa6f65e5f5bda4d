"""Tracking entry at cycle 0 in d_cosim, the logic alone."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = ROOT / "benches" / "lib" / "ctrl_cosim.py"
SOURCES = ([ROOT / "benches" / "rtl" / "vertick_ctrl_cosim.sv", ROOT / "benches" / "rtl" / "vertick_ctrl_tracking.sv"]
           + sorted((ROOT / "rtl").glob("*.sv")))

spec = importlib.util.spec_from_file_location("ctrl_cosim", GENERATOR)
ctrl_cosim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_cosim)

FINE2 = 30
RATIO = 6

# Reset and enable as the loop bench drives them
# The logic supply ramps over 1 ns and the drivers follow it, so rst_n first rises with the supply
# while the levels of M, K and G come up, then pulses low from 0.8 to 1.05 ns. The first reference
# edge comes at 10 ns and the first falling edge at 20 ns.
DECK = """* tracking entry at cycle 0 in d_cosim
.param vdd=1.2
.include ctrl_cosim.sp
vlogic vddl 0 pwl(0 0 1n 1.2)
vreset_source reset_source 0 pwl(0 0 0.1n 1.2 0.75n 1.2 0.8n 0 1n 0 1.05n 1.2)
breset rst_n 0 V = V(reset_source) * V(vddl) / 1.2
benable en 0 V = V(vddl)
vreference ref 0 pulse(0 1.2 10n 50p 50p 9.95n 20n)
vearly early 0 0
{instance}
.control
set num_threads=1
tran 10p 22n
wrdata codes.dat {vectors}
.endc
.end
"""

NAMES = ["track", "m0", "m1", "m2"] + [f"kick_weight{i}" for i in range(5)] + [f"f2_{i}" for i in range(48)]


def instance():
    """The ctrl_cosim instance on nodes of its port names, fed from the ramped supply."""
    ports = ctrl_cosim.subcircuit_ports()[:-2] + ["vddl", "0"]
    ports = ["bias_pd_logic" if port == "bias_pd" else port for port in ports]
    return "xctrl " + " ".join(ports) + f" ctrl_cosim M={RATIO} K=14 G=5"


def run_entry(folder, kick_units):
    """Build a cycle 0 tracking image, run it in d_cosim and return the levels just after 20.5 ns."""
    for tool in ["iverilog", "ngspice"]:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    print(f"entry in d_cosim: building and running KICK_UNITS {kick_units} in {folder}", flush=True)
    parameters = dict(TRACKING=1, ENTRY_CYCLE=0, COARSE=20, FINE1=3, FINE2=FINE2, KICK_UNITS=kick_units)
    command = ["iverilog", "-g2012", "-s", "vertick_ctrl_cosim", "-o", str(folder / "ctrl.vvp")]
    command += [f"-Pvertick_ctrl_cosim.{name}={value}" for name, value in parameters.items()]
    result = subprocess.run(command + [str(path) for path in SOURCES], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    (folder / "ctrl_cosim.sp").write_text(ctrl_cosim.deck("ctrl.vvp"))
    vectors = " ".join(f"v({name})" for name in NAMES)
    (folder / "deck.sp").write_text(DECK.format(instance=instance(), vectors=vectors))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    assert result.returncode == 0, log[-2000:]
    assert "Unable to open input file" not in log
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    assert errors == [], errors
    data = np.loadtxt(folder / "codes.dat")
    time, levels = data[:, 0], data[:, 1::2]
    assert levels.shape[1] == len(NAMES)
    row = np.argmin(np.abs(time - 20.5e-9))
    assert abs(time[row] - 20.5e-9) < 0.1e-9
    return dict(zip(NAMES, levels[row] > 0.6))


def value(levels, prefix, width):
    return sum(int(levels[f"{prefix}{bit}"]) << bit for bit in range(width))


@pytest.mark.parametrize("kick_units, fine2", [(0, FINE2), (4, FINE2 - 4), (8, FINE2 - 2)])
def test_entry_at_cycle_zero_takes_the_bench_values(tmp_path, kick_units, fine2):
    # The word enters at FINE2 less half the ceiling's 31 units, 3.875 codes at 4 and 1.9375 at 8
    levels = run_entry(tmp_path, kick_units)
    ones = sum(levels[f"f2_{i}"] for i in range(48))
    thermometer = all(levels[f"f2_{i}"] == (i < ones) for i in range(48))
    print(f"entry in d_cosim: KICK_UNITS {kick_units}: fine-2 {ones}, m {value(levels, 'm', 3)}, "
          f"kick {value(levels, 'kick_weight', 5)}", flush=True)
    assert levels["track"]
    assert thermometer and ones == fine2
    assert value(levels, "m", 3) == RATIO - 1
    assert value(levels, "kick_weight", 5) == 31
