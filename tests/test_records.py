# ==============================================================================
# test_records.py    Run logs, value tables, post commands, worst picks and pending list
# ==============================================================================

import argparse
import types

import pytest

from camsi.records import (
    RecordError,
    log_figure,
    margins,
    parse_where,
    post_arguments,
    read_log_figure,
    read_pending,
    read_values,
    worst_index,
)

# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

OFFSET_LOG = """\
No. of Data Rows : 4194
held                =  1.255466e-05 from=  1.475000e-06 to=  1.500000e-06
tracked             =  1.250282e-05 from=  1.350000e-06 to=  1.375000e-06
offset_pct = 2.0736000000e-01
Note: Simulation executed from .control section
"""


def test_log_figure_reads_the_printed_value():
    assert log_figure(OFFSET_LOG, "offset_pct") == pytest.approx(0.20736)
    assert log_figure(OFFSET_LOG, "held") == pytest.approx(1.255466e-05)


def test_log_without_the_figure_fails():
    with pytest.raises(RecordError, match="no line 'offset_pct = ...'"):
        log_figure(OFFSET_LOG.replace("offset_pct = 2.0736000000e-01\n", ""), "offset_pct")


@pytest.mark.parametrize("text", ["offset_pct = nan", "offset_pct = 2.07e-01x", "offset_pct = ", "offset_pct = -inf"])
def test_garbled_figure_fails(text):
    with pytest.raises(RecordError, match="cannot read a number"):
        log_figure(f"start\n{text}\nend\n", "offset_pct")


def test_figure_printed_twice_fails():
    with pytest.raises(RecordError, match="2 lines"):
        log_figure("in_min = 1.0\nin_min = 1.0\n", "in_min")


def test_name_is_matched_whole():
    with pytest.raises(RecordError, match="no line"):
        log_figure("offset_pct_lo = 1.0\n", "offset_pct")


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError, match="run log not found"):
        read_log_figure(tmp_path / "run.log", "offset_pct")


# ------------------------------------------------------------------------------
# Value tables
# ------------------------------------------------------------------------------

VALUES = """\
row,where,value,unit,netlist
held_error,tt range_hi=0,-0.07654,%,schematic
held_error,slow_cold range_hi=1,-0.15547,%,schematic
offset_sigma_lo,"tt range_hi=0, sigma of 30 samples",1.0029864273284348,%,schematic
powerdown_stretch,fast_hot temp=85.0,16.93519,nA,schematic
"""


def test_where_is_split():
    assert parse_where("tt range_hi=0 temp=85") == ("tt", {"range_hi": 0.0, "temp": 85.0}, "")
    assert parse_where("tt range_hi=0, sigma of 30 samples") == ("tt", {"range_hi": 0.0}, "sigma of 30 samples")
    assert parse_where("fast_hot_low") == ("fast_hot_low", {}, "")


def test_where_reads_spice_scales():
    corner, params, _ = parse_where("slow_hot_low cpd=5p range_hi=0")
    assert corner == "slow_hot_low"
    assert params == {"cpd": pytest.approx(5e-12, rel=1e-15), "range_hi": 0.0}
    assert parse_where("tt cpd=0.5p")[1]["cpd"] == pytest.approx(0.5e-12, rel=1e-15)
    assert parse_where("tt r=2Meg")[1]["r"] == 2e6


@pytest.mark.parametrize("text", ["", "range_hi=0", "tt range_hi", "tt range_hi=low", "tt cpd=2x", "tt cpd=p"])
def test_bad_where_fails(text):
    with pytest.raises(RecordError):
        parse_where(text)


def test_values_are_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = read_values(path)
    assert [value.row for value in values] == ["held_error", "held_error", "offset_sigma_lo", "powerdown_stretch"]
    assert values[1].corner == "slow_cold" and values[1].params == {"range_hi": 1.0}
    assert values[2].note == "sigma of 30 samples"
    assert values[3].value == pytest.approx(16.93519)


@pytest.mark.parametrize(
    "text, message",
    [
        ("row,where,value\nheld_error,tt,1\n", "header"),
        (VALUES + "held_error,tt range_hi=1,,%,schematic\n", "is not a number"),
        (VALUES + "held_error,tt range_hi=1,abc,%,schematic\n", "is not a number"),
        (VALUES + "held_error,tt range_hi=1\n", "2 fields"),
        ("row,where,value,unit,netlist\n", "no rows"),
    ],
)
def test_bad_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(RecordError, match="not found"):
        read_values(tmp_path / "values.csv")


# ------------------------------------------------------------------------------
# Worst value against a limit
# ------------------------------------------------------------------------------

def test_worst_of_a_window_is_the_closest_to_either_bound():
    values = [-0.07, -0.155, 0.134]
    assert worst_index(values, -0.5, 0.5) == 1
    assert margins(values, -0.5, 0.5) == pytest.approx([0.43, 0.345, 0.366])


def test_worst_of_a_maximum_and_a_minimum():
    assert worst_index([-67.8, -61.0, -62.7], maximum=-50) == 1
    assert worst_index([62.0, 68.6, 61.9], minimum=45) == 2


def test_worst_outside_the_limit_has_negative_margin():
    assert margins([120.0], maximum=100) == [-20.0]


def test_worst_needs_a_limit_and_values():
    with pytest.raises(RecordError):
        worst_index([1.0])
    with pytest.raises(RecordError):
        worst_index([], maximum=1)
    with pytest.raises(RecordError):
        worst_index([float("nan")], maximum=1)


# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

def test_pending_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\ncamsi:spec:row  no figure yet\nfault_logic     not written yet\n")
    assert read_pending(path) == [("camsi:spec:row", "no figure yet"), ("fault_logic", "not written yet")]


def test_pending_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("camsi:spec:row\n")
    with pytest.raises(RecordError, match="gives no reason"):
        read_pending(path)


# ------------------------------------------------------------------------------
# Post commands
# ------------------------------------------------------------------------------

def post_script(name):
    script = types.ModuleType(name)

    def argument_parser():
        parser = argparse.ArgumentParser()
        parser.add_argument("--samples", type=int, required=True)
        return parser

    script.argument_parser = argument_parser
    return script


def test_post_arguments_parse_the_named_bench_only():
    config = {"bench": [
        {"name": "thd", "post": "python3 benches/thd_post.py --samples 64"},
        {"name": "error", "post": "python3 benches/error_post.py --samples 8"},
    ]}
    assert post_arguments(config, "thd", post_script("thd_post")).samples == 64
    assert post_arguments(config, "error", post_script("error_post")).samples == 8


def test_post_arguments_of_another_script_fail():
    config = {"bench": [{"name": "thd", "post": "python3 benches/error_post.py --samples 64"}]}
    with pytest.raises(RecordError, match="no post command running thd_post.py"):
        post_arguments(config, "thd", post_script("thd_post"))


def test_post_arguments_of_a_missing_bench_fail():
    with pytest.raises(RecordError, match="no bench 'thd'"):
        post_arguments({"bench": [{"name": "typ"}]}, "thd", post_script("thd_post"))
