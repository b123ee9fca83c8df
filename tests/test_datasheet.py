import pytest

from kispdh import datasheet
from kispdh.waves import MeasureError

HEADER = "row,where,value,unit,netlist\n"


def record(tmp_path, values, figures="", run="signoff run on commit 1234abc"):
    (tmp_path / "signoff_values.csv").write_text(f"# {run}\n{HEADER}{values}")
    (tmp_path / "signoff_figures.csv").write_text(f"# {run}\nbench,where,figure,value\n{figures}")
    return datasheet.read_record(tmp_path)


def row_cells(rec, start):
    lines = [line for line in datasheet.characteristics(rec) if line.startswith(start)]
    assert len(lines) == 1
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def held_error_line(rec):
    return row_cells(rec, "| held-peak error at the ADC")


def test_min_typ_max_over_corners(tmp_path):
    rec = record(tmp_path, "held_error,tt,-1.0,mV,schematic\nheld_error,tt,0.5,mV,schematic\n"
                           "held_error,ss_cold,-2.0,mV,schematic\nheld_error,ff_hot,1.5,mV,schematic\n")
    cells = held_error_line(rec)
    assert cells[2:6] == ["-2", "-1", "1.5", "mV"]
    assert cells[6] == "extracted core"
    assert cells[7] == "met"


@pytest.mark.parametrize("first,second,typ", [("0.5", "-1.25", "-1.25"), ("-1.25", "0.5", "-1.25"),
                                              ("1.25", "-0.5", "1.25"), ("-0.5", "1.25", "1.25")])
def test_typ_is_the_worst_at_tt_in_either_order(tmp_path, first, second, typ):
    rec = record(tmp_path, f"held_error,tt,{first},mV,schematic\nheld_error,tt,{second},mV,schematic\n")
    assert held_error_line(rec)[3] == typ


def test_a_value_past_the_limit_is_missed(tmp_path):
    rec = record(tmp_path, "held_error,tt,-1.0,mV,schematic\nheld_error,ff_hot,-8.2,mV,schematic\n")
    cells = held_error_line(rec)
    assert cells[2] == "-8.2"
    assert cells[7] == "missed"


def test_a_row_without_values_is_not_measured(tmp_path):
    rec = record(tmp_path, "held_error,tt,-1.0,mV,schematic\n")
    droop = [line for line in datasheet.characteristics(rec) if line.startswith("| droop of the held output")]
    assert "not measured" in droop[0]


def test_mismatch_rows_take_the_mean_as_typ(tmp_path):
    rec = record(tmp_path, "held_error_mismatch,tt sample 1,-1.0,mV,schematic\n"
                           "held_error_mismatch,tt sample 2,2.0,mV,schematic\n")
    line = [line for line in datasheet.characteristics(rec) if line.startswith("| held-peak error, worst of")][0]
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[2:5] == ["-1", "0.5", "2"]
    assert "2 mismatch samples" in cells[6]


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        datasheet.read_record(tmp_path)


@pytest.mark.parametrize("values", ["held_error,tt,abc,mV,schematic\n", "held_error,tt,nan,mV,schematic\n",
                                    "held_error,tt,-1.0,mV\n"])
def test_garbled_record_fails(tmp_path, values):
    with pytest.raises(MeasureError):
        record(tmp_path, values)


def test_record_without_its_run_fails(tmp_path):
    (tmp_path / "signoff_values.csv").write_text(HEADER + "held_error,tt,-1.0,mV,schematic\n")
    (tmp_path / "signoff_figures.csv").write_text("# run\nbench,where,figure,value\n")
    with pytest.raises(MeasureError, match="names its run"):
        datasheet.read_record(tmp_path)


def test_timing_table_cut_short_fails(tmp_path):
    table = tmp_path / "timing.txt"
    table.write_text("time_ns enable state\n62.5 0 0\n125.0 1 1\n")
    with pytest.raises(MeasureError, match="finished"):
        datasheet.plot_timing(None, table, [])


def test_timing_table_garbled_fails(tmp_path):
    table = tmp_path / "timing.txt"
    table.write_text("time_ns enable state\n62.5 0 0\n125.0 x 1\nfoo.sv:48: $finish called at 125000 (1ps)\n")
    with pytest.raises(MeasureError, match="not a number"):
        datasheet.plot_timing(None, table, [])


def test_bench_figures_read_command_logs(tmp_path):
    run = tmp_path / "spec" / "model" / "ss_cold"
    run.mkdir(parents=True)
    (run / "command.log").write_text("fit done\ngain_mv_per_fc = 9.18\nagree_mv = 1.52\n")
    assert datasheet.bench_figures(tmp_path) == [("model", "ss_cold", "gain_mv_per_fc", 9.18)]


def test_bench_figures_garbled_fail(tmp_path):
    run = tmp_path / "spec" / "flow" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("logic_power_uw = inf\n")
    with pytest.raises(MeasureError):
        datasheet.bench_figures(tmp_path)


def test_a_withdrawn_row_quotes_no_figure(tmp_path):
    rec = record(tmp_path, "shaper_phase_margin,tt,61.5,deg,schematic\nshaper_phase_margin,ss_cold,58.25,deg,schematic\n")
    cells = row_cells(rec, "| shaper OTA loop phase margin")
    assert cells[2:5] == ["", "", ""]
    assert cells[7].startswith("withdrawn")
    assert "61.5" not in "".join(cells)


def test_a_row_carries_its_condition(tmp_path):
    rec = record(tmp_path, "logic_reset,tt,0,outputs,rtl\n")
    cells = row_cells(rec, "| sequencer outputs unknown after reset, reset asserted after time zero")
    assert cells[2:5] == ["0", "0", "0"]
    assert cells[7] == "met"
