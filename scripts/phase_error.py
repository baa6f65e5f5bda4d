"""Loop phase error and supply power from ngspice wrdata files."""

import argparse
import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


# Waveform file

def read_waves(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    if len(header) < 2:
        raise MeasurementError(f"{path}: no header of vector names")

    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed line ({error})") from error

    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: expected {len(header)} columns in every row")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")

    return {name: data[:, index] for index, name in enumerate(header)}


def print_bench_figures(bench, path, file_name, measure):
    """Measure a bench's wave file and print its figures, as a signoff post script does.

    Without a path the file is file_name in $SIGNOFF_DIR. Returns the exit status.
    """
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print(f"{bench}: no wave file and no SIGNOFF_DIR", file=sys.stderr)
            return 1
        path = os.path.join(folder, file_name)

    print(f"{bench}: measuring {path}", flush=True)
    try:
        figures = measure(read_waves(path))
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        print(f"{bench}_measure_failed = 1")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


def column(waves, name):
    for key, values in waves.items():
        if key.lower() == name.lower() or key.lower() == f"v({name.lower()})":
            return values
    raise MeasurementError(f"no vector {name} in the waveform file")


# Edges

def rising_edges(time, voltage, low, high):
    """Times where voltage rises through the middle of low and high.

    An edge counts only once the signal has been below low since the last edge,
    so ringing near the threshold is not taken for a second edge.
    """
    middle = 0.5 * (low + high)
    edges = []
    armed = voltage[0] < low
    for i in range(1, len(time)):
        if voltage[i] < low:
            armed = True
        if armed and voltage[i - 1] < middle <= voltage[i]:
            fraction = (middle - voltage[i - 1]) / (voltage[i] - voltage[i - 1])
            edges.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
            armed = False
    return np.array(edges)


# Phase error

def phase_errors(reference_edges, feedback_edges, period):
    """Feedback edge time less the nearest reference edge, for each reference edge.

    A positive error means the feedback is late. A reference edge with no
    feedback edge within half a period is an error of the measurement.
    """
    if len(reference_edges) == 0:
        raise MeasurementError("no reference edge")
    if len(feedback_edges) == 0:
        raise MeasurementError("no feedback edge")

    errors = []
    for edge in reference_edges:
        nearest = feedback_edges[np.argmin(np.abs(feedback_edges - edge))]
        error = nearest - edge
        if abs(error) >= 0.5 * period:
            raise MeasurementError(f"no feedback edge within half a period of {edge:.4e} s")
        errors.append(error)
    return np.array(errors)


def worst_magnitude(values):
    if len(values) == 0:
        raise MeasurementError("no value to judge")
    return float(np.max(np.abs(values)))


# Supply power

def average_power(time, current, volts, start, stop):
    """Mean of volts times current between start and stop, by the trapezoid rule."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:.4e} to {stop:.4e} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.interp(window_time, time, current)
    charge = np.trapezoid(window_current, window_time)
    return abs(volts * charge / (stop - start))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("--reference", default="sample")
    parser.add_argument("--feedback", default="div")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--period", type=float, default=20e-9)
    parser.add_argument("--cycles", type=int, default=10)
    arguments = parser.parse_args()

    try:
        waves = read_waves(arguments.waves)
        time = column(waves, "time")
        low, high = 0.3 * arguments.vdd, 0.7 * arguments.vdd
        reference = rising_edges(time, column(waves, arguments.reference), low, high)
        feedback = rising_edges(time, column(waves, arguments.feedback), low, high)
        if len(reference) < arguments.cycles:
            raise MeasurementError(f"only {len(reference)} reference edges")
        errors = phase_errors(reference[-arguments.cycles:], feedback, arguments.period)
    except MeasurementError as error:
        print(f"phase_error: {error}", file=sys.stderr)
        return 1

    print(f"lock_error_ps = {worst_magnitude(errors) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
