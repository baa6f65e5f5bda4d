"""Write circuits/dco.sp, the edge-injection ring."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Layout allowance in fF, sized at slow so each fine stage runs at 0.6 of its schematic speed
ALLOWANCE = {"gate": 17.6, "fine1": 9.9, "node": 125.0}

lines = []
add = lines.append
ports = ("ref go acq tc kick " + " ".join(f"kick_weight{b}" for b in range(5)) + " " + " ".join(f"group{g}" for g in range(8)) + " " +
         " ".join(f"entry{e}" for e in range(8)) + " " + " ".join(f"f1_{i}" for i in range(8)))
f2 = " ".join(f"f2_{i}" for i in range(48))
add("* digitally controlled ring oscillator")
add("* Written by scripts/make_dco.py. Edit the script and run it again rather than this file.")
add(f".subckt dco {ports}")
add(f"+ {f2}")
add("+ vbn vbp clk run vdd vss")
add("+ allowance=0")
add("")
add("* Close the ring at the line end")
add("XGATE line64 gate ref go acq tc run vdd vss dco_gate")
add("CGATE gate vss 1f $ 5 um of Metal1 to the first fine-1 stage")
add("")
add("* Layout allowance on the fine-stage nodes")
add("* allowance=1 slows the ring gate, each fine-1 stage and the node driver to 0.6 of their schematic speed at slow.")
add("* The same capacitances hold at every corner, and the fine benches carry the same values.")
add(f"CALLOW_GATE gate vss {{allowance*{ALLOWANCE['gate']}e-15}}")
for s in range(2):
    add(f"CALLOW_F1_{s} f1n{s} vss {{allowance*{ALLOWANCE['fine1']}e-15}}")
add(f"CALLOW_NODE node vss {{allowance*{ALLOWANCE['node']}e-15}}")
add("")
add("* Fine-1 chain")
add("* The thermometer alternates between the two stages and turns off each stage's widest tri-state first.")
add("* Bit 2k + s drives enable k of stage s, so f1_0 and f1_1 take the widest and f1_6 and f1_7 the narrowest.")
prev = "gate"
for s in range(2):
    enables = " ".join(f"f1_{2 * k + s}" for k in range(4))
    add(f"XF1_{s} {prev} f1n{s} {enables} vbn vbp vdd vss fine1_stage")
    prev = f"f1n{s}"
for s in range(2):
    add(f"CF1_{s} f1n{s} vss 0.6f $ 3 um of Metal1 to the next stage")
add("")
add("* Drive the fine-2 node")
add("XDRV f1n1 node vbn vbp vdd vss fine2_driver")
add("")
add("* Fine-2 loads")
for i in range(48):
    add(f"XF2_{i} node f2_{i} vbn vbp vdd vss fine2_load")
add("CNODE node vss 7f $ 25 um along the fine-2 loads and 10 um across the group gates, at 0.2 fF/um")
add("")
add("* Kick bank")
add("* Bit i enables 2^i units, placed in a row beside the fine-2 loads.")
for b in range(5):
    add(f"XKG{b} kick kick_weight{b} kick_en{b} vdd vss kick_gate")
for b in range(5):
    for u in range(2 ** b):
        add(f"XKICK{b}_{u} node kick_en{b} vdd vss kick_load")
for b in range(5):
    length = 3 + 0.5 * 2 ** b
    add(f"CKEN{b} kick_en{b} vss {length*0.2:.2f}f $ {length:g} um, 3 um from the gate and 0.5 um a unit")
add("CKNODE node vss 3.1f $ 15.5 um along 31 units at 0.5 um")
add("CKICK kick vss 2f $ 10 um across the five gates")
add("")
add("* Broadcast the node to the group buses")
add("* The group gates sit together beside the node, and group 0's row is the nearest, so code 0 has the shortest bus.")
for g in range(8):
    add(f"XG{g} node group{g} bus{g} vdd vss select_group")
for g in range(8):
    length = 28 + 5 * g
    add(f"CBUS{g} bus{g} vss {length*0.2:.1f}f $ {length} um, {3+5*g} um to row {g} and 25 um along it")
add("")
add("* Entry gates")
add("* Group g, entry e feeds cell 64 - (8g + e), so code c leaves c cells after the entry cell.")
for g in range(8):
    for e in range(8):
        k = 64 - (8 * g + e)
        add(f"XE{g}_{e} bus{g} entry{e} inj{k} vdd vss select_entry")
for k in range(1, 65):
    add(f"CINJ{k} inj{k} vss 0.5f $ 2.5 um from the entry gate to its cell")
add("")
add("* Coarse line, first input tied high")
add("* The rows of eight run back and forth, so a row end turns in about 5 um.")
prev = "vdd"
for k in range(1, 65):
    add(f"XC{k} {prev} inj{k} line{k} vbn vbp vdd vss coarse_cell")
    prev = f"line{k}"
for k in range(1, 64):
    if k % 8 == 0:
        add(f"CLINE{k} line{k} vss 1f $ 5 um around the row end")
    else:
        add(f"CLINE{k} line{k} vss 0.5f $ 2.5 um to the next cell")
add("CLINE64 line64 vss 1f $ 5 um to the ring gate and the clk buffer")
add("")
add("* Buffer clk")
add("XCLK line64 clk vbn vbp vdd vss clk_buffer")
add("CCLK clk vss 6f $ 30 um of Metal2 to the output buffer and the divider")
add(".ends dco")
target = ROOT / "circuits" / "dco.sp"
target.write_text("\n".join(lines) + "\n")
print(f"make_dco: wrote {len(lines)} lines to {target.relative_to(ROOT)}")
