# Time step study tests

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import loop_bench  # noqa: E402
import time_step_study as study  # noqa: E402
from loop_bench import BenchError  # noqa: E402
from phase_error import MeasurementError  # noqa: E402

VDD = 1.2
PERIOD = 2.5e-9
REFERENCE = 20e-9
STEP = 5e-12


def ring_edges(period, kick, start=10.3e-9, stop=study.STOP, switch=study.SWITCH):
    """Rising clk edges of a ring whose period grows by kick from the switch on."""
    edges = [start]
    while edges[-1] < stop - period - kick:
        edges.append(edges[-1] + (period + kick if edges[-1] >= switch else period))
    return np.array(edges)


def wave(time, rises, width):
    """A logic wave high for width after each rise, with 40 ps ramps."""
    level = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / 40e-12 + 0.5, 0, 1)
        down = np.clip((time - rise - width) / 40e-12 + 0.5, 0, 1)
        level = np.maximum(level, up - down)
    return VDD * level


def write_waves(folder, period, kick, drift_late=0.0, drop=None, switch=study.SWITCH):
    """A waves.dat of a run with a known period, kick and drift of div against the detector clock."""
    time = np.arange(0, study.STOP, STEP)
    clock = ring_edges(period, kick, switch=switch if switch is not None else 1.0)
    sample = loop_bench.FIRST_EDGE + 0.3e-9 + REFERENCE * np.arange(12)
    divided = sample + 50e-12 + drift_late * np.arange(12)
    columns = {
        "time": time,
        "v(xana.clk)": wave(time, clock, period / 2),
        "v(xana.xdet.sa_clk)": wave(time, sample[sample < study.STOP - 1e-9], 1e-9),
        "v(xana.div)": wave(time, divided[divided < study.STOP - 1e-9], 1e-9),
        "v(xana.kick)": np.where(time > switch, VDD, 0.0) if switch is not None else np.zeros_like(time),
    }
    for port in loop_bench.BANK_PORTS:
        columns[f"v({port})"] = np.full_like(time, VDD)
    if drop:
        columns.pop(drop)
    names = list(columns)
    folder.mkdir(parents=True, exist_ok=True)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "waves.dat", data, header=" ".join(names), comments="", fmt="%.8e")
    return folder


# Kick effect from a whole run

@pytest.mark.parametrize("kick", [10e-12, -6e-12])
def test_measure_known_period_and_kick(tmp_path, kick):
    folder = write_waves(tmp_path / "run", PERIOD, kick)
    figures = study.measure(folder, VDD, kick=True)
    print(f"period off {figures['off']['period'] * 1e12:.3f} ps, on {figures['on']['period'] * 1e12:.3f} ps, "
          f"kick {figures['kick'] * 1e12:+.3f} ps, windows {figures['off']['windows']}, {figures['on']['windows']}")
    assert figures["off"]["period"] == pytest.approx(PERIOD, abs=0.05e-12)
    assert figures["on"]["period"] == pytest.approx(PERIOD + kick, abs=0.05e-12)
    assert figures["kick"] == pytest.approx(kick, abs=0.1e-12)
    assert figures["off"]["windows"] >= study.MIN_WINDOWS
    assert figures["on"]["windows"] >= study.MIN_WINDOWS
    assert figures["points"] == len(np.arange(0, study.STOP, STEP))


def test_measure_known_drift(tmp_path):
    folder = write_waves(tmp_path / "run", PERIOD, 0.0, drift_late=30e-12)
    figures = study.measure(folder, VDD, kick=True)
    print(f"drift {figures['off']['drift'] * 1e12:+.3f} and {figures['on']['drift'] * 1e12:+.3f} ps a cycle")
    assert figures["off"]["drift"] == pytest.approx(30e-12, abs=0.2e-12)
    assert figures["on"]["drift"] == pytest.approx(30e-12, abs=0.2e-12)
    assert figures["off"]["drift_spread"] < 0.5e-12


def test_measure_raised_run_has_no_kick(tmp_path):
    folder = write_waves(tmp_path / "run", PERIOD, 0.0, switch=None)
    figures = study.measure(folder, VDD, kick=False)
    assert "kick" not in figures and "on" not in figures
    assert figures["off"]["period"] == pytest.approx(PERIOD, abs=0.05e-12)


@pytest.mark.parametrize("vector", ["v(xana.clk)", "v(xana.kick)", "v(kick_weight3)", "v(xana.div)"])
def test_measure_missing_vector_fails(tmp_path, vector):
    folder = write_waves(tmp_path / "run", PERIOD, 5e-12, drop=vector)
    with pytest.raises(MeasurementError):
        study.measure(folder, VDD, kick=True)


def test_measure_kick_never_on_fails(tmp_path):
    folder = write_waves(tmp_path / "run", PERIOD, 0.0, switch=None)
    with pytest.raises(MeasurementError):
        study.measure(folder, VDD, kick=True)


def test_measure_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        study.measure(tmp_path, VDD, kick=True)


# Halves and window means

def test_half_edges_skip_first_period_and_guard():
    edges = np.arange(20) * 1e-9 + 0.5e-9
    first, second = study.half_edges(edges, 0.0, 10e-9, 1e-9)
    assert first[0] == edges[1]
    assert first[-1] <= 9e-9 and second[0] >= 11e-9
    assert len(first) == 8 and len(second) == 9


def test_window_spread_known_answer():
    # Six windows of 8 periods, the fourth 3 ps longer a period, with noise that cancels in each window
    periods = np.full(48, PERIOD)
    periods[24:32] += 3e-12
    periods[0:8] += np.array([1, -1, 1, -1, 1, -1, 1, -1]) * 4e-12
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    figures = study.period_figures(edges)
    print(f"window spread {figures['window_spread'] * 1e12:.3f} ps, single spread "
          f"{figures['single_spread'] * 1e12:.3f} ps")
    assert figures["windows"] == 6
    assert figures["window_spread"] == pytest.approx(3e-12, abs=0.01e-12)
    assert figures["single_spread"] == pytest.approx(8e-12, abs=0.01e-12)
    assert figures["period"] == pytest.approx(PERIOD + 3e-12 / 6, abs=0.01e-12)


def test_window_spread_is_per_window_not_per_period():
    # A spread of 8 ps in one period moves its window's mean by 1 ps, not 8
    periods = np.full(40, PERIOD)
    periods[3] += 8e-12
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert study.period_figures(edges)["window_spread"] == pytest.approx(1e-12, abs=0.01e-12)


def test_too_few_edges_fail():
    edges = np.arange(4 * study.WINDOW_PERIODS + 1) * PERIOD
    with pytest.raises(MeasurementError):
        study.period_figures(edges)
    with pytest.raises(MeasurementError):
        study.half_edges(np.array([1e-9]), 0.0, 10e-9, 1e-9)


def test_edges_out_of_order_fail():
    edges = np.arange(50) * PERIOD
    edges[10], edges[11] = edges[11], edges[10]
    with pytest.raises(MeasurementError):
        study.period_figures(edges)


def test_worst_in_both_orders():
    assert study.worst(1e-12, 3e-12) == 3e-12
    assert study.worst(3e-12, 1e-12) == 3e-12
    with pytest.raises(MeasurementError):
        study.worst()


# Kick, fine-2 step and drift

def test_kick_effect_sign():
    assert study.kick_effect(2500e-12, 2510e-12) == pytest.approx(10e-12)
    assert study.kick_effect(2510e-12, 2500e-12) == pytest.approx(-10e-12)


def test_fine2_step_known_answer_and_sign():
    assert study.fine2_step(2417e-12, 2428e-12, 8) == pytest.approx(11e-12 / 8)
    with pytest.raises(MeasurementError):
        study.fine2_step(2428e-12, 2417e-12, 8)
    with pytest.raises(MeasurementError):
        study.fine2_step(2417e-12, 2428e-12, 0)


def test_expected_kick():
    assert study.expected_kick(0.25, 1.4e-12) == pytest.approx(31 * 0.25 * 1.4e-12)


def test_drift_and_its_spread_known_answer():
    sample = 10.3e-9 + REFERENCE * np.arange(8)
    steps = np.array([0, 20, 20, 26, 20, 20, 20, 20]) * 1e-12
    divided = sample + 40e-12 + np.cumsum(steps)
    figures = study.drift_figures(sample, divided, 0.0, 1.0, REFERENCE)
    print(f"drift {figures['drift'] * 1e12:+.3f} ps a cycle, spread {figures['drift_spread'] * 1e12:.3f} ps")
    assert figures["drift_spread"] == pytest.approx(6e-12, abs=0.01e-12)
    assert 20e-12 < figures["drift"] < 22e-12

    # Swap the clock and div, which turns the drift's sign
    swapped = study.drift_figures(divided, sample, 0.0, 1.0, REFERENCE)
    assert swapped["drift"] == pytest.approx(-figures["drift"], abs=0.01e-12)


def test_drift_with_too_few_cycles_fails():
    sample = 10.3e-9 + REFERENCE * np.arange(2)
    with pytest.raises(MeasurementError):
        study.drift_figures(sample, sample + 40e-12, 0.0, 1.0, REFERENCE)


def test_drift_with_a_wrapped_error_fails():
    sample = 10.3e-9 + REFERENCE * np.arange(6)
    divided = np.concatenate([sample[:3] + 9.5e-9, sample[3:] - 9.6e-9])
    with pytest.raises(MeasurementError):
        study.drift_figures(sample, divided, 0.0, 1.0, REFERENCE)


# Choice

def run(cpu, spread_off, spread_on, kick):
    return dict(cpu=cpu, kick=kick, off=dict(window_spread=spread_off), on=dict(window_spread=spread_on))


def test_choice_takes_cheapest_passing():
    step = 1.4e-12
    runs = {
        "step10": run(2000, 0.2e-12, 0.3e-12, 8e-12),
        "step20": run(800, 0.2e-12, 0.9e-12, 8e-12),
        "step20_reltol": run(900, 0.2e-12, 0.2e-12, 6.0e-12),
        "step12p5": run(1300, 0.3e-12, 0.2e-12, 7.5e-12),
        "step20_trtol": run(1500, 0.3e-12, 0.2e-12, 8.2e-12),
    }
    choice, reasons = study.choose(runs, step)
    print(choice, reasons)
    assert choice == "step12p5"
    assert set(reasons) == {"step20", "step20_reltol"}


def test_choice_reads_both_halves():
    step = 1.4e-12
    for spreads in [(0.9e-12, 0.1e-12), (0.1e-12, 0.9e-12)]:
        runs = {"step10": run(2000, 0.1e-12, 0.1e-12, 8e-12), "step20": run(800, *spreads, 8e-12)}
        assert study.choose(runs, step)[0] == "step10"


def test_choice_catches_a_kick_of_the_wrong_sign():
    runs = {"step10": run(2000, 0.1e-12, 0.1e-12, 1.5e-12), "step20": run(800, 0.1e-12, 0.1e-12, -1.5e-12)}
    assert study.choose(runs, 1.4e-12)[0] == "step10"


def test_choice_none_where_the_finest_fails():
    runs = {"step10": run(2000, 0.8e-12, 0.1e-12, 8e-12)}
    assert study.choose(runs, 1.4e-12)[0] is None
    with pytest.raises(MeasurementError):
        study.choose({"step20": run(800, 0.1e-12, 0.1e-12, 8e-12)}, 1.4e-12)


# Deck edits

DECK = """* deck
xdet ref div track early window_early window_late kick vbn vbp vdd vss detector
.option method=trap klu
.tran 10p 2.34e-07 0 2e-11
.control
wrdata waves.dat v(ref)
.endc
"""


def test_deck_edits():
    deck = study.with_step(DECK, 12.5e-12)
    assert ".tran 10p 2.34e-07 0 1.25e-11\n" in deck
    deck = study.with_options(deck, "reltol=1e-4")
    assert ".option method=trap klu reltol=1e-4\n" in deck
    deck = study.with_driven_kick(deck, VDD, 120e-9)
    assert "window_late kick_detector vbn" in deck
    assert "vkick xana.kick 0 pwl(0 0 1.2e-07 0 1.2005e-07 1.2)\n.tran" in deck
    assert "vkick xana.kick 0 0\n" in study.with_driven_kick(DECK, VDD, None)
    assert study.with_vectors(deck, "v(xana.kick)").count("wrdata waves.dat v(ref) v(xana.kick)") == 1
    assert study.with_options(DECK, "") == DECK


@pytest.mark.parametrize("edit", [
    lambda deck: study.with_step(deck, 10e-12),
    lambda deck: study.with_options(deck, "reltol=1e-4"),
    lambda deck: study.with_driven_kick(deck, VDD, 120e-9),
    lambda deck: study.with_vectors(deck, "v(xana.kick)"),
])
@pytest.mark.parametrize("broken", [lambda deck: deck * 2, lambda deck: "* empty\n"])
def test_deck_edits_fail_without_one_match(edit, broken):
    with pytest.raises(BenchError):
        edit(broken(DECK))


# Held kick weight in the tracking entry

BENCH = """`timescale 1ps/1ps
module hold_kick_tb;
    logic ref_clk = 0, rst_n = 1, en = 0;
    logic tdc_go, tdc_clear, go, acq, track, bias_pd, lock, lol, unreachable;
    logic [7:0] coarse_group, coarse_entry, fine1;
    logic [23:0] fine2_high, fine2_low;
    logic [4:0] kick_weight;
    logic [2:0] m;
    logic early = 0;
    int ones, changes = 0;
    vertick_ctrl_cosim #(.TRACKING(1), .ENTRY_CYCLE(2), .COARSE(20), .FINE1(3), .FINE2(@CODE@), .HOLD(1)@PARAMETER@) dut (
        .ref_clk, .rst_n, .en, .early, .div_late(1'b1), .window_early(1'b0), .window_late(1'b0),
        .laps(6'd0), .taps(8'hff), .m_ratio(4'd8), .k_offset(6'd12), .g_quarter(6'd4),
        .tdc_go, .tdc_clear, .coarse_group, .coarse_entry, .fine1, .fine2_high, .fine2_low,
        .kick_weight, .go, .acq, .track, .m, .bias_pd, .lock, .lol, .unreachable);
    always #10000 ref_clk = ~ref_clk;
    initial begin
        #500 rst_n = 0; en = 1;
        #500 rst_n = 1;
        repeat (4) @(posedge ref_clk);
        #5000 ones = $countones({fine2_high, fine2_low});
        repeat (20) begin
            @(posedge ref_clk);
            early = ~early;
            #5000;
            if (kick_weight !== 5'd@WEIGHT@ || track !== 1'b0 || $countones({fine2_high, fine2_low}) != ones)
                changes++;
        end
        $display("kick_weight %0d, track %b, fine-2 ones %0d, changes %0d", kick_weight, track, ones, changes);
        $finish;
    end
endmodule
"""


def held_entry(folder, weight, code):
    """Kick weight, track, fine-2 ones and changes over 20 toggled decisions of the held entry."""
    bench = folder / f"hold_kick_{weight}_{code}.sv"
    parameter = f", .HOLD_KICK_WEIGHT({weight})" if weight else ""
    bench.write_text(BENCH.replace("@PARAMETER@", parameter).replace("@WEIGHT@", str(weight)).replace("@CODE@", str(code)))
    sources = [str(loop_bench.LOGIC_TOP), str(loop_bench.TRACKING)] + sorted(str(p) for p in loop_bench.RTL.glob("*.sv"))
    image = folder / f"{bench.stem}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "hold_kick_tb", "-o", str(image), str(bench)] + sources,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    print(result.stdout.strip())
    line = [line for line in result.stdout.splitlines() if line.startswith("kick_weight")]
    assert len(line) == 1, result.stdout
    words = line[0].replace(",", "").split()
    return int(words[1]), words[3], int(words[6]), int(words[8])


def test_tracking_entry_holds_the_kick_weight(tmp_path):
    # Fail, never skip, where Icarus is missing
    assert shutil.which("iverilog") is not None, "iverilog is not on PATH"
    default = held_entry(tmp_path, 0, 30)
    assert default[0] == 0 and default[1] == "0" and default[3] == 0
    for weight in [31, 5]:
        assert held_entry(tmp_path, weight, 30) == (weight, "0", default[2], 0)

    # Raise fine-2 by the study's eight codes, which the ports must show
    assert held_entry(tmp_path, 31, 30 + study.FINE2_RAISE) == (31, "0", default[2] + study.FINE2_RAISE, 0)


# Table

def test_table_withholds_the_choice_while_runs_are_missing():
    figures = dict(period=PERIOD, single_spread=1e-12, window_spread=0.1e-12, drift=0.0, drift_spread=0.0)
    runs = {
        "step10": dict(cpu=2000, points=24000, kick=8e-12, off=figures, on=figures),
        "step10_raised": dict(cpu=600, points=12000, off=dict(figures, period=PERIOD + 8e-12)),
    }
    lines, choice = study.corner_table("tt", runs)
    print("\n".join(lines))
    assert choice is None
    assert any("runs missing" in line for line in lines)
    for cpu, name in enumerate(study.RUN_ORDER):
        runs.setdefault(name, dict(cpu=1000 - 100 * (name == "step20") + cpu, points=15000, kick=8e-12,
                                   off=figures, on=figures))
    lines, choice = study.corner_table("tt", runs)
    assert choice == "step20"
