# Loop bench kick wiring tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import loop_bench  # noqa: E402
from loop_bench import BenchError  # noqa: E402

OSCILLATOR = ("xdco ref go acq tc kick kick_weight0 kick_weight1 kick_weight2 kick_weight3 kick_weight4\n"
              "+ vbn vbp clk run vdd vss dco\n")


# Ports of the levels

def test_dco_and_analog_top_carry_the_bank_ports():
    dco = loop_bench.subckt_ports(loop_bench.DCO, "dco")
    analog = loop_bench.subckt_ports(loop_bench.ANALOG, "vertick_analog")
    for port in loop_bench.BANK_PORTS:
        assert port in dco and port in analog
    assert dco.index("kick_weight0") == dco.index("kick") + 1


def test_bank_ports_are_five_bits_in_order():
    assert loop_bench.BANK_PORTS == [f"kick_weight{bit}" for bit in range(5)]


# Settling run's behavioural ring

def test_bank_ports_are_kept_for_the_behavioural_ring():
    loop_bench.check_bank_ports("* top\n" + OSCILLATOR)


def test_committed_top_carries_the_bank_ports():
    loop_bench.check_bank_ports(loop_bench.inline(loop_bench.ANALOG, set()))


def test_behavioural_models_have_their_cells_ports():
    loop_bench.check_behavioural_ports()


def test_behavioural_ring_without_the_bank_ports_fails(monkeypatch, tmp_path):
    # A copy of the behavioural ring with the bank's ports dropped from its port list
    model = loop_bench.ROOT / "benches" / "behavioural" / "dco_behavioural.sp"
    (tmp_path / "benches" / "behavioural").mkdir(parents=True)
    (tmp_path / "circuits").mkdir()
    for cell in loop_bench.BEHAVIOURAL:
        source = loop_bench.ROOT / "circuits" / f"{cell}.sp"
        (tmp_path / "circuits" / f"{cell}.sp").write_text(source.read_text())
    for name in loop_bench.BEHAVIOURAL.values():
        source = loop_bench.ROOT / "benches" / "behavioural" / f"{name}.sp"
        (tmp_path / "benches" / "behavioural" / f"{name}.sp").write_text(source.read_text())
    text = model.read_text().replace("+ ref go acq tc kick kick_weight0 kick_weight1 kick_weight2 kick_weight3 "
                                     "kick_weight4 group0\n", "+ ref go acq tc kick group0\n", 1)
    assert text != model.read_text()
    (tmp_path / "benches" / "behavioural" / "dco_behavioural.sp").write_text(text)
    monkeypatch.setattr(loop_bench, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="dco_behavioural has ports"):
        loop_bench.check_behavioural_ports()


def test_top_without_the_bank_ports_fails():
    with pytest.raises(BenchError, match="holds 0 oscillators"):
        loop_bench.check_bank_ports("xdco ref go acq tc kick\n+ vbn vbp clk run vdd vss dco\n")


def test_top_with_two_oscillators_fails():
    with pytest.raises(BenchError, match="holds 2 oscillators"):
        loop_bench.check_bank_ports(OSCILLATOR + OSCILLATOR)


def test_bank_ports_out_of_order_fail():
    swapped = OSCILLATOR.replace("kick_weight0 kick_weight1", "kick_weight1 kick_weight0")
    with pytest.raises(BenchError, match="holds 0 oscillators"):
        loop_bench.check_bank_ports(swapped)


# Kick unit of the behavioural ring

@pytest.mark.parametrize("corner, ratio", [("tt", 0.256), ("slow", 0.261), ("fast", 0.254)])
def test_kick_unit_is_the_kick_benchs_ratio_of_the_fine2_step(corner, ratio):
    assert loop_bench.kick_unit(corner, 0.5682e-12) == pytest.approx(ratio * 0.5682e-12, rel=1e-12)


def test_kick_unit_fails_without_a_ratio_or_a_step():
    with pytest.raises(BenchError, match="no kick unit"):
        loop_bench.kick_unit("slow_cold", 0.5e-12)
    with pytest.raises(BenchError, match="not positive"):
        loop_bench.kick_unit("tt", 0.0)


# Kick units a code

def test_transistor_and_settling_runs_take_four_units_a_code():
    codes = dict(coarse=17, fine1=4, fine2=22)
    parameters = loop_bench.tracking_parameters(codes)
    assert parameters["KICK_UNITS"] == 4
    assert {key: parameters[key] for key in ["COARSE", "FINE1", "FINE2"]} == dict(COARSE=17, FINE1=4, FINE2=22)


def test_settling_run_builds_its_logic_with_four_units_a_code(monkeypatch, tmp_path):
    built = {}

    def build(folder, parameters):
        built.update(parameters)
        raise BenchError("stop after the build")
    monkeypatch.setattr(loop_bench, "build_logic", build)
    setup = loop_bench.argparse.Namespace(folder_for=lambda name: tmp_path / name)
    with pytest.raises(BenchError, match="stop after the build"):
        loop_bench.settle_path(setup, {}, dict(coarse=17, fine1=4, fine2=22))
    assert built["KICK_UNITS"] == 4 and built["FINE2"] == 22


# Settling run's deck

FIT = dict(coarse=59.68e-12, fine1_low=8.95e-12, fine1=8.95e-12, fine2=0.5682e-12, fixed=613.6e-12,
           start=287.5e-12, clk_to_div=101.9e-12)
LOGIC = ".subckt ctrl_cosim ref rst_n en kick_weight0 bias_pd vdd vss\n.ends ctrl_cosim\n"


def settle_setup(corner):
    ports = loop_bench.subckt_ports(loop_bench.DCO, "dco")
    setup = loop_bench.argparse.Namespace(
        corner=corner, codes=loop_bench.Codes(ports), vdd=1.2, header="header.spice", netlist="cells.spice",
        analog_ports=loop_bench.subckt_ports(loop_bench.ANALOG, "vertick_analog"),
        bias={node: 0.5 for node in loop_bench.BIAS_NODES})
    setup.levels = lambda extra=(): loop_bench.Setup.levels(setup, extra)
    setup.preamble = lambda extra=(): loop_bench.Setup.preamble(setup, extra)
    return setup


def ring_parameters(deck):
    lines = loop_bench.spice_lines(deck)
    rings = [line for line in lines if line.startswith("xdco ")]
    assert len(rings) == 1
    words = rings[0].split()
    assert words[1:11] == ["ref", "go", "acq", "tc", "kick"] + loop_bench.BANK_PORTS
    model = words.index("dco_behavioural")
    return {word.split("=")[0]: float(word.split("=")[1]) for word in words[model + 1:]}


@pytest.mark.parametrize("corner, ratio", [("tt", 0.256), ("slow", 0.261), ("fast", 0.254)])
def test_settle_deck_gives_the_ring_its_kick_unit_and_start(corner, ratio):
    deck = loop_bench.settle_deck(settle_setup(corner), FIT, dict(coarse=10, fine1=3, fine2=28), LOGIC, 1e-6)
    parameters = ring_parameters(deck)
    print(f"{corner}: ring parameters {parameters}")
    assert parameters["KICK"] == pytest.approx(ratio * FIT["fine2"], rel=1e-5)
    assert parameters["FINE2"] == pytest.approx(FIT["fine2"], rel=1e-5)
    assert parameters["START"] == pytest.approx(FIT["start"] + 200e-12, rel=1e-5)


def test_settle_deck_swaps_only_the_instances():
    deck = loop_bench.settle_deck(settle_setup("tt"), FIT, dict(coarse=10, fine1=3, fine2=28), LOGIC, 1e-6)
    lines = loop_bench.spice_lines(deck)
    assert ".ends dco" in lines
    assert not any(line.startswith(".ends") and "=" in line for line in lines)
    dividers = [line for line in lines if line.startswith("xdiv ")]
    assert len(dividers) == 1 and "div_behavioural DELAY=1.01900e-10" in dividers[0]
    assert "* output buffer left out of the settling run" in lines


# Fit runs

def test_fit_ring_holds_every_weight_bit_low_and_kick_low():
    ports = loop_bench.subckt_ports(loop_bench.DCO, "dco")
    setup = loop_bench.argparse.Namespace(codes=loop_bench.Codes(ports), dco_ports=ports, vdd=1.2,
                                          header="header.spice", netlist="cells.spice",
                                          bias=dict(vbn=0.68, vbp=0.38), levels=lambda: "", corner="tt")
    deck = loop_bench.ring_deck(setup, dict(coarse=4, fine1=4, fine2=0), 35e-9)
    for port in loop_bench.BANK_PORTS + ["kick"]:
        assert f"v{port} {port}_level 0 0\n" in deck
        assert f"r{port} {port}_level {port} 1k" in deck
    oscillator = [line for line in deck.splitlines() if line.startswith("xdco")]
    assert oscillator[0].split()[1:11] == ["ref", "go", "acq", "tc", "kick"] + loop_bench.BANK_PORTS
