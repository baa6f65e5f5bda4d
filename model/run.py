# Model figures of the tracking law

import argparse
import math
import os
import resource
import sys

import numpy as np

from . import figures
from .law import Settings
from .loop import Tracking
from .parameters import ParameterError, Parameters

# Chosen law, the reset values of the gear's registers
LAW = Settings()

# Figures that the rows take from the RTL through cocotb
RTL_FIGURES = ("relock_cycles", "limit_cycle_ps", "bandwidth_mhz")

# Scheduling priority below the loop bench's
NICENESS = 10

# Conditions of every figure
# Lock points are the detector's total lock points. The ring's
# and the detector's budget noise are on, since a bang-bang detector's gain is set by the jitter at
# its input. The limit cycle alone is taken with the ring silent, because it is deterministic jitter
# and the random jitter row excludes it. The detector keeps its noise there, which breaks the
# pattern as the sense flop does.
LOCK_POINTS = (-60e-12, 0.0, 60e-12)
SEED = 1
NOISE = None
LIMIT_NOISE = dict(ring=0.0)

# Lock: settle, then judge a window
SETTLE_CYCLES = 300
LOCK_CYCLES = 2000

# Jitter transfer: a small sinusoidal reference phase at each frequency, over a whole number of
# its periods. 2000 cycles hold a whole number of periods at every frequency below.
TRANSFER_AMPLITUDE = 5e-12
TRANSFER_CYCLES = 2000
TRANSFER_FREQUENCIES = (0.5e6, 1e6, 2e6, 3.125e6, 4e6, 5e6, 6.25e6, 8e6, 10e6, 12.5e6)

# Average the complex transfers of several noise seeds, since one seed's bandwidth scatters by
# about 15% with the noise on
TRANSFER_SEEDS = (1, 2, 3, 4)

# Tracking from the search's residual
ENTRY_CODE_ERRORS = (-2, 0, 2)
ENTRY_ERRORS = (-100e-12, 0.0, 100e-12)
ENTRY_LIMIT = 100e-12
ENTRY_CYCLES = 60


def noise_of(parameters, noise):
    """Ring and detector noise in seconds rms, the set's budget wherever a condition leaves it out."""
    noise = {} if noise is None else noise
    return dict(ring=noise.get("ring", parameters.jitter), detector=noise.get("detector", parameters.detector_noise))


def lock_run(parameters, settings, ratio=8, lock_point=0.0, noise=NOISE, seed=SEED):
    """Phase errors less the lock point, decisions and gear levels over the judged window of lock."""
    loop = Tracking(parameters, settings, ratio=ratio, lock_point=lock_point, noise=noise,
                    seed=seed)
    errors = loop.run(SETTLE_CYCLES + LOCK_CYCLES) - loop.analog.lock_point
    window = slice(SETTLE_CYCLES, None)
    return errors[window], loop.logic.decisions[window], loop.logic.levels[window]


def lock_figures(parameters, settings, ratio=8, lock_point=0.0, noise=NOISE, seed=SEED):
    """Rms and peak-to-peak phase error, longest run and the gear's levels in lock."""
    errors, decisions, levels = lock_run(parameters, settings, ratio, lock_point, noise, seed)
    return dict(rms_ps=figures.rms_ps(errors), pp_ps=figures.limit_cycle_ps(errors),
                longest_run=figures.longest_run(decisions),
                floor_share=figures.level_share(levels, settings.floor),
                near_share=figures.level_share(levels, settings.floor, above=1))


def limit_cycle(parameters, settings, ratio=8, lock_point=0.0, noise=LIMIT_NOISE, seed=SEED):
    """Peak-to-peak phase error in lock, after settling from the nearest whole code."""
    errors, _, _ = lock_run(parameters, settings, ratio, lock_point, noise, seed)
    return figures.limit_cycle_ps(errors)


def transfer(parameters, settings, frequency, ratio=8, lock_point=0.0, noise=NOISE, seed=SEED,
             amplitude=TRANSFER_AMPLITUDE):
    """Complex jitter transfer at one frequency from one run."""
    period = parameters.reference_period
    start = SETTLE_CYCLES

    # Modulate the reference only after the loop has settled
    def reference(n):
        cycle = n - start
        return amplitude * math.sin(2 * math.pi * frequency * period * cycle) if cycle >= 0 else 0.0

    loop = Tracking(parameters, settings, ratio=ratio, lock_point=lock_point, noise=noise,
                    seed=seed, reference=reference)
    errors = loop.run(start + TRANSFER_CYCLES)

    # The output phase is div's edge against the unmodulated edge, the phase error plus the input
    cycles = np.arange(1, len(errors) + 1)
    inputs = np.array([reference(n) for n in cycles])
    window = slice(start - 1, start - 1 + TRANSFER_CYCLES)
    return figures.transfer(inputs[window], errors[window] + inputs[window], frequency, period)


def transfer_gain(parameters, settings, frequency, ratio=8, lock_point=0.0, noise=NOISE, seeds=TRANSFER_SEEDS,
                  amplitude=TRANSFER_AMPLITUDE):
    """Magnitude of the jitter transfer at one frequency, the mean of the runs' complex transfers."""
    if not seeds:
        raise figures.FigureError("the transfer needs at least one seed")
    values = [transfer(parameters, settings, frequency, ratio, lock_point, noise, seed, amplitude) for seed in seeds]
    return abs(sum(values) / len(values))


def bandwidth(parameters, settings, ratio=8, lock_point=0.0, noise=NOISE, seeds=TRANSFER_SEEDS, progress=None,
              amplitude=TRANSFER_AMPLITUDE):
    """Effective bandwidth in MHz, from the jitter transfer over the frequency grid."""
    gains = []
    for frequency in TRANSFER_FREQUENCIES:
        gains.append(transfer_gain(parameters, settings, frequency, ratio, lock_point, noise, seeds, amplitude))
        if progress:
            progress(f"transfer at {frequency * 1e-6:.3g} MHz, lock point {lock_point * 1e12:+.0f} ps: "
                     f"{gains[-1]:.3f}")
        if gains[-1] < 0.5:
            break
    return figures.bandwidth_mhz(TRANSFER_FREQUENCIES[:len(gains)], gains), gains


def entry_cycles(parameters, settings, ratio=8, lock_point=0.0, code_error=0, error=0.0, noise=NOISE, seed=SEED):
    """Cycles from the aligned start until the phase error stays within 100 ps of the lock point."""
    loop = Tracking(parameters, settings, ratio=ratio, lock_point=lock_point, noise=noise,
                    seed=seed, code_error=code_error, error=error)
    errors = loop.run(ENTRY_CYCLES) - loop.analog.lock_point
    return figures.relock_cycles(list(errors), 0, ENTRY_LIMIT), errors


def cpu_seconds():
    """User and system time of this process and its children."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Limit cycle and bandwidth of the tracking law in the model")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--ratios", default="8", help="comma-separated ratios for the worst over M")
    parser.add_argument("--law-only", action="store_true", help="print the stand-in's figures only, not the rows'")
    options = parser.parse_args(arguments)
    try:
        parameters = Parameters.load(options.corner)
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    ratios = [int(ratio) for ratio in options.ratios.split(",")]

    def progress(text):
        print(f"model: {text}", flush=True)

    progress(f"corner {parameters.corner}, law floor {LAW.floor}, ceiling {LAW.ceiling}, "
             f"kick ceiling {LAW.kick_ceiling}, kick unit {parameters.kick_unit * 1e12:.3f} ps, "
             f"ring {parameters.jitter * 1e12:.2f} ps and detector {parameters.detector_noise * 1e12:.2f} ps rms")

    # Lock with the noise on, and the limit cycle with the ring silent, at each lock point and ratio
    worst_limit, worst_full, worst_rms, longest, floor_share, near_share = {}, 0.0, 0.0, 0, 1.0, 1.0
    for ratio in ratios:
        for lock_point in LOCK_POINTS:
            value = limit_cycle(parameters, LAW, ratio=ratio, lock_point=lock_point)
            worst_limit[ratio] = max(worst_limit.get(ratio, 0.0), value)
            lock = lock_figures(parameters, LAW, ratio=ratio, lock_point=lock_point)
            progress(f"lock at M = {ratio}, lock point {lock_point * 1e12:+.0f} ps: limit cycle {value:.1f} ps, "
                     f"with the noise {lock['rms_ps']:.1f} ps rms and {lock['pp_ps']:.1f} ps pp, longest run "
                     f"{lock['longest_run']}, floor {lock['floor_share']:.3f}, floor or one above "
                     f"{lock['near_share']:.3f}")
            if ratio == 8:
                worst_full = max(worst_full, lock["pp_ps"])
                worst_rms = max(worst_rms, lock["rms_ps"])
            longest = max(longest, lock["longest_run"])
            floor_share = min(floor_share, lock["floor_share"])
            near_share = min(near_share, lock["near_share"])

    # Bandwidth at each lock point, at M = 8
    worst_bandwidth = 0.0
    for lock_point in LOCK_POINTS:
        value, _ = bandwidth(parameters, LAW, lock_point=lock_point, progress=progress)
        progress(f"bandwidth at lock point {lock_point * 1e12:+.0f} ps: {value:.2f} MHz")
        worst_bandwidth = max(worst_bandwidth, value)

    # Tracking from the search's residual at M = 8, a run that never settles counting as its length
    worst_entry = 0
    for lock_point in LOCK_POINTS:
        for code_error in ENTRY_CODE_ERRORS:
            for error in ENTRY_ERRORS:
                try:
                    cycles, _ = entry_cycles(parameters, LAW, lock_point=lock_point, code_error=code_error,
                                             error=error)
                except figures.NotSettledError:
                    cycles = ENTRY_CYCLES
                worst_entry = max(worst_entry, cycles)
        progress(f"tracking from the residual at lock point {lock_point * 1e12:+.0f} ps: {worst_entry} cycles "
                 f"at worst")

    # Print the stand-in's figures under their own names, since the rows take the RTL's
    print(f"law_limit_cycle_ps = {worst_limit[8] if 8 in worst_limit else max(worst_limit.values()):.3f}")
    if len(ratios) > 1:
        print(f"law_limit_cycle_worst_ratio_ps = {max(worst_limit.values()):.3f}")
    print(f"law_noise_pp_ps = {worst_full:.3f}")
    print(f"law_noise_rms_ps = {worst_rms:.3f}")
    print(f"law_longest_run = {longest}")
    print(f"law_floor_share = {floor_share:.4f}")
    print(f"law_near_floor_share = {near_share:.4f}")
    print(f"law_bandwidth_mhz = {worst_bandwidth:.3f}")
    print(f"law_tracking_cycles = {worst_entry}")

    # Take the rows' figures from the shipped logic closed around the model
    if options.law_only:
        print(f"model: {cpu_seconds():.1f} s CPU, the rows' figures from the RTL were not run", flush=True)
        return 0
    from . import cocotb_loop
    rtl = cocotb_loop.rtl_figures(parameters.corner, progress=lambda text: print(text, flush=True))
    missing = [name for name in RTL_FIGURES if name not in rtl]
    for name in RTL_FIGURES:
        if name in rtl:
            print(f"{name} = {rtl[name]:.3f}")
    print(f"model: {cpu_seconds():.1f} s CPU", flush=True)
    if missing:
        print(f"model: no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # Yield the cores to the loop bench, whose transistor runs beside this one set CI's wall time
    os.nice(NICENESS)
    sys.exit(main())
