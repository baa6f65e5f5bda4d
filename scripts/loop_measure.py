"""Loop bench measurements."""

import numpy as np

from phase_error import MeasurementError, phase_errors, rising_edges

# Digital levels as shares of the supply
LOW_LEVEL = 0.1
HIGH_LEVEL = 0.9


# Edges

def rising(time, voltage, vdd):
    """Rising edges between 30% and 70% of the supply."""
    return rising_edges(time, voltage, 0.3 * vdd, 0.7 * vdd)


def falling(time, voltage, vdd):
    """Falling edges between 70% and 30% of the supply."""
    return rising_edges(time, vdd - voltage, 0.3 * vdd, 0.7 * vdd)


# Ring figures

def ring_figures(time, reference, clock, divided, vdd):
    """Period, start latency and clk-to-div delay of a ring started on its first reference edge.

    The start latency is the time from the reference edge to the first falling clk edge less half
    a period, which is how the behavioural ring places its first edge.
    """
    reference_edges = rising(time, reference, vdd)
    clock_rises = rising(time, clock, vdd)
    clock_falls = falling(time, clock, vdd)
    divided_edges = rising(time, divided, vdd)
    if len(reference_edges) < 1:
        raise MeasurementError("the ring run has no reference edge")
    start_edge = reference_edges[0]
    clock_rises = clock_rises[clock_rises > start_edge]
    clock_falls = clock_falls[clock_falls > start_edge]
    if len(clock_rises) < 4 or len(clock_falls) < 1:
        raise MeasurementError(f"the ring made {len(clock_rises)} clk edges, 4 are needed")

    # Skip the first period, which starts from rest
    period = float(np.mean(np.diff(clock_rises[1:])))
    start = float(clock_falls[0] - start_edge - period / 2)

    figures = dict(period=period, start=start)
    divided_edges = divided_edges[divided_edges > start_edge]
    if len(divided_edges):
        before = clock_rises[clock_rises <= divided_edges[0]]
        if len(before) == 0:
            raise MeasurementError("div rose before any clk edge")
        figures["clk_to_div"] = float(divided_edges[0] - before[-1])
    return figures


def coarse_for_period(first, second, target):
    """Coarse code whose period, interpolated between two ring runs, is nearest target.

    Each argument is a pair of coarse code and period.
    """
    (code_a, period_a), (code_b, period_b) = sorted([first, second])
    if code_a == code_b:
        raise MeasurementError("two ring runs at one coarse code give no step")
    step = (period_b - period_a) / (code_b - code_a)
    if step <= 0:
        raise MeasurementError(f"a longer coarse code gives a shorter period ({step * 1e12:.2f} ps)")
    return step, code_a + (target - period_a) / step


# Start state

def start_state(time, waves, reference, settled, divider_state, stopped, vdd, margin=100e-12):
    """Bias error and logic levels just before the first reference edge.

    settled maps each bias vector to its settled value. divider_state maps each divider vector to
    the level of the wrap state, and stopped maps the ring's vectors to their level at rest.
    Returns the worst bias error in volts and a list of the vectors at the wrong level.
    """
    edges = rising(time, reference, vdd)
    if len(edges) == 0:
        raise MeasurementError("no reference edge to check the start at")
    instant = edges[0] - margin
    if instant < time[0]:
        raise MeasurementError("the first reference edge comes before the run")

    errors = [abs(float(np.interp(instant, time, waves[name])) - value) for name, value in settled.items()]
    if not errors:
        raise MeasurementError("no bias vector to check")
    wrong = []
    for name, level in {**divider_state, **stopped}.items():
        value = float(np.interp(instant, time, waves[name]))
        if (level and value < HIGH_LEVEL * vdd) or (not level and value > LOW_LEVEL * vdd):
            wrong.append(f"{name} at {value:.3f} V")
    return max(errors), wrong


def settled_values(time, waves, names, window, tolerance):
    """Final value of each named vector, checking that it moved less than tolerance over window."""
    if time[-1] - time[0] <= window:
        raise MeasurementError("the bias run is shorter than its settling window")
    inside = time >= time[-1] - window
    values = {}
    for name in names:
        tail = waves[name][inside]
        if np.ptp(tail) > tolerance:
            raise MeasurementError(
                f"{name} still moves {np.ptp(tail) * 1e3:.3f} mV over the last {window * 1e9:.0f} ns")
        values[name] = float(waves[name][-1])
    return values


# Drift of div against the detector clock

def drift(sample_edges, divided_edges, period):
    """Phase drift per reference cycle, by a straight-line fit over the given detector clock edges.

    Returns the drift in seconds per cycle (positive when div falls behind) and the phase errors.
    """
    errors = phase_errors(sample_edges, divided_edges, period)
    if len(errors) < 3:
        raise MeasurementError(f"{len(errors)} cycles give no drift, 3 are needed")
    cycles = np.arange(len(errors))
    slope, _ = np.polyfit(cycles, errors, 1)
    return float(slope), errors


def drift_scatter(errors):
    """Largest less smallest phase change a cycle over consecutive phase errors."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 3:
        raise MeasurementError(f"{len(errors)} cycles give no scatter of the drift, 3 are needed")
    return float(np.ptp(np.diff(errors)))


# Ring period in the whole top

def ring_periods(time, clock, start_edge, vdd, count):
    """Single periods of a ring started on start_edge, between its falling clk edges after its first period.

    The ring starts from rest with clk high, so its first falling clk edge ends the start latency
    and its second ends the first period, which starts from rest and is left out. Returns count
    periods from the second falling edge on.
    """
    falls = falling(time, clock, vdd)
    falls = falls[falls > start_edge][1:]
    if len(falls) < count + 1:
        raise MeasurementError(f"{len(falls)} falling clk edges after the ring's first period, "
                               f"{count + 1} are needed")
    return np.diff(falls[:count + 1])


def fine2_from_periods(period_a, code_a, period_b, code_b, target):
    """Period step of one fine-2 code and the fine-2 code whose period is target, from two runs."""
    if code_a == code_b:
        raise MeasurementError("two periods at one fine-2 code give no step")
    step = (period_b - period_a) / (code_b - code_a)
    if not step > 0:
        raise MeasurementError(f"a longer fine-2 code does not slow the ring ({step * 1e12:+.3f} ps a code)")
    return step, code_a + (target - period_a) / step


def step_spread(periods_a, code_a, periods_b, code_b):
    """Largest less smallest fine-2 step that the single periods of two runs give, over the mean step.

    Both runs start on the same reference edge, so each period of one run meets the divider in the
    same state as the same period of the other, and the load of the divider's count cancels from
    their difference. What is left is the scatter that the time step adds.
    """
    periods_a = np.asarray(periods_a, dtype=float)
    periods_b = np.asarray(periods_b, dtype=float)
    if len(periods_a) != len(periods_b) or len(periods_a) < 2:
        raise MeasurementError(f"runs of {len(periods_a)} and {len(periods_b)} periods give no spread of "
                               "the step, two equal counts of 2 or more are needed")
    if not (np.all(np.isfinite(periods_a)) and np.all(np.isfinite(periods_b))):
        raise MeasurementError("a single period is not a number")
    if code_a == code_b:
        raise MeasurementError("two runs at one fine-2 code give no step")
    steps = (periods_b - periods_a) / (code_b - code_a)
    mean = float(np.mean(steps))
    if not mean > 0:
        raise MeasurementError(f"a longer fine-2 code does not slow the ring ({mean * 1e12:+.3f} ps a code)")
    return float(np.ptp(steps) / mean)


# Judged cycles

def complete_clock(sample_edges, reference_edges, stop, period):
    """The detector clock's edges, carried on from the reference where the clock stopped.

    Where no clock edge follows a reference edge by the end of the run, the clock stopped. The
    missing edges are then placed after each later reference edge at the clock's median delay
    from the reference edge before it, so the loop's phase can still be judged. Returns the edges
    and the time of the last real clock edge, or None where the clock kept running.
    """
    sample_edges = np.asarray(sample_edges)
    reference_edges = np.asarray(reference_edges)
    if len(sample_edges) < 2:
        raise MeasurementError(f"the detector clock has {len(sample_edges)} edges, 2 are needed")
    last_reference = reference_edges[reference_edges < stop - 0.5 * period]
    if len(last_reference) == 0 or sample_edges[-1] > last_reference[-1]:
        return sample_edges, None
    before = np.searchsorted(reference_edges, sample_edges) - 1
    if min(before) < 0:
        raise MeasurementError("a detector clock edge comes before any reference edge")
    delay = float(np.median(sample_edges - reference_edges[before]))
    if not 0 < delay < 0.5 * period:
        raise MeasurementError(f"the detector clock follows the reference by {delay * 1e12:.0f} ps")
    later = last_reference[last_reference > sample_edges[-1]]
    return np.concatenate([sample_edges, later + delay]), float(sample_edges[-1])


def judged_edges(sample_edges, stop, period, count):
    """The last count detector clock edges with a whole half cycle after them."""
    judged = sample_edges[sample_edges < stop - 0.5 * period][-count:]
    if len(judged) < count:
        raise MeasurementError(f"only {len(judged)} detector clock edges, {count} are needed")
    return judged


def count_ok(judged, divided_edges, period, ratio):
    """Whether div rose exactly once in every judged reference cycle, a whole count apart."""
    window = divided_edges[(divided_edges >= judged[0] - 0.5 * period)
                           & (divided_edges < judged[-1] + 0.5 * period)]
    if len(window) != len(judged):
        return False
    spacing = np.diff(window)
    return bool(np.all(np.abs(spacing - period) < period / (2 * ratio)))


def decisions(time, early, judged, vdd, delay):
    """The retimed decision of each judged edge, read delay after it."""
    if judged[-1] + delay > time[-1]:
        raise MeasurementError("the run ends before the last decision is retimed")
    return np.interp(judged + delay, time, early) > vdd / 2


# Kick against its expected size

def weight_wave(time, bits, vdd):
    """The kick weight in units at each time point, from its binary bit waves, least first."""
    if not bits:
        raise MeasurementError("no kick weight bit")
    weight = np.zeros(len(time))
    for index, bit in enumerate(bits):
        if len(bit) != len(time):
            raise MeasurementError(f"kick weight bit {index} has {len(bit)} points, the run {len(time)}")
        weight += (np.asarray(bit) > vdd / 2) * 2 ** index
    return weight


def kick_phase(time, kick, weight, edges, vdd, scale):
    """Phase that the kick adds between consecutive edges.

    The kick lengthens the period by scale times its weight in units, as a share of the period,
    for as long as it is high, so each cycle's phase is scale times the integral of the weight
    over the time the kick was high.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasurementError("the kick's phase needs two edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("an edge lies outside the run")
    acting = (np.asarray(kick) > vdd / 2) * np.asarray(weight, dtype=float)
    grid = np.union1d(time, edges)
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(grid) * np.interp(grid[:-1], time, acting,
                                                                              left=0.0, right=0.0))])
    at_edges = np.interp(edges, grid, cumulative)
    return scale * np.diff(at_edges)


def kick_ratio(errors, early, expected):
    """Measured over expected difference of the phase change after early and after late decisions.

    errors holds the phase error at each judged edge, early the decision taken at it, and expected
    the phase that the kick should add in each cycle that follows an edge. Returns None where the
    decisions all went one way, since then no difference shows.
    """
    errors = np.asarray(errors, dtype=float)
    early = np.asarray(early, dtype=bool)
    expected = np.asarray(expected, dtype=float)
    if len(errors) != len(early) or len(expected) != len(errors) - 1 or len(errors) < 3:
        raise MeasurementError("the kick check needs a decision at every judged edge and a kick "
                               "between each pair")
    change = np.diff(errors)
    decided = early[:-1]
    if decided.all() or not decided.any():
        return None
    predicted = expected[decided].mean() - expected[~decided].mean()
    if predicted <= 0:
        raise MeasurementError(f"the kick after early decisions is expected to add {predicted * 1e12:.2f} ps, "
                               "not more than after late ones")
    return float((change[decided].mean() - change[~decided].mean()) / predicted)


def reversals(early):
    """Count of changes of decision between consecutive judged edges."""
    early = np.asarray(early, dtype=bool)
    return int(np.sum(early[1:] != early[:-1]))
