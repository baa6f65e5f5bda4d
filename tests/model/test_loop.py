# Tracking loop tests

import numpy as np
import pytest

from model import AnalogError, Parameters, run
from model.analog import Analog
from model.law import Settings
from model.loop import ALIGN, Tracking, cycle

QUIET = dict(ring=0.0)


@pytest.mark.parametrize("offset", [-60e-12, 60e-12])
def test_loop_locks_at_the_lock_point(offset):
    loop = Tracking(Parameters.load("tt"), Settings(), lock_point=offset, noise=QUIET)
    errors = loop.run(500)[300:]
    mean = np.mean(errors) - loop.analog.lock_point
    print(f"offset {offset * 1e12:+.0f} ps: mean {mean * 1e12:+.1f} ps from the lock point, "
          f"{np.ptp(errors) * 1e12:.1f} ps pp")
    assert abs(mean) < 5e-12
    assert np.ptp(errors) < 40e-12


@pytest.mark.parametrize("code_error, error", [(2, 100e-12), (-2, -100e-12), (2, -100e-12), (-2, 100e-12)])
def test_tracking_from_the_search_residual(code_error, error):
    cycles, errors = run.entry_cycles(Parameters.load("slow"), Settings(), code_error=code_error, error=error,
                                      noise=QUIET)
    print(f"code {code_error:+d}, error {error * 1e12:+.0f} ps: {cycles} cycles")
    assert abs(errors[0]) > 80e-12
    assert cycles <= 7


def test_entry_error_lands_where_asked():
    loop = Tracking(Parameters.load("tt"), Settings(kick_per_code=0), noise=dict(detector=0.0, ring=0.0),
                    error=100e-12)
    first = loop.step() - loop.analog.lock_point
    # The gear's first falling edge moves fine-2 by its first step for half a cycle
    assert first == pytest.approx(100e-12, abs=10e-12)


def test_jitter_transfer_passes_slow_tones_and_stops_fast_ones():
    p = Parameters.load("tt")
    low = run.transfer_gain(p, Settings(), 0.5e6)
    high = run.transfer_gain(p, Settings(), 12.5e6)
    print(f"gain {low:.3f} at 0.5 MHz, {high:.3f} at 12.5 MHz")
    assert low == pytest.approx(1.0, abs=0.15)
    assert high < 0.4


def test_cycle_passes_the_logic_codes():
    analog = Analog(Parameters.load("tt"), bias_on=True)

    class Logic:
        def __init__(self, codes):
            self.codes = codes
            self.seen = []

        def negedge(self, inputs):
            self.seen.append(inputs)
            return self.codes

    good = Logic(dict(coarse=9, fine1=5, fine2=22, kick_weight=0))
    inputs = cycle(analog, good, dict(ALIGN, m=7))
    assert good.seen == [inputs]
    with pytest.raises(AnalogError):
        cycle(analog, Logic(dict(coarse=9, fine1=5)), dict(ALIGN, m=7))


def test_run_fails_without_a_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert run.main([]) != 0
    assert run.main(["--corner", "nowhere"]) != 0


# The first RTL gear and the loop bench's settling run at tt (build/work/loop/tt_r, CI run of
# commit 1acceee): fine-2 code 5 ns after each reference edge from the first, and the worst phase
# error against the detector's clock over the ten judged cycles.
SETTLE_CODES = [26, 26, 25, 25, 24, 24, 23, 23, 22, 22, 21, 21, 20, 20, 19, 19, 18, 18, 17, 17, 16, 16, 15, 15,
                15, 15, 15, 16, 16, 16, 16, 17, 17, 18, 18, 19, 19, 20, 20, 21, 21, 22, 22, 23, 23, 24, 24, 25,
                25, 26]
SETTLE_ERROR = 1179.08e-12


class FirstGear:
    """Four fractional bits, shift 0 to 3 from 3, one kick unit, no sigma-delta."""

    def __init__(self, fine2):
        self.integral = fine2 * 16
        self.shift = 3
        self.run = 0
        self.last = None
        self.updates = False

    def negedge(self, inputs):
        if self.updates:
            early = bool(inputs["early"])
            if self.last is not None and early != self.last:
                self.run, self.shift = 1, max(0, self.shift - 1)
            elif self.run == 7:
                self.run, self.shift = 0, min(3, self.shift + 1)
            else:
                self.run += 1
            step = 1 << self.shift
            self.integral = min(48 * 16, self.integral + step) if early else max(0, self.integral - step)
            self.last = early
        self.updates = True
        return dict(coarse=9, fine1=5, fine2=self.integral >> 4, kick_weight=1)


def test_model_repeats_the_loop_bench_settling_run():
    # The settling run's ring is the fit alone with a one-step kick, started 1 ns late
    p = Parameters.load("tt")
    p = p.with_values(top=0.0, kick_unit=p.fine2)
    analog = Analog(p, noise=dict(detector=0.0, ring=0.0), bias_on=True)
    gear = FirstGear(26)
    controls = dict(ALIGN, track=1, m=7)
    analog.negedge(dict(coarse=9, fine1=5, fine2=26, kick_weight=1))

    # Start on edge 0, 1 ns late, and take the first decision one edge on
    cycle(analog, gear, controls)
    analog.shift(1e-9)
    codes, errors = [26, 26], []
    for _ in range(51):
        inputs = cycle(analog, gear, controls)
        codes.append(gear.integral >> 4)
        errors.append(inputs["phase_error"] + p.twin_error)
    worst = max(abs(error) for error in errors[40:50])
    print(f"worst of the judged cycles {worst * 1e12:.0f} ps against {SETTLE_ERROR * 1e12:.0f} ps")
    assert codes[:len(SETTLE_CODES)] == SETTLE_CODES
    assert worst == pytest.approx(SETTLE_ERROR, rel=0.1)
