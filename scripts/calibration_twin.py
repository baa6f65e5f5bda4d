"""Twin error of one calibration run of the whole top.

Builds one run of the loop bench's calibration deck (scripts/loop_bench.py): the whole analog top
as transistors with the logic holding the codes and the kick off, the ring started on the first
reference edge with acq low, so it runs free as in tracking. The twin bench's measurement
(benches/twin.py) then reads div against the detector's clock after that aligned start. The
figure is the loop bench's calibration_twin_signed_ps, from one run in place of a calibration.
"""

import argparse
import sys
from pathlib import Path

import loop_bench
from loop_bench import BenchError
from phase_error import MeasurementError

# Codes of the twin bench at each corner
# The twin bench runs these codes, near 400 MHz, so the two benches compare the same ring.
TWIN_BENCH_CODES = {
    "tt": dict(coarse=10, fine1=4, fine2=24),
    "slow": dict(coarse=3, fine1=4, fine2=24),
    "fast": dict(coarse=18, fine1=4, fine2=24),
}


def parse_codes(text):
    """Codes given as coarse,fine1,fine2."""
    words = text.split(",")
    if len(words) != 3:
        raise argparse.ArgumentTypeError(f"codes {text!r} are not coarse,fine1,fine2")
    try:
        coarse, fine1, fine2 = (int(word) for word in words)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"codes {text!r} are not whole numbers") from error
    return dict(coarse=coarse, fine1=fine1, fine2=fine2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, choices=list(loop_bench.CORNERS))
    parser.add_argument("--folder", required=True, help="run folder, under the worktree's build/")
    parser.add_argument("--codes", type=parse_codes, help="coarse,fine1,fine2 (default: the twin bench's)")
    parser.add_argument("--step", type=float, help="largest time step in ps (default: the loop bench's)")
    arguments = parser.parse_args()

    # Take the corner's codes and time step
    codes = arguments.codes or TWIN_BENCH_CODES[arguments.corner]
    if arguments.step:
        loop_bench.RING_STEP[arguments.corner] = arguments.step * 1e-12
    step = loop_bench.RING_STEP[arguments.corner]
    print(f"calibration_twin: {arguments.corner}, codes {codes}, step {step * 1e12:.1f} ps, "
          f"folder {arguments.folder}", flush=True)

    try:
        setup = loop_bench.Setup(arguments.corner, arguments.folder, pool=1)
        loop_bench.check_probes()
        setup.codes.check(codes)

        # Settle the bias alone, then run the whole top once
        setup.bias = loop_bench.bias_levels(setup)
        print(f"calibration_twin: settled bias vbn {setup.bias['vbn']:.4f} V, vbp {setup.bias['vbp']:.4f} V",
              flush=True)
        name = "calibrate"
        setup.folder_for(name)
        deck = loop_bench.calibration_deck(setup, name, codes, loop_bench.CALIBRATION_STOP)
        folder = setup.run(name, deck, "calibrate")

        # Check the start and read the twin's figures
        waves = loop_bench.read_waves(folder)
        loop_bench.check_start(setup, waves, "xana.", name)
        figures = loop_bench.twin_error(waves, setup.vdd)
    except (BenchError, MeasurementError, KeyError, OSError) as error:
        print(f"calibration_twin: {error}", file=sys.stderr)
        return 1
    finally:
        if "setup" in locals():
            setup.pool.shutdown()

    # Print the figures as the twin bench names them
    for key, value in figures.items():
        print(f"{key} = {value:.3f}", flush=True)
    print(f"step_ps = {step * 1e12:.3f}")
    for kind, seconds in setup.cpu.items():
        print(f"cpu_{kind}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
