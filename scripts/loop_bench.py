"""Closed vertick loop at M = 8."""

import argparse
import concurrent.futures
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

import numpy as np

import loop_measure
import phase_error
from phase_error import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "vertick.toml"
KIT = "ihp-sg13g2"

# Levels above the leaves, bench libraries and the logic
DCO = ROOT / "circuits" / "dco.sp"
TDC = ROOT / "circuits" / "tdc.sp"
DETECTOR = ROOT / "circuits" / "detector.sp"
ANALOG = ROOT / "circuits" / "vertick_analog.sp"
DRIVER = ROOT / "benches" / "lib" / "driver.sp"
COSIM_WRITER = ROOT / "benches" / "lib" / "ctrl_cosim.py"
RTL = ROOT / "rtl"
LOGIC_TOP = ROOT / "benches" / "rtl" / "vertick_ctrl_cosim.sv"
TRACKING = ROOT / "benches" / "rtl" / "vertick_ctrl_tracking.sv"
TWIN_POST = ROOT / "benches" / "twin.py"
BEHAVIOURAL = {"dco": "dco_behavioural", "div_tspc": "div_behavioural"}

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", vdd=1.2, temp=25),
    "slow": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=1.14, temp=125),
    "fast": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", vdd=1.26, temp=-40),
}

# Corners that signoff runs at once, which share the machine's cores
CONCURRENT_CORNERS = 3

REFERENCE_PERIOD = 20e-9
FIRST_EDGE = 10e-9
RATIO = 8
CYCLES_JUDGED = 10

# Time steps
# The ring's period moves with the largest time step, so every transistor run that fits,
# calibrates or judges the ring at a corner uses that corner's step, and its codes stay consistent.
# Each corner takes the cheapest step whose 8-period means scatter by less than half a fine-2 step
# and whose kick matches the finest step's within 20% (note "Time step and tolerances of the whole
# top at each corner"). At fast a 20 ps step made the period 3% long and scattered 8-period means
# by 4.6 ps.
RING_STEP = {"tt": 10e-12, "slow": 12.5e-12, "fast": 10e-12}

# The settling run's ring and divider are behavioural, so their edges come from events and no
# step moves the period. ngspice cuts the truncation tolerance to 1 for a deck with XSPICE
# instances, and xtrtol=7 restores the default, which takes 30% fewer time points. It moved the
# worst settled error by 5.5, 5.6 and 4.3 ps at tt, slow and fast, and a 50 ps largest step in
# place of 100 ps moved it by 2.8 ps at tt (note "Settling run's length and tolerance").
SETTLE_STEP = 100e-12
SETTLE_OPTIONS = "xtrtol=7"

# Start of every run
# The supplies ramp from zero, where the operating point is trivial, because uic loses the PSP
# devices' .ic values and the whole top's operating point at full supply does not converge. The
# bench holds the bias at its settled values and the run latches low through 10 Ohm while the
# ring's rest state runs down the 64 coarse cells to clk and the divider, about 4 ns at typical
# and 6 ns at slow, and lets go well before the first reference edge. The bias must then be
# within 1 mV of its settled value.
SUPPLY_RAMP = 1e-9
BIAS_NODES = ["vbn", "vbp", "xbias.pdb", "xbias.src", "xbias.stup"]
HOLD_RELEASE = 8e-9
HOLD_CONDUCTANCE = 0.1
GO_RISE = 9e-9
BIAS_START_LIMIT = 1e-3
BIAS_RUN = 800e-9
BIAS_WINDOW = 100e-9
BIAS_DRIFT = 0.1e-3

# Fit
# Two ring runs find the coarse code nearest M times the reference with fine-1 at its middle and
# fine-2 at zero, and give the base period there, the start latency and the clk-to-div delay.
# The fine-1 step is taken as a share of the coarse step, because the calibration in the whole
# top measures where the codes must lie and only needs fine-1 near enough for fine-2 to reach.
# The two-stage fine-1 chain's mean step is 0.156, 0.144 and 0.160 of the coarse step at tt, slow
# and fast in the fine1 bench (doc/dco.md, "Fine stages"), where the four-stage chain gave 0.16 to 0.21.
FIT_COARSE = (4, 20)
FIT_COARSE_STOP = 35e-9
FINE1_PER_COARSE = 0.15

# Fine-2 codes that the logic's code map takes for one fine-1 code, which place the first
# calibration codes before the fine-2 step is measured
FINE2_PER_FINE1 = 20

# Calibration in the whole top
# One round makes two runs at once, at fine-2 codes CALIBRATION_SPAN apart, and each run measures
# the ring's period from its clk edges after an aligned start. The two periods give the fine-2 step
# in the whole top and the code of zero frequency error. A ring fit's fine-2 step missed the whole
# top's by a factor of 1.7 at fast, so the calibration does not take it from the fit.
CALIBRATION_SPAN = 8

# A run measures the M periods after the ring's first one, which span one count of the divider,
# whose last state loads clk on one edge in M. That takes ten falling clk edges, the last about
# 34.2 ns in at 400 MHz, and div and the detector clock's first sample come about 30.6 ns in, so
# a run ends 8 ns after the second reference edge.
CALIBRATION_PERIODS = RATIO
CALIBRATION_STOP = FIRST_EDGE + REFERENCE_PERIOD + 8e-9

# The row loop_calibration takes the fine-2 step from each of the pair's single periods, the
# same period of each run, and fails where those steps spread by more than a third of the step.
# A time step too coarse scatters the periods and hides the step. A run's own single periods
# cannot show it, since the divider's count moves one period in M by about 8 fine-2 steps.

# Tracking entry
# The logic enters tracking at the release of reset, before the first reference edge, and the ring
# starts on that edge, as it starts on the edge after the sequencer's entry.
ENTRY_CYCLE = 0

# Settling run
# It enters tracking a few fine-2 steps off, with its start about 200 ps late. Larger phase errors
# are loss-of-lock cases, which the logic bench holds.
SETTLE_CODE_OFFSET = 4
SETTLE_PHASE_OFFSET = 200e-12

# The ten judged cycles follow 15 cycles of tracking, which keeps the run near 500 ns. The runs of
# 40 tracking cycles came within 100 ps 11 cycles in at tt (doc/img/lock_tt.png), as the
# architecture's 7 cycles or fewer to 100 ps expect.
SETTLE_TRACKING_CYCLES = 15

# Kick unit over one fine-2 load at each corner
# These are the kick bench's kick_unit_over_fine2 on the schematic (page "Kick loads", section
# Results). The bench's ring runs at code 0, so its ratio carries over to 400 MHz and its
# picoseconds do not, and the behavioural ring takes the ratio times the fitted fine-2 step.
SETTLE_KICK_RATIO = dict(tt=0.256, slow=0.261, fast=0.254)

# Kick units a fine-2 code in the logic's compensation of the kick's mean
# The DCO's kick bank takes the logic's kick_weight, and its unit is a quarter of a fine-2 load, so
# the transistor run takes the law's 4 units a code.
KICK_UNITS = 4

# Kick bank's weight ports
BANK_PORTS = [f"kick_weight{bit}" for bit in range(5)]

# Transistor run
# The ten edges after the start are judged, from the first whose sample means anything.
LOCKED_CYCLES = CYCLES_JUDGED

# The retimed decision of an edge is read this long after it
DECISION_DELAY = 0.4 * REFERENCE_PERIOD

# Entry of the transistor run
# The loop enters tracking as it does after alignment, with div late at the first sample, past
# the detector's lock point (about 35 to 40, 50 to 60 and 20 to 25 ps at tt, slow and fast in
# CI), so the first decisions are late. The first reference edge, which starts the ring, moves by
# the bench source to put div ENTRY_LATE late, from the first error of the calibration run at the
# same codes and the first cycle's kick over the word's entry. The row loop_entry holds the first
# error between 50 and 80 ps.
ENTRY_LATE = 72e-12
ENTRY_SHIFT_LIMIT = 1.5e-9

# The kick ceiling and the gear's entry at the ceiling, as the register block resets them
KICK_CEILING = 31

# The sense flop samples div in its wrap state as the supplies come up, so its latch rests early
# and the kick acts through the first cycle. The bench holds the latch there until the release, so
# the entry does not hang on that sample.
DETECTOR_REST = {"xdet.q": 1, "xdet.qb": 0}

# The phase change after early decisions less that after late ones must reach this share of the
# kick's weight times its unit times M
KICK_SHARE = 0.5


class BenchError(Exception):
    pass


# Project files

def library():
    """Leaf cells and their schematic pattern from the sign-off configuration."""
    config = tomllib.loads(CONFIG.read_text())
    cells = config["library"]["cells"]
    benches = [bench for bench in config.get("bench", []) if bench["name"] == "loop"]
    if len(benches) != 1:
        raise BenchError(f"{CONFIG.name} holds {len(benches)} benches named loop")
    listed = benches[0].get("cell", [])
    if sorted(listed) != sorted(cells):
        raise BenchError(f"the loop bench's cells differ from [library] cells: "
                         f"{sorted(set(cells) ^ set(listed))}")
    return cells, config["library"]["schematic"]


def spice_lines(text):
    """Lines of a SPICE file with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(path, name):
    """Port list of a subcircuit, without its parameters."""
    for line in spice_lines(path.read_text()):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"no subcircuit {name} in {path}")


def subckt_nodes(path, name):
    """Every node name used inside a subcircuit, for checking probe and hold nodes."""
    nodes, inside = set(), False
    for line in spice_lines(path.read_text()):
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            nodes.update(words[2:] if inside else [])
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() in "xcrmvb":
            nodes.update(word for word in words[1:] if "=" not in word)
    return nodes


def bus(prefix, count):
    return " ".join(f"{prefix}{i}" for i in range(count))


def bus_width(ports, prefix):
    return sum(bool(re.fullmatch(rf"{prefix}\d+", port)) for port in ports)


def instance(name, ports, model, rename=None):
    """An instance connecting each port to the node of the same name, or its renaming."""
    rename = rename or {}
    words = [rename.get(port, port) for port in ports] + model.split()
    lines = [name]
    for word in words:
        if len(lines[-1]) + len(word) > 95:
            lines.append("+")
        lines[-1] += " " + word
    return "\n".join(lines)


# Codes

class Codes:
    """Coarse, fine-1 and fine-2 codes as the DCO's one-hot and thermometer ports take them."""

    def __init__(self, dco_ports):
        self.groups = bus_width(dco_ports, "group")
        self.entries = bus_width(dco_ports, "entry")
        self.fine1_cells = bus_width(dco_ports, "f1_")
        self.fine2_loads = bus_width(dco_ports, "f2_")
        if min(self.groups, self.entries, self.fine1_cells, self.fine2_loads) == 0:
            raise BenchError(f"the dco's ports hold no coarse or fine bus: {dco_ports}")
        self.coarse_codes = self.groups * self.entries

    def check(self, codes):
        limits = dict(coarse=self.coarse_codes - 1, fine1=self.fine1_cells, fine2=self.fine2_loads)
        for name, top in limits.items():
            if not 0 <= codes[name] <= top:
                raise BenchError(f"{name} code {codes[name]} lies outside 0 to {top}")

    def levels(self, codes):
        """Logic level of every code port."""
        self.check(codes)
        group, entry = divmod(codes["coarse"], self.entries)
        levels = {f"group{i}": int(i == group) for i in range(self.groups)}
        levels.update({f"entry{i}": int(i == entry) for i in range(self.entries)})
        levels.update({f"f1_{i}": int(i < codes["fine1"]) for i in range(self.fine1_cells)})
        levels.update({f"f2_{i}": int(i < codes["fine2"]) for i in range(self.fine2_loads)})
        return levels

    def names(self):
        return (bus("group", self.groups) + " " + bus("entry", self.entries) + " "
                + bus("f1_", self.fine1_cells) + " " + bus("f2_", self.fine2_loads)).split()

    def decode(self, high):
        """Codes from a function that tells whether a port is high."""
        groups = [i for i in range(self.groups) if high(f"group{i}")]
        entries = [i for i in range(self.entries) if high(f"entry{i}")]
        if len(groups) != 1 or len(entries) != 1:
            raise BenchError(f"the coarse selects are not one-hot: groups {groups}, entries {entries}")
        return dict(
            coarse=groups[0] * self.entries + entries[0],
            fine1=sum(high(f"f1_{i}") for i in range(self.fine1_cells)),
            fine2=sum(high(f"f2_{i}") for i in range(self.fine2_loads)),
        )

    def delay(self, fit, codes):
        """The codes' half-period delay above code zero, from the fitted steps.

        Fine-1 codes below the middle take the step fitted below it.
        """
        middle = self.fine1_cells // 2
        fine1 = (min(codes["fine1"], middle) * fit["fine1_low"]
                 + max(codes["fine1"] - middle, 0) * fit["fine1"])
        return codes["coarse"] * fit["coarse"] + fine1 + codes["fine2"] * fit["fine2"]

    def units(self, fit, codes):
        """The codes' delay above code zero, in fitted fine-2 steps."""
        return self.delay(fit, codes) / fit["fine2"]

    def nearest(self, fit, total, around=None):
        """Codes whose fitted delay is nearest total fine-2 steps.

        Codes within half a fine-2 step of total come first, then those with fine-2 in the middle
        half of its range. Without around, fine-1 then goes as near its middle as it can. With
        around, the codes that move coarse and fine-1 least from it win. Where fine-2 cannot
        bridge two fine-1 codes, the nearest reachable codes are returned.
        """
        middle = self.fine2_loads / 2
        choices = []
        for coarse in range(self.coarse_codes):
            for fine1 in range(self.fine1_cells + 1):
                below = self.units(fit, dict(coarse=coarse, fine1=fine1, fine2=0))
                fine2 = int(np.clip(round(total - below), 0, self.fine2_loads))
                codes = dict(coarse=coarse, fine1=fine1, fine2=fine2)
                miss = max(abs(self.units(fit, codes) - total) - 0.5, 0.0)
                outside = max(0.0, abs(fine2 - middle) - self.fine2_loads / 4)
                if around is None:
                    moves = abs(fine1 - self.fine1_cells / 2)
                else:
                    moves = abs(coarse - around["coarse"]) * 10 + abs(fine1 - around["fine1"])
                choices.append(((miss, outside, moves, abs(fine2 - middle)), codes))
        return min(choices, key=lambda choice: choice[0])[1]


def static_inputs(levels, vdd):
    """Hold each input at its level through 1 kOhm, the output resistance of a small logic cell."""
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name} {name}_level 0 {ramp(vdd) if level else 0}")
        lines.append(f"r{name} {name}_level {name} 1k")
    return "\n".join(lines)


# Deck pieces

def write_header(path, corner):
    """Write the corner's model lines as signoff does, for runs outside signoff."""
    setting = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / "models"
    lines = [f"* {corner}"]
    for name, section in [
        ("cornerMOSlv.lib", setting["mos"]), ("cornerMOShv.lib", setting["mos"]),
        ("cornerRES.lib", setting["res"]), ("cornerCAP.lib", setting["cap"]),
        ("cornerHBT.lib", setting["hbt"]), ("cornerDIO.lib", setting["dio"]),
    ]:
        lines.append(f".lib {models / name} {section}")
    lines += [f".temp {setting['temp']}", f".param vdd={setting['vdd']}"]
    path.write_text("\n".join(lines) + "\n")


def write_netlist(path, cells, schematic):
    """Concatenate the leaf cells, as signoff's netlist does, for runs outside signoff."""
    path.write_text("".join((ROOT / schematic.format(cell=cell)).read_text() + "\n" for cell in cells))


def inline(path, seen):
    """Text of a deck file with $ROOT filled in and its includes expanded once each."""
    if path in seen:
        return ""
    seen.add(path)
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            lines.append(inline(Path(words[1]).resolve(), seen))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def hold(prefix, values):
    """Hold nodes at their values until HOLD_RELEASE, then let go over 200 ps."""
    lines = [f"vhold hold 0 pwl(0 1 {HOLD_RELEASE:.4g} 1 {HOLD_RELEASE + 200e-12:.4g} 0)"]
    for index, (node, value) in enumerate(values.items()):
        name = f"{prefix}{node}"
        lines.append(f"bhold{index} {name} 0 i = v(hold) * (v({name}) - {value:.6f}) * {HOLD_CONDUCTANCE}")
    return "\n".join(lines)


def ramp(vdd):
    return f"pwl(0 0 {SUPPLY_RAMP:.4g} {vdd})"


def control(lines, vectors):
    """A control block that runs and writes the named vectors."""
    return "\n".join([
        ".control",
        "set num_threads=1",
        "run",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata waves.dat {vectors}",
        *lines,
        ".endc",
        ".end",
    ]) + "\n"


# Runs

class Setup:
    """The corner's header, leaf netlist, run folder, pool and CPU record."""

    def __init__(self, corner, folder=None, pool=None):
        self.corner = corner
        self.cells, schematic = library()
        if "SIGNOFF_DIR" in os.environ:
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            self.folder = Path(folder).resolve() if folder else ROOT / "build" / "loop" / corner
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header, self.netlist = self.folder / "header.spice", self.folder / "cells.spice"
            write_header(self.header, corner)
            write_netlist(self.netlist, self.cells, schematic)
            self.vdd = CORNERS[corner]["vdd"]

        self.dco_ports = subckt_ports(DCO, "dco")
        self.analog_ports = subckt_ports(ANALOG, "vertick_analog")
        self.codes = Codes(self.dco_ports)

        # Share the cores with the other corners, which signoff runs at once
        # A pool given by hand may take up to every core, since you then share them yourself.
        cores = len(os.sched_getaffinity(0))
        self.pool_size = max(1, cores // CONCURRENT_CORNERS)
        if pool:
            self.pool_size = max(1, min(pool, cores))
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=self.pool_size)
        self.cores = cores
        self.cpu = {}
        self.lock = threading.Lock()
        self.start_errors = []
        self.bias = None

    def report(self, name, value):
        """Print one figure as signoff reads it."""
        with self.lock:
            print(f"{name} = {value:.3f}", flush=True)

    def levels(self, extra=()):
        """The levels above the leaves and the bench driver, as text."""
        seen = set()
        return "".join(inline(path, seen) for path in [DCO, TDC, DETECTOR, DRIVER, *extra])

    def preamble(self, extra=()):
        return (f".include {self.header}\n.include {self.netlist}\n{self.levels(extra)}"
                f"{inline(ANALOG, set())}")

    def folder_for(self, name):
        """An empty folder for one run, so no stale result can pass."""
        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        return folder

    def run(self, name, deck, kind):
        """Run one deck in its folder and return the folder."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for stale in ["waves.dat", "codes.dat", "ngspice.log", "reversals"]:
            (folder / stale).unlink(missing_ok=True)
        (folder / "run.sp").write_text(deck)
        shutil.copy(Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
        environment = dict(os.environ, PDK=KIT)
        print(f"loop: {name} started", flush=True)
        with open(folder / "ngspice.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                       stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu[kind] = self.cpu.get(kind, 0.0) + seconds
        print(f"loop: {name} ended, {seconds:.0f} s CPU", flush=True)
        check_log(folder, process.returncode)
        return folder

    def run_all(self, decks, kind):
        """Run several decks through the pool and return their folders."""
        futures = {name: self.pool.submit(self.run, name, deck, kind) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def check_log(folder, returncode):
    """Fail on any ngspice error but the co-simulation's time reversals, which are counted."""
    text = (folder / "ngspice.log").read_text(errors="replace").replace("\r", "\n")
    lines = text.splitlines()

    # Fail where d_cosim could not load the logic, which ngspice does not count as an error
    if "Unable to open input file" in text:
        raise BenchError(f"d_cosim could not open the logic's image in {folder}")

    # The Icarus shim reports a reversal when ngspice's accepted step ends a few picoseconds
    # before the logic's last output event. The reference-clocked logic tolerates that much.
    reversal = lambda line: "time reversal" in line and "Icarus Shim" in line
    (folder / "reversals").write_text(str(sum(reversal(line) for line in lines)))
    failed = [line for line in lines if "error" in line.lower() and not reversal(line)]
    failed += [line for line in lines if "aborted" in line or "too small" in line]
    if returncode != 0 or failed:
        raise BenchError(f"ngspice failed in {folder} (exit {returncode}): {failed[:1]}")
    if not (folder / "waves.dat").exists():
        raise BenchError(f"ngspice wrote no waves in {folder}")


def read_waves(folder):
    return phase_error.read_waves(folder / "waves.dat")


# Logic

def build_logic(folder, parameters):
    """Compile the tracking entry into the run's folder and write its d_cosim subcircuit.

    The image path stays relative and lower case, because d_cosim lower-cases it.
    """
    module = re.search(r"^\s*module\s+(\w+)", LOGIC_TOP.read_text(), re.MULTILINE)
    if not module:
        raise BenchError(f"no module in {LOGIC_TOP}")
    top = module.group(1)
    timescale = folder / "timescale.cf"
    timescale.write_text("+timescale+1ps/1ps\n")
    sources = [str(LOGIC_TOP), str(TRACKING)] + sorted(str(path) for path in RTL.glob("*.sv"))
    command = ["iverilog", "-g2012", "-c", str(timescale), "-s", top, "-o", str(folder / "ctrl.vvp")]
    command += [f"-P{top}.{name}={value}" for name, value in dict(TRACKING=1, **parameters).items()]
    result = subprocess.run(command + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed for {folder}: {result.stderr.strip()[:400]}")

    # Bring the window inputs out, so the analog top's window samplers drive them
    result = subprocess.run([sys.executable, str(COSIM_WRITER), "--image", "ctrl.vvp", "--window",
                             "--output", str(folder / "ctrl_cosim.sp")], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the d_cosim writer failed: {result.stderr.strip()[:400]}")
    text = (folder / "ctrl_cosim.sp").read_text()
    if 'sim_args=["ctrl.vvp"]' not in text:
        raise BenchError("the d_cosim subcircuit does not load the run's own image")
    return text.replace("$ROOT", str(ROOT))


def logic_instance(cosim_text, extra):
    """The ctrl_cosim instance, each port on the node of its name but bias_pd."""
    ports = None
    for line in spice_lines(cosim_text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == "ctrl_cosim":
            ports = [word for word in words[2:] if "=" not in word]
    if ports is None:
        raise BenchError("no ctrl_cosim subcircuit in the d_cosim file")
    return instance("xctrl", ports, "ctrl_cosim " + extra,
                    dict(vdd="vddl", vss="0", bias_pd="bias_pd_logic"))


# Bias

def bias_levels(setup):
    """Settle the bias alone and return its node values, the start values of the larger runs."""
    deck = f"""* bias settling
.include {setup.header}
.include {setup.netlist}
.option method=trap
vsupply vdd 0 pwl(0 0 2n {setup.vdd})
vpd pd 0 0
xbias vdd 0 pd vbn vbp bias_beta
* Load the bias lines like the rings' starving gates
cvbn vbn 0 200f
cvbp vbp 0 200f
.tran 1n {BIAS_RUN:.4g}
{control([], " ".join(f"v({node})" for node in BIAS_NODES))}"""
    folder = setup.run_all({"bias": deck}, "bias")["bias"]
    waves = read_waves(folder)
    values = loop_measure.settled_values(waves["time"], waves, [f"v({node})" for node in BIAS_NODES],
                                         BIAS_WINDOW, BIAS_DRIFT)
    return {node: values[f"v({node})"] for node in BIAS_NODES}


def start_checks(setup, waves, prefix, name):
    """Bias error and wrong levels at the first reference edge of a transistor run."""
    settled = {f"v({prefix}{node})": setup.bias[node] for node in ["vbn", "vbp"]}
    divider = {f"v({prefix}div)": 1, **{f"v({prefix}xdiv.q{i})": 0 for i in range(1, 4)}}
    stopped = {f"v({prefix}run)": 0, f"v({prefix}clk)": 1}
    error, wrong = loop_measure.start_state(waves["time"], waves, waves["v(ref)"], settled, divider,
                                            stopped, setup.vdd)
    print(f"loop: {name} starts with the bias {error * 1e3:.3f} mV off"
          + (f", wrong levels {wrong}" if wrong else ", the ring stopped and the divider in its wrap state"),
          flush=True)
    return error, wrong


def start_vectors(prefix):
    names = ["vbn", "vbp", "div", "xdiv.q1", "xdiv.q2", "xdiv.q3", "run", "clk"]
    return " ".join(f"v({prefix}{name})" for name in names)


def held_nodes(bias, latches):
    values = dict(bias)
    values.update({latch: 0 for latch in latches})
    return values


def check_nodes(path, subckt, nodes):
    """Fail where a probed or held node is missing, since ngspice would quietly make it."""
    known = subckt_nodes(path, subckt)
    missing = [node for node in nodes if node not in known]
    if missing:
        raise BenchError(f"{subckt} in {path.name} has no node {missing}")


# Fit

def ring_deck(setup, codes, stop):
    """The transistor ring with its bias, divider and output buffer at fixed codes."""
    levels = setup.codes.levels(codes)
    levels.update(dict(acq=0, kick=0, m0=1, m1=1, m2=1, pd=0))
    levels.update({port: 0 for port in BANK_PORTS})
    vdd = setup.vdd
    return f"""* ring at coarse {codes['coarse']}, fine-1 {codes['fine1']}, fine-2 {codes['fine2']}
.include {setup.header}
.include {setup.netlist}
{setup.levels()}
.option method=trap klu
vsupply vdd 0 {ramp(vdd)}
vbuffer vddo 0 {ramp(vdd)}
vreference reference_source 0 pulse(0 {vdd} {FIRST_EDGE:.4g} 50p 50p 9.95n {REFERENCE_PERIOD:.4g})
xreference reference_source ref vdd 0 bench_driver
vgo go_source 0 pwl(0 0 {GO_RISE:.4g} 0 {GO_RISE + 50e-12:.4g} {vdd})
xgo go_source go vdd 0 bench_driver
{static_inputs(levels, vdd)}
xbias vdd 0 pd vbn vbp bias_beta
{instance("xdco", setup.dco_ports, "dco", dict(vss="0"))}
xdiv clk m0 m1 m2 run div tc vdd 0 div_tspc
xout clk clk_out vddo 0 out_buffer
cload clk_out 0 200f
{hold("", held_nodes(setup.bias, ["run"]))}
.tran 10p {stop:.4g} 0 {RING_STEP[setup.corner]:.4g}
{control([], "v(ref) v(clk) v(div) " + start_vectors(""))}"""


def fit_ring(setup, target):
    """Coarse step, base period, start latency and clk-to-div delay near target.

    The fine-1 steps are FINE1_PER_COARSE of the coarse step, and the fine-2 step is left to the
    calibration.
    """
    middle = dict(fine1=setup.codes.fine1_cells // 2, fine2=0)
    coarse_runs = {f"fit_coarse{code}": dict(coarse=code, **middle) for code in FIT_COARSE}
    folders = setup.run_all({name: ring_deck(setup, codes, FIT_COARSE_STOP)
                             for name, codes in coarse_runs.items()}, "fit")
    figures = {}
    for name, folder in folders.items():
        waves = read_waves(folder)
        check_start(setup, waves, "", name)
        figures[name] = loop_measure.ring_figures(waves["time"], waves["v(ref)"], waves["v(clk)"],
                                                  waves["v(div)"], setup.vdd)
        print(f"loop: {name} period {figures[name]['period'] * 1e12:.1f} ps", flush=True)
    measured = [(coarse_runs[name]["coarse"], figures[name]["period"]) for name in coarse_runs]
    coarse_step, code = loop_measure.coarse_for_period(*measured, target)
    coarse = int(np.clip(round(code), 0, setup.codes.coarse_codes - 1))
    print(f"loop: coarse step {coarse_step * 1e12:.2f} ps, code {code:.2f} gives "
          f"{target * 1e12:.0f} ps with fine-1 at its middle and fine-2 at zero", flush=True)

    # Take the base period between the coarse runs, which the line's equal cells allow
    base = dict(coarse=coarse, **middle)
    first_code, first_period = min(measured)
    base_period = first_period + (coarse - first_code) * coarse_step

    # Only the faster coarse run's div rises before its end
    divided = [figure["clk_to_div"] for figure in figures.values() if "clk_to_div" in figure]
    if not divided:
        raise BenchError("no fit run lasted until div rose")
    fine1 = FINE1_PER_COARSE * coarse_step / 2
    fit = dict(coarse=coarse_step / 2, fine1_low=fine1, fine1=fine1, fine2=0.0)
    fit["fixed"] = base_period / 2 - setup.codes.delay(fit, base)
    fit["start"] = float(np.mean([figure["start"] for figure in figures.values()]))
    fit["clk_to_div"] = float(np.mean(divided))
    fit["base"] = base
    fit["base_period"] = base_period
    return fit


def with_fine2(fit, step):
    """The fit with a fine-2 half-period step.

    The fit ran with fine-2 at zero, so its fixed delay holds no fine-2 term and stays as it is.
    """
    return dict(fit, fine2=step)


# Start record

def check_start(setup, waves, prefix, name):
    """Record a run's start and fail it where the ring, divider or bias was off."""
    error, wrong = start_checks(setup, waves, prefix, name)
    setup.start_errors.append(error)
    if wrong or error > BIAS_START_LIMIT:
        raise BenchError(f"{name} did not start from rest with its bias settled "
                         f"({error * 1e3:.3f} mV, {wrong})")


def report_start(setup):
    """Print the largest bias error at the start of any transistor run made."""
    if setup.start_errors:
        setup.report("bias_start_mv", max(setup.start_errors) * 1e3)


# Whole top

def analog_instance(setup):
    return instance("xana", setup.analog_ports, "vertick_analog",
                    dict(vdd="vdda", vss="0", vddo="vddo", vsso="0"))


def reference_source(vdd, shift=0.0, stop=None):
    """The reference through the bench driver, its first edge moved by shift where it is not zero.

    With a shift the source is a piecewise-linear wave to stop with every later edge on time, so
    only the first cycle, the one that starts the ring, is shortened or lengthened.
    """
    if shift == 0.0:
        wave = f"pulse(0 {vdd} {FIRST_EDGE:.4g} 50p 50p 9.95n {REFERENCE_PERIOD:.4g})"
    else:
        if abs(shift) > ENTRY_SHIFT_LIMIT or stop is None:
            raise BenchError(f"a first reference edge moved by {shift * 1e12:.0f} ps cannot start the run")
        points = ["0 0"]
        edge, index = FIRST_EDGE + shift, 0
        while edge < stop:
            fall = FIRST_EDGE + index * REFERENCE_PERIOD + 50e-12 + 9.95e-9
            points += [f"{edge:.6e} 0", f"{edge + 50e-12:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + 50e-12:.6e} 0"]
            index += 1
            edge = FIRST_EDGE + index * REFERENCE_PERIOD
        wave = "pwl(" + " ".join(points) + ")"
    return f"vreference reference_source 0 {wave}\nxreference reference_source ref vddl 0 bench_driver"


def top_sources(vdd, shift=0.0, stop=None):
    """Supplies and reference, with the analog blocks and the output buffer on their own sources."""
    return f"""vanalog vdda 0 {ramp(vdd)}
vbuffer vddo 0 {ramp(vdd)}
vlogic vddl 0 {ramp(vdd)}
{reference_source(vdd, shift, stop)}"""


TOP_LATCHES = ["run", "xdet.twin_run", "xtdc.run"]


def calibration_deck(setup, name, codes, stop):
    """The transistor run's deck with the logic holding the codes and the kick off.

    The ring's period moves with the time steps that ngspice takes, and the logic's XSPICE
    instances add and reject steps, so a deck without them ran about 4 ps a period slower at the
    same codes (note "Calibration deck ran slower than the transistor run at the same codes"). The
    calibration therefore runs the same deck as the transistor run, with an aligned start.
    """
    logic = build_logic(setup.folder / name, dict(tracking_parameters(codes), HOLD=1))
    return locked_deck(setup, logic, stop)


def top_periods(setup, folder):
    """Single ring periods and the first phase error of a calibration run's aligned start.

    The first phase error is div less the detector clock at its first sample after the start on
    the first reference edge, positive where div is late.
    """
    waves = read_waves(folder)
    time = waves["time"]
    references = loop_measure.rising(time, waves["v(ref)"], setup.vdd)
    if len(references) == 0:
        raise MeasurementError(f"the calibration run in {folder} has no reference edge")
    periods = loop_measure.ring_periods(time, waves["v(xana.clk)"], references[0], setup.vdd,
                                        CALIBRATION_PERIODS)
    sample = loop_measure.rising(time, waves["v(xana.xdet.sa_clk)"], setup.vdd)
    sample = sample[sample > references[0] + 0.5 * REFERENCE_PERIOD]
    if len(sample) == 0:
        raise MeasurementError(f"the detector clock never sampled after the start in {folder}")
    divided = loop_measure.rising(time, waves["v(xana.div)"], setup.vdd)
    first_error = float(phase_error.phase_errors(sample[:1], divided, REFERENCE_PERIOD)[0])
    return waves, periods, first_error


def twin_waves(waves, vdd):
    """A calibration run's vectors under the twin bench's names, from the bias's release on.

    The twin bench reads the settled bias from its first point, so the supply ramp and the held
    bias before the release are left out.
    """
    keep = waves["time"] >= HOLD_RELEASE + 300e-12
    names = dict(ref="v(ref)", run="v(xana.run)", clk="v(xana.clk)", div="v(xana.div)",
                 tc="v(xana.tc)", vbn="v(xana.vbn)", vbp="v(xana.vbp)")
    twin_names = {"time": waves["time"][keep], "xdet.sa_clk": waves["v(xana.xdet.sa_clk)"][keep],
                  "vdd": np.full(int(keep.sum()), vdd)}
    for name, vector in names.items():
        twin_names[name] = waves[vector][keep]
    return twin_names


def twin_error(waves, vdd):
    """The twin bench's figures from a calibration run's aligned start (benches/twin.py)."""
    spec = importlib.util.spec_from_file_location("twin_bench", TWIN_POST)
    twin = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(twin)
    return twin.measure(twin_waves(waves, vdd), RATIO, start=FIRST_EDGE - REFERENCE_PERIOD / 4)


def calibration_pair(setup, codes):
    """The codes and the same codes with fine-2 CALIBRATION_SPAN nearer its middle."""
    direction = 1 if codes["fine2"] <= setup.codes.fine2_loads // 2 else -1
    return codes, dict(codes, fine2=codes["fine2"] + direction * CALIBRATION_SPAN)


def calibration_round(setup, index, codes_list):
    """Run the calibration deck at each codes at once and return a record of each run."""
    names = [f"calibrate{index}{letter}" for letter in "ab"[:len(codes_list)]]
    for name in names:
        setup.folder_for(name)
    folders = setup.run_all({name: calibration_deck(setup, name, codes, CALIBRATION_STOP)
                             for name, codes in zip(names, codes_list)}, "calibrate")
    records = []
    for name, codes in zip(names, codes_list):
        waves, periods, first_error = top_periods(setup, folders[name])
        check_start(setup, waves, "xana.", name)
        period = float(np.mean(periods))
        print(f"loop: {name} at {codes}: period {period * 1e12:.2f} ps, single periods "
              + ", ".join(f"{value * 1e12:.1f}" for value in periods)
              + f" ps, first phase error {first_error * 1e12:.1f} ps", flush=True)
        records.append(dict(name=name, codes=codes, period=period, periods=periods, first_error=first_error,
                            waves=waves))
    return records


def kick_turn():
    """Fine-2 codes of frequency error that the ceiling's kick turns in each cycle.

    The logic keeps the kick's mean off the word, so the kick moves the period by half the
    ceiling's codes either way, and a run entered within that error holds its phase over the ten
    judged cycles.
    """
    return KICK_CEILING / KICK_UNITS / 2


def calibrate(setup, fit, codes):
    """Measure the fine-2 step and the code of zero frequency error in the whole top in one round.

    Returns the fit with the measured fine-2 step, the codes of the transistor run, the fine-2
    steps that they still lie from zero error, and a record with their first phase error, the
    spread of the fine-2 step over the pair's single periods and the twin's figures.
    """
    target = REFERENCE_PERIOD / RATIO
    pair = calibration_pair(setup, codes)
    runs = calibration_round(setup, 0, list(pair))

    # Take the step and the code of zero error from the pair
    step, zero = loop_measure.fine2_from_periods(runs[0]["period"], pair[0]["fine2"], runs[1]["period"],
                                                 pair[1]["fine2"], target)
    fit = with_fine2(fit, step / 2)
    print(f"loop: fine-2 step {step * 1e12:.3f} ps in the whole top, zero error at fine-2 {zero:.2f}",
          flush=True)

    # Keep the pair's coarse and fine-1, whose fine-2 steps the pair measured, with room for the
    # word to sit half the ceiling's kick below the code
    room = int(np.ceil(kick_turn()))
    fine2 = int(np.clip(round(zero), room, setup.codes.fine2_loads - room))
    chosen = dict(codes, fine2=fine2)
    rest = zero - fine2
    nearer = min(runs, key=lambda run: abs(run["codes"]["fine2"] - fine2))
    first_error = nearer["first_error"] + RATIO * step * (fine2 - nearer["codes"]["fine2"])
    twin_run = nearer
    rounds = 1

    # Run a second round only where fine-2 cannot come within the kick's turn of zero error
    # Only there do the codes move coarse or fine-1, whose steps come from the ring fit, which
    # missed the whole top by 18.6 fine-2 codes at fast.
    if abs(rest) > kick_turn():
        total = setup.codes.units(fit, codes) + zero - codes["fine2"]
        chosen = setup.codes.nearest(fit, total, around=codes)
        print(f"loop: zero error lies {rest:+.2f} fine-2 steps beyond fine-2's reach, so the calibration "
              f"runs {chosen}", flush=True)
        second = calibration_round(setup, 1, [chosen])[0]
        runs.append(second)
        rest = (target - second["period"]) / step
        first_error = second["first_error"]
        twin_run = second
        rounds = 2

    spread = loop_measure.step_spread(runs[0]["periods"], pair[0]["fine2"], runs[1]["periods"], pair[1]["fine2"])
    twin = twin_error(twin_run["waves"], setup.vdd)
    record = dict(rounds=rounds, settled=abs(rest) <= kick_turn(), step_spread=spread,
                  first_error=first_error, twin=twin)
    print(f"loop: the transistor run takes {chosen}, {rest:+.2f} fine-2 steps from zero error, first phase "
          f"error {first_error * 1e12:.1f} ps; the single periods give fine-2 steps {spread:.3f} of the step apart",
          flush=True)
    return fit, chosen, rest, record


# Logic runs

def tracking_parameters(codes, kick_units=KICK_UNITS):
    """Parameters of the tracking entry: the entry cycle and the codes, with the gear at fine-2."""
    return dict(ENTRY_CYCLE=ENTRY_CYCLE, COARSE=codes["coarse"], FINE1=codes["fine1"], FINE2=codes["fine2"],
                KICK_UNITS=kick_units)


def logic_runs(setup, logic, latches, load="cload clk_out 0 200f", rest=None):
    """Reset, enable, the logic and the start of a run that enters tracking.

    The logic's bias_pd stays unconnected and the bench holds the bias on, because the logic
    raises it from reset to the first reference edge, which would lose the held bias. rest maps
    more nodes of the analog top to the logic level they are held at until the release.
    """
    vdd = setup.vdd
    held = held_nodes(setup.bias, latches)
    held.update({node: level * vdd for node, level in (rest or {}).items()})
    return f"""* Pulse reset low once the logic supply is up, because d_cosim passes no edge at time zero and
* a reset that is low from the start never resets the registers that the tracking entry leaves
vreset reset_source 0 pwl(0 0 0.1n {vdd} 0.75n {vdd} 0.8n 0 1n 0 1.05n {vdd})
xreset reset_source rst_n vddl 0 bench_driver
venable enable_source 0 {ramp(vdd)}
xenable enable_source en vddl 0 bench_driver
vbias_pd bias_pd_level 0 0
rbias_pd bias_pd_level bias_pd 1k
{logic_instance(logic, f"M={RATIO}")}
{analog_instance(setup)}
{load}
{hold("xana.", held)}"""


def locked_vectors(setup):
    """Vectors of a whole-top run: phase, decision, kick, weight, supply currents and start state."""
    return " ".join(["v(ref) v(xana.xdet.sa_clk) v(early) v(track) v(xana.kick) v(xana.tc)",
                     *(f"v({port})" for port in BANK_PORTS), "i(vanalog) i(vbuffer)", start_vectors("xana.")])


def locked_deck(setup, logic, stop, shift=0.0):
    """Every analog block as transistors, with the logic entered in tracking.

    The detector's latch rests early until the release, and shift moves the first reference edge.
    """
    codes = " ".join(f"v({name})" for name in setup.codes.names())
    return f"""* transistor loop entered in tracking
{setup.preamble()}
{logic}
.option method=trap klu
{top_sources(setup.vdd, shift, stop)}
{logic_runs(setup, logic, TOP_LATCHES, rest=DETECTOR_REST)}
.tran 10p {stop:.4g} 0 {RING_STEP[setup.corner]:.4g}
{control(["linearize " + codes, "wrdata codes.dat " + codes], locked_vectors(setup))}"""


def entry_shift(first_error, fine2_half):
    """First reference edge's shift that puts div ENTRY_LATE late at the first sample.

    first_error is the calibration's first phase error at the transistor run's codes, with the kick
    off. In the first cycle the word sits below those codes by half the ceiling's kick, and
    the latch's early rest turns the whole ceiling's kick on, so the ring runs slow by half the
    ceiling's kick until the first sample.
    """
    kick_codes = KICK_CEILING / KICK_UNITS
    slow_codes = kick_codes - kick_codes / 2
    return ENTRY_LATE - first_error - slow_codes * RATIO * 2 * fine2_half


def judge_locked(setup, folder, fine2_half):
    """Phase error, count, decisions, kick and power over the cycles of the transistor run."""
    waves = read_waves(folder)
    time, vdd = waves["time"], setup.vdd
    sample = loop_measure.rising(time, waves["v(xana.xdet.sa_clk)"], vdd)
    divided = loop_measure.rising(time, waves["v(xana.div)"], vdd)
    judged = loop_measure.judged_edges(sample, time[-1], REFERENCE_PERIOD, CYCLES_JUDGED)
    errors = phase_error.phase_errors(judged, divided, REFERENCE_PERIOD)
    early = loop_measure.decisions(time, waves["v(early)"], judged, vdd, DECISION_DELAY)

    # Expect the kick to lengthen each period by its weight in quarter codes for as long as it acts
    weight = loop_measure.weight_wave(time, [waves[f"v({port})"] for port in BANK_PORTS], vdd)
    scale = (2 * fine2_half / KICK_UNITS) * RATIO / REFERENCE_PERIOD
    expected = loop_measure.kick_phase(time, waves["v(xana.kick)"], weight, judged, vdd, scale)
    ratio = loop_measure.kick_ratio(errors, early, expected)

    current = waves["i(vanalog)"] + waves["i(vbuffer)"]
    power = phase_error.average_power(time, current, vdd, judged[0], judged[-1])
    figures = dict(
        lock_error_ps=phase_error.worst_magnitude(errors) * 1e12,
        entry_error_ps=errors[0] * 1e12,
        count_ok=int(loop_measure.count_ok(judged, divided, REFERENCE_PERIOD, RATIO)),
        early_decisions=int(early.sum()),
        late_decisions=int((~early).sum()),
        decision_reversals=loop_measure.reversals(early),
        kick_ratio=ratio if ratio is not None else 0.0,
        kick_sign_ok=int(ratio is not None and ratio >= KICK_SHARE),
        power_mw=power * 1e3,
    )
    return waves, figures, errors, early, expected


# Settling run

def check_bank_ports(analog):
    """Fail unless the analog top holds one oscillator with the kick bank's ports after kick."""
    banks = len(re.findall(r"^xdco .* kick " + " ".join(BANK_PORTS) + "$", analog, flags=re.MULTILINE))
    if banks != 1:
        raise BenchError(f"the analog top holds {banks} oscillators with the kick bank's ports where "
                         "the settling run expects one")


def check_behavioural_ports():
    """Fail where a behavioural model's ports differ from those of the cell it stands for."""
    for cell, model in BEHAVIOURAL.items():
        ports = subckt_ports(ROOT / "circuits" / f"{cell}.sp", cell)
        stand_in = subckt_ports(ROOT / "benches" / "behavioural" / f"{model}.sp", model)
        if stand_in != ports:
            raise BenchError(f"{model} has ports {stand_in}, where {cell} has {ports}")


def kick_unit(corner, fine2):
    """The behavioural ring's kick unit, the kick bench's ratio at the corner times the fine-2 step."""
    if corner not in SETTLE_KICK_RATIO:
        raise BenchError(f"the kick bench gives no kick unit at {corner}")
    if fine2 <= 0:
        raise BenchError(f"the fitted fine-2 step {fine2 * 1e12:.4f} ps is not positive")
    return SETTLE_KICK_RATIO[corner] * fine2


def settle_deck(setup, fit, codes, logic, stop):
    """The loop in tracking, with the oscillator and divider behavioural and fitted."""
    behavioural = "".join((ROOT / "benches" / "behavioural" / f"{name}.sp").read_text()
                          for name in BEHAVIOURAL.values())
    analog = setup.preamble() + behavioural

    # Give the behavioural ring one fine-1 step and move the difference at the entry codes into
    # its fixed delay, since the fine-1 code does not change in tracking
    uniform = codes["coarse"] * fit["coarse"] + codes["fine1"] * fit["fine1"] + codes["fine2"] * fit["fine2"]
    fixed = fit["fixed"] + setup.codes.delay(fit, codes) - uniform
    start = fit["start"] + SETTLE_PHASE_OFFSET

    # Keep the kick bank's ports, which the behavioural ring takes as the DCO does
    check_bank_ports(analog)
    check_behavioural_ports()
    kick = kick_unit(setup.corner, fit["fine2"])
    print(f"loop: the settling run's kick unit is {kick * 1e15:.1f} fs of half period, "
          f"{SETTLE_KICK_RATIO[setup.corner]} of the fine-2 step", flush=True)

    # Swap the models on instance lines only, since the DCO's .ends line also ends in dco
    analog, rings = re.subn(r"^([^.*\n].*\s)dco$", (
        rf"\g<1>dco_behavioural FIXED={fixed:.5e} COARSE={fit['coarse']:.5e} "
        rf"FINE1={fit['fine1']:.5e} FINE2={fit['fine2']:.5e} KICK={kick:.5e} START={start:.5e}"),
        analog, flags=re.MULTILINE)
    analog, dividers = re.subn(r"^([^.*\n].*\s)div_tspc$", rf"\g<1>div_behavioural DELAY={fit['clk_to_div']:.5e}",
                               analog, flags=re.MULTILINE)
    if (rings, dividers) != (1, 1):
        raise BenchError(f"the analog top holds {rings} rings and {dividers} dividers where the settling "
                         "run expects one of each")

    # Leave out the output buffer, which lies outside the loop and cannot act on it here, because
    # the behavioural ring drives clk as an ideal source. Its edges into 200 fF cost 44% of the CPU
    # time of a 150 ns trial at typical.
    analog, buffers = re.subn(r"^xout clk clk_out .* out_buffer$", "* output buffer left out of the settling run",
                              analog, flags=re.MULTILINE)
    if buffers != 1:
        raise BenchError(f"the analog top holds {buffers} output buffers where the settling run expects one")
    codes = " ".join(f"v({name})" for name in setup.codes.names())

    # Start as the transistor runs do, but for the behavioural ring's latch, which starts stopped
    return f"""* settling run entered in tracking
{analog}
{logic}
.option method=trap {SETTLE_OPTIONS}
{top_sources(setup.vdd)}
{logic_runs(setup, logic, ["xdet.twin_run", "xtdc.run"], "rclk_out clk_out 0 1meg")}
.tran 1n {stop:.4g} 0 {SETTLE_STEP:.4g}
{control(["linearize " + codes, "wrdata codes.dat " + codes],
         "v(ref) v(xana.xdet.sa_clk) v(xana.div) v(track)")}"""


def judge_settle(setup, folder):
    """Worst phase error of the last ten cycles, after at least SETTLE_TRACKING_CYCLES of tracking.

    Returns the worst magnitude, the tracking cycles before the first judged edge and the judged
    phase errors, positive where div is late.
    """
    waves = read_waves(folder)
    time, vdd = waves["time"], setup.vdd
    sample = loop_measure.rising(time, waves["v(xana.xdet.sa_clk)"], vdd)
    divided = loop_measure.rising(time, waves["v(xana.div)"], vdd)

    # Judge against the reference where the detector's clock stopped, which leaves the loop open
    reference = loop_measure.rising(time, waves["v(ref)"], vdd)
    sample, stopped = loop_measure.complete_clock(sample, reference, time[-1], REFERENCE_PERIOD)
    if stopped is not None:
        print(f"loop: the detector's clock stopped after its edge at {stopped * 1e9:.2f} ns; the later "
              "cycles are judged against the reference at the clock's delay", flush=True)
        setup.report("settle_clock_stop_ns", stopped * 1e9)
    judged = loop_measure.judged_edges(sample, time[-1], REFERENCE_PERIOD, CYCLES_JUDGED)
    tracking = loop_measure.rising(time, waves["v(track)"], vdd)
    if len(tracking) == 0:
        raise BenchError("the settling run never entered tracking")
    cycles = (judged[0] - tracking[0]) / REFERENCE_PERIOD
    if cycles < SETTLE_TRACKING_CYCLES:
        raise BenchError(f"the settling run judges after {cycles:.0f} tracking cycles, "
                         f"{SETTLE_TRACKING_CYCLES} are needed")
    errors = phase_error.phase_errors(judged, divided, REFERENCE_PERIOD)
    return phase_error.worst_magnitude(errors), cycles, errors


# Paths that go at once

def settle_path(setup, fit, codes):
    """Build the logic for the settling run, run it and judge it."""
    folder = setup.folder_for("settle")

    # Compensate the kick's mean as the transistor run does, at the law's units a code
    logic = build_logic(folder, tracking_parameters(codes))
    stop = run_stop(SETTLE_TRACKING_CYCLES + CYCLES_JUDGED - 1)
    setup.run("settle", settle_deck(setup, fit, codes, logic, stop), "settle")
    error, cycles, errors = judge_settle(setup, folder)
    print(f"loop: settling run judged after {cycles:.0f} tracking cycles, phase errors "
          + ", ".join(f"{value * 1e12:.1f}" for value in errors) + " ps", flush=True)
    setup.report("settle_error_ps", error * 1e12)
    setup.report("cosim_reversals", int((folder / "reversals").read_text()))
    return folder


def transistor_path(setup, fit, codes, first_error):
    """Run the loop on transistors at calibrated codes, entered with div late, and judge it."""
    folder = setup.folder_for("locked")
    logic = build_logic(folder, tracking_parameters(codes))
    stop = run_stop(LOCKED_CYCLES)
    shift = entry_shift(first_error, fit["fine2"])
    print(f"loop: the transistor run's first reference edge comes {shift * 1e12:+.1f} ps off, for div "
          f"{ENTRY_LATE * 1e12:.0f} ps late at the first sample", flush=True)
    setup.run("locked", locked_deck(setup, logic, stop, shift), "locked")
    waves, figures, errors, early, expected = judge_locked(setup, folder, fit["fine2"])
    print("loop: phase errors " + ", ".join(f"{error * 1e12:.1f}" for error in errors) + " ps, early "
          + "".join("1" if decision else "0" for decision in early) + ", kick "
          + ", ".join(f"{phase * 1e12:.1f}" for phase in expected) + " ps expected a cycle", flush=True)
    for name, value in figures.items():
        setup.report(name, value)
    check_start(setup, waves, "xana.", "locked")
    return errors, early


def run_stop(cycles):
    """End of a run whose last judged edge comes cycles after the ring's start, with its decision read.

    The ring starts on the edge after the entry, which is the first edge where the entry comes
    at the release of reset.
    """
    start_edge = FIRST_EDGE + ENTRY_CYCLE * REFERENCE_PERIOD
    return start_edge + cycles * REFERENCE_PERIOD + 0.6 * REFERENCE_PERIOD


# Plot

def plot(settle_folder, locked, setup, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vdd = setup.vdd
    waves = read_waves(settle_folder)
    time = waves["time"]
    sample = loop_measure.rising(time, waves["v(xana.xdet.sa_clk)"], vdd)
    divided = loop_measure.rising(time, waves["v(xana.div)"], vdd)
    cycles, errors = [], []
    for edge in sample:
        if len(divided) == 0:
            break
        nearest = divided[np.argmin(np.abs(divided - edge))]
        tracking = np.interp(edge, time, waves["v(track)"]) > vdd / 2
        if tracking and abs(nearest - edge) < 0.5 * REFERENCE_PERIOD:
            cycles.append(edge / REFERENCE_PERIOD)
            errors.append((nearest - edge) * 1e12)

    # Decode the codes from the logic's entry on, before which no coarse select is high
    codes = phase_error.read_waves(settle_folder / "codes.dat")
    code_cycles, decoded = [], []
    for index, moment in enumerate(codes["time"]):
        try:
            decoded.append(setup.codes.decode(lambda name: codes[f"v({name})"][index] > vdd / 2))
            code_cycles.append(moment / REFERENCE_PERIOD)
        except BenchError:
            continue

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 7))
    top.plot(cycles, errors, "o-", markersize=3)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Settling run at {setup.corner}: fitted behavioural ring and divider, RTL, "
                  "schematic bias, TDC and detector, no output buffer", fontsize=7)
    for name in ["coarse", "fine1", "fine2"]:
        middle.step(code_cycles, [codes_now[name] for codes_now in decoded], where="post",
                    label={"coarse": "coarse code", "fine1": "fine-1 ones", "fine2": "fine-2 ones"}[name])
    middle.set_xlabel("reference cycles")
    middle.set_ylabel("code")
    middle.legend(loc="upper left", fontsize=7)
    # Mark each judged cycle by its decision
    locked_errors, early = np.array(locked[0]) * 1e12, np.array(locked[1], dtype=bool)
    cycles_judged = np.arange(len(locked_errors))
    bottom.plot(cycles_judged, locked_errors, "-", color="grey", linewidth=1)
    bottom.plot(cycles_judged[early], locked_errors[early], "o", markersize=4, label="early decision")
    bottom.plot(cycles_judged[~early], locked_errors[~early], "s", markersize=4, label="late decision")
    bottom.legend(loc="upper right", fontsize=7)
    bottom.axhline(100, color="grey", linestyle=":")
    bottom.axhline(-100, color="grey", linestyle=":")
    bottom.set_xlabel("judged reference cycles")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_title("Transistor run entered in tracking with div late: every analog block as schematic transistors, RTL",
                     fontsize=7)
    figure.tight_layout()
    figure.savefig(image, dpi=80)
    print(f"loop: wrote {image}", flush=True)


# Bench

def check_probes():
    """Fail where a node that the bench probes or holds is missing from the netlists."""
    check_nodes(ANALOG, "vertick_analog", ["vbn", "vbp", "run", "clk", "div", "kick", "tc"])
    check_nodes(ROOT / "circuits" / "bias_beta.sp", "bias_beta", ["pdb", "src", "stup"])
    check_nodes(ROOT / "circuits" / "div_tspc.sp", "div_tspc", ["q1", "q2", "q3"])
    check_nodes(DETECTOR, "detector", ["sa_clk", "twin_run", "q", "qb"])
    check_nodes(TDC, "tdc", ["run"])


def run_bench(setup, arguments):
    """Every run of the bench, with each figure printed as soon as it is known."""
    target = REFERENCE_PERIOD / RATIO
    setup.bias = bias_levels(setup)
    print(f"loop: settled bias vbn {setup.bias['vbn']:.4f} V, vbp {setup.bias['vbp']:.4f} V", flush=True)

    if arguments.fit:
        fit = json.loads(arguments.fit.read_text())
        print(f"loop: fit taken from {arguments.fit}", flush=True)
    else:
        fit = fit_ring(setup, target)
    (setup.folder / "fit.json").write_text(json.dumps(fit, indent=1))
    print("loop: fitted half-period delays " + ", ".join(
        f"{name} {fit[name] * 1e12:.3f} ps" for name in ["fixed", "coarse", "fine1_low", "fine1", "start", "clk_to_div"]),
        flush=True)
    setup.report("fmax_fit_mhz", 1e-6 / (2 * fit["fixed"]))
    if 1 / (2 * fit["fixed"]) < 1 / target:
        raise BenchError(f"the ring's fastest code gives {1e-6 / (2 * fit['fixed']):.0f} MHz, below "
                         f"{1e-6 / target:.0f} MHz, so the loop cannot lock here")

    # Calibrate in the whole top from the codes that the fit puts nearest M times the reference,
    # with fine-2 placed by the logic's code map until its step is measured
    provisional = with_fine2(fit, min(fit["fine1_low"], fit["fine1"]) / FINE2_PER_FINE1)
    codes = setup.codes.nearest(provisional, (target / 2 - fit["fixed"]) / provisional["fine2"])
    print(f"loop: the fit gives codes {codes}", flush=True)
    fit, codes, rest, calibration = calibrate(setup, fit, codes)
    (setup.folder / "fit.json").write_text(json.dumps(fit, indent=1))
    setup.report("fine2_step_ps", 2 * fit["fine2"] * 1e12)
    setup.report("calibration_rounds", calibration["rounds"])
    setup.report("calibration_settled", int(calibration["settled"]))
    setup.report("calibration_step_spread", calibration["step_spread"])
    # Print the twin's error in the free-running ring, where acq stays low as in tracking
    # It differs from the twin bench's, whose ring stops on its terminal count (note "Twin figure
    # from the calibration runs differs at tt").
    setup.report("calibration_twin_signed_ps", calibration["twin"]["twin_error_signed_ps"])
    setup.report("calibration_rest_steps", rest)
    print(f"loop: calibrated codes {codes}, {rest:+.2f} fine-2 steps from the target", flush=True)

    # Anchor the behavioural ring's fixed delay where the calibration found zero error
    anchored = dict(fit, fixed=target / 2 - (setup.codes.units(fit, codes) + rest) * fit["fine2"])

    # Submit the transistor run first, the critical path, and the settling run beside it
    offset = SETTLE_CODE_OFFSET if codes["fine2"] + SETTLE_CODE_OFFSET <= setup.codes.fine2_loads else -SETTLE_CODE_OFFSET
    settle_codes = dict(codes, fine2=codes["fine2"] + offset)
    locked = setup.pool.submit(transistor_path, setup, fit, codes, calibration["first_error"])
    print(f"loop: the settling run enters at {settle_codes}", flush=True)
    if not arguments.skip_settle:
        settle = setup.pool.submit(settle_path, setup, anchored, settle_codes)

    failures = []
    try:
        locked = locked.result()
    except (BenchError, MeasurementError, KeyError, OSError) as error:
        failures.append(error)
    if arguments.skip_settle:
        failures.append(BenchError("the settling run was skipped"))
    else:
        try:
            settle_folder = settle.result()
        except (BenchError, MeasurementError, KeyError, OSError) as error:
            failures.append(error)
    if failures:
        raise BenchError("; ".join(str(failure) for failure in failures))
    if arguments.plot:
        plot(settle_folder, locked, setup, ROOT / arguments.plot)


def judge_again(folder, corner):
    """Print the figures of an earlier transistor run without running it again."""
    setup = argparse.Namespace(vdd=CORNERS[corner]["vdd"])
    try:
        fit = json.loads((folder.resolve().parent / "fit.json").read_text())
        _, figures, errors, early, _ = judge_locked(setup, folder.resolve(), fit["fine2"])
    except (BenchError, MeasurementError, KeyError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print("loop: phase errors " + ", ".join(f"{error * 1e12:.1f}" for error in errors) + " ps, early "
          + "".join("1" if decision else "0" for decision in early), flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}", flush=True)
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=list(CORNERS))
    parser.add_argument("--folder", help="run folder outside signoff (default build/loop/CORNER)")
    parser.add_argument("--plot", help="image of the settling and transistor runs to write")
    parser.add_argument("--pool", type=int, help="ngspice runs at once, up to the cores, where you share "
                        "the cores by hand")
    parser.add_argument("--judge", type=Path, help="judge the waves of an earlier transistor run's folder")
    parser.add_argument("--fit", type=Path, help="take the fit from an earlier run's fit.json while designing")
    parser.add_argument("--skip-settle", action="store_true",
                        help="leave out the settling run while designing; the bench then fails")
    arguments = parser.parse_args()
    if arguments.judge:
        return judge_again(arguments.judge, arguments.corner)

    try:
        setup = Setup(arguments.corner, arguments.folder, arguments.pool)
        check_probes()
    except (BenchError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"loop: {arguments.corner}, M = {RATIO}, runs in {setup.folder}", flush=True)
    print(f"loop: a pool of {setup.pool_size} ngspice runs, {setup.cores} cores shared by "
          f"{CONCURRENT_CORNERS} corners", flush=True)
    setup.report("pool_runs", setup.pool_size)

    failure = None
    try:
        run_bench(setup, arguments)
    except (BenchError, MeasurementError, KeyError, OSError) as error:
        failure = error
    finally:
        setup.pool.shutdown()

    report_start(setup)
    for kind in ["fit", "settle", "calibrate", "locked"]:
        setup.report(f"cpu_{kind}_s", setup.cpu.get(kind, 0.0))
    setup.report("cpu_s", sum(setup.cpu.values()))
    if failure:
        print(f"loop: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
