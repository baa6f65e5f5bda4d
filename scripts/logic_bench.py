"""Logic bench: vertick_ctrl in Icarus closed around the model."""

import argparse
import concurrent.futures
import hashlib
import math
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
LOCK_POINTS_PS = (-60.0, 60.0)
FINE_RATIOS = (16, 23, 30)
BOUNDARY_SHARES = (-0.5, -0.25, 0.0, 0.25, 0.5)
DUTIES = (0.4, 0.6)
UNREACHABLE_MHZ = 390.0

# Lock against the phase
# Lock may read high in the cycle where the phase error, less the lock point, first passes
# PHASE_LIMIT and in the next one, and must read low from the second cycle after it.
LOCK_GRACE = 2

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

# The same swing over ten times as many cycles, 0.02 to 0.03 fine-2 codes a cycle, which the gear's
# floor follows, so these cases show the carry in a loop that stays locked
TEMPERATURE_SLOW_CYCLES = 3000
CARRY_GAP = 4
RING_DELAYS = ("fixed", "coarse", "fine1_low", "fine1_high", "fine2")

# Bias ramp
# The ring and the TDC start 20% slow and reach their settled delays 60 cycles (1.2 us) after
# enable, about four times the bias bench's settling at slow, so the TDC step and the search see a
# moving ring.
BIAS_SWING = 0.2
BIAS_CYCLES = 60
BIAS_DELAYS = RING_DELAYS + ("tdc_cell", "tdc_gate")

# Phase and frequency steps in lock at M = 8
# The frequency step slows every ring delay by 30 ps over M periods, 30/8 ps of a 2.5 ns period.
# The step cases take their seeds from STEP_SEED on, so the other cases keep the seeds they had.
STEP_CYCLE = FIRST_WRITE
STEP_HOLD = 2 * HOLD
PHASE_STEPS_PS = (150.0, -150.0)
FREQUENCY_STEP_PS = 30.0
STEP_DELAYS = RING_DELAYS + ("top", "kick_unit")
STEP_SEED = 500

# Enable at each ratio, with M written in the cycle before enable so the first preset reads it
# These cases take their seeds from ENABLE_SEED on, so the other cases keep the seeds they had.
ENABLE_SEED = 600
ENABLE_CYCLES = FIRST_WRITE

# Enable at each ratio with the detector's total lock point across its range and the target moved
# across a coarse step in tenths, so the search's fine-2 lands at every place within a fine-1 step.
# The search's lock point of one mismatch sample at slow lay between 62 and 64 ps on transistors,
# above the static phase error row's 60 ps, so the cases reach 64 ps. The runs are long enough for
# a restart and a second search to lock or stop in HALT. These cases take their seeds from
# ENABLE_LOCK_SEED on.
ENABLE_LOCK_SEED = 700
ENABLE_LOCK_POINTS_PS = (-60.0, 0.0, 60.0, 64.0)
ENABLE_SHARES = tuple(round(0.1 * step, 1) for step in range(-5, 6))
ENABLE_LOCK_CYCLES = 300

# Enable at M = 4 with the total lock point from +45 to +60 ps and the target moved across a coarse
# step in twentieths, with the noise off and with the parameter set's noise at three seeds. At M = 4
# the search's bias and a fine-1 step together nearly fill fine-2, so the corrected fine-2 can land
# near its low end. These cases take their seeds from ENABLE_NEAR_SEED on. Runs at shares of -0.10
# and +0.10 that stopped in HALT on the logic before the search left room above fine-2's 0 are kept
# with their own seeds as well (note "First lock from enable near fine-2's low end").
ENABLE_NEAR_SEED = 2000
ENABLE_NEAR_POINTS_PS = (45.0, 50.0, 55.0, 60.0)
ENABLE_NEAR_SHARES = tuple(round(0.05 * step, 2) for step in range(-10, 11))
ENABLE_NEAR_NOISY = 3
ENABLE_NEAR_RERUN_SHARES = (-0.1, 0.1)
ENABLE_NEAR_RERUN_SEEDS = {"tt": tuple(range(100, 110)), "slow": tuple(range(100, 106)),
                           "fast": tuple(range(100, 106))}
ENABLE_NEAR_RERUN_EXTRA = ("tt", 45.0, -0.1, 9038)
QUIET = {"ring": 0.0, "detector": 0.0}

# Crossings of the specification's ranges, each on the parameter set of the corner it leaves
# The TDC's cell and gate delays are those of the tdc bench at the crossing. The ring's fixed half
# period and coarse step are the set's own, scaled by the dco_ring bench's code 0 half period and
# coarse step at the crossing over those at the corner. Every other delay is the corner's. All runs
# are schematic, and doc/tdc.md (Preset) gives them.
CROSSINGS = {
    "slow_cold": dict(corner="slow", tdc_cell=98.9e-12, tdc_gate=79.9e-12,
                      fixed_ratio=838.3 / 873.9, coarse_ratio=83.82 / 91.67),
    "fast_hot": dict(corner="fast", tdc_cell=65.4e-12, tdc_gate=46.9e-12,
                     fixed_ratio=558.3 / 444.4, coarse_ratio=54.12 / 41.68),
}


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

        # Detector's total lock point, with the parameter set's noise as in every case
        for lock_point in LOCK_POINTS_PS:
            seed += 1
            cases.append(case(f"lock_point_{lock_point:+.0f}ps_{corner}", corner, seed, standard_cycles,
                              enable_events(standard_writes()), "relock", lock_point_ps=lock_point))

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

        # Temperature ramps in lock, fast and slow, both ways
        for prefix, cycles, check in (("temperature", TEMPERATURE_CYCLES, "carry"),
                                      ("temperature_slow_ramp", TEMPERATURE_SLOW_CYCLES, "clean_carry")):
            for sign, label in ((1, "slower"), (-1, "faster")):
                seed += 1
                stop = TEMPERATURE_START + cycles
                cases.append(case(f"{prefix}_{label}_{corner}", corner, seed, stop + HOLD, enable_events(), check,
                                  ramps=ramp(RING_DELAYS, TEMPERATURE_START, stop, 1.0, 1.0 + sign * TEMPERATURE_SWING)))

        # Calibration that cannot succeed: the fastest code below 400 MHz at M = 8, by a long fixed
        # delay alone and by a ring and TDC slowed as a whole
        seed += 1
        cases.append(case(f"unreachable_{corner}", corner, seed, 300, enable_events(), "unreachable",
                          fastest_mhz=UNREACHABLE_MHZ))
        seed += 1
        cases.append(case(f"unreachable_slow_ring_{corner}", corner, seed, 300, enable_events(), "unreachable",
                          fastest_mhz=UNREACHABLE_MHZ, scale_all=True))
        cases.extend(step_cases(corner, STEP_SEED + 10 * CORNERS.index(corner)))
        cases.extend(enable_cases(corner, ENABLE_SEED + 10 * CORNERS.index(corner)))
        cases.extend(enable_lock_point_cases(corner, ENABLE_LOCK_SEED + 1000 * CORNERS.index(corner)))
        cases.extend(enable_near_cases(corner, ENABLE_NEAR_SEED + 1000 * CORNERS.index(corner)))

    # Enable at each ratio at the crossings that leave these corners
    for index, (crossing, settings) in enumerate(CROSSINGS.items()):
        if settings["corner"] in corners:
            cases.extend(enable_cases(settings["corner"], ENABLE_SEED + 10 * (len(CORNERS) + index), crossing))
    return cases


def enable_at(ratio):
    """Enable with M written in the cycle before, so the first preset reads it."""
    return enable_events() + [{"cycle": ENABLE_CYCLE - 1, "write": [REGISTER_M, ratio]}]


def enable_cases(corner, seed, crossing=None):
    """Lock from enable at each ratio, M written before enable, at the corner or one of its crossings."""
    cases = []
    where = crossing or corner
    for ratio in cocotb_loop.RATIOS:
        seed += 1
        cases.append(case(f"enable_m{ratio}_{where}", corner, seed, ENABLE_CYCLES, enable_at(ratio), "enable",
                          ratio=ratio, crossing=crossing))
    return cases


def enable_lock_point_cases(corner, seed):
    """Lock from enable at each ratio, M written before enable, at each lock point and coarse share."""
    cases = []
    for ratio in cocotb_loop.RATIOS:
        for lock_point in ENABLE_LOCK_POINTS_PS:
            for share in ENABLE_SHARES:
                seed += 1
                cases.append(case(f"enable_m{ratio}_{lock_point:+.0f}ps_{share:+.1f}_{corner}", corner, seed,
                                  ENABLE_LOCK_CYCLES, enable_at(ratio), "enable", ratio=ratio,
                                  lock_point_ps=lock_point, coarse_share=share))
    return cases


def enable_near_cases(corner, seed):
    """Lock from enable at M = 4 near fine-2's low end, quiet, at fresh seeds and at the kept reruns."""
    cases = []

    # Name each run by its lock point, share and noise
    def near(lock_point, share, seed, quiet=False, rerun=False):
        label = "quiet" if quiet else f"seed{seed}"
        return case(f"enable_near_m4_{lock_point:+.0f}ps_{share:+.2f}_{label}_{corner}", corner, seed,
                    ENABLE_LOCK_CYCLES, enable_at(4), "enable", ratio=4, lock_point_ps=lock_point,
                    coarse_share=share, rerun=rerun, **({"noise_ps": dict(QUIET)} if quiet else {}))

    for lock_point in ENABLE_NEAR_POINTS_PS:
        for share in ENABLE_NEAR_SHARES:
            seed += 1
            cases.append(near(lock_point, share, seed, quiet=True))
            for _ in range(ENABLE_NEAR_NOISY):
                seed += 1
                cases.append(near(lock_point, share, seed))
            if share in ENABLE_NEAR_RERUN_SHARES:
                cases.extend(near(lock_point, share, kept, rerun=True) for kept in ENABLE_NEAR_RERUN_SEEDS[corner])
    where, lock_point, share, kept = ENABLE_NEAR_RERUN_EXTRA
    if corner == where:
        cases.append(near(lock_point, share, kept, rerun=True))
    return cases


def step_cases(corner, seed):
    """Phase steps of both signs and a frequency step in lock at M = 8, each on cycle STEP_CYCLE."""
    cases = []
    stop = STEP_CYCLE + STEP_HOLD
    for shift in PHASE_STEPS_PS:
        seed += 1
        events = enable_events() + [{"cycle": STEP_CYCLE, "shift_ps": shift}]
        cases.append(case(f"phase_step_{shift:+.0f}ps_{corner}", corner, seed, stop, events, "step",
                          step_cycle=STEP_CYCLE))

    # Hold every ring delay at the slower value from the step on
    seed += 1
    factor = 1.0 + FREQUENCY_STEP_PS / cocotb_loop.REFERENCE_PS
    cases.append(case(f"frequency_step_{FREQUENCY_STEP_PS:.0f}ps_{corner}", corner, seed, stop, enable_events(),
                      "step", step_cycle=STEP_CYCLE, ramps=ramp(STEP_DELAYS, STEP_CYCLE, STEP_CYCLE, factor, factor)))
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
    crossing = spec.pop("crossing", None)
    if crossing is not None:
        settings = CROSSINGS[crossing]
        values.update(tdc_cell=settings["tdc_cell"], tdc_gate=settings["tdc_gate"],
                      fixed=parameters.fixed * settings["fixed_ratio"],
                      coarse=parameters.coarse * settings["coarse_ratio"])
    spec["values_s"] = values
    return spec


# Checks

def lock_point_of(trace):
    """The trace's total lock point (s), which every phase error is judged against."""
    if "lock_point" not in trace:
        raise LoopError("the trace has no lock point")
    value = trace["lock_point"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"the lock point {value!r} is not a finite number")
    return float(value)


def settled_error(phase_errors, stop, cycles=None, lock_point=0.0):
    """Largest magnitude of the phase error less the lock point over the cycles before stop, or None
    if the ring stopped in them."""
    cycles = cycles or SETTLED_CYCLES
    window = phase_errors[max(0, stop - cycles):stop]
    if len(window) < cycles or any(error is None for error in window):
        return None
    return max(abs(error - lock_point) for error in window)


def describe(error):
    return "ring stopped" if error is None else f"{error / 1e-12:.1f} ps"


def check_relock(spec, trace):
    """Lock from enable, then each write relocked within RELOCK_MAX cycles with lock high before the next."""
    results = []
    errors = trace["phase_error"]
    lock_point = lock_point_of(trace)
    writes = [cycle for cycle, address, _ in trace["writes"] if address == REGISTER_M]
    first = writes[0] if writes else len(errors)

    # First lock from enable
    reasons = []
    error = settled_error(errors, first, lock_point=lock_point)
    if error is None or error >= PHASE_LIMIT:
        reasons.append(f"phase error before the first write {describe(error)}")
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


def settled_at_end(trace):
    """Reasons against a phase error settled under PHASE_LIMIT with lock high over the last cycles."""
    reasons = []
    errors = trace["phase_error"]
    stop = len(errors)
    error = settled_error(errors, stop, lock_point=lock_point_of(trace))
    if error is None or error >= PHASE_LIMIT:
        reasons.append(f"phase error at the end {describe(error)}")
    low = sum(1 for high in trace["lock"][stop - SETTLED_CYCLES:] if not high)
    if low:
        reasons.append(f"lock low in {low} of the last {SETTLED_CYCLES} cycles")
    return reasons


def check_enable(spec, trace):
    """Lock from enable at the ratio written before it, held with the phase error settled at the end."""
    reasons = settled_at_end(trace)
    if trace["unreachable"][-1]:
        reasons.append("unreachable high")
    if trace["m"][-1] != spec["ratio"] - 1:
        reasons.append(f"m reads {trace['m'][-1]} for M = {spec['ratio']}")
    return [("lock", not reasons, "; ".join(reasons), None)]


def lock_phase_misses(trace):
    """Cycles at which lock reads high two or more cycles after the phase error, less the lock point,
    first passed PHASE_LIMIT, each with the cycle at which it passed.

    Cycle n of the harness's trace holds the phase error of div's edge near reference edge n, on
    which the sense flop and the window samplers decide after that edge, and lock as read after
    the falling edge of cycle n. Logic that judges on its falling edge therefore has one sample
    outside the window at the falling edge of the first cycle n0 beyond the limit, and a second
    at n0 + 1. Lock may read high at n0 and n0 + 1, which leaves one cycle for a retiming flop,
    and must read low from n0 + 2 until it rises again. An excursion that began while lock was
    low counts from its own first cycle once lock rises in it. A cycle without a phase error, the
    ring not running, counts as outside while lock is high.
    """
    for name in ("phase_error", "lock"):
        if name not in trace:
            raise LoopError(f"the trace has no {name}")
    errors, lock = trace["phase_error"], trace["lock"]
    lock_point = lock_point_of(trace)
    if len(errors) != len(lock):
        raise LoopError(f"the trace holds {len(errors)} phase errors against {len(lock)} lock readings")

    misses, first, run_start = [], None, None
    for cycle, (error, high) in enumerate(zip(errors, lock)):
        if high not in (0, 1):
            raise LoopError(f"lock reads {high!r} at cycle {cycle}")
        if error is not None and (isinstance(error, bool) or not isinstance(error, (int, float))
                                  or not math.isfinite(error)):
            raise LoopError(f"the phase error {error!r} at cycle {cycle} is not a finite number")

        # Note where the present run of cycles beyond the limit began
        if error is None:
            outside = bool(high)
        else:
            outside = abs(error - lock_point) > PHASE_LIMIT
        run_start = (cycle if run_start is None else run_start) if outside else None

        # Judge each stretch of lock from the first cycle beyond the limit
        if not high:
            first = None
            continue
        if first is None and outside:
            first = run_start
        if first is not None and cycle - first >= LOCK_GRACE:
            misses.append((cycle, first))
    return misses


def check_lock_phase(trace):
    """Lock low by the second cycle after the phase error, less the lock point, passes PHASE_LIMIT."""
    try:
        misses = lock_phase_misses(trace)
    except LoopError as error:
        return False, f"lock against the phase could not be judged: {error}"
    if not misses:
        return True, ""

    # Count the missed cycles whose own error lies beyond the limit, or whose ring stopped
    lock_point = trace["lock_point"]
    beyond = sum(1 for cycle, _ in misses if trace["phase_error"][cycle] is None
                 or abs(trace["phase_error"][cycle] - lock_point) > PHASE_LIMIT)
    cycle, first = misses[0]
    return False, (f"lock still high at cycle {cycle}, {cycle - first} cycles after the phase error less the lock "
                   f"point passed {PHASE_LIMIT / 1e-12:.0f} ps at cycle {first}; lock high too long in "
                   f"{len(misses)} cycles, {beyond} of them beyond the limit")


def check_step(spec, trace):
    """Lock before the step, loss of lock after it, and lock again at the end with the phase error settled."""
    results = []
    errors, lock, lol = trace["phase_error"], trace["lock"], trace["lol"]
    lock_point = lock_point_of(trace)
    step, stop = spec["step_cycle"], len(errors)
    if not SETTLED_CYCLES <= step < stop:
        raise LoopError(f"the step at cycle {step} lies outside the judged run of {stop} cycles")

    # Lock before the step, and a phase step that found the ring running
    reasons = []
    error = settled_error(errors, step, lock_point=lock_point)
    if error is None or error >= PHASE_LIMIT:
        reasons.append(f"phase error before the step {describe(error)}")
    if not lock[step - 1]:
        reasons.append("lock low before the step")
    asked = [event for event in spec["events"] if "shift_ps" in event]
    made = [shift for shift in trace["shifts"] if shift[0] == step] if asked else []
    if asked and not made:
        reasons.append("the phase step was not made")
    elif asked and not all(running for *_, running in made):
        reasons.append("the phase step found the ring stopped")
    results.append(("before", not reasons, "; ".join(reasons), None))

    # Loss of lock raised after the step
    raised = any(lol[cycle] and not lol[cycle - 1] for cycle in range(step, stop))
    results.append(("lol", raised, "" if raised else "lol did not rise after the step", None))

    # Lock again, with the phase error settled over the last cycles
    reasons = settled_at_end(trace)
    results.append(("relocked", not reasons, "; ".join(reasons), None))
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
    error = settled_error(trace["phase_error"], stop, lock_point=trace["lock_point"])
    if error is None or error >= PHASE_LIMIT:
        reasons.append(f"phase error at the end {describe(error)}")
    if not trace["lock"][-1]:
        reasons.append("lock low at the end")
    return [("carry", not reasons, "; ".join(reasons), None)]


def check_clean_carries(spec, trace):
    """As check_carry, and every code move from the ramp's start on a carry, with no lol and no TDC step."""
    results = check_carry(spec, trace)
    start = TEMPERATURE_START
    stop = len(trace["coarse"])
    clean = set(carries(trace, start, stop))
    moves = [n for n in range(start, stop)
             if trace["coarse"][n] != trace["coarse"][n - 1] or trace["fine1"][n] != trace["fine1"][n - 1]]
    reasons = []
    others = [n for n in moves if n not in clean]
    if others:
        reasons.append(f"{len(others)} code moves that are no clean carry, the first at cycle {others[0]}")
    lol = [n for n in range(start, stop) if trace["lol"][n]]
    if lol:
        reasons.append(f"lol high in {len(lol)} cycles, the first {lol[0]}")
    restarts = [n for n in range(start, stop) if trace["tdc_go"][n]]
    if restarts:
        reasons.append(f"{len(restarts)} TDC steps, the first at cycle {restarts[0]}")
    return results + [("clean", not reasons, "; ".join(reasons), None)]


def check_limit(spec, trace):
    """Peak-to-peak phase error over the last LIMIT_WINDOW cycles, all in tracking, and lock high."""
    reasons = []
    stop = len(trace["phase_error"])
    try:
        errors = cocotb_loop.tracked_errors(trace, stop - LIMIT_WINDOW, stop)
        if any(error is None for error in errors):
            raise LoopError("the ring stopped in the judged window")
        lock_point = lock_point_of(trace)
        errors = [error - lock_point for error in errors]
        swing = max(errors) - min(errors)
        if swing > LIMIT_CYCLE_MAX:
            reasons.append(f"limit cycle {swing / 1e-12:.1f} ps")
    except LoopError as error:
        reasons.append(str(error))
    if not trace["lock"][-1]:
        reasons.append("lock low at the end")
    return [("limit", not reasons, "; ".join(reasons), None)]


CHECKS = {"enable": check_enable, "relock": check_relock, "unreachable": check_unreachable, "carry": check_carry,
          "clean_carry": check_clean_carries, "limit": check_limit, "step": check_step}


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

    # Lock against the phase in every case
    passed, reason = check_lock_phase(trace)
    results.append((f"{spec['name']}_lock_phase", passed, reason, None))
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
