# Loop bench deck and code tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import loop_bench  # noqa: E402
from loop_bench import BenchError  # noqa: E402
from phase_error import MeasurementError  # noqa: E402

REAL_TOP_PERIODS = loop_bench.top_periods

CASES = Path(__file__).resolve().parent / "cases"

DCO_PORTS = (["ref", "go", "acq", "tc", "kick"] + [f"group{i}" for i in range(8)]
             + [f"entry{i}" for i in range(8)] + [f"f1_{i}" for i in range(8)]
             + [f"f2_{i}" for i in range(48)] + ["vbn", "vbp", "clk", "run", "vdd", "vss"])


# Port lists

def test_subckt_ports_follow_continuations_and_skip_parameters():
    ports = loop_bench.subckt_ports(CASES / "loop_subckt.sp", "sample_top")
    assert ports == ["ref", "go", "f2_0", "f2_1", "f2_2", "clk", "vdd", "vss", "vddo", "vsso"]


def test_subckt_nodes_hold_inner_nodes_only_of_that_subcircuit():
    nodes = loop_bench.subckt_nodes(CASES / "loop_subckt.sp", "sample_top")
    assert {"inner", "ref", "clk"} <= nodes
    assert "other_inner" not in nodes


def test_missing_subckt_fails():
    with pytest.raises(BenchError, match="no subcircuit"):
        loop_bench.subckt_ports(CASES / "loop_subckt.sp", "absent")


def test_missing_probe_node_fails():
    with pytest.raises(BenchError, match="no node"):
        loop_bench.check_nodes(CASES / "loop_subckt.sp", "sample_top", ["inner", "twin_run"])


# Codes

def test_codes_drive_one_group_one_entry_and_thermometers():
    codes = loop_bench.Codes(DCO_PORTS)
    levels = codes.levels(dict(coarse=19, fine1=3, fine2=30))
    assert [name for name, level in levels.items() if name.startswith("group") and level] == ["group2"]
    assert [name for name, level in levels.items() if name.startswith("entry") and level] == ["entry3"]
    assert sum(levels[f"f1_{i}"] for i in range(8)) == 3 and levels["f1_2"] and not levels["f1_3"]
    assert sum(levels[f"f2_{i}"] for i in range(48)) == 30 and levels["f2_29"] and not levels["f2_30"]


def test_codes_decode_what_they_drive():
    codes = loop_bench.Codes(DCO_PORTS)
    for case in [dict(coarse=0, fine1=0, fine2=0), dict(coarse=63, fine1=8, fine2=48),
                 dict(coarse=9, fine1=4, fine2=17)]:
        levels = codes.levels(case)
        assert codes.decode(lambda name: bool(levels[name])) == case


def test_codes_outside_the_line_fail():
    codes = loop_bench.Codes(DCO_PORTS)
    for case in [dict(coarse=64, fine1=0, fine2=0), dict(coarse=0, fine1=9, fine2=0),
                 dict(coarse=0, fine1=0, fine2=-1)]:
        with pytest.raises(BenchError, match="outside"):
            codes.levels(case)


def test_codes_decode_fails_on_two_groups():
    codes = loop_bench.Codes(DCO_PORTS)
    levels = codes.levels(dict(coarse=9, fine1=0, fine2=0))
    levels["group3"] = 1
    with pytest.raises(BenchError, match="one-hot"):
        codes.decode(lambda name: bool(levels[name]))


FIT = dict(coarse=60e-12, fine1_low=11e-12, fine1=16e-12, fine2=0.34e-12)


def test_delay_takes_each_fine1_step_on_its_side_of_the_middle():
    codes = loop_bench.Codes(DCO_PORTS)
    delay = codes.delay(FIT, dict(coarse=9, fine1=6, fine2=10))
    assert delay == pytest.approx(9 * 60e-12 + 4 * 11e-12 + 2 * 16e-12 + 10 * 0.34e-12)
    delay = codes.delay(FIT, dict(coarse=2, fine1=3, fine2=0))
    assert delay == pytest.approx(2 * 60e-12 + 3 * 11e-12)


def test_nearest_codes_keep_coarse_and_fine1_where_fine2_reaches():
    codes = loop_bench.Codes(DCO_PORTS)
    fit = FIT
    around = dict(coarse=9, fine1=4, fine2=24)
    total = codes.units(fit, around)
    assert codes.nearest(fit, total + 5.4, around) == dict(coarse=9, fine1=4, fine2=29)
    assert codes.nearest(fit, total - 3.6, around) == dict(coarse=9, fine1=4, fine2=20)


def test_nearest_codes_move_fine1_where_fine2_cannot_reach():
    codes = loop_bench.Codes(DCO_PORTS)
    around = dict(coarse=9, fine1=4, fine2=24)
    chosen = codes.nearest(FIT, codes.units(FIT, around) - 40.0, around)
    assert chosen["coarse"] == 9 and chosen["fine1"] == 3
    assert codes.units(FIT, chosen) == pytest.approx(codes.units(FIT, around) - 40.0, abs=0.5)


def test_nearest_codes_without_a_start_centre_fine2():
    codes = loop_bench.Codes(DCO_PORTS)
    fit = FIT
    chosen = codes.nearest(fit, 2500.0)
    assert abs(chosen["fine2"] - 24) <= 15
    assert codes.units(fit, chosen) == pytest.approx(2500.0, abs=0.5)


# Configuration

def test_library_reads_the_cells(monkeypatch, tmp_path):
    config = tmp_path / "config.toml"
    config.write_text((CASES / "loop_config.toml").read_text())
    monkeypatch.setattr(loop_bench, "CONFIG", config)
    cells, schematic = loop_bench.library()
    assert cells == ["bias_beta", "coarse_cell", "dco_gate"]
    assert schematic == "circuits/{cell}.sp"


def test_library_fails_where_the_bench_lacks_a_cell(monkeypatch, tmp_path):
    config = tmp_path / "config.toml"
    config.write_text((CASES / "loop_config.toml").read_text().replace(', "dco_gate"]', "]", 1))
    monkeypatch.setattr(loop_bench, "CONFIG", config)
    with pytest.raises(BenchError, match="dco_gate"):
        loop_bench.library()


# Logs

def test_log_of_a_logic_that_could_not_load_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text((CASES / "loop_log_no_image.txt").read_text())
    (tmp_path / "waves.dat").write_text("time v(ref)\n0 0\n1 1\n")
    with pytest.raises(BenchError, match="could not open"):
        loop_bench.check_log(tmp_path, 0)


def test_log_counts_reversals_and_passes(tmp_path):
    (tmp_path / "ngspice.log").write_text(
        "Note: time reversal 5.13e-09 in Icarus Shim VPI\nNo. of Data Rows : 100\n")
    (tmp_path / "waves.dat").write_text("time v(ref)\n0 0\n1 1\n")
    loop_bench.check_log(tmp_path, 0)
    assert (tmp_path / "reversals").read_text() == "1"


def test_log_of_an_aborted_run_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text("doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n")
    (tmp_path / "waves.dat").write_text("time v(ref)\n0 0\n1 1\n")
    with pytest.raises(BenchError):
        loop_bench.check_log(tmp_path, 0)


def test_run_without_waves_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text("No. of Data Rows : 100\n")
    with pytest.raises(BenchError, match="no waves"):
        loop_bench.check_log(tmp_path, 0)


# Hold

def test_hold_pulls_each_node_to_its_value_and_lets_go():
    text = loop_bench.hold("xana.", dict(vbn=0.68, run=0))
    assert "bhold0 xana.vbn 0 i = v(hold) * (v(xana.vbn) - 0.680000)" in text
    assert "bhold1 xana.run 0 i = v(hold) * (v(xana.run) - 0.000000)" in text
    assert "pwl(0 1 8e-09 1 8.2e-09 0)" in text


def test_nearest_codes_where_fine2_cannot_bridge_fine1():
    # A fine-2 step of 0.035 ps leaves gaps between fine-1 codes, so no code is exact
    codes = loop_bench.Codes(DCO_PORTS)
    fit = dict(coarse=43.8e-12, fine1_low=9.5e-12, fine1=7.3e-12, fine2=0.035e-12)
    total = codes.units(fit, dict(coarse=17, fine1=3, fine2=0)) + 100.0
    chosen = codes.nearest(fit, total)
    best = min(abs(codes.units(fit, dict(coarse=c, fine1=f, fine2=g)) - total)
               for c in range(64) for f in range(9) for g in range(49))
    assert abs(codes.units(fit, chosen) - total) == pytest.approx(best, abs=0.5)


# Calibration in the whole top

class SyncPool:
    """Runs each submitted call at once, as a pool of one would in turn."""

    def submit(self, function, *arguments):
        class Done:
            def __init__(self, value):
                self.value = value

            def result(self):
                return self.value
        return Done(function(*arguments))


# The divider's count loads one period in eight, the same in every run
PATTERN = np.array([0.0, 0.5, -4.5, 0.0, 0.0, -0.8, 4.4, 0.4]) * 1e-12
TARGET = loop_bench.REFERENCE_PERIOD / loop_bench.RATIO
FIRST_ERROR = 20e-12


def true_period(true_fit, target, codes):
    """Period of a ring that true_fit describes at codes, zero error target fine-2 steps above code 0."""
    return TARGET + 2 * true_fit["fine2"] * (loop_bench.Codes(DCO_PORTS).units(true_fit, codes) - target)


def calibration_setup(monkeypatch, tmp_path, true_fit, target, wobble=None):
    """A setup whose runs measure the periods of a ring that true_fit describes, target in fine-2 steps.

    Each run's single periods follow its codes over the divider's pattern, and wobble maps a run's
    index to a (place, seconds) that moves one of its periods. The first phase error follows the
    ring's error over M periods.
    """
    setup = loop_bench.argparse.Namespace(codes=loop_bench.Codes(DCO_PORTS), folder=tmp_path, vdd=1.2,
                                          start_errors=[], runs=[])
    setup.folder_for = lambda name: tmp_path / name
    setup.run_all = lambda decks, kind: {name: deck for name, deck in decks.items()}
    monkeypatch.setattr(loop_bench, "calibration_deck", lambda setup, name, codes, stop: codes)

    def periods(setup, codes):
        setup.runs.append(dict(codes))
        period = true_period(true_fit, target, codes)
        singles = period + PATTERN
        place, seconds = (wobble or {}).get(len(setup.runs) - 1, (0, 0.0))
        singles[place] += seconds
        first = FIRST_ERROR + loop_bench.RATIO * (period - TARGET)
        return {"codes": dict(codes)}, singles, first
    monkeypatch.setattr(loop_bench, "top_periods", periods)
    monkeypatch.setattr(loop_bench, "check_start", lambda *arguments: None)
    monkeypatch.setattr(loop_bench, "twin_error", lambda waves, vdd: dict(codes=waves["codes"]))
    return setup


def test_calibration_measures_the_step_and_takes_the_code_of_zero_error_in_one_round(monkeypatch, tmp_path):
    # The whole top's fine-2 step is 1.7 times the ring fit's, as found at fast
    true_fit = dict(FIT, fine2=1.7 * FIT["fine2"])
    codes = loop_bench.Codes(DCO_PORTS)
    start = dict(coarse=9, fine1=4, fine2=24)
    target = codes.units(true_fit, dict(start, fine2=27)) + 0.3
    setup = calibration_setup(monkeypatch, tmp_path, true_fit, target)
    fit, found, rest, record = loop_bench.calibrate(setup, dict(FIT, fine2=0.0), start)
    assert setup.runs == [start, dict(start, fine2=32)]
    assert fit["fine2"] == pytest.approx(true_fit["fine2"])
    assert found == dict(start, fine2=27)
    assert rest == pytest.approx(0.3)
    assert record["rounds"] == 1 and record["settled"]
    assert record["step_spread"] == pytest.approx(0.0, abs=1e-6)
    # Take the twin from the run nearer the codes, and the entry's error at the codes themselves
    assert record["twin"]["codes"] == start
    expected = FIRST_ERROR + loop_bench.RATIO * (true_period(true_fit, target, found) - TARGET)
    assert record["first_error"] == pytest.approx(expected, abs=1e-15)


def test_calibration_takes_a_measured_code_where_zero_lies_on_it(monkeypatch, tmp_path):
    codes = loop_bench.Codes(DCO_PORTS)
    start = dict(coarse=9, fine1=4, fine2=24)
    target = codes.units(FIT, dict(start, fine2=32)) - 0.2
    setup = calibration_setup(monkeypatch, tmp_path, FIT, target)
    fit, found, rest, record = loop_bench.calibrate(setup, dict(FIT, fine2=0.0), start)
    assert setup.runs == [start, dict(start, fine2=32)]
    assert found == dict(start, fine2=32) and rest == pytest.approx(-0.2)
    assert record["rounds"] == 1 and record["settled"]
    assert record["twin"]["codes"] == found
    assert record["first_error"] == pytest.approx(FIRST_ERROR + loop_bench.RATIO * 2 * FIT["fine2"] * 0.2,
                                                  abs=1e-15)


def test_calibration_stays_in_one_round_within_the_kick_turn_of_an_end(monkeypatch, tmp_path):
    # Zero error 2.5 codes beyond the room that the word needs below fine-2's top is left to the kick
    codes = loop_bench.Codes(DCO_PORTS)
    start = dict(coarse=9, fine1=4, fine2=40)
    top = codes.fine2_loads - 4
    target = codes.units(FIT, dict(start, fine2=top)) + 2.5
    setup = calibration_setup(monkeypatch, tmp_path, FIT, target)
    fit, found, rest, record = loop_bench.calibrate(setup, dict(FIT, fine2=0.0), start)
    assert setup.runs == [start, dict(start, fine2=32)]
    assert found == dict(start, fine2=top) and rest == pytest.approx(2.5)
    assert record["rounds"] == 1 and record["settled"]


def test_calibration_runs_a_second_round_beyond_the_kick_turn(monkeypatch, tmp_path):
    # Zero error lies where fine-1 must move, twelve fine-2 codes beyond the top of fine-2
    codes = loop_bench.Codes(DCO_PORTS)
    start = dict(coarse=9, fine1=4, fine2=40)
    target = codes.units(FIT, dict(start, fine2=48)) + 12
    setup = calibration_setup(monkeypatch, tmp_path, FIT, target)
    fit, found, rest, record = loop_bench.calibrate(setup, dict(FIT, fine2=0.0), start)
    assert setup.runs[:2] == [start, dict(start, fine2=32)]
    assert len(setup.runs) == 3 and setup.runs[2]["fine1"] != 4
    assert found == setup.runs[2]
    assert rest == pytest.approx(target - codes.units(FIT, found))
    assert abs(rest) <= 0.5
    assert record["rounds"] == 2 and record["settled"]
    assert record["twin"]["codes"] == found
    expected = FIRST_ERROR + loop_bench.RATIO * (true_period(FIT, target, found) - TARGET)
    assert record["first_error"] == pytest.approx(expected, abs=1e-15)


def test_calibration_second_round_reports_what_its_run_measured(monkeypatch, tmp_path):
    # Fine-1 steps twice the fit's put the second round's codes off, which its own period shows
    true_fit = dict(FIT, fine1_low=2 * FIT["fine1_low"], fine1=2 * FIT["fine1"])
    codes = loop_bench.Codes(DCO_PORTS)
    start = dict(coarse=9, fine1=4, fine2=40)
    target = codes.units(true_fit, dict(start, fine2=48)) + 12
    setup = calibration_setup(monkeypatch, tmp_path, true_fit, target)
    fit, found, rest, record = loop_bench.calibrate(setup, dict(FIT, fine2=0.0), start)
    assert len(setup.runs) == 3 and found == setup.runs[2]
    assert rest == pytest.approx(target - codes.units(true_fit, found))
    assert record["settled"] == (abs(rest) <= loop_bench.kick_turn())


def test_kick_turn_is_half_the_ceiling_in_codes():
    assert loop_bench.kick_turn() == pytest.approx(31 / 4 / 2)


@pytest.mark.parametrize("run", [0, 1])
@pytest.mark.parametrize("place", [1, 6])
def test_calibration_step_spread_whichever_run_holds_the_scatter(monkeypatch, tmp_path, run, place):
    # One period 2.1 ps off moves its place's step by a quarter of a 1.05 ps step in either run
    codes = loop_bench.Codes(DCO_PORTS)
    true_fit = dict(FIT, fine2=0.525e-12)
    start = dict(coarse=9, fine1=4, fine2=24)
    target = codes.units(true_fit, dict(start, fine2=28))
    setup = calibration_setup(monkeypatch, tmp_path, true_fit, target, wobble={run: (place, 2.1e-12)})
    fit, found, rest, record = loop_bench.calibrate(setup, dict(FIT, fine2=0.0), start)
    print(f"run {run}, period {place} moved: spread {record['step_spread']:.4f} of the step")
    moved = 2.1e-12 / 8 * (1 if run == 0 else -1)
    assert record["step_spread"] == pytest.approx(abs(moved) / (1.05e-12 - moved / 8), rel=1e-6)


def test_calibration_of_a_garbled_run_fails(monkeypatch, tmp_path):
    codes = loop_bench.Codes(DCO_PORTS)
    start = dict(coarse=9, fine1=4, fine2=24)
    setup = calibration_setup(monkeypatch, tmp_path, FIT, codes.units(FIT, start))
    monkeypatch.setattr(loop_bench, "top_periods", REAL_TOP_PERIODS)
    folder = tmp_path / "calibrate0a"
    folder.mkdir()
    (folder / "waves.dat").write_text("time v(ref) v(xana.clk)\n0 0 x\n")
    setup.run_all = lambda decks, kind: {name: tmp_path / name for name in decks}
    with pytest.raises(MeasurementError, match="unparsed|number"):
        loop_bench.calibrate(setup, dict(FIT, fine2=0.0), start)


def test_calibration_of_a_missing_run_fails(monkeypatch, tmp_path):
    codes = loop_bench.Codes(DCO_PORTS)
    start = dict(coarse=9, fine1=4, fine2=24)
    setup = calibration_setup(monkeypatch, tmp_path, FIT, codes.units(FIT, start))
    monkeypatch.setattr(loop_bench, "top_periods", REAL_TOP_PERIODS)
    setup.run_all = lambda decks, kind: {name: tmp_path / name for name in decks}
    with pytest.raises(MeasurementError, match="cannot read"):
        loop_bench.calibrate(setup, dict(FIT, fine2=0.0), start)


# Start record

@pytest.mark.parametrize("errors", [(0.2e-3, 0.7e-3, 0.1e-3), (0.7e-3, 0.2e-3, 0.1e-3), (0.1e-3, 0.2e-3, 0.7e-3)])
def test_bias_start_is_the_worst_run_whichever_holds_it(monkeypatch, capsys, errors):
    setup = loop_bench.argparse.Namespace(start_errors=[], lock=loop_bench.threading.Lock())
    setup.report = lambda name, value: loop_bench.Setup.report(setup, name, value)
    replies = iter(errors)
    monkeypatch.setattr(loop_bench, "start_checks", lambda *arguments: (next(replies), []))
    for index in range(len(errors)):
        loop_bench.check_start(setup, None, "xana.", f"run{index}")
    loop_bench.report_start(setup)
    assert "bias_start_mv = 0.700" in capsys.readouterr().out


def test_bias_start_over_the_limit_fails_and_is_still_reported(monkeypatch, capsys):
    setup = loop_bench.argparse.Namespace(start_errors=[], lock=loop_bench.threading.Lock())
    setup.report = lambda name, value: loop_bench.Setup.report(setup, name, value)
    monkeypatch.setattr(loop_bench, "start_checks", lambda *arguments: (1.5e-3, []))
    with pytest.raises(BenchError, match="1.500 mV"):
        loop_bench.check_start(setup, None, "xana.", "run0")
    loop_bench.report_start(setup)
    assert "bias_start_mv = 1.500" in capsys.readouterr().out


def test_bias_start_without_a_run_reports_nothing(capsys):
    setup = loop_bench.argparse.Namespace(start_errors=[], lock=loop_bench.threading.Lock())
    setup.report = lambda name, value: loop_bench.Setup.report(setup, name, value)
    loop_bench.report_start(setup)
    assert "bias_start_mv" not in capsys.readouterr().out


# Entry of the transistor run

def pwl_rises(source, vdd):
    """Times where a pwl source's value reaches vdd after being low."""
    values = [float(word) for word in source.split("pwl(")[1].split(")")[0].split()]
    points = list(zip(values[0::2], values[1::2]))
    return [time for (time, value), (_, before) in zip(points[1:], points[:-1]) if value == vdd and before == 0]


@pytest.mark.parametrize("shift", [65e-12, -40e-12])
def test_reference_moves_only_its_first_edge(shift):
    source = loop_bench.reference_source(1.2, shift, stop=75e-9)
    rises = pwl_rises(source, 1.2)
    first = loop_bench.FIRST_EDGE
    assert rises[0] == pytest.approx(first + shift + 50e-12)
    assert rises[1:] == pytest.approx([first + k * loop_bench.REFERENCE_PERIOD + 50e-12 for k in range(1, 4)])


def test_reference_without_a_shift_is_the_pulse_and_a_large_shift_fails():
    assert "pulse(" in loop_bench.reference_source(1.2)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.reference_source(1.2, 2e-9, stop=75e-9)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.reference_source(1.2, 50e-12)


def test_entry_shift_puts_div_late_after_the_slow_first_cycle():
    # The kick of 7.75 codes over a word 3.875 codes low runs the first cycle 3.875 x 8 x 1 ps slow at a 1 ps step
    half = 0.5e-12
    shift = loop_bench.entry_shift(20e-12, half)
    assert shift == pytest.approx(loop_bench.ENTRY_LATE - 20e-12 - 31 / 2 / 4 * 8 * 1e-12)
    assert loop_bench.entry_shift(30e-12, half) == pytest.approx(shift - 10e-12)


def test_kick_ceiling_is_the_register_block_reset():
    text = (loop_bench.ROOT / "rtl" / "regs.sv").read_text()
    assert f"KICK_RESET         = {loop_bench.KICK_CEILING}," in text
