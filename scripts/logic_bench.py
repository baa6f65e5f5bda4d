"""Logic bench: vertick_ctrl in Icarus closed around the model."""

import argparse
import concurrent.futures
import hashlib
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import cocotb_loop  # noqa: E402
from model.cocotb_loop import (  # noqa: E402
    ENABLE_CYCLE, FIRST_WRITE, REGISTER_M, LoopError, enable_events, relocks, tour_case,
)

CORNERS = ("tt", "slow", "fast")
POOL_MAX = 2
NICENESS = 10
HOLD = cocotb_loop.RELOCK_HOLD
RELOCK_MAX = 40
PHASE_LIMIT = 100e-12
SETTLED_CYCLES = 20
STOPPED_CYCLES = 20
DETECTOR_OFFSETS_PS = (-60.0, 60.0)
FINE_RATIOS = (16, 23, 30)
BOUNDARY_SHARES = (-0.5, -0.25, 0.0, 0.25, 0.5)
DUTIES = (0.4, 0.6)
UNREACHABLE_MHZ = 390.0

# Limit cycle in lock at M = 8, with the ring's jitter off as in the model's figure
LIMIT_CYCLE_MAX = 60e-12
LIMIT_WINDOW = 200
LIMIT_CYCLES = 500

# Temperature ramp
# Three percent on every ring delay moves the period at 400 MHz by 75 ps, two to three times the 23
# to 39 ps that fine-2 spans on either side of its middle at the three corners, so the integral
# word must reach an end and carry.
TEMPERATURE_SWING = 0.03
TEMPERATURE_START = 160
TEMPERATURE_CYCLES = 300
CARRY_GAP = 4
RING_DELAYS = ("fixed", "coarse", "fine1_low", "fine1_high", "fine2")

# Bias ramp
# The ring and the TDC start 20% slow and reach their settled delays 60 cycles (1.2 us) after
# enable, about four times the bias bench's settling at slow, so the TDC step and the search see a
# moving ring.
BIAS_SWING = 0.2
BIAS_CYCLES = 60
BIAS_DELAYS = RING_DELAYS + ("tdc_cell", "tdc_gate")


# Case lists

def case(name, corner, seed, cycles, events, check, **settings):
    return dict(name=name, corner=corner, seed=seed, cycles=cycles, events=events, check=check, **settings)


def standard_writes():
    """Lock at M = 8 from enable, then relock to 5 and back to 8."""
    return [(FIRST_WRITE, 5), (FIRST_WRITE + HOLD, 8)]


def ramp(parameters, start, stop, low, high):
    return [{"parameter": name, "start": start, "stop": stop, "from": low, "to": high} for name in parameters]


def all_cases(corners):
    """Every case at every corner, each with its own fixed seed."""
    cases = []
    seed = 100
    for corner in corners:
        standard_cycles = FIRST_WRITE + 2 * HOLD

        # Every ordered pair of ratios in one run
        seed += 1
        cases.append(dict(tour_case(corner, seed), check="relock"))

        # Limit cycle in lock
        seed += 1
        cases.append(case(f"limit_cycle_{corner}", corner, seed, LIMIT_CYCLES, enable_events(), "limit",
                          noise_ps={"ring": 0.0}))

        # Detector offset, with the parameter set's noise as in every case
        for offset in DETECTOR_OFFSETS_PS:
            seed += 1
            cases.append(case(f"offset_{offset:+.0f}ps_{corner}", corner, seed, standard_cycles,
                              enable_events(standard_writes()), "relock", lock_point_ps=offset))

        # Fine-1 step over fine-2 step
        for ratio in FINE_RATIOS:
            seed += 1
            cases.append(case(f"fine_ratio_{ratio}_{corner}", corner, seed, standard_cycles,
                              enable_events(standard_writes()), "relock", fine_ratio=ratio))

        # Target across a coarse boundary
        for share in BOUNDARY_SHARES:
            seed += 1
            cases.append(case(f"boundary_{share:+.2f}_{corner}", corner, seed, standard_cycles,
                              enable_events(standard_writes()), "relock", coarse_share=share))

        # A TDC that counts no lap
        seed += 1
        cases.append(case(f"laps_zero_{corner}", corner, seed, 300, enable_events(), "unreachable", laps=0))

        # Reference duty cycle
        for duty in DUTIES:
            seed += 1
            cases.append(case(f"duty_{round(duty * 100)}_{corner}", corner, seed, standard_cycles,
                              enable_events(standard_writes()), "relock", duty=duty))

        # Bias still ramping at enable
        seed += 1
        cases.append(case(f"bias_ramp_{corner}", corner, seed, standard_cycles + HOLD,
                          enable_events([(FIRST_WRITE + HOLD, 5), (FIRST_WRITE + 2 * HOLD, 8)]), "relock",
                          ramps=ramp(BIAS_DELAYS, ENABLE_CYCLE, ENABLE_CYCLE + BIAS_CYCLES, 1 + BIAS_SWING, 1.0)))

        # Temperature ramp in lock, both ways
        for sign, label in ((1, "slower"), (-1, "faster")):
            seed += 1
            stop = TEMPERATURE_START + TEMPERATURE_CYCLES
            cases.append(case(f"temperature_{label}_{corner}", corner, seed, stop + HOLD, enable_events(),
                              "carry", ramps=ramp(RING_DELAYS, TEMPERATURE_START, stop, 1.0,
                                                  1.0 + sign * TEMPERATURE_SWING)))

        # Calibration that cannot succeed: the fastest code below 400 MHz at M = 8, by a long fixed
        # delay alone and by a ring and TDC slowed as a whole
        seed += 1
        cases.append(case(f"unreachable_{corner}", corner, seed, 300, enable_events(), "unreachable",
                          fastest_mhz=UNREACHABLE_MHZ))
        seed += 1
        cases.append(case(f"unreachable_slow_ring_{corner}", corner, seed, 300, enable_events(), "unreachable",
                          fastest_mhz=UNREACHABLE_MHZ, scale_all=True))
    return cases


def resolve(case_spec):
    """Turn a case's design settings into the harness's parameter changes."""
    import model

    spec = dict(case_spec)
    parameters = model.Parameters.load(spec["corner"])
    values = {}
    ratio = spec.pop("fine_ratio", None)
    if ratio is not None:
        # Scale both fine-1 steps so their mean is ratio fine-2 steps
        mean = 0.5 * (parameters.fine1_low + parameters.fine1_high)
        scale = ratio * parameters.fine2 / mean
        values.update(fine1_low=parameters.fine1_low * scale, fine1_high=parameters.fine1_high * scale)
    share = spec.pop("coarse_share", None)
    if share is not None:
        values["fixed"] = parameters.fixed + share * parameters.coarse
    fastest = spec.pop("fastest_mhz", None)
    scale_all = spec.pop("scale_all", False)
    if fastest is not None and scale_all:
        # Slow every ring and TDC delay alike until code 0 with both fine codes at zero runs at fastest
        factor = 0.5 / (fastest * 1e6) / (parameters.fixed + parameters.top)
        values.update({name: getattr(parameters, name) * factor for name in BIAS_DELAYS + ("top",)})
    elif fastest is not None:
        # Lengthen the fixed half period until code 0 with both fine codes at zero runs at fastest
        values["fixed"] = 0.5 / (fastest * 1e6) - parameters.top
    spec["values_s"] = values
    return spec


# Checks

def settled_error(phase_errors, stop, cycles=None):
    """Largest phase error magnitude over the cycles before stop, or None if the ring stopped in them."""
    cycles = cycles or SETTLED_CYCLES
    window = phase_errors[max(0, stop - cycles):stop]
    if len(window) < cycles or any(error is None for error in window):
        return None
    return max(abs(error) for error in window)


def check_relock(spec, trace):
    """Lock from enable, then each write relocked within RELOCK_MAX cycles with lock high before the next."""
    results = []
    errors = trace["phase_error"]
    writes = [cycle for cycle, address, _ in trace["writes"] if address == REGISTER_M]
    first = writes[0] if writes else len(errors)

    # First lock from enable
    reasons = []
    error = settled_error(errors, first)
    if error is None or error >= PHASE_LIMIT:
        reasons.append(f"phase error before the first write {'ring stopped' if error is None else f'{error / 1e-12:.1f} ps'}")
    if not trace["lock"][first - 1]:
        reasons.append("lock low before the first write")
    results.append(("first_lock", not reasons, "; ".join(reasons), None))

    # Each write of M
    for relock in relocks(trace, spec.get("ratio", 8)):
        reasons = []
        cycles, stop = relock["cycles"], relock["stop"]
        if cycles is None or cycles > RELOCK_MAX:
            reasons.append(f"relock {'never' if cycles is None else f'{cycles} cycles'}")
        if not trace["lock"][stop - 1]:
            reasons.append("lock low at the end of the hold")
        if trace["m"][stop - 1] != relock["target"] - 1:
            reasons.append(f"m reads {trace['m'][stop - 1]} for M = {relock['target']}")
        results.append((f"{relock['source']}_to_{relock['target']}", not reasons, "; ".join(reasons), cycles))
    return results


def check_unreachable(spec, trace):
    """Unreachable high at the end, the ring stopped and lock never high."""
    reasons = []
    if not trace["unreachable"][-1]:
        reasons.append("unreachable low at the end")
    if any(error is not None for error in trace["phase_error"][-STOPPED_CYCLES:]):
        reasons.append("the ring still runs at the end")
    if any(trace["lock"]):
        reasons.append("lock rose")
    return [("flag", not reasons, "; ".join(reasons), None)]


def carries(trace, start, stop):
    """Cycles where the fine-1 or the coarse code moved by exactly one from tracking to tracking,
    within CARRY_GAP cycles out of tracking and with no TDC step and no loss of lock between, which
    a restart would show. A coarse carry may move fine-1 by several codes at once."""
    coarse, fine1, track = trace["coarse"], trace["fine1"], trace["track"]
    found = []
    for cycle in range(max(start, 1), stop):
        coarse_move = abs(coarse[cycle] - coarse[cycle - 1])
        fine1_move = abs(fine1[cycle] - fine1[cycle - 1])
        if coarse_move == 0 and fine1_move == 0:
            continue
        if coarse_move != 1 and not (coarse_move == 0 and fine1_move == 1):
            continue
        before = cycle - 1
        while before > start and not track[before]:
            before -= 1
        after = cycle
        while after < stop - 1 and not track[after]:
            after += 1
        span = range(before, after + 1)
        if (track[before] and track[after] and after - before - 1 <= CARRY_GAP
                and not any(trace["tdc_go"][n] or trace["lol"][n] for n in span)):
            found.append(cycle)
    return found


def check_carry(spec, trace):
    """A carry during the ramp, then lock high and the phase error settled at the end."""
    reasons = []
    stop = len(trace["coarse"])
    if not carries(trace, TEMPERATURE_START, stop):
        reasons.append("no carry: neither fine-1 nor the coarse code moved by one within tracking")
    error = settled_error(trace["phase_error"], stop)
    if error is None or error >= PHASE_LIMIT:
        reasons.append(f"phase error at the end {'ring stopped' if error is None else f'{error / 1e-12:.1f} ps'}")
    if not trace["lock"][-1]:
        reasons.append("lock low at the end")
    return [("carry", not reasons, "; ".join(reasons), None)]


def check_limit(spec, trace):
    """Peak-to-peak phase error over the last LIMIT_WINDOW cycles, all in tracking, and lock high."""
    reasons = []
    stop = len(trace["phase_error"])
    try:
        errors = cocotb_loop.tracked_errors(trace, stop - LIMIT_WINDOW, stop)
        if any(error is None for error in errors):
            raise LoopError("the ring stopped in the judged window")
        swing = max(errors) - min(errors)
        if swing > LIMIT_CYCLE_MAX:
            reasons.append(f"limit cycle {swing / 1e-12:.1f} ps")
    except LoopError as error:
        reasons.append(str(error))
    if not trace["lock"][-1]:
        reasons.append("lock low at the end")
    return [("limit", not reasons, "; ".join(reasons), None)]


CHECKS = {"relock": check_relock, "unreachable": check_unreachable, "carry": check_carry,
          "limit": check_limit}


def judge(spec, trace, error):
    """Named results of one run: (name, passed, reason, relock cycles)."""
    if error is not None or trace is None:
        return [(spec["name"], False, error or "no trace", None)]
    results = [(f"{spec['name']}_{part}", passed, reason, cycles)
               for part, passed, reason, cycles in CHECKS[spec["check"]](spec, trace)]
    if trace["faults"]:
        results.append((f"{spec['name']}_ports", False, trace["faults"][0], None))
    if trace["running_changes"]:
        cycles = trace["running_changes"]
        where = f"at cycle {cycles[0]}" if len(cycles) == 1 else f"at {len(cycles)} cycles, the first {cycles[0]}"
        results.append((f"{spec['name']}_ring_stopped", False,
                        f"the coarse or fine-1 code changed while the ring ran, {where}", None))
    return results


# Runs

def sources_hash(folder, patterns=("*.sv",)):
    """Short digest of the sources in a folder, which names what a run simulated."""
    digest = hashlib.sha256()
    for path in sorted(path for pattern in patterns for path in Path(folder).glob(pattern)):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:12]


def run_one(spec, rtl, build_dir, folder):
    before = resource.getrusage(resource.RUSAGE_SELF)
    try:
        resolved = resolve(spec)
        trace, cpu, error = cocotb_loop.run_case(resolved, rtl, build_dir, Path(folder) / spec["name"])
    except Exception as exception:
        trace, cpu, error = None, 0.0, f"the case could not be set up: {exception}"
    try:
        results = judge(spec, trace, error)
    except (LoopError, IndexError, KeyError, TypeError) as exception:
        results = [(spec["name"], False, f"the trace could not be judged: {exception}", None)]
    after = resource.getrusage(resource.RUSAGE_SELF)
    cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return spec["name"], results, cpu, error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", help="folder of the logic's sources (default $VERTICK_RTL or rtl/)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--pool", type=int, default=POOL_MAX, help=f"simulations at once, {POOL_MAX} at most")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corner to run (default all)")
    parser.add_argument("--only", help="run only the cases whose name contains this")
    arguments = parser.parse_args()

    rtl = cocotb_loop.rtl_folder(arguments.rtl)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    pool = max(1, min(POOL_MAX, arguments.pool))
    cases = all_cases(arguments.corner or CORNERS)
    if arguments.only:
        cases = [spec for spec in cases if arguments.only in spec["name"]]
    if not cases:
        print("logic bench: no case to run")
        print("failures = 1")
        return 1

    # Build once, then run the cases from the same image
    start = time.time()
    print(f"logic bench: building {rtl} (sources {sources_hash(rtl)}, model "
          f"{sources_hash(ROOT / 'model', ('*.py', 'parameters/*.toml'))}) into {folder / 'sim_build'}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        cocotb_loop.build(rtl, folder / "sim_build")
    except Exception as exception:
        print(f"logic bench: the build failed: {exception}")
        print("failures = 1")
        return 1

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    build_cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"logic bench: built in {build_cpu:.1f} s CPU; {len(cases)} runs, {pool} at a time", flush=True)
    failures, total_cpu, count, broken = [], build_cpu, 0, []
    with concurrent.futures.ProcessPoolExecutor(max_workers=pool) as executor:
        futures = [executor.submit(run_one, spec, rtl, folder / "sim_build", folder / "cases") for spec in cases]
        for index, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            name, results, cpu, error = future.result()
            total_cpu += cpu
            if error:
                broken.append(name)
            missed = [result for result in results if not result[1]]
            count += len(results)
            failures.extend(missed)
            print(f"logic bench: [{index}/{len(cases)}] {name}: {len(results) - len(missed)} of {len(results)} "
                  f"passed, {cpu:.1f} s CPU", flush=True)
            for part, passed, reason, cycles in results:
                if cycles is not None:
                    print(f"    {part}: relock {cycles} cycles")
                if not passed:
                    print(f"    FAILED {part}: {reason}")

    own = resource.getrusage(resource.RUSAGE_SELF)
    total_cpu += own.ru_utime + own.ru_stime
    print(f"logic bench: {count} cases in {time.time() - start:.0f} s wall, {total_cpu:.1f} s CPU in all")
    for part, _, reason, _ in sorted(failures):
        print(f"logic bench: failed {part}: {reason}")
    print(f"failures = {len(failures)}")

    # A run that did not simulate fails the command as well as its case
    if broken:
        print(f"logic bench: {len(broken)} runs did not simulate: {', '.join(broken)}")
        return 1
    return 0


if __name__ == "__main__":
    # Yield the cores to the loop bench, whose transistor runs beside this one set CI's wall time
    os.nice(NICENESS)
    sys.exit(main())
