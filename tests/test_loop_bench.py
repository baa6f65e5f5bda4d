# Loop bench deck and code tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import loop_bench  # noqa: E402
from loop_bench import BenchError  # noqa: E402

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


def calibration_setup(monkeypatch, tmp_path, true_fit, target, wobble=0.0):
    """A setup whose runs measure the drift of a ring that true_fit describes, target in fine-2 steps.

    Each run's phase errors follow its drift, with the middle cycle's change moved by wobble.
    """
    setup = loop_bench.argparse.Namespace(codes=loop_bench.Codes(DCO_PORTS), folder=tmp_path, vdd=1.2,
                                          start_errors=[], runs=[])
    setup.folder_for = lambda name: tmp_path / name
    setup.run_all = lambda decks, kind: {name: deck for name, deck in decks.items()}
    monkeypatch.setattr(loop_bench, "calibration_deck", lambda setup, name, codes, stop: codes)

    def drift(setup, codes):
        setup.runs.append(dict(codes))
        slope = 8 * 2 * true_fit["fine2"] * (setup.codes.units(true_fit, codes) - target)
        errors = [20e-12, 20e-12 + slope + wobble, 20e-12 + 2 * slope]
        return {"codes": dict(codes)}, (slope, errors)
    monkeypatch.setattr(loop_bench, "top_drift", drift)
    monkeypatch.setattr(loop_bench, "check_start", lambda *arguments: None)
    monkeypatch.setattr(loop_bench, "twin_error", lambda waves, vdd: dict(codes=waves["codes"]))
    return setup


def test_calibration_measures_the_step_and_runs_the_code_of_zero_drift(monkeypatch, tmp_path):
    # The whole top's fine-2 step is 1.7 times the ring fit's, as found at fast
    true_fit = dict(FIT, fine2=1.7 * FIT["fine2"])
    codes = loop_bench.Codes(DCO_PORTS)
    start = dict(coarse=9, fine1=4, fine2=24)
    target = codes.units(true_fit, dict(start, fine2=27)) + 0.3
    setup = calibration_setup(monkeypatch, tmp_path, true_fit, target)
    fit, found, rest, record = loop_bench.calibrate(setup, dict(FIT, fine2=0.0), start)
    assert setup.runs == [start, dict(start, fine2=32), dict(start, fine2=27)]
    assert fit["fine2"] == pytest.approx(true_fit["fine2"])
    assert found == dict(start, fine2=27)
    assert rest == pytest.approx(0.3)
    assert record["rounds"] == 2 and record["settled"]
    assert record["twin"]["codes"] == found
    assert record["first_error"] == pytest.approx(20e-12)


def test_calibration_ends_on_a_measured_code(monkeypatch, tmp_path):
    # The code of zero drift is one of the pair, so no more run is needed
    codes = loop_bench.Codes(DCO_PORTS)
    start = dict(coarse=9, fine1=4, fine2=24)
    target = codes.units(FIT, dict(start, fine2=32)) - 0.2
    setup = calibration_setup(monkeypatch, tmp_path, FIT, target)
    fit, found, rest, record = loop_bench.calibrate(setup, dict(FIT, fine2=0.0), start)
    assert setup.runs == [start, dict(start, fine2=32)]
    assert found == dict(start, fine2=32) and rest == pytest.approx(-0.2)
    assert record["rounds"] == 1 and record["settled"]


def test_calibration_runs_a_second_round_where_fine1_must_move(monkeypatch, tmp_path):
    codes = loop_bench.Codes(DCO_PORTS)
    start = dict(coarse=9, fine1=4, fine2=40)
    target = codes.units(FIT, dict(start, fine1=2, fine2=30))
    setup = calibration_setup(monkeypatch, tmp_path, FIT, target)
    fit, found, rest, record = loop_bench.calibrate(setup, dict(FIT, fine2=0.0), start)
    assert setup.runs[:2] == [start, dict(start, fine2=32)]
    assert len(setup.runs) == 3 and setup.runs[2]["fine1"] != 4
    assert found == setup.runs[2]
    assert codes.units(FIT, found) == pytest.approx(target, abs=0.5)
    assert record["rounds"] == 2 and record["settled"]


def test_calibration_goes_on_from_the_nearest_measured_codes(monkeypatch, tmp_path):
    # Fine-1 steps twice the fit's keep every later round off as well
    true_fit = dict(FIT, fine1_low=2 * FIT["fine1_low"], fine1=2 * FIT["fine1"])
    codes = loop_bench.Codes(DCO_PORTS)
    start = dict(coarse=9, fine1=4, fine2=40)
    target = codes.units(true_fit, dict(start, fine1=1, fine2=20))
    setup = calibration_setup(monkeypatch, tmp_path, true_fit, target)
    fit, found, rest, record = loop_bench.calibrate(setup, dict(FIT, fine2=0.0), start)
    assert len(setup.runs) == 2 + loop_bench.CALIBRATION_ROUNDS - 1
    nearest = min(setup.runs, key=lambda run: abs(codes.units(true_fit, run) - target))
    assert found == nearest
    assert rest == pytest.approx(target - codes.units(true_fit, nearest))
    assert record["rounds"] == loop_bench.CALIBRATION_ROUNDS and record["settled"] == (abs(rest) <= 1)


@pytest.mark.parametrize("share", [0.25, 0.5])
def test_calibration_scatter_in_fine2_steps(monkeypatch, tmp_path, share):
    # Move the middle cycle's change by a share of a step's drift, which moves two changes apart by twice that
    codes = loop_bench.Codes(DCO_PORTS)
    start = dict(coarse=9, fine1=4, fine2=24)
    target = codes.units(FIT, dict(start, fine2=32))
    wobble = share * 8 * 2 * FIT["fine2"]
    setup = calibration_setup(monkeypatch, tmp_path, FIT, target, wobble)
    fit, found, rest, record = loop_bench.calibrate(setup, dict(FIT, fine2=0.0), start)
    assert record["scatter_steps"] == pytest.approx(2 * share, rel=0.02)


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
