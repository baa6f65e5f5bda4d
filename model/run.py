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
# The ring's budget jitter is left out, because it lowers a bang-bang loop's gain and would hide
# both the limit cycle and the highest bandwidth. The detector keeps its budget noise.
OFFSETS = (-60e-12, 0.0, 60e-12)
SEED = 1
LOCK_NOISE = dict(ring=0.0)

# Limit cycle: settle, then take the peak-to-peak over a window
SETTLE_CYCLES = 300
LIMIT_CYCLES = 500

# Jitter transfer: a small sinusoidal reference phase at each frequency, over a whole number of
# its periods. 2000 cycles hold a whole number of periods at every frequency below.
TRANSFER_AMPLITUDE = 5e-12
TRANSFER_CYCLES = 2000
TRANSFER_FREQUENCIES = (0.5e6, 1e6, 2e6, 3.125e6, 4e6, 5e6, 6.25e6, 8e6, 10e6, 12.5e6)

# Tracking from the search's residual
ENTRY_CODE_ERRORS = (-2, 0, 2)
ENTRY_ERRORS = (-100e-12, 0.0, 100e-12)
ENTRY_LIMIT = 100e-12
ENTRY_CYCLES = 60


def limit_cycle(parameters, settings, ratio=8, offset=0.0, noise=LOCK_NOISE, seed=SEED):
    """Peak-to-peak phase error in lock, after settling from the nearest whole code."""
    loop = Tracking(parameters, settings, ratio=ratio, lock_point=offset, noise=noise, seed=seed)
    errors = loop.run(SETTLE_CYCLES + LIMIT_CYCLES)
    return figures.limit_cycle_ps(errors[SETTLE_CYCLES:])


def transfer_gain(parameters, settings, frequency, ratio=8, offset=0.0, noise=LOCK_NOISE, seed=SEED,
                  amplitude=TRANSFER_AMPLITUDE):
    """Magnitude of the jitter transfer at one frequency."""
    period = parameters.reference_period
    start = SETTLE_CYCLES

    # Modulate the reference only after the loop has settled
    def reference(n):
        cycle = n - start
        return amplitude * math.sin(2 * math.pi * frequency * period * cycle) if cycle >= 0 else 0.0

    loop = Tracking(parameters, settings, ratio=ratio, lock_point=offset, noise=noise, seed=seed, reference=reference)
    errors = loop.run(start + TRANSFER_CYCLES)

    # The output phase is div's edge against the unmodulated edge, the phase error plus the input
    cycles = np.arange(1, len(errors) + 1)
    inputs = np.array([reference(n) for n in cycles])
    window = slice(start - 1, start - 1 + TRANSFER_CYCLES)
    gain = figures.transfer(inputs[window], errors[window] + inputs[window], frequency, period)
    return abs(gain)


def bandwidth(parameters, settings, ratio=8, offset=0.0, noise=LOCK_NOISE, seed=SEED, progress=None):
    """Effective bandwidth in MHz, from the jitter transfer over the frequency grid."""
    gains = []
    for frequency in TRANSFER_FREQUENCIES:
        gains.append(transfer_gain(parameters, settings, frequency, ratio, offset, noise, seed))
        if progress:
            progress(f"transfer at {frequency * 1e-6:.3g} MHz, offset {offset * 1e12:+.0f} ps: {gains[-1]:.3f}")
        if gains[-1] < 0.5:
            break
    return figures.bandwidth_mhz(TRANSFER_FREQUENCIES[:len(gains)], gains), gains


def entry_cycles(parameters, settings, ratio=8, offset=0.0, code_error=0, error=0.0, noise=None, seed=SEED):
    """Cycles from the aligned start until the phase error stays within 100 ps of the lock point."""
    loop = Tracking(parameters, settings, ratio=ratio, lock_point=offset, noise=noise, seed=seed,
                    code_error=code_error, error=error)
    errors = loop.run(ENTRY_CYCLES) - loop.analog.lock_point
    return figures.relock_cycles(list(errors), 0, ENTRY_LIMIT), errors


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Limit cycle and bandwidth of the tracking law in the model")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--ratios", default="8", help="comma-separated ratios for the worst over M")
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
             f"kick ceiling {LAW.kick_ceiling}, kick unit {parameters.kick_unit * 1e12:.3f} ps")

    # Limit cycle at each offset and ratio
    worst_limit = {}
    for ratio in ratios:
        for offset in OFFSETS:
            value = limit_cycle(parameters, LAW, ratio=ratio, offset=offset)
            progress(f"limit cycle at M = {ratio}, offset {offset * 1e12:+.0f} ps: {value:.1f} ps")
            worst_limit[ratio] = max(worst_limit.get(ratio, 0.0), value)

    # Bandwidth at each offset, at M = 8
    worst_bandwidth = 0.0
    for offset in OFFSETS:
        value, _ = bandwidth(parameters, LAW, offset=offset, progress=progress)
        progress(f"bandwidth at offset {offset * 1e12:+.0f} ps: {value:.2f} MHz")
        worst_bandwidth = max(worst_bandwidth, value)

    # Tracking from the search's residual at M = 8
    worst_entry = 0
    for offset in OFFSETS:
        for code_error in ENTRY_CODE_ERRORS:
            for error in ENTRY_ERRORS:
                cycles, _ = entry_cycles(parameters, LAW, offset=offset, code_error=code_error, error=error,
                                         noise=LOCK_NOISE)
                worst_entry = max(worst_entry, cycles)
        progress(f"tracking from the residual at offset {offset * 1e12:+.0f} ps: {worst_entry} cycles at worst")

    # Print the stand-in's figures under their own names, since the rows take the RTL's
    print(f"law_limit_cycle_ps = {worst_limit[8] if 8 in worst_limit else max(worst_limit.values()):.3f}")
    if len(ratios) > 1:
        print(f"law_limit_cycle_worst_ratio_ps = {max(worst_limit.values()):.3f}")
    print(f"law_bandwidth_mhz = {worst_bandwidth:.3f}")
    print(f"law_tracking_cycles = {worst_entry}")

    # Take the rows' figures from the shipped logic closed around the model
    from . import cocotb_loop
    rtl = cocotb_loop.rtl_figures(parameters.corner, progress=lambda text: print(text, flush=True))
    missing = [name for name in RTL_FIGURES if name not in rtl]
    for name in RTL_FIGURES:
        if name in rtl:
            print(f"{name} = {rtl[name]:.3f}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    print(f"model: {cpu:.1f} s CPU", flush=True)
    if missing:
        print(f"model: no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # Yield the cores to the loop bench, whose transistor runs beside this one set CI's wall time
    os.nice(NICENESS)
    sys.exit(main())
