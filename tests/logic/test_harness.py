# Harness tests on a stand-in of the logic

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.cocotb_loop import build, run_case  # noqa: E402

STANDIN = Path(__file__).resolve().parents[1] / "cases" / "standin_ctrl.sv"
CYCLES = 24


def run_standin(tmp_path, fault):
    build_dir = tmp_path / f"sim_build_{fault}"
    build(STANDIN, build_dir, parameters={"FAULT": fault})
    case = dict(name=f"standin_{fault}", corner="tt", seed=1, ratio=8, cycles=CYCLES,
                events=[{"cycle": 2, "en": 1}, {"cycle": 5, "write": [0, 6]}, {"cycle": 9, "read": 0}])
    trace, cpu, error = run_case(case, STANDIN, build_dir, tmp_path / f"run_{fault}", {"FAULT": fault})
    print(f"stand-in with fault {fault}: {cpu:.1f} s CPU")
    assert error is None, error
    return trace


def test_clean_standin_decodes_every_port(tmp_path):
    trace = run_standin(tmp_path, 0)
    assert trace["faults"] == []
    assert trace["running_changes"] == []
    assert len(trace["coarse"]) == CYCLES

    # The code register counts falling edges from the release of reset after the first one
    assert trace["coarse"][1:6] == [1, 2, 3, 4, 5]
    assert set(trace["fine1"]) == {3}
    assert set(trace["fine2"]) == {8}
    assert set(trace["kick_weight"]) == {3}

    # The write of M is taken on the rising edge of cycle 5 and read back later
    assert trace["m"][4] == 7 and trace["m"][5] == 5
    assert trace["writes"] == [[5, 0, 6]]
    assert trace["reads"] == [[9, 0, 6]]
    assert trace["bias_pd"][1] == 1 and trace["bias_pd"][2] == 0


@pytest.mark.parametrize("fault, words", [
    (1, "changed on the rising edge"),
    (2, "fine2 reads"),
    (3, "not one-hot"),
])
def test_harness_reports_a_broken_port(tmp_path, fault, words):
    trace = run_standin(tmp_path, fault)
    assert trace["faults"], "the harness found nothing"
    assert any(words in fault_text for fault_text in trace["faults"]), trace["faults"][:3]


def test_harness_notes_codes_that_change_under_a_running_ring(tmp_path):
    trace = run_standin(tmp_path, 4)
    assert trace["faults"] == []
    assert trace["running_changes"], "the coarse code counts every cycle while the ring runs"
    assert min(trace["running_changes"]) > 2


# Phase step events

def run_shift_standin(tmp_path, fault, shift_ps):
    """The stand-in for 24 cycles, with a phase step of shift_ps on the rising edge of cycle 12 unless None."""
    build_dir = tmp_path / f"sim_build_{fault}"
    build(STANDIN, build_dir, parameters={"FAULT": fault})
    events = [{"cycle": 2, "en": 1}]
    if shift_ps is not None:
        events.append({"cycle": 12, "shift_ps": shift_ps})
    case = dict(name=f"shift_{fault}_{shift_ps}", corner="tt", seed=1, ratio=8, cycles=CYCLES, events=events)
    trace, cpu, error = run_case(case, STANDIN, build_dir, tmp_path / f"run_{fault}_{shift_ps}", {"FAULT": fault})
    print(f"stand-in with fault {fault} and a step of {shift_ps} ps: {cpu:.1f} s CPU")
    assert error is None, error
    return trace


def test_harness_makes_the_phase_step_on_its_rising_edge(tmp_path):
    # The stand-in with fault 4 keeps its ring running while its codes count
    plain = run_shift_standin(tmp_path, 4, None)
    stepped = run_shift_standin(tmp_path, 4, 150.0)
    assert plain["shifts"] == []
    assert stepped["shifts"] == [[12, 150.0, 1]]
    assert stepped["phase_error"][:12] == plain["phase_error"][:12]
    assert stepped["phase_error"][12] > plain["phase_error"][12]


def test_harness_notes_a_phase_step_that_finds_the_ring_stopped(tmp_path):
    trace = run_shift_standin(tmp_path, 0, 150.0)
    assert trace["shifts"] == [[12, 150.0, 0]]


@pytest.mark.parametrize("shift_ps", [150.0, -150.0])
def test_phase_step_shows_whole_in_its_own_cycle(shift_ps):
    """Known answer: with steady codes and no noise, the step adds shift_ps to the cycle's drift."""
    from model.cocotb_loop import Harness

    step = 12
    case = dict(name="step", corner="tt", seed=1, ratio=8, cycles=20, noise_ps={"ring": 0.0, "detector": 0.0},
                events=[{"cycle": step, "shift_ps": shift_ps}])
    harness = Harness(None, case)
    analog = harness.analog
    coarse, fine1, fine2 = analog.dco.codes_for(analog.period / 8)
    codes = dict(coarse=coarse, fine1=fine1, fine2=round(fine2), kick_weight=0)

    # Settle the bias, start the ring on one edge and let it run, as the harness orders the calls
    errors = []
    for cycle in range(18):
        controls = dict(go=int(cycle == 8), acq=int(cycle < 8), track=0, tdc_go=0, tdc_clear=0, bias_pd=0, m=7)
        harness.apply_shifts(cycle)
        errors.append(analog.posedge(controls)["phase_error"])
        analog.negedge(codes)
    assert harness.trace["shifts"] == [[step, shift_ps, 1]]
    drifts = [errors[cycle] - errors[cycle - 1] for cycle in range(step - 2, 18)]
    steady = drifts[0]
    assert abs(steady) < 10e-12
    assert drifts[1] == pytest.approx(steady, abs=1e-15)
    assert drifts[2] - steady == pytest.approx(shift_ps * 1e-12, abs=1e-15)
    assert drifts[3:] == pytest.approx([steady] * len(drifts[3:]), abs=1e-15)
