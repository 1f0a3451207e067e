# ============================================================================
# test_biastable.py  Window margins of the bias cell document
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import bias_table  # noqa: E402
from bias_table import BiasTableError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
WINDOWS = {"bias_vbias": (2.20, 2.60), "bias_replica": (0.70, 0.90)}


def csv_text(vbias=(2.25, 2.45), replica=(0.75, 0.88), netlist="layout"):
    lines = [HEADER.rstrip()]
    for row, values in (("bias_vbias", vbias), ("bias_replica", replica)):
        for where, value in zip(("tt vdd=4.94", "tt vdd=5.46"), values):
            lines.append(f"{row},{where},{value},V,{netlist}")
    lines.append("bias_load_shift,tt temp=-40 vdd=4.94,4.1,mV,layout")
    lines.append("bias_fanout,tt temp=-40 vdd=4.94,30,cells,layout")
    lines.append("buf_swing,tt,300,mV,layout")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_reads_the_bias_rows_only():
    found = bias_table.read_values(csv_text())
    assert found["bias_vbias"] == {"tt vdd=4.94": 2.25, "tt vdd=5.46": 2.45}
    assert "buf_swing" not in found


def test_missing_row_fails():
    text = "\n".join(line for line in csv_text().splitlines() if "bias_fanout" not in line)
    with pytest.raises(BiasTableError, match="no bias_fanout"):
        bias_table.read_values(text)


def test_garbled_value_fails():
    with pytest.raises(BiasTableError, match="not a number"):
        bias_table.read_values(csv_text().replace("2.25", "2.2x5"))


def test_wrong_columns_fail():
    with pytest.raises(BiasTableError, match="columns"):
        bias_table.read_values(csv_text().replace("netlist", "source"))


def test_empty_file_fails():
    with pytest.raises(BiasTableError, match="columns"):
        bias_table.read_values("")


def test_schematic_values_fail():
    with pytest.raises(BiasTableError, match="not the extracted layout"):
        bias_table.read_values(csv_text(netlist="schematic"))


def test_repeated_condition_fails():
    text = csv_text() + "bias_vbias,tt vdd=4.94,2.3,V,layout\n"
    with pytest.raises(BiasTableError, match="twice"):
        bias_table.read_values(text)


def test_limits_need_both_edges():
    with pytest.raises(BiasTableError, match="bias_replica"):
        bias_table.limits('[[spec]]\nname = "bias_vbias"\nmin = 2.2\nmax = 2.6\n'
                          '[[spec]]\nname = "bias_replica"\nmin = 0.7\n')


def test_limits_follow_the_configuration():
    assert bias_table.limits(bias_table.CONFIG.read_text()) == WINDOWS


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(2.21, 2.59), (2.59, 2.21)])
def test_least_distance_in_either_order(values):
    found = dict(zip(("a", "b"), values))
    _, floor, ceiling = bias_table.margins(found, WINDOWS["bias_vbias"])
    low_where = "a" if values[0] < values[1] else "b"
    high_where = "b" if low_where == "a" else "a"
    assert floor == (low_where, pytest.approx(0.01))
    assert ceiling == (high_where, pytest.approx(0.01))


def test_value_past_the_floor_is_negative():
    _, floor, _ = bias_table.margins({"slow": 2.189, "tt": 2.30}, WINDOWS["bias_vbias"])
    assert floor == ("slow", pytest.approx(-0.011))


def test_table_gives_millivolts_and_microamps():
    block = bias_table.tables(bias_table.read_values(csv_text(vbias=(2.2167, 2.45))), WINDOWS)
    assert "16.7 mV" in block
    assert "20.0 µA" in block


def test_conditions_must_agree():
    text = csv_text().replace("bias_replica,tt vdd=5.46", "bias_replica,slow vdd=5.46")
    with pytest.raises(BiasTableError, match="different conditions"):
        bias_table.tables(bias_table.read_values(text), WINDOWS)


def test_marks_must_be_there_once():
    with pytest.raises(BiasTableError, match="exactly once"):
        bias_table.spliced("no marks", "block")
    document = f"head\n{bias_table.BEGIN}\nold\n{bias_table.END}\ntail\n"
    assert bias_table.spliced(document, "new") == "head\nnew\ntail\n"
