"""Checks of the generated control logic wrapper."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = ROOT / "benches" / "lib" / "ctrl_cosim.py"
DECK = ROOT / "benches" / "lib" / "ctrl_cosim.sp"

spec = importlib.util.spec_from_file_location("ctrl_cosim", GENERATOR)
ctrl_cosim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_cosim)


def rtl_ports(path, module):
    """(direction, name, width) of each port of a module, in declaration order."""
    text = path.read_text()
    header = re.search(rf"module {module}\b.*?\)\s*\(\s*(.*?)\);", text, re.S).group(1)
    ports = []
    for match in re.finditer(r"(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header):
        direction, msb, name = match.groups()
        ports.append((direction, name, int(msb) + 1 if msb else 1))
    return ports


def deck_words(text, start):
    """Words of a SPICE statement from the line that begins with start, through its '+' lines."""
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(start))
    words = lines[index].split()[len(start.split()):]
    for line in lines[index + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def vectors(words):
    """Bracketed vectors of an XSPICE instance, in order."""
    found, current = [], None
    for word in words:
        if word == "[":
            current = []
        elif word == "]":
            found.append(current)
            current = None
        elif current is not None:
            current.append(word)
    return found


def test_committed_deck_is_the_generated_one():
    assert DECK.read_text() == ctrl_cosim.deck(ctrl_cosim.DEFAULT_IMAGE)


PRODUCT = ROOT / "rtl" / "vertick_ctrl.sv"
COSIM_TOP = ROOT / "benches" / "rtl" / "vertick_ctrl_cosim.sv"
TRACKING = ROOT / "benches" / "rtl" / "vertick_ctrl_tracking.sv"


def test_vectors_follow_the_image_ports_in_order_and_width():
    ports = rtl_ports(COSIM_TOP, "vertick_ctrl_cosim")
    inputs, outputs = vectors(deck_words(DECK.read_text(), "Alogic"))
    for direction, vector in [("input", inputs), ("output", outputs)]:
        widths = [width for port_direction, _, width in ports if port_direction == direction]
        assert len(vector) == sum(widths)
    assert [name for direction, name, _ in ports if direction == "output"][2:4] == \
        ["coarse_group", "coarse_entry"]


def test_image_ports_fit_the_icarus_shim():
    # The shim keeps one 32-bit word a port
    assert all(width <= 32 for _, _, width in rtl_ports(COSIM_TOP, "vertick_ctrl_cosim"))


REGISTER_PORT = [("input", "reg_we", 1), ("input", "reg_addr", 5), ("input", "reg_wdata", 8),
                 ("output", "reg_rdata", 8)]
SETTINGS = [("input", "m_ratio", 4), ("input", "k_offset", 6), ("input", "g_quarter", 6)]
# The analog top has no retimed run latch yet, so the image top ties it inside
TIED = [("input", "ring_stopped", 1)]


def test_image_top_splits_fine2_and_replaces_the_register_port():
    product = rtl_ports(PRODUCT, "vertick_ctrl")
    top = rtl_ports(COSIM_TOP, "vertick_ctrl_cosim")
    assert ("output", "fine2", 48) in product
    assert all(port in product for port in REGISTER_PORT + TIED)
    assert not any(port in top for port in TIED)
    product = [port for port in product if port not in REGISTER_PORT + TIED]
    split = [("output", "fine2_high", 24), ("output", "fine2_low", 24)]
    index = product.index(("output", "fine2", 48))
    product = product[:index] + split + product[index + 1:]
    inputs = [port for port in product if port[0] == "input"]
    outputs = [port for port in product if port[0] == "output"]
    assert top == inputs + SETTINGS + outputs


def test_tracking_entry_has_the_product_ports_in_order():
    assert rtl_ports(TRACKING, "vertick_ctrl_tracking") == rtl_ports(PRODUCT, "vertick_ctrl")


def test_one_hot_and_fine_bits_sit_most_significant_first():
    _, outputs = vectors(deck_words(DECK.read_text(), "Alogic"))
    assert outputs[2:10] == [f"d_group{i}" for i in reversed(range(8))]
    assert outputs[10:18] == [f"d_entry{i}" for i in reversed(range(8))]
    assert outputs[26:74] == [f"d_f2_{i}" for i in reversed(range(48))]
    assert outputs[74:79] == [f"d_kick_weight{i}" for i in reversed(range(5))]
    # Swapped group and entry ports would pass a count check, so compare the order too
    assert outputs[2] != "d_entry7"


def test_subcircuit_ports_match_the_dco_names():
    ports = deck_words(DECK.read_text(), ".subckt ctrl_cosim")
    assert ports[:5] == ["ref", "rst_n", "en", "early", "div_late"]
    assert [f"group{i}" for i in range(8)] + [f"entry{i}" for i in range(8)] == ports[21:37]
    assert ports[45:93] == [f"f2_{i}" for i in range(48)]
    assert ports[93:98] == [f"kick_weight{i}" for i in range(5)]
    assert ports[-5:] == ["vdd", "vss", "M=8", "K=12", "G=6"]


def test_every_driven_output_has_a_driver():
    text = DECK.read_text()
    _, converted = vectors(deck_words(text, "Aoutputs"))
    for node in converted:
        assert f"Rdrive_{node[2:]} {node} {node[2:]} 1k" in text


def test_image_with_capitals_is_refused(tmp_path):
    output = tmp_path / "ctrl_cosim.sp"
    result = subprocess.run(
        [sys.executable, str(GENERATOR), "--image", "Run/ctrl.vvp", "--output", str(output)],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert not output.exists()


def test_relative_image_is_written(tmp_path):
    output = tmp_path / "ctrl_cosim.sp"
    subprocess.run([sys.executable, str(GENERATOR), "--image", "ctrl_tracking.vvp", "--output",
                    str(output)], check=True, capture_output=True)
    assert 'sim_args=["ctrl_tracking.vvp"]' in output.read_text()


@pytest.mark.parametrize("missing", ["Alogic", "Aoutputs"])
def test_missing_instance_fails(missing):
    text = DECK.read_text().replace(missing, "Xnothing")
    with pytest.raises(StopIteration):
        deck_words(text, missing)


def test_window_ports_reach_the_logic_vector():
    # The loop bench's deck brings the window inputs out, the committed deck ties them inside
    windowed = ctrl_cosim.deck(ctrl_cosim.DEFAULT_IMAGE, window=True)
    ports = deck_words(windowed, ".subckt ctrl_cosim")
    assert ports[:7] == ["ref", "rst_n", "en", "early", "div_late", "window_early", "window_late"]
    assert "window_early" not in deck_words(DECK.read_text(), ".subckt ctrl_cosim")
    for text in (windowed, DECK.read_text()):
        inputs, _ = vectors(deck_words(text, "Alogic"))
        assert inputs[3:7] == ["d_early", "d_div_late", "d_window_early", "d_window_late"]
        assert "Rwindow_early_tie window_early vss 100k" in text
        assert "Rwindow_late_tie window_late vss 100k" in text
