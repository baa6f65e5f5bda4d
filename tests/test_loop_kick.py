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

def test_bank_ports_are_dropped_for_the_behavioural_ring():
    text = "* top\n" + OSCILLATOR
    assert loop_bench.without_bank_ports(text) == "* top\nxdco ref go acq tc kick\n+ vbn vbp clk run vdd vss dco\n"


def test_bank_ports_are_dropped_from_the_committed_top():
    text = loop_bench.without_bank_ports(loop_bench.inline(loop_bench.ANALOG, set()))
    oscillator = [line for line in text.splitlines() if line.startswith("xdco")]
    assert oscillator == ["xdco ref go acq tc kick"]


def test_top_without_the_bank_ports_fails():
    with pytest.raises(BenchError, match="holds 0 oscillators"):
        loop_bench.without_bank_ports("xdco ref go acq tc kick\n+ vbn vbp clk run vdd vss dco\n")


def test_top_with_two_oscillators_fails():
    with pytest.raises(BenchError, match="holds 2 oscillators"):
        loop_bench.without_bank_ports(OSCILLATOR + OSCILLATOR)


def test_bank_ports_out_of_order_fail():
    swapped = OSCILLATOR.replace("kick_weight0 kick_weight1", "kick_weight1 kick_weight0")
    with pytest.raises(BenchError, match="holds 0 oscillators"):
        loop_bench.without_bank_ports(swapped)


# Kick units a code

def test_transistor_run_takes_four_units_a_code_and_settling_run_none():
    codes = dict(coarse=17, fine1=4, fine2=22)
    assert loop_bench.tracking_parameters(codes)["KICK_UNITS"] == 4
    settle = loop_bench.tracking_parameters(codes, loop_bench.SETTLE_KICK_UNITS)
    assert settle["KICK_UNITS"] == 0
    assert {key: settle[key] for key in ["COARSE", "FINE1", "FINE2"]} == dict(COARSE=17, FINE1=4, FINE2=22)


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
