# Layout allowance, one set of values in every deck

import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def script_values():
    """ALLOWANCE as scripts/make_dco.py sets it."""
    tree = ast.parse((ROOT / "scripts" / "make_dco.py").read_text())
    values = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and isinstance(node.targets[0], ast.Name):
            name = node.targets[0].id
            if name == "ALLOWANCE":
                values[name] = ast.literal_eval(node.value)
    return values


def capacitors(path, switch):
    """Name, node and value in fF of every capacitor scaled by the given switch."""
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(rf"^(C\w+) (\S+) vss \{{{switch}\*([0-9.]+)e-15\}}", line)
        if match:
            found[match.group(1)] = (match.group(2), float(match.group(3)))
    return found


def deck_default(path, name):
    for line in path.read_text().splitlines():
        match = re.search(rf"^\.param .*\b{name}=([0-9.]+)", line)
        if match:
            return float(match.group(1))
    raise AssertionError(f"no .param {name} in {path.name}")


# Values

def test_allowance_is_sized():
    values = script_values()
    print(values)
    allowance = values["ALLOWANCE"]
    assert set(allowance) == {"gate", "fine1", "node"}
    assert all(value > 0 for value in allowance.values())


def test_dco_carries_the_script_values():
    values = script_values()
    allowance = capacitors(ROOT / "circuits" / "dco.sp", "allowance")
    print(allowance)
    assert allowance["CALLOW_GATE"] == ("gate", values["ALLOWANCE"]["gate"])
    for stage in range(2):
        assert allowance[f"CALLOW_F1_{stage}"] == (f"f1n{stage}", values["ALLOWANCE"]["fine1"])
    assert allowance["CALLOW_NODE"] == ("node", values["ALLOWANCE"]["node"])
    assert len(allowance) == 4


@pytest.mark.parametrize("deck, nodes", [
    ("fine1.sp", {"f0": "gate", "f1": "fine1", "f2": "fine1", "node": "node"}),
    ("fine2.sp", {"f3": "fine1", "f4": "fine1", "node": "node"}),
])
def test_fine_benches_carry_the_script_values(deck, nodes):
    values = script_values()
    allowance = capacitors(ROOT / "benches" / deck, "allowance")
    print(deck, allowance)
    seen = {node: value for node, value in allowance.values()}
    assert seen == {node: values["ALLOWANCE"][kind] for node, kind in nodes.items()}


# Defaults

def test_dco_default_leaves_the_allowance_off():
    text = (ROOT / "circuits" / "dco.sp").read_text()
    assert re.search(r"^\+ allowance=0$", text, re.M)


def test_loop_top_passes_no_allowance():
    text = (ROOT / "circuits" / "vertick_analog.sp").read_text()
    assert "allowance" not in text


@pytest.mark.parametrize("deck, allowance", [
    ("fine1.sp", 0), ("fine2.sp", 0), ("dco_ring.sp", 0), ("duty.sp", 1),
])
def test_bench_defaults(deck, allowance):
    path = ROOT / "benches" / deck
    assert deck_default(path, "allowance") == allowance


# Kick stand-in

@pytest.mark.parametrize("path", [
    "circuits/dco.sp", "scripts/make_dco.py", "benches/fine1.sp", "benches/fine2.sp",
    "benches/dco_ring.sp", "benches/duty.sp",
])
def test_no_kick_standin_is_left(path):
    assert "standin" not in (ROOT / path).read_text().lower()


@pytest.mark.parametrize("deck", ["fine1.sp", "fine2.sp"])
def test_fine_benches_carry_the_kick_bank(deck):
    text = (ROOT / "benches" / deck).read_text()
    gates = re.findall(r"^XKG\d (\S+) (\S+) kick_en\d vdd vss kick_gate$", text, re.M)
    units = re.findall(r"^XKICK\d_\d+ node kick_en\d vdd vss kick_load$", text, re.M)
    print(deck, len(gates), "gates", len(units), "units")
    assert gates == [("vss", "vss")] * 5
    assert len(units) == 31
    assert "fine2_load" not in "".join(re.findall(r"^XK\d.*$", text, re.M))


def test_a_missing_parameter_is_caught(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("* deck\n.param count=1\n")
    with pytest.raises(AssertionError):
        deck_default(path, "allowance")
