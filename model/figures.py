# Loop figures

import math

import numpy as np


class FigureError(Exception):
    pass


class NotSettledError(FigureError):
    """The phase error is still outside the limit at the end of the run."""


def listed(values, least, what):
    """Values as a list of at least least entries, refusing none or too few."""
    if values is None:
        raise FigureError(f"no {what}")
    values = list(values)
    if len(values) < least:
        raise FigureError(f"{len(values)} {what}, {least} are needed")
    return values


def as_errors(phase_errors, least=2):
    """Phase errors as a finite float array, refusing a cycle without one."""
    values = listed(phase_errors, least, "phase errors")
    if any(value is None for value in values):
        raise FigureError("a cycle has no phase error, the ring did not run")
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FigureError(f"a phase error is not a number: {error}") from error
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise FigureError("the phase errors must be a list of finite numbers")
    return array


def limit_cycle_ps(phase_errors):
    """Peak-to-peak phase error in ps over the given cycles of lock."""
    errors = as_errors(phase_errors)
    return float(np.ptp(errors)) * 1e12


def relock_cycles(phase_errors, write_cycle, limit=100e-12):
    """Cycles from write_cycle until the phase error stays within limit to the end.

    phase_errors holds one value a reference cycle (None where the ring did not run) and must end
    with at least one cycle inside the limit.
    """
    if phase_errors is None:
        raise FigureError("no phase errors")
    values = list(phase_errors)
    if not isinstance(write_cycle, (int, np.integer)) or not 0 <= write_cycle < len(values):
        raise FigureError(f"write cycle {write_cycle!r} lies outside the {len(values)} cycles")
    if not limit > 0:
        raise FigureError("the limit must be positive")
    inside = []
    for value in values[write_cycle:]:
        if value is None:
            inside.append(False)
            continue
        try:
            number = float(value)
        except (TypeError, ValueError) as error:
            raise FigureError(f"a phase error is not a number: {value!r}") from error
        if not math.isfinite(number):
            raise FigureError("a phase error is not finite")
        inside.append(abs(number) < limit)
    if not inside[-1]:
        raise NotSettledError("the phase error is still outside the limit at the end of the run")
    outside = [i for i, ok in enumerate(inside) if not ok]
    return outside[-1] + 1 if outside else 0


def transfer(reference_phase, output_phase, frequency, period):
    """Complex gain from the reference's phase to the output's at one frequency, by lock-in.

    Both phases are in seconds, one value a reference cycle, and the run should hold a whole
    number of modulation periods. The mean and a straight-line drift are removed first.
    """
    reference_phase = as_errors(reference_phase, least=8)
    output_phase = as_errors(output_phase, least=8)
    if len(reference_phase) != len(output_phase):
        raise FigureError("the reference and output phases differ in length")
    if not 0 < frequency < 0.5 / period:
        raise FigureError(f"{frequency:.3g} Hz lies outside 0 to half the reference rate")
    cycles = np.arange(len(reference_phase))
    phasor = np.exp(-2j * np.pi * frequency * period * cycles)

    # Remove the mean and drift, which the lock-in would otherwise leak
    def project(values):
        trend = np.polyval(np.polyfit(cycles, values, 1), cycles)
        return np.sum((values - trend) * phasor)

    reference = project(reference_phase)
    if abs(reference) == 0:
        raise FigureError("the reference phase has no component at the frequency")
    return project(output_phase) / reference


def bandwidth_mhz(frequencies, gains):
    """-3 dB frequency of a jitter transfer in MHz.

    frequencies in Hz, ascending, and the magnitude of the transfer at each. The bandwidth is
    where the magnitude last falls through 1/sqrt(2), by interpolation on log frequency. The
    first point must lie inside the band and the last outside it.
    """
    frequencies = as_errors(frequencies, least=2)
    gains = np.abs(as_errors(gains, least=2))
    if len(frequencies) != len(gains):
        raise FigureError("the frequencies and gains differ in length")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise FigureError("the frequencies must be positive and ascending")
    corner = 1 / math.sqrt(2)
    if gains[0] < corner:
        raise FigureError(f"the transfer is already below -3 dB at {frequencies[0] * 1e-6:.3g} MHz")
    if gains[-1] >= corner:
        raise FigureError(f"the transfer is still above -3 dB at {frequencies[-1] * 1e-6:.3g} MHz")
    above = np.nonzero(gains >= corner)[0][-1]
    low, high = frequencies[above], frequencies[above + 1]
    fraction = (gains[above] - corner) / (gains[above] - gains[above + 1])
    return float(math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))) * 1e-6


def rms_ps(phase_errors):
    """Rms phase error in ps about zero, for errors already taken less the lock point."""
    errors = as_errors(phase_errors)
    return float(np.sqrt(np.mean(errors ** 2))) * 1e12


def as_decisions(decisions, least=2):
    """Decisions as a list of 0 and 1, refusing anything else."""
    values = listed(decisions, least, "decisions")
    clean = []
    for value in values:
        if isinstance(value, (bool, np.bool_)):
            value = int(value)
        if not isinstance(value, (int, np.integer)) or value not in (0, 1):
            raise FigureError(f"a decision is not 0 or 1: {value!r}")
        clean.append(int(value))
    return clean


def longest_run(decisions):
    """Length of the longest run of equal decisions."""
    values = as_decisions(decisions)
    longest = run = 1
    for previous, value in zip(values, values[1:]):
        run = run + 1 if value == previous else 1
        longest = max(longest, run)
    return longest


def level_share(levels, floor, above=0):
    """Share of the cycles with the gear's level at most above levels over the floor."""
    if levels is None:
        raise FigureError("no gear levels")
    values = list(levels)
    if not values:
        raise FigureError("no gear levels")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise FigureError(f"a gear level is not an integer: {value!r}")
        if value < floor:
            raise FigureError(f"gear level {value} lies below the floor {floor}")
    return sum(1 for value in values if value <= floor + above) / len(values)
