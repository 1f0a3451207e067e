# ============================================================================
# test_layout.py  Row template cuts and the LEF writer
# ============================================================================

import pytest

from zatrim.layout import lef, template
from zatrim.layout.template import Box, CellLayout


def cut_centres(cell, via):
    centres = set()
    for shape in cell.top.shapes(cell.index[via]).each():
        box = shape.box
        centres.add(((box.left + box.right) // 2, (box.bottom + box.top) // 2))
    return centres


# ----------------------------------------------------------------------------
# Rail cuts
# ----------------------------------------------------------------------------

def test_rail_cuts_map_onto_themselves_under_every_flip():
    cell = CellLayout("probe", 31)
    cell.rails()
    centres = cut_centres(cell, "Via1")
    assert centres
    width = template.um(cell.width)
    height = template.um(template.HEIGHT)
    for x, y in centres:
        # a mirrored neighbour puts a cut at the mirror image of each one
        mirrored_x = (width - x) % template.um(template.CUT_GRID)
        assert mirrored_x == x % template.um(template.CUT_GRID)
        assert (2 * height - y) % template.um(template.CUT_GRID) == y % template.um(template.CUT_GRID)


def test_grid_cuts_refuse_a_box_too_small():
    cell = CellLayout("probe", 10)
    with pytest.raises(ValueError):
        cell.grid_cuts("Via1", Box(0.30, 0.30, 0.50, 0.50))


def test_large_arrays_take_the_wider_spacing():
    cell = CellLayout("probe", 10)
    count = cell.cuts("Via1", Box(0, 0, 2.0, 2.0))
    pitch = 0.19 + template.ARRAY_SPACE
    xs = sorted({shape.box.left for shape in cell.top.shapes(cell.index["Via1"]).each()})
    assert count > 9
    assert xs[1] - xs[0] == template.um(pitch)


def test_small_arrays_keep_the_plain_spacing():
    cell = CellLayout("probe", 10)
    count = cell.cuts("Via1", Box(0, 0, 1.0, 1.0))
    xs = sorted({shape.box.left for shape in cell.top.shapes(cell.index["Via1"]).each()})
    assert count == 4
    assert xs[1] - xs[0] == template.um(0.41)


def test_npn_must_not_be_turned():
    cell = CellLayout("probe", 10)
    with pytest.raises(ValueError):
        cell.place("Q1", "npn13G2", {"Nx": 1}, 0, 0, turn=True)


# ----------------------------------------------------------------------------
# LEF writer
# ----------------------------------------------------------------------------

def small_cell(tmp_path, label=True):
    cell = CellLayout("probe", 20)
    cell.boundary()
    cell.rails()
    cell.vbias_track()
    box = Box(2.40, template.PIN_BOTTOM, 2.40 + template.PIN_WIDTH, template.PIN_TOP)
    if label:
        cell.pin("A", "Metal2", box)
    else:
        cell.rect("Metal2", box)
        cell.rect("Metal2.pin", box)
    path = tmp_path / "probe.gds"
    cell.write(path)
    return path


def test_cell_lef_has_pins_obstructions_and_size(tmp_path):
    text = lef.cell_text(small_cell(tmp_path), "probe", {"A": ("INPUT", "SIGNAL"), "VBIAS": ("INPUT", "ANALOG")})
    assert "SIZE 9.6 BY 30.24 ;" in text
    assert "PIN A" in text and "PIN VCC" in text and "PIN VEE" in text
    assert "USE GROUND ;" in text and "USE POWER ;" in text
    assert "SITE zt_cml ;" in text


def test_metal_without_pins_is_obstructed(tmp_path):
    # a cell with no Metal2 pin once lost its Metal2 obstruction
    cell = CellLayout("probe", 20)
    cell.boundary()
    cell.rails()
    cell.vbias_track()
    cell.rect("Metal2", Box(2.40, 8.0, 3.40, 20.0))
    path = tmp_path / "probe.gds"
    cell.write(path)
    view = lef.abstract(path, "probe", {"VBIAS": ("INPUT", "ANALOG")})
    assert "Metal2" in view["obstructions"]
    assert view["obstructions"]["Metal2"].area() > 0


def test_pin_without_direction_fails(tmp_path):
    with pytest.raises(lef.LefError):
        lef.cell_text(small_cell(tmp_path), "probe", {"A": ("INPUT", "SIGNAL")})


def test_direction_without_label_fails(tmp_path):
    with pytest.raises(lef.LefError):
        lef.cell_text(small_cell(tmp_path, label=False), "probe",
                      {"A": ("INPUT", "SIGNAL"), "VBIAS": ("INPUT", "ANALOG")})


def test_missing_cell_fails(tmp_path):
    with pytest.raises(lef.LefError):
        lef.cell_text(small_cell(tmp_path), "absent", {})


def test_garbled_pin_items_fail():
    with pytest.raises(lef.LefError):
        lef.parse_directions(["A"])
    with pytest.raises(lef.LefError):
        lef.parse_directions(["A=SIDEWAYS"])


def test_site_lef():
    text = lef.site_text()
    assert "SITE zt_cml" in text and "SIZE 0.48 BY 30.24 ;" in text


def labelled_cell(tmp_path, text, on_pin):
    cell = CellLayout("probe", 20)
    cell.boundary()
    cell.rails()
    cell.vbias_track()
    cell.pin("A", "Metal2", Box(2.40, template.PIN_BOTTOM, 2.40 + template.PIN_WIDTH, template.PIN_TOP))
    cell.rect("Metal2", Box(6.00, 8.00, 7.00, 20.00))
    x = 3.00 if on_pin else 6.50
    cell.label("Metal2.text", text, x, 12.00)
    path = tmp_path / "probe.gds"
    cell.write(path)
    return path


DIRECTIONS = {"A": ("INPUT", "SIGNAL"), "VBIAS": ("INPUT", "ANALOG")}


def test_inner_net_name_is_no_pin(tmp_path):
    view = lef.abstract(labelled_cell(tmp_path, "EW1", on_pin=False), "probe", DIRECTIONS)
    assert "EW1" not in view["pins"] and "A" in view["pins"]


def test_port_name_off_its_pin_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no pin shape"):
        lef.abstract(labelled_cell(tmp_path, "A", on_pin=False), "probe", DIRECTIONS)


def test_inner_name_off_metal_fails(tmp_path):
    cell = CellLayout("probe", 20)
    cell.boundary()
    cell.rails()
    cell.vbias_track()
    cell.label("Metal2.text", "EW1", 6.50, 12.00)
    path = tmp_path / "probe.gds"
    cell.write(path)
    with pytest.raises(lef.LefError, match="no metal"):
        lef.abstract(path, "probe", {"VBIAS": ("INPUT", "ANALOG")})


# ----------------------------------------------------------------------------
# Frames
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mirror", [False, True])
def test_framed_part_lands_in_place(mirror):
    cell = CellLayout("probe", 40)
    with cell.framed(10.0, mirror=mirror):
        cell.rect("Metal1", Box(1.0, 2.0, 3.0, 4.0))
        cell.pin("Y", "Metal2", Box(4.0, 7.2, 5.44, 25.2))
    box = Box.of(cell.region("Metal1").bbox())
    expected = (7.0, 2.0, 9.0, 4.0) if mirror else (11.0, 2.0, 13.0, 4.0)
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx(expected)
    net, metal, pin, shared = cell.pins[0]
    assert (pin.left, pin.right) == pytest.approx((4.56, 6.0) if mirror else (14.0, 15.44))


def test_frames_nest():
    cell = CellLayout("probe", 40)
    with cell.framed(10.0, mirror=True):
        with cell.framed(2.0, mirror=True):
            cell.rect("Metal1", Box(1.0, 2.0, 3.0, 4.0))
    box = Box.of(cell.region("Metal1").bbox())
    # x -> 10 - (2 - x)
    assert (box.left, box.right) == pytest.approx((9.0, 11.0))
