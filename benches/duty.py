"""Duty cycle of the free-running ring, from the duty bench's waves."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from phase_error import MeasurementError, column, print_bench_figures, rising_edges  # noqa: E402

SKIPPED = 3
JUDGED = 8
NETS = (("xdco.line64", "line"), ("clk", "clk"), ("clk_out", "out"))


# Edges

def falling_edges(time, voltage, vdd):
    return rising_edges(time, vdd - voltage, 0.3 * vdd, 0.7 * vdd)


def duty(time, voltage, vdd, skipped=SKIPPED, judged=JUDGED):
    """Mean high time over the mean period of judged whole periods after skipped ones.

    Each period runs from a rising edge to the next, and its high time ends on the one
    falling edge between them. Returns the duty in percent and the mean period in s.
    """
    rises = rising_edges(time, voltage, 0.3 * vdd, 0.7 * vdd)
    falls = falling_edges(time, voltage, vdd)
    if len(rises) < skipped + judged + 1:
        raise MeasurementError(f"{len(rises)} rising edges, {skipped + judged + 1} needed")
    starts = rises[skipped:skipped + judged + 1]
    high = 0.0
    for first, second in zip(starts[:-1], starts[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise MeasurementError(
                f"{len(inside)} falling edges between rises at {first:.4e} and {second:.4e} s")
        high += inside[0] - first
    span = starts[-1] - starts[0]
    return 100.0 * high / span, span / judged


def measure(waves):
    """Duty and frequency of the line end, clk and clk_out, and the buffers' shifts."""
    time = column(waves, "time")
    vdd = float(np.median(column(waves, "vdd")))
    if vdd < 0.5:
        raise MeasurementError(f"supply of {vdd:.3f} V")
    figures = {}
    for net, name in NETS:
        percent, period = duty(time, column(waves, net), vdd)
        figures[f"duty_{name}_pct"] = percent
        figures[f"freq_{name}_mhz"] = 1e-6 / period
    figures["clk_buffer_shift_points"] = figures["duty_clk_pct"] - figures["duty_line_pct"]
    figures["out_buffer_shift_points"] = figures["duty_out_pct"] - figures["duty_clk_pct"]
    figures["duty_error_points"] = abs(figures["duty_out_pct"] - 50.0)
    return figures


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="?", help="wrdata file of the duty bench")
    args = parser.parse_args(argv)

    return print_bench_figures("duty", args.waves, "duty.dat", measure)


if __name__ == "__main__":
    sys.exit(main())
