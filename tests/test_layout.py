# ============================================================================
# test_layout.py  Row template cuts and the LEF writer
# ============================================================================

import json
import pathlib

import klayout.db as db
import pytest

from zatrim.layout import lef, template, widespace
from zatrim.layout.template import Box, CellLayout


# ----------------------------------------------------------------------------
# Rail cuts
# ----------------------------------------------------------------------------
# The cut figures are the kit's own rule values (SG13G2 layout rules, Via1
# and Cont), read from its KLayout rule deck, so that a wrong constant in the
# template fails here instead of agreeing with itself.

RULES = widespace.RULE_TABLE


@pytest.fixture(scope="module")
def kit_rules():
    return json.loads(RULES.read_text())["drc_rules"]


def test_cut_figures_are_the_kits(kit_rules):
    size, space, _, _ = template.CUTS["Via1"]
    assert (size, space, template.ARRAY_SPACE) == (kit_rules["V1_a"], kit_rules["V1_b"], kit_rules["V1_b1"])
    size, space, _, _ = template.CUTS["Cont"]
    assert (size, space) == (kit_rules["Cnt_a"], kit_rules["Cnt_b"])


def row_of_four(cell, layer):
    """LAYER of CELL with a mirrored neighbour at its right and both flipped in the row above."""
    width = template.um(cell.width)
    height = template.um(template.HEIGHT)
    own = cell.region(layer)
    pair = own + own.transformed(db.Trans(db.Trans.M90, 2 * width, 0))
    return pair + pair.transformed(db.Trans(db.Trans.M0, 0, 2 * height))


def cuts_abut(cell, rules):
    """True where the Via1 cuts of four abutting copies coincide or keep V1.b."""
    cuts = row_of_four(cell, "Via1")
    size = template.um(rules["V1_a"])
    merged = cuts.merged()
    squares = all(polygon.is_box() and polygon.bbox().width() == size
                  and polygon.bbox().height() == size for polygon in merged.each())
    return squares and merged.space_check(template.um(rules["V1_b"])).is_empty(), merged, cuts


@pytest.mark.parametrize("sites", [20, 31])
def test_rail_cuts_of_abutting_cells_coincide_or_keep_their_space(kit_rules, sites):
    cell = CellLayout("probe", sites)
    cell.rails()
    good, merged, cuts = cuts_abut(cell, kit_rules)
    assert good and merged.count() > 0
    # the row-above copy shares the VCC rail cuts with the row below
    assert merged.count() < cuts.count()


@pytest.mark.parametrize("shift", [0.10, 0.30])
def test_a_rail_cut_off_the_grid_is_caught(kit_rules, shift):
    # a cut half over another, or closer than V1.b to it, fails the check
    cell = CellLayout("probe", 20)
    cell.rails()
    first = next(iter(cell.top.shapes(cell.index["Via1"]).each())).box
    left, bottom = first.left * template.DBU + shift, first.bottom * template.DBU
    size = kit_rules["V1_a"]
    cell.rect("Via1", Box(left, bottom, left + size, bottom + size))
    assert not cuts_abut(cell, kit_rules)[0]


def test_grid_cuts_refuse_a_box_too_small():
    cell = CellLayout("probe", 10)
    with pytest.raises(ValueError):
        cell.grid_cuts("Via1", Box(0.30, 0.30, 0.50, 0.50))


def drawn_pitch(cell):
    xs = sorted({shape.box.left for shape in cell.top.shapes(cell.index["Via1"]).each()})
    return (xs[1] - xs[0]) * template.DBU, xs


def test_large_arrays_take_the_wider_spacing(kit_rules):
    cell = CellLayout("probe", 10)
    count = cell.cuts("Via1", Box(0, 0, 2.0, 2.0))
    pitch, xs = drawn_pitch(cell)
    assert count > 9 and len(xs) > 3
    assert pitch - kit_rules["V1_a"] == pytest.approx(kit_rules["V1_b1"], abs=1e-6)


def test_small_arrays_keep_the_plain_spacing(kit_rules):
    cell = CellLayout("probe", 10)
    count = cell.cuts("Via1", Box(0, 0, 1.0, 1.0))
    pitch, xs = drawn_pitch(cell)
    assert count == 4
    assert pitch - kit_rules["V1_a"] == pytest.approx(kit_rules["V1_b"], abs=1e-6)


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


# ----------------------------------------------------------------------------
# Router copy of the LEF
# ----------------------------------------------------------------------------

DIRECTIONS = {"A": ("INPUT", "SIGNAL"), "VBIAS": ("INPUT", "ANALOG")}


def router_view(tmp_path, metal3=()):
    cell = CellLayout("probe", 20)
    cell.boundary()
    cell.rails()
    cell.vbias_track()
    cell.pin("A", "Metal2", Box(2.40, template.PIN_BOTTOM, 2.40 + template.PIN_WIDTH, template.PIN_TOP))
    for bottom, top in metal3:
        cell.rect("Metal3", Box(1.0, bottom, 6.0, top))
    path = tmp_path / "probe.gds"
    cell.write(path)
    view = lef.abstract(path, "probe", DIRECTIONS)
    return lef.windowed(view, DIRECTIONS, 2.88)


def window_of(view, net, metal):
    box = view["pins"][net][metal].bbox()
    dbu = view["dbu"]
    return [round(value * dbu, 3) for value in (box.left, box.bottom, box.right, box.top)]


def test_router_copy_keeps_a_window_on_the_track_grid(tmp_path):
    view = router_view(tmp_path)
    left, bottom, right, top = window_of(view, "A", "Metal2")
    assert (right - left, round(top - bottom, 3)) == (1.44, 2.88)
    # the via array above lands on a 0.48 um Metal3 track
    assert round((bottom + top) / 2 / 0.48, 6) % 1 == 0
    assert abs((bottom + top) / 2 - (template.PIN_BOTTOM + template.PIN_TOP) / 2) <= 0.24


def test_router_copy_obstructs_the_rest_of_the_pin(tmp_path):
    view = router_view(tmp_path)
    window = view["pins"]["A"]["Metal2"]
    obstruction = view["obstructions"]["Metal2"]
    assert (obstruction & window).is_empty()
    width, height = (round(value / view["dbu"]) for value in view["size"])
    outline = db.Region(db.Box(0, 0, width, height))
    assert (outline - obstruction - window).is_empty()
    assert (outline - view["obstructions"]["Metal1"]).is_empty()


@pytest.mark.parametrize("blocked, side", [((15.6, 17.4), None), ((16.4, 18.0), "below"),
                                            ((14.4, 16.0), "above")])
def test_window_keeps_clear_of_metal3(tmp_path, blocked, side):
    view = router_view(tmp_path, [blocked])
    _, bottom, _, top = window_of(view, "A", "Metal2")
    assert top + 0.48 <= blocked[0] or bottom - 0.48 >= blocked[1]
    if side == "below":
        assert top <= blocked[0]
    if side == "above":
        assert bottom >= blocked[1]


def test_pin_with_no_clear_slice_fails(tmp_path):
    with pytest.raises(lef.LefError):
        router_view(tmp_path, [(template.PIN_BOTTOM - 1.0, template.PIN_TOP + 1.0)])


def test_bias_track_keeps_a_window_at_its_middle(tmp_path):
    view = router_view(tmp_path)
    left, bottom, right, top = window_of(view, "VBIAS", "Metal3")
    assert round(right - left, 3) == 2.88
    track = view["obstructions"]["Metal3"] & db.Region(db.Box(0, round(bottom / view["dbu"]),
                                                              round(view["size"][0] / view["dbu"]),
                                                              round(top / view["dbu"])))
    assert not track.is_empty()
