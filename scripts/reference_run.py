"""CI's reference run."""

import argparse
import sys
from pathlib import Path

import loop_bench
import loop_measure
from loop_bench import BenchError
from phase_error import MeasurementError

# The reference deck is the loop bench's ring fit at coarse 4 at typical, 35 ns of the DCO,
# divider, output buffer and bias at the typical corner's step. CI's CPU is counted in units of
# this run's CPU on the same machine, because machines differ by a factor of two.
CORNER = "tt"
COARSE = 4

# A ring period outside this range means the deck lost its transistors or stalled, so the unit means nothing
PERIOD_RANGE = (0.5e-9, 2.5e-9)


def run(folder):
    """Run the reference deck and return its CPU seconds and the ring's period."""
    setup = loop_bench.Setup(CORNER, folder, pool=1)
    try:
        setup.bias = loop_bench.bias_levels(setup)
        codes = dict(coarse=COARSE, fine1=setup.codes.fine1_cells // 2, fine2=0)
        deck = loop_bench.ring_deck(setup, codes, loop_bench.FIT_COARSE_STOP)
        result = setup.run("reference", deck, "reference")
    finally:
        setup.pool.shutdown()
    waves = loop_bench.read_waves(result)
    loop_bench.check_start(setup, waves, "", "reference")
    figures = loop_measure.ring_figures(waves["time"], waves["v(ref)"], waves["v(clk)"], waves["v(div)"],
                                        setup.vdd)
    period = figures["period"]
    if not PERIOD_RANGE[0] <= period <= PERIOD_RANGE[1]:
        raise BenchError(f"the reference ring's period of {period * 1e12:.1f} ps lies outside "
                         f"{PERIOD_RANGE[0] * 1e12:.0f} to {PERIOD_RANGE[1] * 1e12:.0f} ps")
    return setup.cpu["reference"], period


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/ci/reference", help="run folder")
    parser.add_argument("--output", default="build/ci/reference_cpu_s", help="file that takes the CPU seconds")
    arguments = parser.parse_args()
    print(f"reference: ring fit deck at coarse {COARSE}, {CORNER}, in {arguments.folder}", flush=True)
    try:
        seconds, period = run(arguments.folder)
    except (BenchError, MeasurementError, KeyError, OSError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"{seconds:.3f}\n")
    print(f"reference: ring period {period * 1e12:.1f} ps", flush=True)
    print(f"reference: {seconds:.1f} s of CPU, one unit of CI's CPU", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
