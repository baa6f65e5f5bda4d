"""CI's CPU in reference units."""

import argparse
import os
import sys
from pathlib import Path


class UnitError(Exception):
    pass


def stat_seconds(text, ticks):
    """CPU seconds of a process and of its waited children from its /proc stat line.

    The command name sits in parentheses and may hold spaces, so fields are counted after the
    last closing parenthesis: utime, stime, cutime and cstime are fields 14 to 17.
    """
    close = text.rfind(")")
    if close < 0:
        raise UnitError("the stat line has no command name")
    fields = text[close + 1:].split()
    if len(fields) < 15:
        raise UnitError(f"the stat line holds {len(fields)} fields after the name, 15 are needed")
    try:
        values = [int(field) for field in fields[11:15]]
    except ValueError as error:
        raise UnitError(f"the stat line's CPU fields are not counts: {error}") from None
    if ticks <= 0:
        raise UnitError(f"{ticks} clock ticks a second")
    return sum(values) / ticks


def units(total, reference):
    """Total CPU over the reference run's CPU."""
    if reference <= 0:
        raise UnitError(f"a reference run of {reference} s cannot serve as a unit")
    if total < reference:
        raise UnitError(f"CI's CPU of {total:.1f} s is less than its own reference run's {reference:.1f} s")
    return total / reference


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pid", type=int, required=True, help="the CI shell, whose waited children are counted")
    parser.add_argument("--reference", type=Path, required=True, help="file with the reference run's CPU seconds")
    arguments = parser.parse_args()
    try:
        reference = float(arguments.reference.read_text().strip())
        text = Path(f"/proc/{arguments.pid}/stat").read_text()
        total = stat_seconds(text, os.sysconf("SC_CLK_TCK"))
        count = units(total, reference)
    except (UnitError, ValueError, OSError) as error:
        print(f"ci: CPU units cannot be formed: {error}", file=sys.stderr)
        return 1
    cores = len(os.sched_getaffinity(0))
    print(f"ci: reference run {reference:.1f} s of CPU", flush=True)
    print(f"ci: CPU of the whole of CI {total:.1f} s, {total / 60:.1f} minutes, on {cores} cores", flush=True)
    print(f"ci: {count:.1f} reference units (budget 55)", flush=True)
    print(f"ci: {total / 2 / 60:.0f} minutes of wall time on 2 cores if the work packed perfectly", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
