# Logic in the model's loop

import json
import logging
import math
import os
import resource
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_PS = 20_000
INPUT_DELAY_PS = 5_000
RESET_PS = 1_000
COUNTED_PORTS = ("fine1", "fine2")
CODE_PORTS = ("coarse_group", "coarse_entry", "fine1", "fine2", "kick_weight")
CONTROL_PORTS = ("go", "acq", "track", "tdc_go", "tdc_clear", "bias_pd", "m")
SAFE_CONTROLS = dict(go=0, acq=1, track=0, tdc_go=0, tdc_clear=0, bias_pd=1, m=7)
STATUS_PORTS = ("lock", "lol", "unreachable")
DETECTOR_PORTS = ("early", "div_late", "window_early", "window_late", "ring_stopped")
RATIOS = (4, 5, 6, 7, 8)
REGISTER_M = 0
RELOCK_LIMIT = 100e-12
RELOCK_HOLD = 80
ENABLE_CYCLE = 2
FIRST_WRITE = 160
TRACK_LATEST = 120
TRANSFER_GAP = 100


class LoopError(Exception):
    pass


# Port decoding

def bits_of(text, port):
    """Bit string of a port, MSB first, refusing any bit that is not 0 or 1."""
    text = str(text).strip()
    if not text or any(bit not in "01" for bit in text):
        raise LoopError(f"{port} reads {text!r}, which is not all 0 and 1")
    return text


def one_hot_index(text, port):
    """Index of the single high bit of a one-hot port (bit 0 is the last character)."""
    bits = bits_of(text, port)
    if bits.count("1") != 1:
        raise LoopError(f"{port} reads {bits}, which is not one-hot")
    return len(bits) - 1 - bits.index("1")


def ones(text, port):
    return bits_of(text, port).count("1")


def coarse_code(group_text, entry_text):
    return 8 * one_hot_index(group_text, "coarse_group") + one_hot_index(entry_text, "coarse_entry")


def value_of(text, port):
    return int(bits_of(text, port), 2)


# Ratio sequences

def ratio_tour(ratios=RATIOS, start=8):
    """Ratios in an order whose consecutive pairs are every ordered pair of two different ratios once."""
    remaining = {ratio: [other for other in ratios if other != ratio] for ratio in ratios}
    if start not in remaining:
        raise LoopError(f"start ratio {start} is not among {ratios}")

    # Walk an Euler circuit of the complete directed graph (Hierholzer)
    stack, tour = [start], []
    while stack:
        ratio = stack[-1]
        if remaining[ratio]:
            stack.append(remaining[ratio].pop(0))
        else:
            tour.append(stack.pop())
    tour.reverse()
    return tour


# Case runs in Icarus

def rtl_folder(option=None):
    return Path(option or os.environ.get("VERTICK_RTL") or ROOT / "rtl").resolve()


def build(rtl, build_dir, always=True, parameters=None):
    """Compile the logic under rtl (a folder, or one file) for cocotb into build_dir and return the runner."""
    from cocotb_tools.runner import get_runner

    rtl = Path(rtl)
    sources = [rtl] if rtl.is_file() else sorted(rtl.glob("*.sv"))
    if not sources:
        raise LoopError(f"no SystemVerilog sources in {rtl}")
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    if not always:
        runner.log.setLevel(logging.ERROR)
    runner.build(
        sources=sources, hdl_toplevel="vertick_ctrl", build_dir=build_dir, always=always,
        timescale=("1ps", "1ps"), log_file=build_dir / "build.log", parameters=parameters or {},
    )
    return runner


def run_case(case, rtl, build_dir, folder, parameters=None):
    """Run one case in Icarus on the logic built from rtl, and return its trace, CPU time (s) and error."""
    from cocotb_tools.runner import get_results

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("trace.json", "results.xml"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "case.json").write_text(json.dumps(case, indent=1))

    # Count the simulator's CPU time as a waited child
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    error = None
    try:
        # Reuse the image that build() made, which the runner only checks for age
        runner = build(rtl, build_dir, always=False, parameters=parameters)
        results = runner.test(
            test_module="model.cocotb_loop", testcase="closed_loop", hdl_toplevel="vertick_ctrl",
            build_dir=Path(build_dir).resolve(), test_dir=folder, results_xml=str(folder / "results.xml"),
            extra_env={"VERTICK_CASE": str(folder / "case.json")}, log_file=folder / "sim.log",
            timescale=("1ps", "1ps"), seed=case.get("seed", 1),
        )
        tests, failed = get_results(results)
        if tests != 1 or failed:
            error = f"cocotb reports {failed} of {tests} tests failed (see {folder / 'sim.log'})"
    except Exception as exception:
        error = f"the simulation did not run: {exception}"
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    trace = None
    try:
        trace = json.loads((folder / "trace.json").read_text())
    except (OSError, ValueError) as exception:
        error = error or f"no trace: {exception}"
    return trace, cpu, error


# Case scripts and measurements

def enable_events(writes=(), enable_cycle=ENABLE_CYCLE):
    """Enable at enable_cycle, then write each (cycle, M) to the ratio register."""
    events = [{"cycle": enable_cycle, "en": 1}]
    for cycle, ratio in writes:
        events.append({"cycle": cycle, "write": [REGISTER_M, ratio]})
    return events


def tour_case(corner, seed, lock_point_ps=0.0, name=None):
    """Lock at M = 8 from enable, then write every ordered pair of ratios once, RELOCK_HOLD cycles apart."""
    tour = ratio_tour(RATIOS, start=8)
    writes = [(FIRST_WRITE + RELOCK_HOLD * index, ratio) for index, ratio in enumerate(tour[1:])]
    return dict(name=name or f"relock_{corner}", corner=corner, seed=seed, ratio=8, lock_point_ps=lock_point_ps,
                cycles=FIRST_WRITE + RELOCK_HOLD * len(writes), events=enable_events(writes))


def relock_cycles(phase_errors, write_cycle, stop, limit=RELOCK_LIMIT, lock_point=0.0):
    """Cycles from a write until the phase error, less the lock point, stays under limit up to stop,
    or None if it never does.

    A garbled phase error still raises, so it cannot pass for a relock that never settled.
    """
    from model.figures import NotSettledError, relock_cycles as measure

    if not 0 <= write_cycle < min(stop, len(phase_errors)):
        raise LoopError(f"no cycles after the write at {write_cycle}")

    # Refuse a lock point that is not a finite number
    def number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool)

    if not number(lock_point) or not math.isfinite(lock_point):
        raise LoopError(f"the lock point {lock_point!r} is not a finite number")

    # Take the lock point off each number, and leave None and garbled values for the measure
    errors = [error - lock_point if number(error) else error for error in phase_errors[:stop]]
    try:
        return measure(errors, write_cycle, limit)
    except NotSettledError:
        return None


def relocks(trace, start_ratio=8):
    """Each write of M in a trace, with the cycles to relock before the next write or the end.

    The phase errors are judged less the trace's lock point.
    """
    if "lock_point" not in trace:
        raise LoopError("the trace has no lock point")
    errors = trace["phase_error"]
    writes = [(cycle, data) for cycle, address, data in trace["writes"] if address == REGISTER_M]
    stops = [cycle for cycle, _ in writes[1:]] + [len(errors)]
    results, previous = [], start_ratio
    for (cycle, ratio), stop in zip(writes, stops):
        results.append(dict(source=previous, target=ratio, cycle=cycle, stop=stop,
                            cycles=relock_cycles(errors, cycle, stop, lock_point=trace["lock_point"])))
        previous = ratio
    return results


def tracking_start(trace):
    """First cycle with track high."""
    for cycle, track in enumerate(trace["track"]):
        if track:
            return cycle
    raise LoopError("the logic never reached tracking")


def tracked_errors(trace, start, stop):
    """Phase errors of cycles start to stop, which must all lie in tracking."""
    for cycle in range(start, stop):
        if cycle >= len(trace["track"]) or not trace["track"][cycle]:
            lol = cycle < len(trace["lol"]) and trace["lol"][cycle]
            raise LoopError(f"the logic left tracking at cycle {cycle} of the window {start} to {stop}"
                            f"{' with lol high' if lol else ''}")
    return trace["phase_error"][start:stop]


# Figures of the shipped logic for the model command

def figure_folder(corner, folder=None):
    """Run folder of the model command's logic runs, one for each corner because corners run at once."""
    if folder:
        return Path(folder).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "logic"
    return ROOT / "build" / "model_logic" / corner


def run_figure_case(case, rtl, folder):
    trace, cpu, error = run_case(case, rtl, folder / "sim_build", folder / case["name"])
    if error:
        raise LoopError(f"{case['name']}: {error}")
    if trace["faults"]:
        raise LoopError(f"{case['name']}: {trace['faults'][0]}")
    return trace, cpu


def relock_figure(corner, rtl=None, folder=None, progress=print, lock_points=None):
    """Worst relock in cycles over every ordered pair of ratios and total lock point, through the RTL.

    Each lock point is one run with the ring's and the detector's budget noise, so every relock
    starts from the bias that the lock before it learned. A pair that never settles under 100 ps of
    the lock point before the next write counts as RELOCK_HOLD cycles, a bound below its true value.
    """
    from model import run as model_run

    rtl, folder = rtl_folder(rtl), figure_folder(corner, folder)
    build(rtl, folder / "sim_build")
    worst = 0
    for index, lock_point in enumerate(model_run.LOCK_POINTS if lock_points is None else lock_points):
        case = tour_case(corner, model_run.SEED + index, lock_point_ps=lock_point * 1e12,
                         name=f"relock_{corner}_{index}")
        trace, cpu = run_figure_case(case, rtl, folder)
        measured = relocks(trace)
        slowest = max(measured, key=lambda relock: RELOCK_HOLD if relock["cycles"] is None else relock["cycles"])
        cycles = RELOCK_HOLD if slowest["cycles"] is None else slowest["cycles"]
        worst = max(worst, cycles)
        took = f"{cycles} cycles" if slowest["cycles"] is not None else f"no settling within {RELOCK_HOLD} cycles"
        progress(f"model: relock through the RTL at lock point {lock_point * 1e12:+.0f} ps, slowest "
                 f"{slowest['source']} to {slowest['target']} with {took}, {cpu:.1f} s CPU")
    return worst


def noise_case(noise):
    """A case's noise in ps from a model condition, leaving out what takes the set's budget."""
    return None if noise is None else {name: value * 1e12 for name, value in noise.items()}


def limit_cycle_figure(corner, rtl=None, folder=None, progress=print, lock_points=None):
    """Worst peak-to-peak phase error in lock at M = 8 over the total lock points, through the RTL (ps).

    The ring is silent and the detector keeps its noise, the model's condition for deterministic jitter.
    """
    from model import figures
    from model import run as model_run

    rtl, folder = rtl_folder(rtl), figure_folder(corner, folder)
    build(rtl, folder / "sim_build")
    worst = 0.0
    for index, lock_point in enumerate(model_run.LOCK_POINTS if lock_points is None else lock_points):
        cycles = TRACK_LATEST + model_run.SETTLE_CYCLES + model_run.LOCK_CYCLES
        case = dict(name=f"limit_cycle_{corner}_{index}", corner=corner, seed=model_run.SEED + index, ratio=8,
                    lock_point_ps=lock_point * 1e12, noise_ps=noise_case(model_run.LIMIT_NOISE), cycles=cycles,
                    events=enable_events())
        trace, cpu = run_figure_case(case, rtl, folder)
        start = tracking_start(trace) + model_run.SETTLE_CYCLES
        if start > TRACK_LATEST + model_run.SETTLE_CYCLES:
            raise LoopError(f"tracking started at cycle {start - model_run.SETTLE_CYCLES}, too late to judge")
        value = figures.limit_cycle_ps(tracked_errors(trace, start, start + model_run.LOCK_CYCLES))
        progress(f"model: limit cycle through the RTL at M = 8, lock point {lock_point * 1e12:+.0f} ps: "
                 f"{value:.1f} ps, {cpu:.1f} s CPU")
        worst = max(worst, value)
    return worst


def transfers(trace, segments, amplitude, length, period):
    """Complex jitter transfer of each modulated segment of a trace."""
    import numpy as np

    from model import figures

    reference = modulation(dict(amplitude_ps=amplitude * 1e12, segments=segments, length=length), period)
    values = []
    for start, frequency in segments:
        cycles = range(start, start + length)
        inputs = np.array([reference(n) for n in cycles])
        errors = figures.as_errors(tracked_errors(trace, start, start + length), least=8)
        values.append(figures.transfer(inputs, errors + inputs, frequency, period))
    return values


def gains_kept(gains):
    """Gains of the grid up to and including the first under a half, as the model takes them."""
    return next((count + 1 for count, gain in enumerate(gains) if gain < 0.5), len(gains))


def bandwidth_figure(corner, rtl=None, folder=None, progress=print, lock_points=None):
    """Worst effective bandwidth (MHz) over the total lock points, from the RTL's jitter transfer at M = 8.

    The ring's and the detector's budget noise are on. Each seed is one run: lock, settle, then each
    frequency of the model's grid in turn for the model's count of cycles, with TRANSFER_GAP
    unmodulated cycles between them. The gain at each frequency is the magnitude of the mean of the
    seeds' complex transfers, as the model takes it.
    """
    from model import figures
    from model import run as model_run

    rtl, folder = rtl_folder(rtl), figure_folder(corner, folder)
    build(rtl, folder / "sim_build")
    import model

    period = model.Parameters.load(corner).reference_period
    length = model_run.TRANSFER_CYCLES
    first = TRACK_LATEST + model_run.SETTLE_CYCLES
    segments = [[first + index * (length + TRANSFER_GAP), frequency]
                for index, frequency in enumerate(model_run.TRANSFER_FREQUENCIES)]
    reference = dict(amplitude_ps=model_run.TRANSFER_AMPLITUDE * 1e12, segments=segments, length=length)
    worst = 0.0
    for index, lock_point in enumerate(model_run.LOCK_POINTS if lock_points is None else lock_points):
        runs, cpu = [], 0.0
        for seed in model_run.TRANSFER_SEEDS:
            case = dict(name=f"bandwidth_{corner}_{index}_{seed}", corner=corner, seed=seed, ratio=8,
                        lock_point_ps=lock_point * 1e12, noise_ps=noise_case(model_run.NOISE), reference=reference,
                        cycles=segments[-1][0] + length + 1, events=enable_events())
            trace, seconds = run_figure_case(case, rtl, folder)
            cpu += seconds
            if tracking_start(trace) > TRACK_LATEST:
                raise LoopError(f"tracking started at cycle {tracking_start(trace)}, after the modulation")
            runs.append(transfers(trace, segments, model_run.TRANSFER_AMPLITUDE, length, period))
        gains = [abs(sum(values) / len(values)) for values in zip(*runs)]

        kept = gains_kept(gains)
        value = figures.bandwidth_mhz(model_run.TRANSFER_FREQUENCIES[:kept], gains[:kept])
        progress(f"model: bandwidth through the RTL at lock point {lock_point * 1e12:+.0f} ps: {value:.2f} MHz "
                 f"(gains {', '.join(f'{gain:.2f}' for gain in gains[:kept])}, {len(runs)} seeds), {cpu:.1f} s CPU")
        worst = max(worst, value)
    return worst


def rtl_figures(corner, rtl=None, folder=None, progress=print):
    """Relock, limit cycle and bandwidth of the shipped logic closed around the model at one corner.

    A figure whose runs fail is left out of the dict after its reason is printed, so the caller
    prints no value for it and its row fails.
    """
    results = {}
    for name, measure in (("relock_cycles", relock_figure), ("limit_cycle_ps", limit_cycle_figure),
                          ("bandwidth_mhz", bandwidth_figure)):
        try:
            results[name] = measure(corner, rtl, folder, progress)
        except Exception as error:
            progress(f"model: {name} through the RTL failed: {error}")
    return results


# Harness inside the simulator

def load_analog(case):
    """The model's analog side for a case, with its parameter changes and reference."""
    import model

    parameters = model.Parameters.load(case["corner"])
    values = case.get("values_s", {})
    if values:
        parameters = parameters.with_values(**values)

    reference = None
    if case.get("reference"):
        reference = modulation(case["reference"], parameters.reference_period)

    # Take the detector's natural lock point unless the case gives a total lock point in ps
    lock_point = case.get("lock_point_ps")
    if lock_point is not None:
        lock_point *= 1e-12

    # Take the parameter set's noise unless the case gives its own in ps
    noise = case.get("noise_ps")
    if noise is not None:
        noise = {name: value * 1e-12 for name, value in noise.items()}
    analog = model.Analog(
        parameters, ratio=case.get("ratio", 8), lock_point=lock_point,
        noise=noise, seed=case.get("seed", 1), reference=reference,
    )
    return analog, parameters


def modulation(spec, period):
    """Reference phase (s) at edge n: sine segments of amplitude_ps, each a frequency from its start cycle."""
    amplitude = spec["amplitude_ps"] * 1e-12
    segments = [(int(start), float(frequency)) for start, frequency in spec["segments"]]
    length = int(spec["length"])

    def reference(n):
        for start, frequency in segments:
            if start <= n < start + length:
                return amplitude * math.sin(2 * math.pi * frequency * period * (n - start))
        return 0.0

    return reference


def retune(analog, parameters):
    """Give the analog side new parameters mid-run, keeping its state."""
    from model.dco import Dco
    from model.detector import Detector
    from model.divider import Divider
    from model.tdc import Tdc

    analog.parameters = parameters
    analog.dco = Dco(parameters)
    analog.tdc = Tdc(parameters)
    analog.divider = Divider(parameters)
    analog.detector = Detector(parameters, analog.detector.lock_point)


class Harness:
    """Drives the logic from the model each reference cycle and records what both did."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.cycles = int(case["cycles"])
        self.fall_ps = round(REFERENCE_PS * case.get("duty", 0.5))
        if not INPUT_DELAY_PS < self.fall_ps < REFERENCE_PS:
            raise LoopError(f"duty {case.get('duty')} puts the falling edge before the inputs settle")
        self.analog, self.parameters = load_analog(case)
        self.base = self.parameters
        self.events = {}
        for event in case.get("events", []):
            self.events.setdefault(int(event["cycle"]), []).append(event)
        self.tracking_script = [int(value) for value in case.get("tracking_early", [])]
        self.tracking_taken = 0
        self.trace = {name: [] for name in (
            "phase_error", *DETECTOR_PORTS, "laps", "coarse", "fine1", "fine2", "kick_weight",
            *CONTROL_PORTS, *STATUS_PORTS)}
        self.trace.update(writes=[], reads=[], faults=[], drift=[], running_changes=[], shifts=[],
                          lock_point=self.analog.lock_point)

    def read(self, port):
        return str(getattr(self.dut, port).value)

    def fault(self, cycle, message):
        if len(self.trace["faults"]) < 50:
            self.trace["faults"].append(f"cycle {cycle}: {message}")

    def sample_controls(self, cycle):
        controls = {}
        for port in CONTROL_PORTS:
            try:
                controls[port] = value_of(self.read(port), port)
            except LoopError as error:
                self.fault(cycle, str(error))
                controls[port] = self.trace[port][-1] if self.trace[port] else SAFE_CONTROLS[port]
        return controls

    def sample_codes(self, cycle):
        codes = {}
        try:
            codes["coarse"] = coarse_code(self.read("coarse_group"), self.read("coarse_entry"))
        except LoopError as error:
            self.fault(cycle, str(error))
            codes["coarse"] = self.trace["coarse"][-1] if self.trace["coarse"] else 0
        for port in COUNTED_PORTS:
            try:
                codes[port] = ones(self.read(port), port)
            except LoopError as error:
                self.fault(cycle, str(error))
                codes[port] = self.trace[port][-1] if self.trace[port] else 0
        try:
            codes["kick_weight"] = value_of(self.read("kick_weight"), "kick_weight")
        except LoopError as error:
            self.fault(cycle, str(error))
            codes["kick_weight"] = 0
        return codes

    def drive(self, port, value):
        getattr(self.dut, port).value = value

    def scripted(self, cycle, detector):
        """Replace the model's decision from the first tracking cycle on, with div_late held high and the window held."""
        if self.tracking_taken >= len(self.tracking_script):
            return detector
        if self.tracking_taken == 0 and self.read("track") != "1":
            return detector
        early = self.tracking_script[self.tracking_taken]
        self.tracking_taken += 1
        return dict(detector, early=early, div_late=1, window_early=0, window_late=0)

    def check_ring_stopped(self, cycle, codes):
        """Note a coarse or fine-1 change while the model's ring runs, which would switch the line under an edge."""
        if not self.trace["coarse"]:
            return
        if codes["coarse"] == self.trace["coarse"][-1] and codes["fine1"] == self.trace["fine1"][-1]:
            return

        # Run a copy of the ring to the time at which the model takes the new codes
        analog = self.analog
        ring = analog.ring.copy()
        analog.advance(ring, analog.reference_edge(analog.edge) + analog.period / 2)
        if ring.running:
            self.trace["running_changes"].append(cycle)

    def apply_events(self, cycle):
        """Drive the register port and enable for the rising edge of this cycle."""
        self.drive("reg_we", 0)
        for event in self.events.get(cycle, []):
            if "write" in event:
                address, data = event["write"]
                self.drive("reg_addr", address)
                self.drive("reg_wdata", data)
                self.drive("reg_we", 1)
                self.trace["writes"].append([cycle, address, data])
            if "en" in event:
                self.drive("en", int(event["en"]))

    def apply_shifts(self, cycle):
        """Delay the ring by each phase step of this cycle, before the model runs to its rising edge.

        The ring's pending edge and every edge after it move, so the step shows first in this
        cycle's phase error. A step that finds the ring stopped moves nothing and is noted so.
        """
        for event in self.events.get(cycle, []):
            if "shift_ps" in event:
                running = self.analog.ring.running
                self.analog.shift(float(event["shift_ps"]) * 1e-12)
                self.trace["shifts"].append([cycle, float(event["shift_ps"]), int(running)])

    async def read_registers(self, cycle):
        """Read the registers that the case asks for at this cycle, 1 ps each, and return the time spent."""
        spent = 0
        for event in self.events.get(cycle, []):
            if "read" in event:
                self.drive("reg_addr", event["read"])
                await Timer(1, unit="ps")
                spent += 1
                try:
                    value = value_of(self.read("reg_rdata"), "reg_rdata")
                except LoopError as error:
                    self.fault(cycle, str(error))
                    value = None
                self.trace["reads"].append([cycle, event["read"], value])
        return spent

    def apply_drift(self, cycle):
        """Move parameters along the case's ramps (bias settling, temperature)."""
        changes = {}
        for ramp in self.case.get("ramps", []):
            start, stop = ramp["start"], ramp["stop"]
            if not start <= cycle <= stop:
                continue
            share = (cycle - start) / max(1, stop - start)
            factor = ramp["from"] + share * (ramp["to"] - ramp["from"])
            changes[ramp["parameter"]] = getattr(self.base, ramp["parameter"]) * factor
            if cycle in (start, stop):
                self.trace["drift"].append([cycle, ramp["parameter"], factor])
        if changes:
            self.parameters = self.base.with_values(**changes)
            retune(self.analog, self.parameters)

    async def run(self):
        dut = self.dut
        for port, value in (("ref_clk", 0), ("rst_n", 0), ("en", 0), ("reg_we", 0), ("reg_addr", 0),
                            ("reg_wdata", 0), ("early", 0), ("div_late", 0), ("window_early", 0),
                            ("window_late", 0), ("ring_stopped", 1), ("laps", 0), ("taps", 0)):
            self.drive(port, value)

        # Hold reset through the first cycle
        await Timer(RESET_PS, unit="ps")
        await ReadOnly()
        controls = self.sample_controls(-1)
        await Timer(REFERENCE_PS - RESET_PS, unit="ps")

        for cycle in range(self.cycles):
            # Rising edge: the model advances with the controls held before it
            self.drive("ref_clk", 1)
            self.apply_drift(cycle)
            self.apply_shifts(cycle)
            inputs = self.analog.posedge(controls)
            laps = self.case.get("laps", inputs["laps"])

            # Check that the codes held through the rising edge
            await Timer(INPUT_DELAY_PS, unit="ps")
            after_rise = {port: self.read(port) for port in CODE_PORTS + CONTROL_PORTS}
            if cycle > 0:
                moved = [port for port in CODE_PORTS if after_rise[port] != at_fall[port]]
                if moved:
                    self.fault(cycle, f"{', '.join(moved)} changed on the rising edge")

            # Detector and TDC outputs settle after the edge
            detector = self.scripted(cycle, {port: int(inputs[port]) for port in DETECTOR_PORTS})
            self.trace["phase_error"].append(inputs["phase_error"])
            for port, value in detector.items():
                self.trace[port].append(value)
                self.drive(port, value)
            self.trace["laps"].append(int(laps))
            self.drive("reg_we", 0)
            self.drive("laps", int(laps))
            self.drive("taps", int(inputs["taps"]))

            # Falling edge: the codes change and the model takes them
            await Timer(self.fall_ps - INPUT_DELAY_PS, unit="ps")
            self.drive("ref_clk", 0)
            await ReadOnly()
            at_fall = {port: self.read(port) for port in CODE_PORTS + CONTROL_PORTS}
            if cycle > 0:
                moved = [port for port in CONTROL_PORTS if after_rise[port] != at_fall[port]]
                if moved:
                    self.fault(cycle, f"{', '.join(moved)} changed after the rising edge")
            codes = self.sample_codes(cycle)
            controls = self.sample_controls(cycle)
            self.check_ring_stopped(cycle, codes)
            self.analog.negedge(codes)
            for name, value in codes.items():
                self.trace[name].append(value)
            for name, value in controls.items():
                self.trace[name].append(value)
            for port in STATUS_PORTS:
                try:
                    self.trace[port].append(value_of(self.read(port), port))
                except LoopError as error:
                    self.fault(cycle, str(error))
                    self.trace[port].append(None)

            # Release reset after the first falling edge, then set the register port for the next rising edge
            await Timer(1, unit="ps")
            if cycle == 0:
                self.drive("rst_n", 1)
            spent = await self.read_registers(cycle)
            self.apply_events(cycle + 1)
            await Timer(REFERENCE_PS - self.fall_ps - 1 - spent, unit="ps")


@cocotb.test()
async def closed_loop(dut):
    """One case of the closed loop, written to trace.json in the run folder."""
    case_path = Path(os.environ["VERTICK_CASE"])
    case = json.loads(case_path.read_text())
    harness = Harness(dut, case)
    try:
        await harness.run()
    finally:
        (case_path.parent / "trace.json").write_text(json.dumps(harness.trace))
