"""TDC preset table."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import preset_table
from preset_table import TableError

TDC_LOG = """tdc slow run
read at 73n: laps = 10, taps with ones = 0, pos = 8
t_coarse_ps = 108.131
laps = 10
pos = 8
tdc_failures = 0
"""
RING_LOG = """dco_ring: code 0, fine 0 and 0
period_ns_code0 = 1.74784
coarse_step_ps = 91.6712
"""


def write_condition(folder, name, tdc=TDC_LOG, ring=RING_LOG):
    for bench, text in (("tdc", tdc), ("dco_ring", ring)):
        run = folder / f"{bench}_{name}" / "spec" / bench / name
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


# Logic's arithmetic

def test_count_takes_the_gate_in_quarter_cells():
    assert preset_table.count(16, 4, 6) == 284
    assert preset_table.count(16, 4, 4) == 276
    assert preset_table.count(10, 8) == 183


def test_estimate_shifts_and_averages():
    assert preset_table.estimate(284, 8) == 17
    assert preset_table.estimate(284, 4) == 35
    assert preset_table.estimate(284, 5) == 26
    assert preset_table.estimate(284, 7) == 26


def test_estimate_refuses_a_ratio_outside_4_to_8():
    with pytest.raises(TableError):
        preset_table.estimate(284, 9)


def test_preset_below_the_line_is_accepted_while_its_window_reaches_the_line():
    assert preset_table.preset(10, 8, 8) == (-1, True, -12)
    assert preset_table.preset(10, 8, 8, k_offset=30) == (-19, True, -12)
    assert preset_table.preset(10, 8, 8, k_offset=31)[1] is False


def test_preset_above_the_line_is_accepted_while_its_window_reaches_the_line():
    assert preset_table.preset(34, 8, 4, k_offset=0) == (75, True, 51)
    assert preset_table.preset(35, 0, 4, k_offset=0)[1] is False


def test_preset_refuses_too_few_laps():
    assert preset_table.preset(7, 15, 8, k_offset=0)[1] is False
    assert preset_table.preset(8, 0, 8, k_offset=0) == (8, True, -4)


def test_search_code_takes_the_half_period():
    assert preset_table.search_code(8, 874.0, 91.7) == 4
    assert preset_table.search_code(4, 874.0, 91.7) == 17
    assert preset_table.search_code(8, 1300.0, 91.7) == -1
    assert preset_table.search_code(4, 100.0, 10.0) == 63


def test_rows_place_the_code_in_the_window():
    figures = {"slow": dict(laps=10, pos=8, period_ns_code0=1.748, coarse_step_ps=91.7)}
    row = [row for row in preset_table.rows(figures) if row["ratio"] == 8][0]
    assert (row["n"], row["preset"], row["accepted"], row["code"]) == (183, -1, True, 4)
    assert (row["below"], row["above"]) == (16, 15)


def test_worst_takes_the_least_margin_in_either_order():
    tight = dict(accepted=True, below=3, above=28)
    loose = dict(accepted=True, below=14, above=17)
    assert preset_table.worst([tight, loose]) is tight
    assert preset_table.worst([loose, tight]) is tight


def test_worst_takes_a_refused_preset_first_in_either_order():
    refused = dict(accepted=False, below=15, above=16)
    tight = dict(accepted=True, below=0, above=31)
    assert preset_table.worst([refused, tight]) is refused
    assert preset_table.worst([tight, refused]) is refused


def test_worst_of_nothing_fails():
    with pytest.raises(TableError):
        preset_table.worst([])


# Bench logs

def test_condition_figures_reads_both_benches(tmp_path):
    write_condition(tmp_path, "slow")
    values = preset_table.condition_figures(tmp_path, "slow")
    assert (values["laps"], values["pos"]) == (10, 8)
    assert values["period_ns_code0"] == pytest.approx(1.74784)
    assert values["coarse_step_ps"] == pytest.approx(91.6712)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(TableError):
        preset_table.condition_figures(tmp_path, "slow")


@pytest.mark.parametrize("tdc", [
    TDC_LOG.replace("laps = 10\n", ""),
    TDC_LOG + "laps = 11\n",
    TDC_LOG.replace("pos = 8\n", "pos = eight\n"),
    TDC_LOG.replace("pos = 8\n", "pos = 8.5\n"),
    TDC_LOG.replace("tdc_failures = 0", "tdc_failures = 1"),
])
def test_a_garbled_tdc_log_fails(tmp_path, tdc):
    write_condition(tmp_path, "slow", tdc=tdc)
    with pytest.raises(TableError):
        preset_table.condition_figures(tmp_path, "slow")


@pytest.mark.parametrize("ring", [
    RING_LOG.replace("coarse_step_ps = 91.6712\n", ""),
    RING_LOG.replace("1.74784", "nan"),
    RING_LOG.replace("1.74784", "-1.74784"),
])
def test_a_garbled_ring_log_fails(tmp_path, ring):
    write_condition(tmp_path, "slow", ring=ring)
    with pytest.raises(TableError):
        preset_table.condition_figures(tmp_path, "slow")


def test_constants_are_the_logic_s():
    rtl = preset_table.ROOT / "rtl"
    regs = (rtl / "regs.sv").read_text()
    assert f"K_RESET            = {preset_table.K_RESET}," in regs
    assert f"G_RESET            = {preset_table.G_RESET}," in regs
    decode = (rtl / "tdc_decode.sv").read_text()
    assert f"MIN_LAPS     = {preset_table.MIN_LAPS}," in decode
    assert f"WINDOW_CODES = {preset_table.WINDOW_CODES}\n" in decode
    assert f"localparam int WINDOW_LOW  = {preset_table.WINDOW_LOW};" in (rtl / "vertick_ctrl.sv").read_text()
