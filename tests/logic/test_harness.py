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
