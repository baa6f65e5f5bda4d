# Synthetic loop waves
# Writes a wave file in the form that the loop bench's runs write (wrdata with wr_vecnames and
# wr_singlescale), from edge times, so the bench's judges can be run on known answers.

import numpy as np

VDD = 1.2
REFERENCE_PERIOD = 20e-9
EDGE = 40e-12


def logic_wave(rises, falls, start_high=False):
    """Corner points of a logic wave whose edges ramp over EDGE, each centred on its time."""
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for moment, new in sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls]):
        points += [(moment - EDGE / 2, level), (moment + EDGE / 2, new)]
        level = new
    return points


def clock_wave(rises, high=1e-9):
    """A clock that rises at each time and falls high seconds later."""
    rises = np.asarray(rises, dtype=float)
    return logic_wave(rises, rises + high)


def level_wave(changes, start=0):
    """A level that takes each (time, level) in turn, from start."""
    rises = [moment for moment, level in changes if level]
    falls = [moment for moment, level in changes if not level]
    return logic_wave(rises, falls, start_high=bool(start))


def write_waves(path, stop, vectors):
    """Write the vectors on one time grid through every corner point, up to stop.

    Each vector is a list of (time, value) corner points or a constant. Between its corner points a
    vector is linear, as ngspice's waves are read, so every crossing lies where it was placed.
    """
    grid = {0.0, stop}
    for points in vectors.values():
        if not np.isscalar(points):
            grid.update(moment for moment, _ in points if 0 <= moment <= stop)
    time = np.array(sorted(grid))
    columns = [time]
    for points in vectors.values():
        if np.isscalar(points):
            columns.append(np.full_like(time, float(points)))
        else:
            moments, values = zip(*points)
            columns.append(np.interp(time, moments, values))
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *vectors]) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")
    print(f"wrote {len(time)} rows of {', '.join(vectors)} to {path}", flush=True)
    return path
