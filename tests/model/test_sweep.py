# Law conditions and sweep tests

import pytest

from model import Parameters, run, sweep
from model.law import Settings
from model.loop import Tracking


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
@pytest.mark.parametrize("lock_point", [-60e-12, 0.0, 60e-12])
def test_tracking_takes_the_total_lock_point(corner, lock_point):
    p = Parameters.load(corner)
    loop = Tracking(p, Settings(), lock_point=lock_point)
    assert loop.analog.lock_point == pytest.approx(lock_point, abs=1e-18)


def test_floor_difference_of_a_known_kick():
    # Three units of 0.1 ps at M = 8 move 4.8 ps, and the integral's 2/32 code each way at 0.4 ps
    # a load moves 2 x 2/32 x 8 x 0.4 ps over half a cycle
    p = Parameters.load("tt").with_values(kick_unit=0.1e-12, fine2=0.4e-12)
    law = Settings(floor=1, ceiling=4, kick_ceiling=31)
    assert sweep.floor_difference_ps(p, law) == pytest.approx(4.8 + 0.4)
    assert sweep.floor_difference_ps(p, law, ratio=4) == pytest.approx(2.4 + 0.2)
    assert sweep.floor_difference_ps(p, Settings(floor=0, kick_ceiling=31)) == pytest.approx(1.6 + 0.2)


def test_kick_ratio_and_noise_scale():
    p = sweep.parameters_for("fast", kick_ratio=0.173)
    assert p.kick_unit == pytest.approx(0.173 * p.fine2)
    assert sweep.parameters_for("fast").kick_unit == Parameters.load("fast").kick_unit
    noise = sweep.noise_for(p, 0.5)
    assert noise == pytest.approx(dict(ring=0.5 * p.jitter, detector=0.5 * p.detector_noise))


def test_noise_lengthens_the_runs_and_raises_the_error():
    p = Parameters.load("tt")
    quiet = run.lock_figures(p, Settings(), noise=dict(ring=0.0))
    noisy = run.lock_figures(p, Settings())
    print(f"ring silent {quiet}, ring on {noisy}")
    assert noisy["rms_ps"] > 2 * quiet["rms_ps"]
    assert noisy["longest_run"] > quiet["longest_run"]
    assert quiet["near_share"] == 1.0


def test_designed_law_with_the_noise_on_at_tt():
    # The chosen law's lock at tt, M = 8 and a lock point of zero, seed 1 (note "Tracking law with the
    # ring's and the detector's noise")
    figures = run.lock_figures(Parameters.load("tt"), Settings())
    print(figures)
    assert figures["rms_ps"] < 15
    assert figures["near_share"] > 0.99
    assert run.limit_cycle(Parameters.load("tt"), Settings()) < 40


def test_bandwidth_needs_a_seed():
    with pytest.raises(run.figures.FigureError):
        run.transfer_gain(Parameters.load("tt"), Settings(), 1e6, seeds=())


def test_sweep_job_reports_a_kind_it_does_not_know():
    with pytest.raises(ValueError):
        sweep.job(dict(kind="nothing", corner="tt", law={}))


def test_noise_of_fills_in_the_budget():
    p = Parameters.load("slow")
    assert run.noise_of(p, run.NOISE) == dict(ring=p.jitter, detector=p.detector_noise)
    assert run.noise_of(p, run.LIMIT_NOISE) == dict(ring=0.0, detector=p.detector_noise)
    assert run.noise_of(p, dict(detector=0.5e-12)) == dict(ring=p.jitter, detector=0.5e-12)
