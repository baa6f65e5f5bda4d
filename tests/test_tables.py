"""device table measurement"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tables"))

import make_tables  # noqa: E402
from make_tables import TableError  # noqa: E402

VDD = 1.2


def wave():
    return make_tables.read_wrdata(CASES / "tables_wave.txt", ["v(in)", "v(out)"])


# known answers
def test_rise_delay_is_input_fall_to_output_rise():
    time, signals = wave()
    delay = make_tables.stage_delay(time, signals["v(in)"], signals["v(out)"], VDD, "rise")
    print(f"rise delay {delay / 1e-12:.3f} ps, expected 30")
    assert delay == pytest.approx(30e-12, abs=1e-15)


def test_fall_delay_is_input_rise_to_output_fall():
    time, signals = wave()
    delay = make_tables.stage_delay(time, signals["v(in)"], signals["v(out)"], VDD, "fall")
    print(f"fall delay {delay / 1e-12:.3f} ps, expected 60")
    assert delay == pytest.approx(60e-12, abs=1e-15)


def test_crossing_uses_half_the_supply():
    time, signals = wave()
    rising = make_tables.crossings(time, signals["v(out)"], VDD / 2, 1)
    falling = make_tables.crossings(time, signals["v(out)"], VDD / 2, -1)
    assert rising == pytest.approx([130e-12], abs=1e-15)
    assert falling == pytest.approx([560e-12], abs=1e-15)


def test_gm_over_id_of_a_square_law():
    # Check the interior, where the central difference of a parabola is exact
    vgs, currents = make_tables.read_wrdata(CASES / "tables_gmid.txt", ["id"])
    ratio = make_tables.gm_over_id(vgs, currents["id"])
    print(f"gm/ID at 0.7 V {ratio[4]:.4f} per V, expected 4")
    assert ratio[4] == pytest.approx(4.0, rel=1e-9)
    assert ratio[1:-1] == pytest.approx(2 / (vgs[1:-1] - 0.2), rel=1e-9)


# bad input
def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        make_tables.read_wrdata(tmp_path / "delay_wave.txt", ["v(in)", "v(out)"])


def test_garbled_value_fails():
    with pytest.raises(TableError, match="not numeric"):
        make_tables.read_wrdata(CASES / "tables_wave_garbled.txt", ["v(in)", "v(out)"])


def test_short_row_fails(tmp_path):
    lines = (CASES / "tables_wave.txt").read_text().splitlines()
    lines[3] = lines[3].rsplit(maxsplit=1)[0]
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="fields"):
        make_tables.read_wrdata(path, ["v(in)", "v(out)"])


def test_wrong_columns_fail():
    with pytest.raises(TableError, match="columns"):
        make_tables.read_wrdata(CASES / "tables_wave.txt", ["v(out)", "v(in)"])


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(TableError, match="no data"):
        make_tables.read_wrdata(path, ["v(in)", "v(out)"])


def test_output_that_never_switches_fails():
    time, signals = wave()
    with pytest.raises(TableError, match="never"):
        make_tables.stage_delay(time, signals["v(in)"], np.zeros_like(time), VDD, "rise")


def test_negative_current_fails():
    vgs = np.linspace(0.5, 1.0, 11)
    with pytest.raises(TableError, match="not positive"):
        make_tables.gm_over_id(vgs, -1e-4 * (vgs - 0.2) ** 2)


# whole tables with known answers
def ramp_wave(time, events, start):
    """A wave with 20 ps linear ramps centred on each (time, level) event."""
    wave = np.full_like(time, start)
    level = start
    for moment, new in events:
        ramp = np.clip((time - moment + 10e-12) / 20e-12, 0, 1)
        wave = np.where(time >= moment - 10e-12, level + (new - level) * ramp, wave)
        level = new
    return wave


def write_wrdata(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for index, moment in enumerate(time):
            handle.write(f" {moment:.10e} " + " ".join(f"{wave[index]:.10e}" for wave in columns.values()) + "\n")


DELAYS_PS = {
    ("plain", 0.13): (30.0, 20.0), ("starved", 0.13): (45.0, 35.0),
    ("plain", 0.26): (60.0, 50.0), ("starved", 0.26): (75.0, 65.0),
}


def test_delay_table_writes_each_stage_and_edge_in_picoseconds(tmp_path, monkeypatch):
    monkeypatch.setattr(make_tables, "TABLES", tmp_path)
    time = np.arange(0, 1.2e-9, 1e-12)
    columns = {}
    for (stage, length), (rise, fall) in DELAYS_PS.items():
        prefix = f"{stage}_l{round(length * 100):03d}"
        columns[f"v({prefix}_in)"] = ramp_wave(time, [(200e-12, 0.0), (700e-12, VDD)], VDD)
        columns[f"v({prefix}_out)"] = ramp_wave(
            time, [(200e-12 + rise * 1e-12, VDD), (700e-12 + fall * 1e-12, 0.0)], 0.0)
    write_wrdata(tmp_path / "delay_wave.txt", time, columns)

    path, rows = make_tables.delay_table(tmp_path, "tt")
    lines = path.read_text().splitlines()
    print("\n".join(lines))
    assert lines[1] == "stage,l_um,edge,delay_ps"
    expected = []
    for (stage, length), (rise, fall) in DELAYS_PS.items():
        expected += [f"{stage},{length:.2f},rise,{rise:.2f}", f"{stage},{length:.2f},fall,{fall:.2f}"]
    assert lines[2:] == expected


def test_gmid_table_writes_microamps_on_a_20_mv_grid(tmp_path, monkeypatch):
    monkeypatch.setattr(make_tables, "TABLES", tmp_path)
    scale = {"id_l013": 2e-4, "id_l026": 1e-4}
    nmos_vgs = np.round(np.arange(0, 1.2 + 1e-9, 5e-3), 6)
    pmos_vgs = -nmos_vgs
    for device, vgs, weight in [("nmos", nmos_vgs, 1.0), ("pmos", pmos_vgs, 0.5)]:
        currents = {name: weight * factor * (np.abs(vgs) + 0.1) ** 2 for name, factor in scale.items()}
        write_wrdata(tmp_path / f"gmid_{device}.txt", vgs, currents)

    path, rows = make_tables.gmid_table(tmp_path, "tt")
    lines = path.read_text().splitlines()
    assert lines[1] == "device,l_um,vgs_v,id_per_w_ua_per_um,gm_over_id_per_v"
    table = [line.split(",") for line in lines[2:]]
    print("\n".join(lines[2:5]))
    assert len(table) == 4 * 56

    # Check the first rows of each device and length, and the grid
    for device, length, factor in [("nmos", "0.13", 2e-4), ("nmos", "0.26", 1e-4),
                                   ("pmos", "0.13", 1e-4), ("pmos", "0.26", 0.5e-4)]:
        mine = [row for row in table if row[0] == device and row[1] == length]
        assert [float(row[2]) for row in mine[:3]] == pytest.approx([0.100, 0.120, 0.140])
        assert float(mine[0][3]) == pytest.approx(factor * 0.2 ** 2 / 1e-6, rel=1e-4)
        assert float(mine[0][4]) == pytest.approx(10.0, rel=1e-3)
        assert float(mine[-1][2]) == pytest.approx(1.200)
        assert float(mine[-2][4]) == pytest.approx(2 / 1.28, rel=1e-3)


# truncated or reordered edges
def test_wave_cut_before_the_output_edge_fails():
    time, signals = wave()
    cut = time < 115e-12
    with pytest.raises(TableError, match="never"):
        make_tables.stage_delay(time[cut], signals["v(in)"][cut], signals["v(out)"][cut], VDD, "rise")


def test_output_after_the_next_input_edge_fails():
    time = np.arange(0, 1e-9, 1e-12)
    vin = ramp_wave(time, [(100e-12, 0.0), (300e-12, VDD), (500e-12, 0.0)], VDD)
    vout = ramp_wave(time, [(550e-12, VDD)], 0.0)
    with pytest.raises(TableError, match="after the next input edge"):
        make_tables.stage_delay(time, vin, vout, VDD, "rise")


def test_scale_that_turns_back_fails(tmp_path):
    lines = (CASES / "tables_wave.txt").read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path = tmp_path / "turned.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="monotonic"):
        make_tables.read_wrdata(path, ["v(in)", "v(out)"])
