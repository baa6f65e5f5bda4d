# Tracking law sweeps

import argparse
import json
import multiprocessing
import os
import sys
import time
from dataclasses import asdict
from pathlib import Path

from . import figures, run
from .law import Settings
from .parameters import Parameters

CORNERS = ("tt", "slow", "fast")

# Kick unit of the built kick bank in fine-2 loads (kick bench, schematic)
BUILT_KICK = dict(tt=0.158, slow=0.154, fast=0.173)


def parameters_for(corner, kick_ratio=None):
    """The corner's set, with the kick unit at a given share of a fine-2 load where asked."""
    parameters = Parameters.load(corner)
    if kick_ratio is not None:
        parameters = parameters.with_values(kick_unit=kick_ratio * parameters.fine2)
    return parameters


def noise_for(parameters, scale):
    """The ring's and the detector's budget noise scaled together."""
    return dict(ring=scale * parameters.jitter, detector=scale * parameters.detector_noise)


def floor_difference_ps(parameters, settings, ratio=8):
    """Phase an early decision moves less that moved by a late one in one cycle, at the floor.

    The kick acts for the whole cycle, 2 M k t_kick, and the integral's step of 2^F / 32 code each
    way acts from the falling edge on, half the cycle.
    """
    gear_weight = max(settings.kick_least, settings.kick_ceiling >> (settings.ceiling - settings.floor))
    kick = 2 * ratio * gear_weight * parameters.kick_unit
    integral = 2 * (2 ** settings.floor / 32) * 2 * ratio * parameters.fine2 / 2
    return (kick + integral) * 1e12


def job(task):
    """Run one case of a sweep, returning the task with its figures and CPU time."""
    began = time.process_time()
    parameters = parameters_for(task["corner"], task.get("kick_ratio"))
    settings = Settings(**task["law"])
    scale = task.get("scale", 1.0)
    noise = noise_for(parameters, scale)
    lock_point = task.get("lock_point", 0.0)
    ratio = task.get("ratio", 8)
    seed = task.get("seed", run.SEED)
    result = dict(task)
    try:
        if task["kind"] == "lock":
            result.update(run.lock_figures(parameters, settings, ratio, lock_point, noise, seed))
        elif task["kind"] == "limit":
            quiet = dict(noise, ring=0.0)
            result["limit_ps"] = run.limit_cycle(parameters, settings, ratio, lock_point, quiet, seed)
        elif task["kind"] == "bandwidth":
            seeds = tuple(task.get("seeds", run.TRANSFER_SEEDS))
            value, gains = run.bandwidth(parameters, settings, ratio, lock_point, noise, seeds,
                                         amplitude=task.get("amplitude", run.TRANSFER_AMPLITUDE))
            result.update(bandwidth_mhz=value, gains=[round(gain, 3) for gain in gains])
        elif task["kind"] == "entry":
            try:
                cycles, errors = run.entry_cycles(parameters, settings, ratio, lock_point, task["code_error"],
                                                  task["error"], noise, seed)
            except figures.NotSettledError:
                cycles = None
                errors = None
            result.update(cycles=cycles,
                          peak_ps=None if errors is None else float(max(abs(errors)) * 1e12))
        else:
            raise ValueError(f"unknown kind {task['kind']}")
    except figures.FigureError as error:
        result["failure"] = str(error)
    result["cpu_s"] = time.process_time() - began
    return result


def law_name(law):
    settings = Settings(**law)
    return (f"F{settings.floor} C{settings.ceiling} KC{settings.kick_ceiling} "
            f"U{settings.kick_per_code} L{settings.kick_least}")


def floor_tasks(laws, corners, scales, seeds):
    """Lock, limit cycle and bandwidth at the lock point of zero, for each law, corner and noise."""
    tasks = []
    for law in laws:
        for corner in corners:
            for scale in scales:
                base = dict(corner=corner, law=law, scale=scale, lock_point=0.0)
                tasks += [dict(base, kind="lock", seed=seed) for seed in seeds]
                tasks.append(dict(base, kind="bandwidth", seed=seeds[0]))
                if scale == scales[0]:
                    tasks.append(dict(base, kind="limit", seed=seeds[0]))
    return tasks


def target_tasks(law, corners, seeds, entry_seeds, ratios, kick_ratio=None):
    """Every target of the law at each corner and total lock point."""
    tasks = []
    for corner in corners:
        for lock_point in run.LOCK_POINTS:
            base = dict(corner=corner, law=law, lock_point=lock_point, kick_ratio=kick_ratio)
            for ratio in ratios:
                tasks += [dict(base, kind="lock", seed=seed, ratio=ratio) for seed in seeds]
                tasks.append(dict(base, kind="limit", ratio=ratio, seed=seeds[0]))
                for seed in entry_seeds:
                    for code_error in run.ENTRY_CODE_ERRORS:
                        for error in run.ENTRY_ERRORS:
                            tasks.append(dict(base, kind="entry", ratio=ratio, seed=seed, code_error=code_error,
                                              error=error))
            tasks.append(dict(base, kind="bandwidth", seed=seeds[0]))
    return tasks


def laws_from(text):
    """Laws as a JSON list of Settings fields."""
    laws = json.loads(text)
    for law in laws:
        Settings(**law).check()
    return laws


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Sweep the tracking law in the model's stand-in")
    parser.add_argument("stage", choices=("floor", "targets"))
    parser.add_argument("--laws", required=True, help="JSON list of Settings fields")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--scales", default="1,0.5", help="noise budget scales for the floor sweep")
    parser.add_argument("--seeds", default="1,2")
    parser.add_argument("--entry-seeds", default="1,2,3")
    parser.add_argument("--ratios", default="8")
    parser.add_argument("--kick-ratio", type=float, default=None, help="kick unit in fine-2 loads")
    parser.add_argument("--built-kick", action="store_true", help="the kick bank's measured unit at each corner")
    parser.add_argument("--compensate-built", action="store_true",
                        help="with --built-kick, take the kick's mean by the measured ratio")
    parser.add_argument("--pool", type=int, default=2)
    parser.add_argument("--output", required=True)
    options = parser.parse_args(arguments)

    laws = laws_from(options.laws)
    corners = options.corners.split(",")
    seeds = [int(seed) for seed in options.seeds.split(",")]
    if options.stage == "floor":
        scales = [float(scale) for scale in options.scales.split(",")]
        tasks = floor_tasks(laws, corners, scales, seeds)
    else:
        entry_seeds = [int(seed) for seed in options.entry_seeds.split(",")]
        ratios = [int(ratio) for ratio in options.ratios.split(",")]
        tasks = []
        for law in laws:
            if options.built_kick:
                for corner in corners:
                    own = dict(law, kick_per_code=1 / BUILT_KICK[corner]) if options.compensate_built else law
                    tasks += target_tasks(own, [corner], seeds, entry_seeds, ratios, BUILT_KICK[corner])
            else:
                tasks += target_tasks(law, corners, seeds, entry_seeds, ratios, options.kick_ratio)

    # Run the cases on the pool, one thread each, and keep every result
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    print(f"sweep: {len(tasks)} cases of {len(laws)} laws on {options.pool} processes", flush=True)
    cpu = 0.0
    with multiprocessing.Pool(options.pool) as pool, output.open("w") as handle:
        for count, result in enumerate(pool.imap(job, tasks), 1):
            cpu += result["cpu_s"]
            handle.write(json.dumps(result) + "\n")
            if count % 50 == 0 or count == len(tasks):
                print(f"sweep: {count} of {len(tasks)} cases, {cpu:.0f} s CPU", flush=True)
    print(f"sweep: {cpu:.1f} s CPU in the cases, results in {output}", flush=True)
    return 0


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    sys.exit(main())
