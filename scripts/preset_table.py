"""TDC preset against the search's code, from the tdc and dco_ring benches at each condition."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/vertick.toml"
REFERENCE_PS = 20_000.0
RATIOS = (4, 5, 6, 7, 8)
LINE_CODES = 64
MIN_LAPS = 8

# Register reset values and the search's window, as the logic holds them
K_RESET = 12
G_RESET = 6
WINDOW_LOW = 12
WINDOW_CODES = 32

# Conditions: the specification's corners and the crossings of its ranges
CONDITIONS = {
    "tt": ["--corner", "tt"],
    "slow": ["--corner", "slow"],
    "fast": ["--corner", "fast"],
    "slow_cold": ["--corner", "slow", "--at", "temp=-40"],
    "fast_hot": ["--corner", "fast", "--at", "vdd=1.14", "--at", "temp=125"],
}
BENCHES = ("tdc", "dco_ring")
FIGURES = {"tdc": ("laps", "pos", "tdc_failures"), "dco_ring": ("period_ns_code0", "coarse_step_ps")}


class TableError(Exception):
    pass


# Logic's arithmetic

def count(laps, pos, g_quarter=G_RESET):
    """N as the logic decodes it: laps and position in quarter cells, the quarters dropped."""
    return (laps * (64 + g_quarter) + 4 * pos) >> 2


def estimate(n, ratio):
    """Shift-and-average estimate of N / 2M: exact at 4 and 8, the mean of N/8 and N/16 between."""
    if ratio == 4:
        return n >> 3
    if ratio == 8:
        return n >> 4
    if ratio in (5, 6, 7):
        return ((n >> 3) + (n >> 4)) >> 1
    raise TableError(f"M = {ratio} is outside 4 to 8")


def preset(laps, pos, ratio, k_offset=K_RESET, g_quarter=G_RESET):
    """Preset before the clamp, whether the decode accepts it, and the search window's lowest code."""
    difference = estimate(count(laps, pos, g_quarter), ratio) - k_offset
    accepted = (-(WINDOW_CODES - 1 - WINDOW_LOW) <= difference <= LINE_CODES - 1 + WINDOW_LOW
                and laps >= MIN_LAPS)
    clamped = min(max(difference, 0), LINE_CODES - 1)
    return difference, accepted, clamped - WINDOW_LOW


def search_code(ratio, half_period_ps, coarse_ps):
    """Highest coarse code whose ring, fine codes at zero, is still fast for ratio M, or -1 for none."""
    target = REFERENCE_PS / (2 * ratio)
    return min(LINE_CODES - 1, math.floor((target - half_period_ps) / coarse_ps))


def rows(figures, k_offset=K_RESET, g_quarter=G_RESET):
    """One row a condition and ratio: preset, acceptance, code and its margins inside the window."""
    table = []
    for name, values in figures.items():
        laps, pos = values["laps"], values["pos"]
        half = values["period_ns_code0"] * 1e3 / 2
        for ratio in RATIOS:
            difference, accepted, bottom = preset(laps, pos, ratio, k_offset, g_quarter)
            code = search_code(ratio, half, values["coarse_step_ps"])
            table.append(dict(condition=name, ratio=ratio, n=count(laps, pos, g_quarter), preset=difference,
                              accepted=accepted, code=code, below=code - bottom,
                              above=bottom + WINDOW_CODES - 1 - code))
    return table


def worst(table):
    """The row with the least margin to either end of its window, refused presets first."""
    if not table:
        raise TableError("no rows to judge")
    return min(table, key=lambda row: (row["accepted"], min(row["below"], row["above"])))


# Bench logs

def read_figures(log_path, names):
    """Each named figure printed once as 'name = number' in an ngspice log."""
    path = Path(log_path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    text = path.read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise TableError(f"{path} prints {name} {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise TableError(f"{path} prints {name} = {found[0]}, which is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path} prints {name} = {found[0]}")
        values[name] = value
    return values


def bench_log(folder, bench):
    logs = sorted(Path(folder).glob(f"spec/{bench}/*/run.log"))
    if len(logs) != 1:
        raise TableError(f"{folder} holds {len(logs)} {bench} logs, not one")
    return logs[0]


def condition_figures(folder, name):
    """The TDC's reading and the ring's code 0 half period and coarse step at one condition."""
    values = {}
    for bench in BENCHES:
        values.update(read_figures(bench_log(Path(folder) / f"{bench}_{name}", bench), FIGURES[bench]))
    if values["tdc_failures"] != 0:
        raise TableError(f"the tdc bench at {name} reports {values['tdc_failures']:.0f} failures")
    for figure in ("laps", "pos"):
        if values[figure] != int(values[figure]) or values[figure] < 0:
            raise TableError(f"{figure} = {values[figure]} at {name} is not a count")
        values[figure] = int(values[figure])
    if values["period_ns_code0"] <= 0 or values["coarse_step_ps"] <= 0:
        raise TableError(f"the ring at {name} gives no positive period and step")
    return values


# Runs

def simulate(folder, bench, name):
    """One signoff sim on one core, returning its CPU time."""
    out = Path(folder) / f"{bench}_{name}"
    command = ["signoff", "sim", CONFIG, bench, "-j", "1", "--out", str(out), *CONDITIONS[name]]
    with open(Path(folder) / f"{bench}_{name}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    if os.waitstatus_to_exitcode(status) != 0:
        raise TableError(f"{bench} at {name} failed, see {out}.log")
    return cpu


def run_all(folder, pool):
    """Every bench at every condition, the longer ring runs first, each run's CPU printed as it ends."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    jobs = [(bench, name) for bench in reversed(BENCHES) for name in CONDITIONS]
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=pool) as executor:
        futures = {executor.submit(simulate, folder, bench, name): (bench, name) for bench, name in jobs}
        for future in concurrent.futures.as_completed(futures):
            bench, name = futures[future]
            try:
                print(f"preset table: {bench} at {name} done, {future.result():.0f} s CPU", flush=True)
            except TableError as error:
                print(f"preset table: {error}", flush=True)
                failed.append(f"{bench} at {name}")
    if failed:
        raise TableError(f"runs failed: {', '.join(failed)}")


def markdown(table):
    lines = ["| Condition | N | M | Preset | Accepted | Search's code | Codes below it in the window | Codes above it |",
             "|---|---|---|---|---|---|---|---|"]
    for row in table:
        lines.append(f"| {row['condition']} | {row['n']} | {row['ratio']} | {row['preset']} | "
                     f"{'yes' if row['accepted'] else 'no'} | {row['code']} | {row['below']} | {row['above']} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "preset"), help="run folder")
    parser.add_argument("--run", action="store_true", help="run the benches first")
    parser.add_argument("--pool", type=int, default=os.cpu_count() or 1, help="runs at once, up to the cores")
    arguments = parser.parse_args()

    try:
        if arguments.run:
            start = time.time()
            pool = max(1, min(arguments.pool, os.cpu_count() or 1))
            print(f"preset table: {len(BENCHES) * len(CONDITIONS)} runs, {pool} at once, in {arguments.folder}",
                  flush=True)
            run_all(arguments.folder, pool)
            print(f"preset table: runs took {time.time() - start:.0f} s of wall time", flush=True)
        figures = {name: condition_figures(arguments.folder, name) for name in CONDITIONS}
        table = rows(figures)
    except TableError as error:
        print(f"preset table: {error}")
        return 1

    print(markdown(table))
    least = worst(table)
    print(f"preset table: least margin {min(least['below'], least['above'])} codes at {least['condition']}, "
          f"M = {least['ratio']}; {sum(not row['accepted'] for row in table)} presets refused")
    return 0 if all(row["accepted"] for row in table) else 1


if __name__ == "__main__":
    sys.exit(main())
