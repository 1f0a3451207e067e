# ============================================================================
# test_specrows.py  Specification-row table of the cell specification
# ============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spec_rows  # noqa: E402
from spec_rows import SpecRowsError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
SWING  = {"name": "buf_swing", "min": 250, "unit": "mV", "about": "swing"}
DELAY  = {"name": "buf_delay", "max": 10, "unit": "ps", "about": "delay"}
WINDOW = {"name": "bias_vbias", "min": 2.2, "max": 2.6, "unit": "V", "about": "VBIAS"}


def csv_text(*lines, netlist="layout"):
    return HEADER + "".join(f"{row},{where},{value},x,{netlist}\n" for row, where, value in lines)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_just_past_a_floor_misses():
    assert spec_rows.met(SWING, [250.0, 300.0])
    assert not spec_rows.met(SWING, [249.9, 300.0])
    assert not spec_rows.met(SWING, [300.0, 249.9])


def test_just_past_a_ceiling_misses():
    assert spec_rows.met(DELAY, [10.0])
    assert not spec_rows.met(DELAY, [10.01, 5.0])
    assert not spec_rows.met(DELAY, [5.0, 10.01])


def test_window_misses_on_either_side():
    assert spec_rows.met(WINDOW, [2.2, 2.6])
    assert not spec_rows.met(WINDOW, [2.19, 2.4])
    assert not spec_rows.met(WINDOW, [2.4, 2.61])


def test_limit_text():
    assert spec_rows.limit_text(SWING) == "≥ 250 mV"
    assert spec_rows.limit_text(DELAY) == "≤ 10 ps"
    assert spec_rows.limit_text(WINDOW) == "2.2 to 2.6 V"


# ----------------------------------------------------------------------------
# Range and state
# ----------------------------------------------------------------------------

def test_range_is_least_to_greatest_in_both_orders():
    assert spec_rows.state(SWING, [313.1, 291.8], [])[0] == "291.8 to 313.1"
    assert spec_rows.state(SWING, [291.8, 313.1], [])[0] == "291.8 to 313.1"


def test_missed_row_must_be_pending():
    with pytest.raises(SpecRowsError, match="not pending"):
        spec_rows.state(DELAY, [11.0], [])
    assert spec_rows.state(DELAY, [11.0], ["buf_delay"])[1] == "missed, pending"


def test_missed_stretch_row_needs_no_pending():
    stretch = dict(DELAY, stretch=True)
    assert spec_rows.state(stretch, [11.0], []) == ("11", "missed, stretch")
    assert spec_rows.state(stretch, [9.0], []) == ("9", "met")


def test_row_without_value_must_be_pending():
    with pytest.raises(SpecRowsError, match="no value"):
        spec_rows.state(DELAY, [], [])
    assert spec_rows.state(DELAY, [], ["buf_*"])[1] == "not built"


def test_met_row_says_met():
    assert spec_rows.state(DELAY, [4.9, 6.5], []) == ("4.9 to 6.5", "met")


def test_pending_keys_read_spec_rows_only():
    text = ("# comment\nzatrim:spec:buf_delay  reason\n"
            "zatrim:lvs:zt_dec_1  not drawn\n\nzatrim:spec:rail_*  block\n")
    assert spec_rows.pending_keys(text) == ["buf_delay", "rail_*"]


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def test_reads_every_row():
    found = spec_rows.read_values(csv_text(("buf_delay", "tt", 4.9), ("buf_delay", "slow", 6.5),
                                           ("buf_swing", "tt", 313)))
    assert found == {"buf_delay": [4.9, 6.5], "buf_swing": [313.0]}


def test_schematic_value_fails():
    with pytest.raises(SpecRowsError, match="schematic"):
        spec_rows.read_values(csv_text(("buf_delay", "tt", 4.9), netlist="schematic"))


def test_garbled_value_fails():
    with pytest.raises(SpecRowsError, match="not a number"):
        spec_rows.read_values(csv_text(("buf_delay", "tt", "n/a")))


def test_short_line_fails():
    with pytest.raises(SpecRowsError, match="too few"):
        spec_rows.read_values(HEADER + "buf_delay,tt,4.9\n")


def test_wrong_columns_fail():
    with pytest.raises(SpecRowsError, match="columns"):
        spec_rows.read_values("row,value\nbuf_delay,4.9\n")


def test_empty_values_fail():
    with pytest.raises(SpecRowsError, match="no value"):
        spec_rows.read_values(HEADER)


def test_unknown_row_fails():
    with pytest.raises(SpecRowsError, match="lacks"):
        spec_rows.table([DELAY], {"buf_delay": [5.0], "other": [1.0]}, [])


# ----------------------------------------------------------------------------
# Configuration and document
# ----------------------------------------------------------------------------

def test_configuration_rows_include_the_locked_file():
    names = [row["name"] for row in spec_rows.rows(spec_rows.CONFIG)]
    assert "headroom_margin" in names and "buf_swing" in names
    assert len(names) == len(set(names))


def test_row_without_limit_fails(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('[[spec]]\nname = "x"\nfigure = "a.b"\n')
    with pytest.raises(SpecRowsError, match="limit"):
        spec_rows.rows(config)


def test_document_holds_the_marks_once():
    document = spec_rows.DOC.read_text()
    block = spec_rows.table([DELAY], {"buf_delay": [5.0]}, [])
    assert "buf_delay" in spec_rows.spliced(document, block)
    with pytest.raises(SpecRowsError, match="exactly once"):
        spec_rows.spliced(document + spec_rows.BEGIN, block)


# ----------------------------------------------------------------------------
# Cell list
# ----------------------------------------------------------------------------

def cell_states():
    text = spec_rows.DOC.read_text()
    table = text[text.index("Cell           Function"):text.index("2  Supply and Corners")]
    states = {}
    for line in table.splitlines()[2:]:
        if line.startswith("zt_"):
            name, rest = line.split(None, 1)
            states[name] = "not started" if rest.endswith("not started") else rest.split()[-1]
    return states


def test_cell_states_follow_the_sources():
    states = cell_states()
    for name, state in states.items():
        layout = (ROOT / "zatrim" / "layout" / f"{name}.py").is_file()
        schematic = (ROOT / "xschem" / f"{name}.sch").is_file()
        routed = (ROOT / "block" / f"{name}.tcl").is_file()
        expected = ("routed" if routed else "drawn" if layout and schematic
                    else "designed" if schematic else "not started")
        assert state == expected, name


def test_cell_list_names_every_library_cell():
    import tomllib
    table = tomllib.loads(spec_rows.CONFIG.read_text())
    assert set(cell_states()) == set(table["library"]["cells"])
