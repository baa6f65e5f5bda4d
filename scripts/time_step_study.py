"""Time step study of the whole top.

Runs the loop bench's calibration deck at static codes near 400 MHz at each corner, with the kick
off for the first half of each run and on for the second, for several largest steps and
tolerances, and chooses the cheapest setting that resolves the fine-2 step and the kick.
"""

import argparse
import concurrent.futures
import json
import re
import sys
import threading
from pathlib import Path

import numpy as np

import loop_bench
import loop_measure
from loop_bench import BenchError, Setup, calibration_deck, locked_deck, read_waves
from phase_error import MeasurementError

ROOT = loop_bench.ROOT
FOLDER = ROOT / "build" / "time_step"
CORNER_ORDER = ["fast", "tt", "slow"]

# Codes near 400 MHz, the last CI's calibrated codes at each corner
CODES = {
    "tt": dict(coarse=10, fine1=3, fine2=24),
    "slow": dict(coarse=3, fine1=6, fine2=25),
    "fast": dict(coarse=17, fine1=7, fine2=12),
}

# Kick bank held at the gear's ceiling
KICK_WEIGHT = 31

# Kick unit over one fine-2 load from the kick bench (doc/kick.md, README results)
KICK_UNIT = {"tt": 0.256, "slow": 0.261, "fast": 0.254}

# Extra fine-2 codes of the run that measures the fine-2 step
FINE2_RAISE = 8

# Run length by reference cycles
# The kick switches half a reference period after the last edge of the first half, between two
# reference edges. Each half holds HALF_CYCLES reference cycles, about 44 ring periods at 400 MHz,
# which leaves five 8-period windows after the ring's first period and the guard.
HALF_CYCLES = 5

# A run ends this long after its last sample, which leaves room for div's edge
TAIL = 4e-9
SWITCH = loop_bench.FIRST_EDGE + (HALF_CYCLES + 0.5) * loop_bench.REFERENCE_PERIOD
STOP = loop_bench.FIRST_EDGE + (2 * HALF_CYCLES + 1) * loop_bench.REFERENCE_PERIOD + TAIL
KICK_EDGE = 50e-12

# Ring periods that touch this much time either side of the switch are judged in neither half
GUARD = 1e-9

# Windows of the period means
WINDOW_PERIODS = 8
MIN_WINDOWS = 5

# Criteria of the choice
SPREAD_SHARE = 0.5
KICK_TOLERANCE = 0.2

# ngspice's default option line in the bench's decks
BENCH_OPTIONS = ".option method=trap klu"

# Settings
# Each is a largest step, extra option text, whether the run raises fine-2, and whether it switches
# the kick on. A run without the kick ends at the switch.
SETTINGS = {
    "step20": dict(step=20e-12, options="", raised=False, kick=True),
    "step20_reltol": dict(step=20e-12, options="reltol=1e-4", raised=False, kick=True),
    "step20_trtol": dict(step=20e-12, options="trtol=0.2", raised=False, kick=True),
    "step12p5": dict(step=12.5e-12, options="", raised=False, kick=True),
    "step10": dict(step=10e-12, options="", raised=False, kick=True),
    "step10_raised": dict(step=10e-12, options="", raised=True, kick=False),
    "step10_reltol": dict(step=10e-12, options="reltol=1e-4", raised=False, kick=False),
    "step5": dict(step=5e-12, options="", raised=False, kick=False),
    "step5_reltol": dict(step=5e-12, options="reltol=1e-4", raised=False, kick=False),
    "step5_raised": dict(step=5e-12, options="", raised=True, kick=False),
    "step12p5_loose": dict(step=12.5e-12, options="abstol=1e-11 vntol=1e-5 chgtol=1e-13 xtrtol=7",
                           raised=False, kick=True),
}
FINEST = "step10"
RAISED = "step10_raised"

# Order of the runs at each corner, the finest first, so the reference ends first
RUN_ORDER = ["step10", "step10_raised", "step20", "step20_reltol", "step12p5", "step20_trtol"]

# Checks of the finest setting against tighter tolerances and a smaller step, run by choice
CHECKS = ["step10_reltol", "step5", "step5_reltol", "step5_raised"]

# Looser tolerances at slow's chosen step, with XSPICE's truncation tolerance at the default, run by choice
LOOSE = ["step12p5_loose"]

# Vectors added to the bench's own, to check the kick and its weight
KICK_VECTORS = "v(xana.kick) " + " ".join(f"v({port})" for port in loop_bench.BANK_PORTS)


# Deck edits

def with_step(deck, step):
    """The deck with its .tran line's largest step replaced."""
    deck, count = re.subn(r"^(\.tran \S+ \S+ 0 )\S+$", rf"\g<1>{step:.4g}", deck, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"the deck holds {count} .tran lines with a largest step, 1 is expected")
    return deck


def with_options(deck, options):
    """The deck with option text added to the bench's option line."""
    count = sum(line.strip() == BENCH_OPTIONS for line in deck.splitlines())
    if count != 1:
        raise BenchError(f"the deck holds {count} lines '{BENCH_OPTIONS}', 1 is expected")
    if not options:
        return deck
    return re.sub(rf"^{re.escape(BENCH_OPTIONS)}$", f"{BENCH_OPTIONS} {options}", deck, flags=re.MULTILINE)


def with_driven_kick(deck, vdd, switch):
    """The deck with the detector's kick output cut from the kick node and a source on the node.

    The source is low until switch and high after it, or low for the whole run where switch is None.
    """
    deck, count = re.subn(r"^(xdet ref div track early window_early window_late) kick ",
                          r"\g<1> kick_detector ", deck, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"the deck holds {count} detectors with a kick output, 1 is expected")
    if switch is None:
        source = "vkick xana.kick 0 0"
    else:
        source = f"vkick xana.kick 0 pwl(0 0 {switch:.6g} 0 {switch + KICK_EDGE:.6g} {vdd})"
    comment = "* Kick node driven by the study in place of the detector"
    deck, count = re.subn(r"^(\.tran .*)$", f"{comment}\n{source}\n\\g<1>", deck, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"the deck holds {count} .tran lines, 1 is expected")
    return deck


def with_vectors(deck, vectors):
    """The deck writing more vectors into its waves."""
    deck, count = re.subn(r"^(wrdata waves\.dat .*)$", rf"\g<1> {vectors}", deck, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"the deck holds {count} wrdata lines for its waves, 1 is expected")
    return deck


def study_deck(setup, name, codes, setting, stop):
    """The bench's calibration deck with the kick bank held, the kick driven and the setting's step."""
    folder = setup.folder / name
    bench_deck = calibration_deck(setup, name, codes, stop)

    # Build the logic again with the kick weight held, and check that the deck stays the bench's
    parameters = dict(loop_bench.tracking_parameters(codes), HOLD=1, HOLD_KICK_WEIGHT=KICK_WEIGHT)
    logic = loop_bench.build_logic(folder, parameters)
    deck = locked_deck(setup, logic, stop)
    if deck != bench_deck:
        raise BenchError("the study's deck differs from the bench's calibration deck")

    switch = SWITCH if setting["kick"] else None
    deck = with_driven_kick(deck, setup.vdd, switch)
    deck = with_options(deck, setting["options"])
    deck = with_step(deck, setting["step"])
    return with_vectors(deck, KICK_VECTORS)


# Measurements

def vector(waves, name):
    if name not in waves:
        raise MeasurementError(f"the waves hold no vector {name}")
    return waves[name]


def half_edges(rises, start, switch, guard):
    """Ring edges of each half, without the ring's first period and the periods near the switch.

    Returns the edges of the first half and of the second half. switch None gives no second half.
    """
    rises = np.asarray(rises)
    running = rises[rises > start]
    if len(running) < 2:
        raise MeasurementError(f"the ring made {len(running)} edges after its start, too few to skip its first period")
    running = running[1:]
    if switch is None:
        return running, np.array([])
    return running[running <= switch - guard], running[running >= switch + guard]


def period_figures(edges, window=WINDOW_PERIODS, windows=MIN_WINDOWS):
    """Mean period, single-period spread and the spread of non-overlapping window means of a half."""
    edges = np.asarray(edges)
    count = (len(edges) - 1) // window
    if count < windows:
        raise MeasurementError(f"{len(edges)} ring edges give {max(count, 0)} windows of {window} periods, "
                               f"{windows} are needed")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasurementError("the ring edges are not in order")
    means = (edges[window:count * window + 1:window] - edges[0:count * window:window]) / window
    return dict(
        period=float((edges[-1] - edges[0]) / (len(edges) - 1)),
        single_spread=float(np.ptp(periods)),
        window_spread=float(np.ptp(means)),
        windows=int(count),
        periods=int(len(periods)),
    )


def worst(*values):
    """The largest of the values."""
    if not values:
        raise MeasurementError("no value to take the worst of")
    return max(values)


def drift_figures(sample, divided, start, stop, period):
    """Drift of div against the detector clock a cycle over the clock edges in start to stop.

    Returns the drift from loop_measure.drift's straight line and the spread (largest less smallest)
    of the drift from one cycle to the next.
    """
    sample = np.asarray(sample)
    edges = sample[(sample > start) & (sample < stop)]
    slope, errors = loop_measure.drift(edges, np.asarray(divided), period)
    steps = np.diff(errors)

    # Fail where the nearest div edge changed, which makes the error jump by a divided period
    if np.any(np.abs(steps - np.median(steps)) > 0.25 * period):
        raise MeasurementError("the phase error jumps by a large part of a reference period between cycles")
    return dict(drift=slope, drift_spread=loop_measure.drift_scatter(errors), drift_cycles=int(len(steps)))


def kick_effect(off, on):
    """Mean period with the kick on less the period with it off."""
    return on - off


def fine2_step(period, raised_period, codes):
    """Period step of one fine-2 code from two runs codes apart."""
    if codes == 0:
        raise MeasurementError("two runs at one fine-2 code give no step")
    step = (raised_period - period) / codes
    if step <= 0:
        raise MeasurementError(f"more fine-2 codes give a shorter period ({step * 1e12:+.3f} ps a code)")
    return step


def expected_kick(unit, step, weight=KICK_WEIGHT):
    """The kick's expected period step, weight units of unit fine-2 loads each."""
    return weight * unit * step


def check_kick(time, waves, vdd, switch, start):
    """Fail where the kick node or the bank's weight was not as the run set them."""
    kick = vector(waves, "v(xana.kick)")
    after = time > start
    if switch is None:
        off = after
        on = np.zeros_like(after)
    else:
        off = after & (time < switch)
        on = time > switch + 2 * KICK_EDGE
        if not on.any():
            raise MeasurementError("the run ends before the kick switches on")
        if np.min(kick[on]) < 0.9 * vdd:
            raise MeasurementError("the kick node is not high after the switch")
    if np.max(kick[off]) > 0.1 * vdd:
        raise MeasurementError("the kick node is not low before the switch")
    for port in loop_bench.BANK_PORTS:
        if np.min(vector(waves, f"v({port})")[after]) < 0.9 * vdd:
            raise MeasurementError(f"{port} is not held high while the ring runs")


def measure(folder, vdd, kick):
    """Every figure of one run from its waves, with the kick switched on halfway where kick is set."""
    waves = read_waves(folder)
    time = vector(waves, "time")
    start = loop_bench.FIRST_EDGE
    switch = SWITCH if kick else None
    check_kick(time, waves, vdd, switch, start + loop_bench.REFERENCE_PERIOD / 2)
    rises = loop_measure.rising(time, vector(waves, "v(xana.clk)"), vdd)
    first, second = half_edges(rises, start, switch, GUARD)
    figures = {"off": period_figures(first), "points": int(len(time))}

    # Take the drift over the detector clock edges of each half, after the ring's start
    sample = loop_measure.rising(time, vector(waves, "v(xana.xdet.sa_clk)"), vdd)
    divided = loop_measure.rising(time, vector(waves, "v(xana.div)"), vdd)
    period = loop_bench.REFERENCE_PERIOD
    end = time[-1] - 0.5 * TAIL
    figures["off"].update(drift_figures(sample, divided, start + 0.5 * period, min(end, switch or end), period))
    if switch is not None:
        figures["on"] = period_figures(second)
        figures["on"].update(drift_figures(sample, divided, switch, end, period))
        figures["kick"] = kick_effect(figures["off"]["period"], figures["on"]["period"])
    return figures


# Choice

def choose(runs, step):
    """The cheapest setting whose 8-period spread is under half a fine-2 step and whose kick is near the finest's.

    runs maps each setting to its figures and CPU time. Returns the setting's name and the reasons
    that each other setting failed.
    """
    if FINEST not in runs or "kick" not in runs[FINEST]:
        raise MeasurementError("the finest setting has no kick effect to compare with")
    reference = runs[FINEST]["kick"]
    reasons, passing = {}, []
    for name, run in runs.items():
        if "kick" not in run:
            continue
        spread = worst(run["off"]["window_spread"], run["on"]["window_spread"])
        misses = []
        if spread >= SPREAD_SHARE * step:
            misses.append(f"8-period spread {spread * 1e12:.2f} ps")
        if abs(run["kick"] - reference) > KICK_TOLERANCE * abs(reference):
            misses.append(f"kick {run['kick'] * 1e12:+.2f} ps against {reference * 1e12:+.2f} ps")
        if misses:
            reasons[name] = ", ".join(misses)
        else:
            passing.append((run["cpu"], name))
    if not passing:
        return None, reasons
    return min(passing)[1], reasons


# Runs

class Study:
    """Setups, runs and results of every corner."""

    def __init__(self, folder, corners, settings):
        self.folder = folder
        self.corners = corners
        self.settings = settings
        self.lock = threading.Lock()
        self.results = self.load()
        self.setups = {}

    def results_path(self):
        return self.folder / "results.json"

    def load(self):
        path = self.results_path()
        return json.loads(path.read_text()) if path.exists() else {}

    def save(self):
        with self.lock:
            self.results_path().write_text(json.dumps(self.results, indent=1))

    def setup(self, corner):
        setup = Setup(corner, self.folder / corner, pool=1)
        setup.bias = loop_bench.bias_levels(setup)
        print(f"study: {corner} bias vbn {setup.bias['vbn']:.4f} V, vbp {setup.bias['vbp']:.4f} V", flush=True)
        return setup

    def codes(self, corner, name):
        codes = dict(CODES[corner])
        if self.settings[name]["raised"]:
            codes["fine2"] += FINE2_RAISE
        return codes

    def run(self, corner, name):
        """Run one setting at one corner and measure it."""
        setup = self.setups[corner]
        setting = self.settings[name]
        stop = STOP if setting["kick"] else SWITCH
        setup.folder_for(name)
        deck = study_deck(setup, name, self.codes(corner, name), setting, stop)
        folder = setup.run(name, deck, name)
        waves = read_waves(folder)
        loop_bench.check_start(setup, waves, "xana.", name)
        self.measure(corner, name)

    def measure(self, corner, name):
        setup_vdd = loop_bench.CORNERS[corner]["vdd"]
        folder = self.folder / corner / name
        figures = measure(folder, setup_vdd, self.settings[name]["kick"])
        figures["cpu"] = self.cpu(corner, name)
        figures["codes"] = self.codes(corner, name)
        with self.lock:
            self.results.setdefault(corner, {})[name] = figures
        self.save()
        print(f"study: {corner} {name}: " + summary(figures), flush=True)

    def cpu(self, corner, name):
        setup = self.setups.get(corner)
        if setup is not None and name in setup.cpu:
            return setup.cpu[name]
        return self.results.get(corner, {}).get(name, {}).get("cpu")


def summary(figures):
    off = figures["off"]
    text = (f"period {off['period'] * 1e12:.2f} ps off, 8-period spread {off['window_spread'] * 1e12:.2f} ps, "
            f"drift {off['drift'] * 1e12:+.1f} ps a cycle")
    if "kick" in figures:
        text += (f", period {figures['on']['period'] * 1e12:.2f} ps on, spread "
                 f"{figures['on']['window_spread'] * 1e12:.2f} ps, kick {figures['kick'] * 1e12:+.2f} ps")
    return text + f", {figures['cpu']:.0f} s CPU"


def corner_table(corner, runs):
    """The corner's table and choice as Markdown lines."""
    lines = [f"### {corner}", "",
             "| Setting | Period off | Period on | Single spread | 8-period spread off, on | Kick | "
             "Drift off, on | Drift spread off, on | Time points | CPU |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name in RUN_ORDER + CHECKS + LOOSE:
        if name not in runs:
            continue
        run = runs[name]
        off, on = run["off"], run.get("on")
        ps = lambda value: f"{value * 1e12:.2f}"
        lines.append("| " + " | ".join([
            describe(name),
            ps(off["period"]),
            ps(on["period"]) if on else "",
            ps(worst(off["single_spread"], on["single_spread"])) if on else ps(off["single_spread"]),
            f"{ps(off['window_spread'])}, {ps(on['window_spread'])}" if on else ps(off["window_spread"]),
            f"{run['kick'] * 1e12:+.2f}" if on else "",
            f"{off['drift'] * 1e12:+.1f}, {on['drift'] * 1e12:+.1f}" if on else f"{off['drift'] * 1e12:+.1f}",
            f"{ps(off['drift_spread'])}, {ps(on['drift_spread'])}" if on else ps(off["drift_spread"]),
            str(run["points"]),
            f"{run['cpu']:.0f} s",
        ]) + " |")
    lines.append("")
    choice = None
    if FINEST in runs and RAISED in runs:
        step = fine2_step(runs[FINEST]["off"]["period"], runs[RAISED]["off"]["period"], FINE2_RAISE)
        expected = expected_kick(KICK_UNIT[corner], step)
        lines.append(f"Fine-2 step of the period at the finest setting {step * 1e12:.3f} ps, half of it "
                     f"{SPREAD_SHARE * step * 1e12:.3f} ps. Expected kick {expected * 1e12:+.2f} ps "
                     f"({KICK_WEIGHT} units of {KICK_UNIT[corner]} fine-2 loads).")
        missing = [describe(name) for name in RUN_ORDER if name not in runs]
        if missing:
            lines.append("No choice yet, runs missing: " + ", ".join(missing) + ".")
            return lines, None
        choice, reasons = choose(runs, step)
        for name, reason in reasons.items():
            lines.append(f"- {describe(name)} fails on {reason}.")
        if choice:
            lines.append(f"- Chosen {describe(choice)}, {runs[choice]['cpu']:.0f} s CPU against "
                         f"{runs['step20']['cpu']:.0f} s at 20 ps." if "step20" in runs else
                         f"- Chosen {describe(choice)}.")
        else:
            lines.append("- No setting meets both criteria.")
    else:
        lines.append("The finest setting or its raised run is missing, so no choice is made.")
    return lines, choice


def describe(name):
    setting = SETTINGS[name]
    text = f"{setting['step'] * 1e12:g} ps"
    if setting["options"]:
        text += " " + setting["options"]
    if setting["raised"]:
        text += f", fine-2 +{FINE2_RAISE}"
    if not setting["kick"]:
        text += ", kick off"
    return text


def write_tables(study):
    """Print and write the table of every finished corner and the dict of choices."""
    lines, choices = [], {}
    for corner in study.corners:
        runs = study.results.get(corner, {})
        if not runs:
            continue
        try:
            table, choice = corner_table(corner, runs)
        except MeasurementError as error:
            table, choice = [f"### {corner}", "", f"No choice: {error}"], None
        lines += table + [""]
        if choice:
            setting = SETTINGS[choice]
            choices[corner] = dict(step=setting["step"], options=f"{BENCH_OPTIONS[len('.option '):]} {setting['options']}".strip())
    lines += ["```python", "TIME_STEPS = " + json.dumps(choices, indent=4), "```"]
    text = "\n".join(lines) + "\n"
    (study.folder / "table.md").write_text(text)
    print(text, flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=CORNER_ORDER, choices=CORNER_ORDER)
    parser.add_argument("--settings", nargs="+", default=RUN_ORDER, choices=RUN_ORDER + CHECKS + LOOSE)
    parser.add_argument("--processes", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--measure", action="store_true", help="measure the runs in the folder again without running")
    arguments = parser.parse_args()
    arguments.folder.mkdir(parents=True, exist_ok=True)
    study = Study(arguments.folder.resolve(), arguments.corners, SETTINGS)

    # Measure earlier runs again
    if arguments.measure:
        for corner in arguments.corners:
            for name in arguments.settings:
                if (study.folder / corner / name / "waves.dat").exists():
                    try:
                        study.measure(corner, name)
                    except (BenchError, MeasurementError, KeyError, OSError, TypeError) as error:
                        print(f"study: {corner} {name}: {error}", file=sys.stderr, flush=True)
        write_tables(study)
        return 0

    for corner in arguments.corners:
        study.setups[corner] = study.setup(corner)
    jobs = [(corner, name) for corner in arguments.corners for name in arguments.settings]
    print(f"study: {len(jobs)} runs, {arguments.processes} at once, stop {STOP * 1e9:.0f} ns, "
          f"kick on at {SWITCH * 1e9:.0f} ns", flush=True)
    failures = 0
    remaining = {corner: sum(job[0] == corner for job in jobs) for corner in arguments.corners}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.processes) as pool:
        futures = {pool.submit(study.run, corner, name): (corner, name) for corner, name in jobs}
        for future in concurrent.futures.as_completed(futures):
            corner, name = futures[future]
            try:
                future.result()
            except (BenchError, MeasurementError, KeyError, OSError) as error:
                failures += 1
                print(f"study: {corner} {name} failed: {error}", file=sys.stderr, flush=True)
            remaining[corner] -= 1
            if remaining[corner] == 0:
                print(f"study: {corner} finished", flush=True)
                write_tables(study)
    write_tables(study)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
