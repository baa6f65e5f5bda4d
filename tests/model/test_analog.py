# Analog side tests

import pytest

from model import Analog, AnalogError, Parameters
from model.tdc import Tdc

SILENT = dict(detector=0.0, ring=0.0)
IDLE = dict(go=0, acq=1, track=0, tdc_go=0, tdc_clear=0, bias_pd=0, m=7)


def controls(**changes):
    return dict(IDLE, **changes)


def codes_at(analog, offset, kick_weight=0):
    """Codes whose fine-2 lies offset codes from the one that gives T / M at ratio 8."""
    coarse, fine1, exact = analog.dco.codes_for(analog.period / 8)
    return dict(coarse=coarse, fine1=fine1, fine2=round(exact) + offset, kick_weight=kick_weight)


def aligned(corner="tt", offset=-10, lock_point=None, acq=1):
    """An analog side at the given codes, started on edge 0 with acq as given."""
    p = Parameters.load(corner)
    analog = Analog(p, lock_point=lock_point, noise=SILENT, bias_on=True)
    codes = codes_at(analog, offset)
    analog.negedge(codes)
    analog.posedge(controls(go=1, acq=acq))
    period = analog.dco.period(codes["coarse"], codes["fine1"], codes["fine2"])
    return analog, codes, period


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
@pytest.mark.parametrize("offset", [-10, 10])
def test_aligned_start_error_and_decision(corner, offset):
    analog, codes, period = aligned(corner, offset)
    inputs = analog.posedge(controls(acq=1))
    error = 8 * period - analog.period
    print(f"{corner}, fine-2 {offset:+d}: phase error {inputs['phase_error'] * 1e12:.2f} ps")
    assert inputs["phase_error"] == pytest.approx(error, abs=1e-15)
    assert abs(error) > 50e-12
    assert inputs["early"] == int(offset < 0)


def test_aligned_start_stops_after_the_count():
    # The M-th edge comes a start latency after edge 1, so the ring is seen stopped at edge 2
    analog, _, _ = aligned()
    analog.posedge(controls(acq=1))
    after = analog.posedge(controls(acq=1))
    assert not analog.ring.running
    assert analog.ring.count == 0
    assert after["phase_error"] is None
    # div rests high in the divider's wrap state
    assert after["early"] == 1 and after["div_late"] == 1


def test_free_running_ring_drifts_by_its_period_error():
    analog, _, period = aligned(offset=3, acq=0)
    errors = [analog.posedge(controls(go=1, acq=0))["phase_error"] for _ in range(5)]
    steps = [b - a for a, b in zip(errors, errors[1:])]
    assert analog.ring.running
    assert steps == pytest.approx([8 * period - analog.period] * 4, abs=1e-15)
    assert errors[0] == pytest.approx(8 * period - analog.period, abs=1e-15)


def test_lock_point_moves_the_decision():
    analog, _, _ = aligned(offset=-10, lock_point=-120e-12)
    assert analog.posedge(controls(acq=1))["early"] == 0
    analog, _, _ = aligned(offset=10, lock_point=120e-12)
    assert analog.posedge(controls(acq=1))["early"] == 1


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_lock_point_is_the_aperture_less_the_twin_unless_given(corner):
    p = Parameters.load(corner)
    assert Analog(p).lock_point == pytest.approx(p.aperture - p.twin_error, abs=1e-18)
    given = Analog(p, lock_point=-60e-12)
    assert given.lock_point == -60e-12
    assert given.detector.offset == pytest.approx(-60e-12 - p.aperture + p.twin_error, abs=1e-18)


@pytest.mark.parametrize("fine2, early, window_early, window_late", [
    (-10, 1, 1, 0),   # div about 76 ps ahead of a lock point of 0, past the 70 ps window
    (-8, 1, 0, 0),    # about 61 ps ahead, inside the window
    (8, 0, 0, 0),     # about 61 ps behind, inside
    (10, 0, 0, 1),    # about 76 ps behind, past the window
])
def test_window_samplers_flag_a_phase_outside_70_ps(fine2, early, window_early, window_late):
    analog, codes, period = aligned("tt", fine2, lock_point=0.0)
    inputs = analog.posedge(controls(acq=1))
    print(f"fine-2 {fine2:+d}: phase error {inputs['phase_error'] * 1e12:.1f} ps, window "
          f"{inputs['window_early']}{inputs['window_late']}")
    assert (inputs["early"], inputs["window_early"], inputs["window_late"]) == (early, window_early, window_late)


def test_window_follows_the_lock_point():
    # 76 ps ahead of zero is only 36 ps ahead of a lock point of -40 ps
    analog, _, _ = aligned("tt", -10, lock_point=-40e-12)
    inputs = analog.posedge(controls(acq=1))
    assert (inputs["early"], inputs["window_early"], inputs["window_late"]) == (1, 0, 0)


def test_ring_stopped_reads_the_run_latch_at_the_falling_edge():
    analog, _, _ = aligned(acq=0)
    running = analog.posedge(controls(go=1, acq=0))
    assert running["ring_stopped"] == 0
    analog, _, _ = aligned(acq=1)
    analog.posedge(controls(acq=1))
    stopped = analog.posedge(controls(acq=1))
    assert stopped["ring_stopped"] == 1


def test_reference_edge_offset_moves_the_phase_error():
    p = Parameters.load("tt")
    shifted = Analog(p, noise=SILENT, bias_on=True, reference=lambda n: 10e-12 if n >= 1 else 0.0)
    plain = Analog(p, noise=SILENT, bias_on=True)
    results = []
    for analog in [plain, shifted]:
        analog.negedge(codes_at(analog, 0))
        analog.posedge(controls(go=1, acq=0))
        results.append(analog.posedge(controls(go=1, acq=0))["phase_error"])
    assert results[1] - results[0] == pytest.approx(-10e-12, abs=1e-15)


@pytest.mark.parametrize("track", [0, 1])
def test_kick_lengthens_the_period_only_while_tracking(track):
    # A fast ring reads early every cycle, so the latch keeps the kick on
    p = Parameters.load("tt")
    analog = Analog(p, noise=SILENT, bias_on=True)
    codes = codes_at(analog, -10, kick_weight=20)
    analog.negedge(codes)
    analog.posedge(controls(go=1, acq=0))
    errors = []
    for _ in range(5):
        inputs = analog.posedge(controls(go=1, acq=0, track=track))
        analog.negedge(codes)
        assert inputs["early"] == 1
        errors.append(inputs["phase_error"])
    period = analog.dco.period(codes["coarse"], codes["fine1"], codes["fine2"])
    kick = 2 * 20 * p.kick_unit * 8 * track
    step = errors[4] - errors[3]
    print(f"track {track}: step {step * 1e12:.2f} ps a cycle, kick {kick * 1e12:.2f} ps")
    assert step == pytest.approx(8 * period - analog.period + kick, abs=0.05e-12)


def test_ring_waits_for_the_bias():
    p = Parameters.load("tt")
    analog = Analog(p, noise=SILENT)
    analog.negedge(codes_at(analog, 0))
    settle_edges = int(p.bias_settle / p.reference_period) + 1
    analog.posedge(controls(bias_pd=1))
    for _ in range(settle_edges - 1):
        analog.posedge(controls(go=1, acq=1))
        assert not analog.ring.running
    analog.posedge(controls(go=1, acq=1))
    assert analog.ring.running


def test_bias_power_down_stops_the_ring():
    analog, _, _ = aligned(acq=0)
    analog.posedge(controls(go=1, acq=0))
    assert analog.ring.running
    analog.posedge(controls(go=1, acq=0, bias_pd=1))
    assert not analog.ring.running
    assert analog.posedge(controls(go=1, acq=0, bias_pd=1))["phase_error"] is None


@pytest.mark.parametrize("corner, bench_count", [("tt", 284.6), ("slow", 182.7), ("fast", 390.8)])
def test_tdc_step_counts_the_reference_period(corner, bench_count):
    # The counts are the tdc bench's n_cells at each corner (schematic)
    p = Parameters.load(corner)
    analog = Analog(p, noise=SILENT, bias_on=True)
    analog.posedge(controls(tdc_clear=1))
    analog.posedge(controls(tdc_go=1))
    held = analog.posedge(controls())
    later = analog.posedge(controls())
    tdc = Tdc(p)
    count = tdc.count(held["laps"], held["taps"])
    print(f"{corner}: laps {held['laps']}, taps {held['taps']:08b}, N {count:.1f} against {bench_count}")
    assert (held["laps"], held["taps"]) == tdc.reading(p.reference_period)
    assert abs(count - bench_count) < 4
    assert (later["laps"], later["taps"]) == (held["laps"], held["taps"])


def test_tdc_clear_empties_the_lap_counter():
    analog = Analog(Parameters.load("tt"), noise=SILENT, bias_on=True)
    analog.posedge(controls(tdc_go=1))
    assert analog.posedge(controls())["laps"] > 0
    assert analog.posedge(controls(tdc_clear=1))["laps"] == 0


def test_garbled_codes_and_controls_fail():
    analog = Analog(Parameters.load("tt"), noise=SILENT, bias_on=True)
    with pytest.raises(AnalogError):
        analog.negedge(dict(coarse=1, fine1=4, fine2=24))
    with pytest.raises(AnalogError):
        analog.negedge(dict(coarse=64, fine1=4, fine2=24, kick_weight=0))
    with pytest.raises(AnalogError):
        analog.negedge(dict(coarse=1, fine1=4, fine2=24.5, kick_weight=0))
    with pytest.raises(AnalogError):
        analog.posedge({name: value for name, value in IDLE.items() if name != "acq"})
    with pytest.raises(AnalogError):
        analog.posedge(controls(m=2))
    with pytest.raises(AnalogError):
        analog.posedge(controls(go=2))
    with pytest.raises(AnalogError):
        Analog(Parameters.load("tt"), ratio=9)


def test_search_trials_decide_each_aligned_period():
    # Trials of two cycles each, fast codes then slow codes then fast again, codes set while stopped
    analog = Analog(Parameters.load("slow"), noise=SILENT, bias_on=True)
    decisions = []
    for offset in [-6, 6, -6]:
        analog.negedge(codes_at(analog, offset))
        analog.posedge(controls(go=1, acq=1))
        inputs = analog.posedge(controls(go=0, acq=1))
        decisions.append(inputs["early"])
        assert inputs["phase_error"] is not None
    assert decisions == [1, 0, 1]
    analog.posedge(controls(go=0, acq=1))
    assert not analog.ring.running
