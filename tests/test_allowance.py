# Layout allowance and kick stand-in, one set of values in every deck

import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def script_values():
    """ALLOWANCE and KICK_STANDIN as scripts/make_dco.py sets them."""
    tree = ast.parse((ROOT / "scripts" / "make_dco.py").read_text())
    values = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and isinstance(node.targets[0], ast.Name):
            name = node.targets[0].id
            if name in ("ALLOWANCE", "KICK_STANDIN"):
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
    assert values["KICK_STANDIN"] > 0


def test_dco_carries_the_script_values():
    values = script_values()
    allowance = capacitors(ROOT / "circuits" / "dco.sp", "allowance")
    print(allowance)
    assert allowance["CALLOW_GATE"] == ("gate", values["ALLOWANCE"]["gate"])
    for stage in range(4):
        assert allowance[f"CALLOW_F1_{stage}"] == (f"f1n{stage}", values["ALLOWANCE"]["fine1"])
    assert allowance["CALLOW_NODE"] == ("node", values["ALLOWANCE"]["node"])
    standin = capacitors(ROOT / "circuits" / "dco.sp", "kick_standin")
    assert standin == {"CSTANDIN": ("node", values["KICK_STANDIN"])}


@pytest.mark.parametrize("deck, nodes", [
    ("fine1.sp", {"f0": "gate", "f1": "fine1", "f2": "fine1", "f3": "fine1", "f4": "fine1", "node": "node"}),
    ("fine2.sp", {"f3": "fine1", "f4": "fine1", "node": "node"}),
])
def test_fine_benches_carry_the_script_values(deck, nodes):
    values = script_values()
    allowance = capacitors(ROOT / "benches" / deck, "allowance")
    print(deck, allowance)
    seen = {node: value for node, value in allowance.values()}
    assert seen == {node: values["ALLOWANCE"][kind] for node, kind in nodes.items()}
    standin = capacitors(ROOT / "benches" / deck, "kick_standin")
    assert list(standin.values()) == [("node", values["KICK_STANDIN"])]


# Defaults

def test_dco_defaults_leave_both_off():
    text = (ROOT / "circuits" / "dco.sp").read_text()
    assert re.search(r"^\+ allowance=0 kick_standin=0$", text, re.M)


def test_loop_top_passes_no_allowance():
    text = (ROOT / "circuits" / "vertick_analog.sp").read_text()
    assert "allowance" not in text


@pytest.mark.parametrize("deck, allowance", [
    ("fine1.sp", 0), ("fine2.sp", 0), ("dco_ring.sp", 0), ("duty.sp", 1),
])
def test_bench_defaults(deck, allowance):
    path = ROOT / "benches" / deck
    assert deck_default(path, "allowance") == allowance
    assert deck_default(path, "kick_standin") == 1


def test_a_missing_parameter_is_caught(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("* deck\n.param kick_standin=1\n")
    with pytest.raises(AssertionError):
        deck_default(path, "allowance")
