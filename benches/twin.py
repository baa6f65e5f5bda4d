"""Detector twin against the real start path, from the twin bench's waves."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from phase_error import MeasurementError, column, print_bench_figures, rising_edges  # noqa: E402

BIAS_SETTLED_V = 1e-3
BIAS_ON_V = 0.3


# Samples and edges

def value_at(time, voltage, instant):
    """Linear interpolation of a wave at one instant inside the run."""
    if instant < time[0] or instant > time[-1]:
        raise MeasurementError(f"instant {instant:.4e} s lies outside the run")
    return float(np.interp(instant, time, voltage))


def edges(waves, name, vdd):
    return rising_edges(column(waves, "time"), column(waves, name), 0.3 * vdd, 0.7 * vdd)


def falling_edges(time, voltage, vdd):
    return rising_edges(time, vdd - voltage, 0.3 * vdd, 0.7 * vdd)


# Start conditions

def check_start(waves, time, start, vdd):
    """Ring stopped, divider in its wrap state and bias settled at the start edge."""
    run = value_at(time, column(waves, "run"), start)
    clk = value_at(time, column(waves, "clk"), start)
    div = value_at(time, column(waves, "div"), start)
    tc = value_at(time, column(waves, "tc"), start)
    if run > 0.2 * vdd:
        raise MeasurementError(f"run is {run:.3f} V at the start edge, so the ring was not stopped")
    if clk < 0.8 * vdd:
        raise MeasurementError(f"clk is {clk:.3f} V at the start edge, so the ring was not at rest")
    if div < 0.8 * vdd or tc > 0.2 * vdd:
        raise MeasurementError(f"div {div:.3f} V and tc {tc:.3f} V at the start edge: not the wrap state")

    drift = {}
    for name in ("vbn", "vbp"):
        wave = column(waves, name)
        settled = wave[0]
        headroom = settled if name == "vbn" else vdd - settled
        if headroom < BIAS_ON_V:
            raise MeasurementError(f"{name} starts at {settled:.3f} V, so the bias is off")
        drift[name] = abs(value_at(time, wave, start) - settled)
        if drift[name] > BIAS_SETTLED_V:
            raise MeasurementError(
                f"{name} moved {drift[name] * 1e3:.2f} mV from its operating point by the start edge")
    return drift


# Twin error

def measure(waves, ratio, start=None):
    """Figures of one aligned start of ratio ring periods.

    The start edge is the one reference edge that finds go high, or the given start, the first
    reference edge at or after it, where go stays high for a free-running ring.

    The ring's period comes from its first ratio - 1 rising clk edges. The start edge is the one reference edge that finds go high. div's first rising edge after it
    must follow the ratio-th rising clk edge within half a clk period. sa_clk's edge is the first
    rising one after the next reference edge. The twin error is div less sa_clk, less the ring's
    own error over ratio periods, so it is positive when div comes after the detector's clock.
    """
    if ratio < 3:
        raise MeasurementError(f"ratio {ratio} is too small")
    time = column(waves, "time")
    vdd = float(np.median(column(waves, "vdd")))
    if vdd < 0.5:
        raise MeasurementError(f"supply of {vdd:.3f} V")

    # Find the start and the judged reference edge
    references = edges(waves, "ref", vdd)
    if start is None:
        go = column(waves, "go")
        armed = [t for t in references if value_at(time, go, t) > 0.5 * vdd]
        if len(armed) != 1:
            raise MeasurementError(f"{len(armed)} reference edges find go high, one was expected")
        start = armed[0]
    else:
        after = references[references >= start]
        if len(after) == 0:
            raise MeasurementError("no reference edge at or after the given start")
        start = after[0]
    later = references[references > start]
    if len(later) == 0:
        raise MeasurementError("no reference edge after the start")
    judged = later[0]
    reference_period = judged - start

    drift = check_start(waves, time, start, vdd)

    # Take the ring's period from the rising edges before the counting edge
    # The counting edge meets the divider in its last state, which loads clk differently, so the
    # buffer's delay on that edge belongs to the start path and not to the ring's period.
    clocks = edges(waves, "clk", vdd)
    clocks = clocks[clocks > start]
    if len(clocks) < ratio:
        raise MeasurementError(f"{len(clocks)} rising clk edges after the start, {ratio} needed")
    burst = clocks[:ratio]
    periods = np.diff(burst[:-1])
    period = (burst[-2] - burst[0]) / (ratio - 2)

    # Take div's first rising edge and check the edge that made it
    dividers = edges(waves, "div", vdd)
    dividers = dividers[dividers > start]
    if len(dividers) == 0:
        raise MeasurementError("div did not rise after the start")
    divider = dividers[0]
    if not burst[-1] < divider < burst[-1] + 0.5 * period:
        raise MeasurementError(
            f"div rose {(divider - burst[-1]) * 1e12:.1f} ps after clk edge {ratio}, not on it")
    divider_falls = falling_edges(time, column(waves, "div"), vdd)
    if not np.any((divider_falls > start) & (divider_falls < divider)):
        raise MeasurementError("div did not fall during the count")

    # Take sa_clk's rising edge in the judged cycle
    samples = edges(waves, "xdet.sa_clk", vdd)
    samples = samples[(samples > judged) & (samples < judged + 0.5 * reference_period)]
    if len(samples) == 0:
        raise MeasurementError("sa_clk did not rise within half a reference period of the judged edge")
    sample = samples[0]

    ring_error = ratio * period - reference_period
    signed = (divider - sample) - ring_error
    return {
        "twin_error_ps": abs(signed) * 1e12,
        "twin_error_signed_ps": signed * 1e12,
        "sa_clk_after_ref_ps": (sample - judged) * 1e12,
        "div_after_ref_ps": (divider - judged) * 1e12,
        "start_path_ps": (divider - start - ratio * period) * 1e12,
        "clk_period_ps": period * 1e12,
        "clk_period_spread_ps": (periods.max() - periods.min()) * 1e12,
        "counting_edge_shift_ps": ((burst[-1] - burst[-2]) - period) * 1e12,
        "ring_error_ps": ring_error * 1e12,
        "vbn_drift_mv": drift["vbn"] * 1e3,
        "vbp_drift_mv": drift["vbp"] * 1e3,
    }


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="?", help="wrdata file of the twin bench")
    parser.add_argument("--ratio", type=int, default=8)
    parser.add_argument("--start", type=float, help="judge the first reference edge at or after this time in s")
    args = parser.parse_args(argv)

    return print_bench_figures("twin", args.waves, "twin.dat",
                               lambda waves: measure(waves, args.ratio, start=args.start))


if __name__ == "__main__":
    sys.exit(main())
