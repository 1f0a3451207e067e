# ============================================================================
# test_kitref.py  Liberty lookups for the comparison with the kit
# ============================================================================

import os
import pathlib

import pytest

from zatrim import kitref
from zatrim.kitref import KitRefError

LIBERTY = """library (probe) {
  leakage_power_unit : "1nW";
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03");
    index_2 ("0.001, 0.011");
  }
  cell (probe_buf) {
    cell_leakage_power : 2.0;
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (grid) { values ("0.010, 0.020", "0.030, 0.040"); }
        cell_fall (grid) { values ("0.040, 0.030", "0.020, 0.010"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (grid) { values ("0.001, 0.001", "0.001, 0.001"); }
        fall_power (grid) { values ("0.002, 0.002", "0.002, 0.002"); }
      }
    }
  }
}
"""


@pytest.fixture()
def probe(tmp_path):
    path = tmp_path / "probe.lib"
    path.write_text(LIBERTY)
    return kitref.read(path)


def test_grid_points_and_middle(probe):
    assert kitref.delay(probe, "probe_buf", "X", "A", 0.01, 0.001) == (0.010, 0.040)
    middle = kitref.delay(probe, "probe_buf", "X", "A", 0.02, 0.006)
    assert middle.rise == pytest.approx(0.025) and middle.fall == pytest.approx(0.025)


def test_rise_and_fall_kept_apart(probe):
    # the two tables slope the opposite way, so a swapped edge shows
    corner = kitref.delay(probe, "probe_buf", "X", "A", 0.03, 0.011)
    assert corner.rise == pytest.approx(0.040) and corner.fall == pytest.approx(0.010)


def test_power_by_hand(probe):
    # 3 fJ a cycle, 2 fF at 1.2 V, 2 nW of leakage, at 1 GHz
    power = kitref.switching_power(probe, "probe_buf", "X", "A", 0.01, 0.002, 1.2, 1e9)
    assert power == pytest.approx(1e9 * (3e-15 + 2e-15 * 1.44) + 2e-9)


def test_outside_the_grid_fails(probe):
    with pytest.raises(KitRefError, match="outside"):
        kitref.delay(probe, "probe_buf", "X", "A", 0.005, 0.001)


@pytest.mark.parametrize("name, output, related, message", [
    ("other", "X", "A", "no cell other"),
    ("probe_buf", "Y", "A", "no pin Y"),
    ("probe_buf", "X", "B", "no arc from B"),
])
def test_missing_parts_fail(probe, name, output, related, message):
    with pytest.raises(KitRefError, match=message):
        kitref.delay(probe, name, output, related, 0.01, 0.001)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(KitRefError, match="no Liberty"):
        kitref.read(tmp_path / "absent.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (")
    with pytest.raises(KitRefError, match="unreadable"):
        kitref.read(garbled)


def test_kit_buffer_at_a_grid_point():
    kit = kitref.read(pathlib.Path(os.environ["PDK_ROOT"]) / kitref.KIT_LIBERTY)
    timing = kitref.delay(kit, kitref.KIT_CELL, "X", "A", 0.0186, 0.001)
    assert timing.rise == pytest.approx(0.0497009) and timing.fall == pytest.approx(0.0526983)
