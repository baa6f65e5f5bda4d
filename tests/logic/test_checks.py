# Logic bench check tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

import logic_bench  # noqa: E402
from logic_bench import check_carry, check_limit, check_relock, check_unreachable, settled_error  # noqa: E402
from model.cocotb_loop import LoopError, relock_cycles, relocks  # noqa: E402
from model.figures import FigureError  # noqa: E402

PS = 1e-12


def trace_of(cycles, **columns):
    """A trace of the harness's columns, every one at a constant unless given."""
    trace = {name: [0] * cycles for name in ("lock", "lol", "unreachable", "track", "coarse", "m")}
    trace["phase_error"] = [None] * cycles
    trace.update(writes=[], faults=[], running_changes=[], lock_point=0.0)
    trace.update(columns)
    return trace


def test_relock_cycles_counts_from_the_write_to_the_last_entry_under_the_limit():
    errors = [None] * 10 + [500 * PS, 300 * PS, 150 * PS, 90 * PS, 40 * PS, 10 * PS, -20 * PS, 5 * PS]
    assert relock_cycles(errors, 10, len(errors)) == 3


def test_relock_cycles_ignores_an_early_dip_that_does_not_stay():
    errors = [0.0] * 4 + [50 * PS, 200 * PS, 80 * PS, 20 * PS]
    assert relock_cycles(errors, 4, 8) == 2
    errors = [0.0] * 4 + [200 * PS, 50 * PS, 80 * PS, 20 * PS]
    assert relock_cycles(errors, 4, 8) == 1


def test_relock_cycles_treats_both_signs_and_a_stopped_ring_alike():
    assert relock_cycles([0.0, -150 * PS, 10 * PS], 0, 3) == 2
    assert relock_cycles([0.0, 150 * PS, 10 * PS], 0, 3) == 2
    assert relock_cycles([0.0, 10 * PS, None, 10 * PS], 0, 4) == 3


def test_relock_cycles_is_none_when_the_last_cycle_is_off():
    assert relock_cycles([0.0, 10 * PS, 120 * PS], 0, 3) is None
    assert relock_cycles([0.0, 10 * PS, None], 0, 3) is None


def test_relock_cycles_fails_on_a_garbled_phase_error():
    with pytest.raises(FigureError):
        relock_cycles([0.0, "late", 10 * PS], 0, 3)
    with pytest.raises(FigureError):
        relock_cycles([0.0, float("nan"), 10 * PS], 0, 3)


def test_relock_cycles_fails_without_cycles():
    with pytest.raises(LoopError):
        relock_cycles([0.0] * 5, 5, 5)
    with pytest.raises(LoopError):
        relock_cycles([0.0] * 5, 6, 8)


def test_relocks_pairs_each_write_with_its_source_and_stop():
    errors = [None] * 10 + [400 * PS] * 2 + [10 * PS] * 8 + [300 * PS] * 4 + [10 * PS] * 6
    trace = {"phase_error": errors, "writes": [[10, 0, 5], [20, 0, 7], [25, 3, 1]], "lock_point": 0.0}
    result = relocks(trace, 8)
    assert [(r["source"], r["target"], r["cycle"], r["stop"], r["cycles"]) for r in result] == [
        (8, 5, 10, 20, 2), (5, 7, 20, 30, 4)]


def test_settled_error_takes_the_largest_magnitude():
    errors = [0.0] * 10 + [10 * PS, -60 * PS, 30 * PS]
    assert settled_error(errors, 13, cycles=3) == pytest.approx(60 * PS)
    errors = [0.0] * 10 + [10 * PS, 60 * PS, -30 * PS]
    assert settled_error(errors, 13, cycles=3) == pytest.approx(60 * PS)


def test_settled_error_is_none_for_a_stopped_ring_or_a_short_trace():
    assert settled_error([10 * PS, None, 10 * PS], 3, cycles=3) is None
    assert settled_error([10 * PS], 1, cycles=3) is None


def relock_trace(second_settles_at=5, lock_at_end=True):
    """Lock at M = 8, a write of 5 at cycle 40 and of 8 at cycle 80, 120 cycles in all."""
    errors = [None] * 10 + [5 * PS] * 30
    errors += [400 * PS] * 3 + [20 * PS] * 37
    errors += [400 * PS] * second_settles_at + [20 * PS] * (40 - second_settles_at)
    lock = [0] * 30 + [1] * 10 + [0] * 20 + [1] * 20 + [0] * 20 + [int(lock_at_end)] * 20
    m = [7] * 40 + [4] * 40 + [7] * 40
    return trace_of(120, phase_error=errors, lock=lock, m=m, writes=[[40, 0, 5], [80, 0, 8]])


def test_check_relock_passes_a_clean_trace(monkeypatch):
    monkeypatch.setattr(logic_bench, "SETTLED_CYCLES", 10)
    results = check_relock({"ratio": 8}, relock_trace())
    assert [name for name, *_ in results] == ["first_lock", "8_to_5", "5_to_8"]
    assert all(passed for _, passed, _, _ in results)
    assert [cycles for *_, cycles in results] == [None, 3, 5]


def test_check_relock_fails_a_slow_relock_and_a_low_lock(monkeypatch):
    monkeypatch.setattr(logic_bench, "SETTLED_CYCLES", 10)
    monkeypatch.setattr(logic_bench, "RELOCK_MAX", 4)
    results = dict((name, (passed, reason)) for name, passed, reason, _ in
                   check_relock({"ratio": 8}, relock_trace(second_settles_at=5, lock_at_end=False)))
    assert results["8_to_5"][0]
    assert not results["5_to_8"][0]
    assert "relock 5 cycles" in results["5_to_8"][1]
    assert "lock low" in results["5_to_8"][1]


def test_check_relock_fails_a_wrong_divider_ratio(monkeypatch):
    monkeypatch.setattr(logic_bench, "SETTLED_CYCLES", 10)
    trace = relock_trace()
    trace["m"] = [7] * 120
    results = dict((name, passed) for name, passed, _, _ in check_relock({"ratio": 8}, trace))
    assert not results["8_to_5"]
    assert results["5_to_8"]


def test_check_unreachable_wants_the_flag_a_stopped_ring_and_no_lock():
    good = trace_of(60, unreachable=[0] * 30 + [1] * 30)
    assert check_unreachable({}, good)[0][1]
    running = trace_of(60, unreachable=[1] * 60, phase_error=[10 * PS] * 60)
    assert "still runs" in check_unreachable({}, running)[0][2]
    locked = trace_of(60, unreachable=[1] * 60, lock=[0] * 10 + [1] + [0] * 49)
    assert "lock rose" in check_unreachable({}, locked)[0][2]
    assert "low at the end" in check_unreachable({}, trace_of(60))[0][2]


def carry_trace(coarse, track, tdc_go=None, lol=None, fine1=None):
    cycles = len(coarse)
    return trace_of(cycles, coarse=coarse, track=track, lock=[1] * cycles, phase_error=[10 * PS] * cycles,
                    tdc_go=tdc_go or [0] * cycles, lol=lol or [0] * cycles, fine1=fine1 or [4] * cycles)


def test_check_carry_wants_a_coarse_step_of_one_within_tracking(monkeypatch):
    monkeypatch.setattr(logic_bench, "TEMPERATURE_START", 10)
    monkeypatch.setattr(logic_bench, "SETTLED_CYCLES", 10)
    track = [1] * 29 + [0] + [1] * 30
    assert check_carry({}, carry_trace([20] * 30 + [21] * 30, track))[0][1]
    assert check_carry({}, carry_trace([20] * 30 + [19] * 30, track))[0][1]
    assert check_carry({}, carry_trace([20] * 30 + [21] * 30, [1] * 60))[0][1]
    assert "no carry" in check_carry({}, carry_trace([20] * 60, [1] * 60))[0][2]


def test_check_carry_refuses_a_restart(monkeypatch):
    monkeypatch.setattr(logic_bench, "TEMPERATURE_START", 10)
    monkeypatch.setattr(logic_bench, "SETTLED_CYCLES", 10)

    # A jump of several codes, a long stop, a TDC step or loss of lock is a restart
    track = [1] * 29 + [0] + [1] * 30
    assert "no carry" in check_carry({}, carry_trace([20] * 30 + [25] * 30, track))[0][2]
    long_stop = [1] * 25 + [0] * 10 + [1] * 25
    assert "no carry" in check_carry({}, carry_trace([20] * 30 + [21] * 30, long_stop))[0][2]
    tdc = [0] * 29 + [1] + [0] * 30
    assert "no carry" in check_carry({}, carry_trace([20] * 30 + [21] * 30, track, tdc_go=tdc))[0][2]
    assert "no carry" in check_carry({}, carry_trace([20] * 30 + [21] * 30, track, lol=tdc))[0][2]


def test_carries_counts_a_fine1_carry_within_tracking():
    track = [1] * 10 + [0] * 4 + [1] * 10
    fine1 = [4] * 12 + [5] * 12
    assert logic_bench.carries(carry_trace([20] * 24, track, fine1=fine1), 0, 24) == [12]
    down = [4] * 12 + [3] * 12
    assert logic_bench.carries(carry_trace([20] * 24, track, fine1=down), 0, 24) == [12]


def test_carries_counts_a_coarse_carry_that_moves_fine1_by_several_codes():
    track = [1] * 10 + [0] * 4 + [1] * 10
    coarse = [20] * 12 + [19] * 12
    fine1 = [0] * 12 + [5] * 12
    assert logic_bench.carries(carry_trace(coarse, track, fine1=fine1), 0, 24) == [12]
    up = [8] * 12 + [3] * 12
    assert logic_bench.carries(carry_trace([20] * 12 + [21] * 12, track, fine1=up), 0, 24) == [12]


def test_carries_refuses_a_fine1_move_through_a_restart_or_of_two_codes():
    # A restart through a TDC step that lands one fine-1 code away is no carry
    track = [1] * 10 + [0] * 4 + [1] * 10
    fine1 = [4] * 12 + [5] * 12
    tdc = [0] * 11 + [1] + [0] * 12
    assert logic_bench.carries(carry_trace([20] * 24, track, tdc_go=tdc, fine1=fine1), 0, 24) == []
    assert logic_bench.carries(carry_trace([20] * 24, track, lol=tdc, fine1=fine1), 0, 24) == []

    # Nor is a move of two fine-1 codes, or one that stays out of tracking too long
    two = [4] * 12 + [6] * 12
    assert logic_bench.carries(carry_trace([20] * 24, track, fine1=two), 0, 24) == []
    long_stop = [1] * 8 + [0] * 6 + [1] * 10
    assert logic_bench.carries(carry_trace([20] * 24, long_stop, fine1=fine1), 0, 24) == []


def test_check_carry_passes_a_fine1_carry_and_fails_without_one(monkeypatch):
    monkeypatch.setattr(logic_bench, "TEMPERATURE_START", 10)
    monkeypatch.setattr(logic_bench, "SETTLED_CYCLES", 10)
    track = [1] * 29 + [0] * 4 + [1] * 27
    fine1 = [4] * 31 + [3] * 29
    assert check_carry({}, carry_trace([20] * 60, track, fine1=fine1))[0][1]
    assert "no carry" in check_carry({}, carry_trace([20] * 60, track))[0][2]


def test_clean_carries_pass_carries_alone_and_fail_any_other_move(monkeypatch):
    monkeypatch.setattr(logic_bench, "TEMPERATURE_START", 10)
    monkeypatch.setattr(logic_bench, "SETTLED_CYCLES", 10)
    track = [1] * 29 + [0] * 4 + [1] * 27
    fine1 = [4] * 31 + [3] * 29
    results = logic_bench.check_clean_carries({}, carry_trace([20] * 60, track, fine1=fine1))
    assert [name for name, *_ in results] == ["carry", "clean"] and all(passed for _, passed, *_ in results)

    # A second move of two codes after the carry is no carry, whichever comes first
    two = [4] * 31 + [3] * 14 + [5] * 15
    clean = logic_bench.check_clean_carries({}, carry_trace([20] * 60, track, fine1=two))[1]
    assert not clean[1] and "1 code moves that are no clean carry, the first at cycle 45" in clean[2]
    first = [4] * 20 + [6] * 11 + [5] * 29
    clean = logic_bench.check_clean_carries({}, carry_trace([20] * 60, track, fine1=first))[1]
    assert not clean[1] and "the first at cycle 20" in clean[2]


@pytest.mark.parametrize("column, text", [("lol", "lol high in 1 cycles, the first 50"),
                                          ("tdc_go", "1 TDC steps, the first at cycle 50")])
def test_clean_carries_fail_on_lol_or_a_tdc_step_in_the_ramp(monkeypatch, column, text):
    monkeypatch.setattr(logic_bench, "TEMPERATURE_START", 10)
    monkeypatch.setattr(logic_bench, "SETTLED_CYCLES", 10)
    track = [1] * 29 + [0] * 4 + [1] * 27
    fine1 = [4] * 31 + [3] * 29
    flag = [0] * 50 + [1] + [0] * 9
    clean = logic_bench.check_clean_carries({}, carry_trace([20] * 60, track, fine1=fine1, **{column: flag}))[1]
    assert not clean[1] and text in clean[2]

    # The same flag before the ramp's start is not judged
    early = [0] * 5 + [1] + [0] * 54
    clean = logic_bench.check_clean_carries({}, carry_trace([20] * 60, track, fine1=fine1, **{column: early}))[1]
    assert clean[1]


def test_carries_fails_on_a_trace_without_fine1():
    trace = carry_trace([20] * 24, [1] * 24)
    del trace["fine1"]
    with pytest.raises(KeyError):
        logic_bench.carries(trace, 0, 24)


def test_judge_fails_a_run_without_a_trace_and_a_port_fault():
    spec = {"name": "case", "check": "unreachable"}
    assert logic_bench.judge(spec, None, "crashed") == [("case", False, "crashed", None)]
    trace = trace_of(40, unreachable=[1] * 40, faults=["cycle 3: fine2 reads 'x'"])
    results = logic_bench.judge(spec, trace, None)
    assert [(name, passed) for name, passed, _, _ in results] == [
        ("case_flag", True), ("case_ports", False), ("case_lock_phase", True)]
    trace = trace_of(40, unreachable=[1] * 40, running_changes=[12, 30])
    results = logic_bench.judge(spec, trace, None)
    assert [(name, passed) for name, passed, _, _ in results] == [
        ("case_flag", True), ("case_ring_stopped", False), ("case_lock_phase", True)]
    assert "at 2 cycles, the first 12" in results[1][2]


def test_every_case_name_is_unique_and_seeded():
    cases = logic_bench.all_cases(logic_bench.CORNERS)
    names = [spec["name"] for spec in cases]
    assert len(names) == len(set(names))
    seeds = [spec["seed"] for spec in cases if not spec.get("rerun")]
    assert len(seeds) == len(set(seeds))
    reruns = [spec for spec in cases if spec.get("rerun")]
    assert len(reruns) == 4 * 2 * (10 + 6 + 6) + 1
    assert {spec["seed"] for spec in reruns} == set(range(100, 110)) | {9038}
    assert sum(name.startswith("relock_") for name in names) == 3
    for corner in logic_bench.CORNERS:
        for name in (f"lock_point_-60ps_{corner}", f"lock_point_+60ps_{corner}", f"phase_step_+150ps_{corner}",
                     f"phase_step_-150ps_{corner}", f"frequency_step_30ps_{corner}"):
            assert name in names


def test_enable_cases_write_each_ratio_before_enable_at_the_corners_and_crossings():
    cases = [spec for spec in logic_bench.all_cases(logic_bench.CORNERS)
             if spec["check"] == "enable" and "lock_point_ps" not in spec]
    assert len(cases) == 5 * (len(logic_bench.CORNERS) + len(logic_bench.CROSSINGS))
    for spec in cases:
        writes = [event for event in spec["events"] if "write" in event]
        enable = [event for event in spec["events"] if "en" in event]
        assert writes == [{"cycle": enable[0]["cycle"] - 1, "write": [0, spec["ratio"]]}]
    names = {spec["name"]: spec for spec in cases}
    assert names["enable_m4_slow_cold"]["corner"] == "slow"
    assert names["enable_m8_fast_hot"]["crossing"] == "fast_hot"


def test_enable_lock_point_cases_cover_each_ratio_lock_point_and_share_at_each_corner():
    cases = [spec for spec in logic_bench.all_cases(logic_bench.CORNERS)
             if spec["check"] == "enable" and "lock_point_ps" in spec and not spec["name"].startswith("enable_near")]
    assert logic_bench.ENABLE_SHARES == (-0.5, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5)
    assert {-60.0, 0.0, 60.0} <= set(logic_bench.ENABLE_LOCK_POINTS_PS)
    grid = {(spec["corner"], spec["ratio"], spec["lock_point_ps"], spec["coarse_share"]) for spec in cases}
    assert len(grid) == len(cases) == (len(logic_bench.CORNERS) * 5 * len(logic_bench.ENABLE_LOCK_POINTS_PS)
                                       * len(logic_bench.ENABLE_SHARES))
    for spec in cases:
        assert spec["cycles"] == logic_bench.ENABLE_LOCK_CYCLES
        writes = [event for event in spec["events"] if "write" in event]
        enable = [event for event in spec["events"] if "en" in event]
        assert writes == [{"cycle": enable[0]["cycle"] - 1, "write": [0, spec["ratio"]]}]
    names = {spec["name"]: spec for spec in cases}
    spec = names["enable_m4_+60ps_-0.3_slow"]
    assert (spec["corner"], spec["ratio"], spec["lock_point_ps"], spec["coarse_share"]) == ("slow", 4, 60.0, -0.3)


@pytest.mark.parametrize("corner, low_name, low_share, high_name, high_share, lock_point", [
    ("fast", "enable_m5_-60ps_-0.5_fast", -0.5, "enable_m5_-60ps_+0.2_fast", 0.2, -60.0),
    ("slow", "enable_near_m4_+55ps_-0.45_seed3175_slow", -0.45, "enable_near_m4_+55ps_+0.05_quiet_slow", 0.05, 55.0),
])
def test_enable_cases_at_a_lock_point_move_the_fixed_half_period_by_the_share_of_a_coarse_step(
        corner, low_name, low_share, high_name, high_share, lock_point):
    import model

    parameters = model.Parameters.load(corner)
    cases = {spec["name"]: spec for spec in logic_bench.all_cases((corner,))}
    low = logic_bench.resolve(cases[low_name])
    high = logic_bench.resolve(cases[high_name])
    assert low["values_s"]["fixed"] == pytest.approx(parameters.fixed + low_share * parameters.coarse)
    assert high["values_s"]["fixed"] == pytest.approx(parameters.fixed + high_share * parameters.coarse)
    assert low["lock_point_ps"] == high["lock_point_ps"] == lock_point


def test_enable_near_cases_run_quiet_or_with_the_set_noise():
    cases = {spec["name"]: spec for spec in logic_bench.all_cases(("slow",))}
    low = logic_bench.resolve(cases["enable_near_m4_+55ps_-0.45_seed3175_slow"])
    high = logic_bench.resolve(cases["enable_near_m4_+55ps_+0.05_quiet_slow"])
    assert low["seed"] == 3175 and "noise_ps" not in low
    assert high["noise_ps"] == {"ring": 0.0, "detector": 0.0}


def test_enable_near_cases_run_m4_quiet_and_at_each_seed_over_the_lock_points_and_twentieths():
    cases = [spec for spec in logic_bench.all_cases(logic_bench.CORNERS) if spec["name"].startswith("enable_near")]
    assert logic_bench.ENABLE_NEAR_POINTS_PS == (45.0, 50.0, 55.0, 60.0)
    assert len(logic_bench.ENABLE_NEAR_SHARES) == 21
    assert logic_bench.ENABLE_NEAR_SHARES[0] == -0.5 and logic_bench.ENABLE_NEAR_SHARES[-1] == 0.5
    assert logic_bench.ENABLE_NEAR_SHARES[9] == -0.05
    assert len({spec["name"] for spec in cases}) == len(cases)

    # Count one quiet run and three fresh seeds at each point, and the reruns at two shares
    for corner, kept in (("tt", 10), ("slow", 6), ("fast", 6)):
        at_corner = [spec for spec in cases if spec["corner"] == corner]
        quiet = [spec for spec in at_corner if "noise_ps" in spec]
        assert len(quiet) == 4 * 21
        assert all(spec["noise_ps"] == {"ring": 0.0, "detector": 0.0} for spec in quiet)
        fresh = [spec for spec in at_corner if "noise_ps" not in spec and not spec["rerun"]]
        assert len(fresh) == 4 * 21 * 3
        reruns = [spec for spec in at_corner if spec["rerun"]]
        assert len(reruns) == 4 * 2 * kept + (corner == "tt")
        assert {spec["coarse_share"] for spec in reruns} == {-0.1, 0.1}
    for spec in cases:
        assert (spec["ratio"], spec["cycles"], spec["check"]) == (4, logic_bench.ENABLE_LOCK_CYCLES, "enable")
        writes = [event for event in spec["events"] if "write" in event]
        enable = [event for event in spec["events"] if "en" in event]
        assert writes == [{"cycle": enable[0]["cycle"] - 1, "write": [0, 4]}]

    # Name the runs that halted before the fix
    names = {spec["name"]: spec for spec in cases}
    assert names["enable_near_m4_+60ps_-0.10_quiet_tt"]["coarse_share"] == -0.1
    assert names["enable_near_m4_+60ps_+0.15_quiet_tt"]["lock_point_ps"] == 60.0
    assert names["enable_near_m4_+60ps_-0.10_seed109_tt"]["seed"] == 109
    assert names["enable_near_m4_+45ps_-0.10_seed9038_tt"]["seed"] == 9038
    assert "enable_near_m4_+60ps_-0.10_seed106_slow" not in names


def test_enable_cases_are_listed_only_where_their_corner_runs():
    names = [spec["name"] for spec in logic_bench.all_cases(("tt",))]
    assert "enable_m6_tt" in names
    assert not any("slow_cold" in name or "fast_hot" in name for name in names)


def test_check_enable_wants_lock_the_phase_settled_no_flag_and_the_ratio(monkeypatch):
    monkeypatch.setattr(logic_bench, "SETTLED_CYCLES", 5)
    good = dict(phase_error=[None] * 5 + [10 * PS] * 15, lock=[0] * 10 + [1] * 10, m=[3] * 20)
    assert logic_bench.check_enable({"ratio": 4}, trace_of(20, **good))[0][1]
    for change, text in ((dict(m=[7] * 20), "m reads 7 for M = 4"),
                         (dict(unreachable=[0] * 19 + [1]), "unreachable high"),
                         (dict(lock=[1] * 17 + [0] * 3), "lock low in 3 of the last 5"),
                         (dict(phase_error=[10 * PS] * 18 + [150 * PS, 10 * PS]), "phase error at the end 150.0 ps"),
                         (dict(phase_error=[10 * PS] * 19 + [None]), "ring stopped")):
        name, passed, reason, _ = logic_bench.check_enable({"ratio": 4}, trace_of(20, **dict(good, **change)))[0]
        assert not passed and text in reason, change


def test_check_enable_judges_the_phase_less_the_lock_point(monkeypatch):
    monkeypatch.setattr(logic_bench, "SETTLED_CYCLES", 5)
    late = dict(phase_error=[150 * PS] * 20, lock=[1] * 20, m=[7] * 20)
    assert not logic_bench.check_enable({"ratio": 8}, trace_of(20, **late))[0][1]
    assert logic_bench.check_enable({"ratio": 8}, trace_of(20, lock_point=100 * PS, **late))[0][1]


def test_check_limit_takes_the_peak_to_peak_of_the_last_window(monkeypatch):
    monkeypatch.setattr(logic_bench, "LIMIT_WINDOW", 4)
    base = dict(track=[1] * 10, lock=[1] * 10)
    swing = [0.0] * 6 + [10 * PS, -20 * PS, 30 * PS, 0.0]
    assert check_limit({}, trace_of(10, phase_error=swing, **base))[0][1]
    wide = [0.0] * 6 + [-40 * PS, 30 * PS, 0.0, 0.0]
    assert "limit cycle 70.0 ps" in check_limit({}, trace_of(10, phase_error=wide, **base))[0][2]
    wide_reversed = [0.0] * 6 + [30 * PS, -40 * PS, 0.0, 0.0]
    assert "limit cycle 70.0 ps" in check_limit({}, trace_of(10, phase_error=wide_reversed, **base))[0][2]


def test_check_limit_fails_a_window_out_of_tracking(monkeypatch):
    monkeypatch.setattr(logic_bench, "LIMIT_WINDOW", 4)
    trace = trace_of(10, phase_error=[0.0] * 10, track=[1] * 8 + [0] * 2, lock=[1] * 10)
    assert "left tracking at cycle 8" in check_limit({}, trace)[0][2]
    trace = trace_of(10, phase_error=[0.0] * 10, track=[1] * 10, lock=[1] * 9 + [0])
    assert "lock low" in check_limit({}, trace)[0][2]


def test_resolve_sets_the_fine_ratio_the_boundary_and_the_fastest_code():
    import model
    from model.dco import Dco

    parameters = model.Parameters.load("slow")
    spec = dict(name="case", corner="slow", fine_ratio=16)
    values = logic_bench.resolve(spec)["values_s"]
    mean = 0.5 * (values["fine1_low"] + values["fine1_high"])
    assert mean / parameters.fine2 == pytest.approx(16)
    assert values["fine1_low"] / values["fine1_high"] == pytest.approx(parameters.fine1_low / parameters.fine1_high)

    values = logic_bench.resolve(dict(name="case", corner="slow", coarse_share=-0.25))["values_s"]
    assert values == {"fixed": pytest.approx(parameters.fixed - 0.25 * parameters.coarse)}

    for scale_all in (False, True):
        spec = dict(name="case", corner="slow", fastest_mhz=390.0, scale_all=scale_all)
        changed = parameters.with_values(**logic_bench.resolve(spec)["values_s"])
        assert 1 / Dco(changed).period(0, 0, 0) == pytest.approx(390e6)


def test_resolve_takes_a_crossing_onto_its_corner():
    import model

    parameters = model.Parameters.load("fast")
    crossing = logic_bench.CROSSINGS["fast_hot"]
    values = logic_bench.resolve(dict(name="case", corner="fast", crossing="fast_hot"))["values_s"]
    assert values["tdc_cell"] == crossing["tdc_cell"] and values["tdc_gate"] == crossing["tdc_gate"]
    assert values["fixed"] == pytest.approx(parameters.fixed * crossing["fixed_ratio"])
    assert values["coarse"] == pytest.approx(parameters.coarse * crossing["coarse_ratio"])
    assert values["fixed"] > parameters.fixed and values["coarse"] > parameters.coarse


# Lock against the phase, the lock point, and the step cases

def excursion_trace(lock, error=150 * PS, lock_point=0.0, start=10, cycles=20):
    """Phase error 5 ps from the lock point, then error from cycle start on, with the given lock column."""
    errors = [lock_point + 5 * PS] * start + [error] * (cycles - start)
    return trace_of(cycles, phase_error=errors, lock=lock, lock_point=lock_point)


def lock_until(last_high, cycles=20, first_high=0):
    """Lock high from first_high through last_high, low elsewhere."""
    return [int(first_high <= cycle <= last_high) for cycle in range(cycles)]


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_may_read_high_in_the_first_two_cycles_beyond_the_limit(sign):
    # The error passes 100 ps at cycle 10, and lock falls on cycle 12, the second after it
    trace = excursion_trace(lock_until(11), error=sign * 150 * PS)
    assert logic_bench.lock_phase_misses(trace) == []
    assert logic_bench.check_lock_phase(trace) == (True, "")

    # Lock falling on cycle 13 leaves it high for a third cycle
    trace = excursion_trace(lock_until(12), error=sign * 150 * PS)
    assert logic_bench.lock_phase_misses(trace) == [(12, 10)]
    passed, reason = logic_bench.check_lock_phase(trace)
    assert not passed
    assert "lock still high at cycle 12, 2 cycles after the phase error less the lock point passed 100 ps at " \
        "cycle 10; lock high too long in 1 cycles, 1 of them beyond the limit" in reason

    # Lock that never falls misses every cycle from the second on
    trace = excursion_trace([1] * 20, error=sign * 150 * PS)
    assert [cycle for cycle, _ in logic_bench.lock_phase_misses(trace)] == list(range(12, 20))


@pytest.mark.parametrize("sign", [1, -1])
def test_an_excursion_with_lock_already_low_passes(sign):
    trace = excursion_trace(lock_until(8), error=sign * 150 * PS)
    assert logic_bench.lock_phase_misses(trace) == []

    # Lock rising inside the excursion counts from the excursion's first cycle
    trace = excursion_trace(lock_until(8)[:11] + [1] * 9, error=sign * 150 * PS)
    assert logic_bench.lock_phase_misses(trace)[0] == (12, 10)
    trace = excursion_trace(lock_until(8)[:15] + [1] * 5, error=sign * 150 * PS)
    assert logic_bench.lock_phase_misses(trace)[0] == (15, 10)


def test_lock_falls_for_an_excursion_that_returns_inside():
    # A first cycle beyond the limit starts the count even when the next is back inside
    errors = [5 * PS] * 10 + [150 * PS, 50 * PS, 50 * PS, 150 * PS] + [5 * PS] * 6
    trace = trace_of(20, phase_error=errors, lock=[1] * 20, lock_point=0.0)
    assert logic_bench.lock_phase_misses(trace)[0] == (12, 10)
    assert "in 8 cycles, 1 of them beyond the limit" in logic_bench.check_lock_phase(trace)[1]


def test_the_lock_point_moves_the_judgement_both_ways():
    # 130 ps is beyond the limit from zero and inside it from a lock point of +60 ps
    lock = [1] * 20
    assert logic_bench.lock_phase_misses(excursion_trace(lock, error=130 * PS))
    assert not logic_bench.lock_phase_misses(excursion_trace(lock, error=130 * PS, lock_point=60 * PS))

    # 50 ps is inside the limit from zero and beyond it from a lock point of -60 ps
    assert not logic_bench.lock_phase_misses(trace_of(20, phase_error=[50 * PS] * 20, lock=lock))
    moved = trace_of(20, phase_error=[50 * PS] * 20, lock=lock, lock_point=-60 * PS)
    assert logic_bench.lock_phase_misses(moved)[0] == (2, 0)


def test_a_stopped_ring_counts_as_outside_while_lock_is_high():
    errors = [5 * PS] * 10 + [None] * 10
    assert logic_bench.lock_phase_misses(trace_of(20, phase_error=errors, lock=lock_until(11))) == []
    assert logic_bench.lock_phase_misses(trace_of(20, phase_error=errors, lock=lock_until(12))) == [(12, 10)]

    # A stopped ring with lock low is no excursion, so lock may rise as it starts again
    errors = [None] * 10 + [5 * PS] * 10
    assert logic_bench.lock_phase_misses(trace_of(20, phase_error=errors, lock=lock_until(19, first_high=10))) == []


@pytest.mark.parametrize("garble", ["no lock point", "no lock", "no phase error", "unequal", "lock unknown",
                                    "error text", "error nan", "lock point none"])
def test_a_garbled_trace_fails_the_lock_rule(garble):
    trace = excursion_trace(lock_until(11))
    if garble == "no lock point":
        del trace["lock_point"]
    elif garble == "no lock":
        del trace["lock"]
    elif garble == "no phase error":
        del trace["phase_error"]
    elif garble == "unequal":
        trace["lock"] = trace["lock"][:-1]
    elif garble == "lock unknown":
        trace["lock"][3] = None
    elif garble == "error text":
        trace["phase_error"][3] = "late"
    elif garble == "error nan":
        trace["phase_error"][3] = float("nan")
    else:
        trace["lock_point"] = None
    with pytest.raises(LoopError):
        logic_bench.lock_phase_misses(trace)
    passed, reason = logic_bench.check_lock_phase(trace)
    assert not passed
    assert "could not be judged" in reason


def test_judge_applies_the_lock_rule_to_every_case():
    spec = {"name": "case", "check": "unreachable"}
    trace = trace_of(40, unreachable=[1] * 40, lock=[0] * 10 + [1] * 4 + [0] * 26,
                     phase_error=[None] * 10 + [300 * PS] * 4 + [None] * 26)
    results = dict((name, passed) for name, passed, _, _ in logic_bench.judge(spec, trace, None))
    assert not results["case_flag"]
    assert not results["case_lock_phase"]


def test_settled_error_is_judged_less_the_lock_point():
    errors = [0.0] * 10 + [70 * PS, 90 * PS]
    assert settled_error(errors, 12, cycles=2, lock_point=60 * PS) == pytest.approx(30 * PS)
    assert settled_error(errors, 12, cycles=2, lock_point=-60 * PS) == pytest.approx(150 * PS)
    errors = [0.0] * 10 + [90 * PS, 70 * PS]
    assert settled_error(errors, 12, cycles=2, lock_point=60 * PS) == pytest.approx(30 * PS)


def test_relock_cycles_and_relocks_judge_less_the_lock_point():
    errors = [0.0, 500 * PS, 150 * PS, 130 * PS, 130 * PS]
    assert relock_cycles(errors, 0, 5) is None
    assert relock_cycles(errors, 0, 5, lock_point=60 * PS) == 2
    errors = [0.0, 500 * PS, 50 * PS, 50 * PS]
    assert relock_cycles(errors, 0, 4) == 2
    assert relock_cycles(errors, 0, 4, lock_point=-60 * PS) is None

    # relocks takes the lock point from the trace, which must hold one
    trace = {"phase_error": [0.0] * 10 + [400 * PS] * 2 + [130 * PS] * 8, "writes": [[10, 0, 5]]}
    with pytest.raises(LoopError):
        relocks(trace)
    assert relocks(dict(trace, lock_point=60 * PS))[0]["cycles"] == 2
    assert relocks(dict(trace, lock_point=0.0))[0]["cycles"] is None
    with pytest.raises(LoopError):
        relocks(dict(trace, lock_point=float("nan")))
    with pytest.raises(LoopError):
        relocks(dict(trace, lock_point=None))


def test_check_relock_judges_the_first_lock_less_the_lock_point(monkeypatch):
    monkeypatch.setattr(logic_bench, "SETTLED_CYCLES", 10)
    trace = relock_trace()
    trace["phase_error"] = [None if error is None else error + 100 * PS for error in trace["phase_error"]]
    results = dict((name, passed) for name, passed, _, _ in check_relock({"ratio": 8}, trace))
    assert not results["first_lock"]
    trace["lock_point"] = 100 * PS
    results = dict((name, passed) for name, passed, _, _ in check_relock({"ratio": 8}, trace))
    assert results["first_lock"] and results["8_to_5"] and results["5_to_8"]


def test_check_limit_wants_a_lock_point():
    base = dict(track=[1] * 300, lock=[1] * 300, phase_error=[40 * PS] * 300)
    assert check_limit({}, trace_of(300, lock_point=40 * PS, **base))[0][1]
    trace = trace_of(300, **base)
    del trace["lock_point"]
    assert "no lock point" in check_limit({}, trace)[0][2]


def step_trace(lol_rises=True, lock_before=True, end_error=20 * PS, lock_at_end=True, made=True, running=1):
    """Lock from cycle 40, a step at 60 with lol from 62 to 90, then lock again from 100 to 140."""
    errors = [None] * 20 + [400 * PS] * 20 + [10 * PS] * 20 + [160 * PS] * 10 + [None] * 20 + [300 * PS] * 10
    errors += [end_error] * 40
    lock = [0] * 40 + [int(lock_before)] * 22 + [0] * 38 + [int(lock_at_end)] * 40
    lol = [0] * 62 + [int(lol_rises)] * 28 + [0] * 50
    shifts = [[60, 150.0, running]] if made else []
    return trace_of(140, phase_error=errors, lock=lock, lol=lol, shifts=shifts)


STEP_SPEC = dict(step_cycle=60, events=[{"cycle": 2, "en": 1}, {"cycle": 60, "shift_ps": 150.0}])


def step_results(trace, spec=STEP_SPEC):
    return dict((name, (passed, reason)) for name, passed, reason, _ in logic_bench.check_step(spec, trace))


def test_check_step_passes_a_clean_step():
    results = step_results(step_trace())
    assert list(results) == ["before", "lol", "relocked"]
    assert all(passed for passed, _ in results.values())
    assert logic_bench.check_lock_phase(step_trace())[0]


def test_check_step_fails_each_missing_part():
    assert "lol did not rise" in step_results(step_trace(lol_rises=False))["lol"][1]
    assert "lock low before" in step_results(step_trace(lock_before=False))["before"][1]
    assert "not made" in step_results(step_trace(made=False))["before"][1]
    assert "ring stopped" in step_results(step_trace(running=0))["before"][1]
    assert "120.0 ps" in step_results(step_trace(end_error=120 * PS))["relocked"][1]
    assert "120.0 ps" in step_results(step_trace(end_error=-120 * PS))["relocked"][1]
    assert "lock low in 20 of the last 20" in step_results(step_trace(lock_at_end=False))["relocked"][1]

    # A frequency step asks for no phase step
    spec = dict(step_cycle=60, events=[{"cycle": 2, "en": 1}])
    assert step_results(step_trace(made=False), spec)["before"][0]


def test_check_step_judges_less_the_lock_point():
    trace = step_trace(end_error=130 * PS)
    assert not step_results(trace)["relocked"][0]
    trace["lock_point"] = 60 * PS
    results = step_results(trace)
    assert results["relocked"][0]
    assert results["before"][0]
    trace["lock_point"] = -95 * PS
    assert "phase error before the step 105.0 ps" in step_results(trace)["before"][1]


def test_check_step_refuses_a_step_outside_the_run():
    with pytest.raises(LoopError):
        logic_bench.check_step(dict(STEP_SPEC, step_cycle=140), step_trace())
    with pytest.raises(LoopError):
        logic_bench.check_step(dict(STEP_SPEC, step_cycle=5), step_trace())


def test_step_cases_make_the_steps_asked_for():
    import model
    from model.dco import Dco

    cases = {spec["name"]: spec for spec in logic_bench.all_cases(["slow"])}
    for sign in ("+", "-"):
        spec = cases[f"phase_step_{sign}150ps_slow"]
        assert spec["check"] == "step" and spec["step_cycle"] == logic_bench.STEP_CYCLE
        assert {"cycle": logic_bench.STEP_CYCLE, "shift_ps": float(f"{sign}150")} in spec["events"]
        assert spec["cycles"] == logic_bench.STEP_CYCLE + logic_bench.STEP_HOLD
        assert spec.get("ratio", 8) == 8

    # Every ring delay slows from the step on, which moves M = 8 periods at the lock codes by 30 ps
    spec = cases["frequency_step_30ps_slow"]
    assert {ramp["parameter"] for ramp in spec["ramps"]} == set(logic_bench.RING_DELAYS) | {"top", "kick_unit"}
    assert all(ramp["start"] == ramp["stop"] == logic_bench.STEP_CYCLE for ramp in spec["ramps"])
    parameters = model.Parameters.load("slow")
    slowed = parameters.with_values(**{ramp["parameter"]: getattr(parameters, ramp["parameter"]) * ramp["to"]
                                       for ramp in spec["ramps"]})
    coarse, fine1, fine2 = Dco(parameters).codes_for(parameters.reference_period / 8)
    codes = (coarse, fine1, round(fine2))
    drift = 8 * (Dco(slowed).period(*codes) - Dco(parameters).period(*codes))
    assert drift == pytest.approx(30 * PS, abs=0.1 * PS)
