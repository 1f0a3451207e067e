# ============================================================================
# test_widespace.py  Space beside wide metal lines, on cases and the cells
# ============================================================================

import itertools
import json
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from zatrim.layout import template, widespace

ROOT  = pathlib.Path(__file__).resolve().parent.parent
ROW   = ["zt_buf_1", "zt_bias_1", "zt_term50_1", "zt_pdly_1"]
DBU   = 0.001


def um(value):
    return round(value / DBU)


def box(left, bottom, right, top):
    return db.Box(um(left), um(bottom), um(right), um(top))


@pytest.fixture(scope="module")
def rules():
    return widespace.kit_rules()


def rule(rules, name, metal):
    return next(found for found in rules if found[0] == name and found[1] == metal)


def count(rules, name, metal, shapes):
    _, _, _, width, space, run = rule(rules, name, metal)
    return widespace.violations(db.Region(shapes), um(width), um(space), um(run))


def pair(wide, narrow, gap, run, wide_left=True):
    """A bar WIDE um across beside a bar NARROW um across, GAP apart over RUN um."""
    if wide_left:
        return [box(0, 0, wide, run), box(wide + gap, 0, wide + gap + narrow, run)]
    return [box(0, 0, narrow, run), box(narrow + gap, 0, narrow + gap + wide, run)]


# ----------------------------------------------------------------------------
# Rule figures
# ----------------------------------------------------------------------------

def test_figures_are_the_kits(rules):
    table = json.loads(widespace.RULE_TABLE.read_text())["drc_rules"]
    assert rule(rules, "M1.e", "Metal1")[3:] == (table["M1_e_w"], table["M1_e"], table["M1_e_cr"])
    assert rule(rules, "Mn.e", "Metal3")[3:] == (table["Mn_e_w"], table["Mn_e"], table["Mn_e_cr"])
    assert rule(rules, "M1.f", "Metal1")[3:] == (table["M1_f_w"], table["M1_f"], table["M1_f_cr"])
    assert rule(rules, "Mn.f", "Metal5")[3:] == (table["Mn_f_w"], table["Mn_f"], table["Mn_f_cr"])


# ----------------------------------------------------------------------------
# Cases just past each limit, the wide bar on either side
# ----------------------------------------------------------------------------
# M1.e: 0.22 um beside a line wider than 0.3 um over more than 1.0 um.
# Mn.e: 0.24 um, 0.39 um, 1.0 um. M1.f and Mn.f: 0.6 um, 10 um, 10 um.

@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("name, metal, wide, gap, run, expected", [
    ("M1.e", "Metal1", 1.00, 0.215, 2.00, 1),
    ("M1.e", "Metal1", 1.00, 0.220, 2.00, 0),
    ("M1.e", "Metal1", 0.305, 0.20, 2.00, 1),
    ("M1.e", "Metal1", 0.300, 0.20, 2.00, 0),
    ("M1.e", "Metal1", 1.00, 0.20, 1.005, 1),
    ("M1.e", "Metal1", 1.00, 0.20, 1.000, 0),
    ("Mn.e", "Metal3", 1.00, 0.235, 2.00, 1),
    ("Mn.e", "Metal3", 1.00, 0.240, 2.00, 0),
    ("Mn.e", "Metal3", 0.395, 0.23, 2.00, 1),
    ("Mn.e", "Metal3", 0.390, 0.23, 2.00, 0),
    ("Mn.e", "Metal3", 1.00, 0.23, 1.005, 1),
    ("Mn.e", "Metal3", 1.00, 0.23, 1.000, 0),
    ("M1.f", "Metal1", 10.01, 0.595, 12.0, 1),
    ("M1.f", "Metal1", 10.01, 0.600, 12.0, 0),
    ("M1.f", "Metal1", 10.00, 0.50, 12.0, 0),
    ("M1.f", "Metal1", 10.01, 0.50, 10.0, 0),
    ("Mn.f", "Metal2", 10.01, 0.50, 10.01, 1),
])
def test_limits(rules, name, metal, wide, gap, run, expected, wide_left):
    found = count(rules, name, metal, pair(wide, 0.20 if name.endswith("e") else 0.60, gap, run, wide_left))
    assert len(found) == expected


def test_gap_is_the_drawn_one(rules):
    # hand figure: the bars are 0.215 um apart
    found = count(rules, "M1.e", "Metal1", pair(1.00, 0.20, 0.215, 2.00))
    assert [edges.distance() for edges in found] == [um(0.215)]


def test_two_narrow_lines_pass(rules):
    assert not count(rules, "M1.e", "Metal1", pair(0.20, 0.20, 0.19, 3.00))


def test_notch_beside_a_wide_arm_is_caught(rules):
    # a U of one polygon: a 1 um arm, 0.2 um notch, 0.2 um arm, 2 um deep
    shapes = [box(0, 0, 1.40, 0.30), box(0, 0, 1.00, 2.30), box(1.20, 0, 1.40, 2.30)]
    assert len(count(rules, "M1.e", "Metal1", shapes)) == 1


def test_wide_part_only_counts_where_it_is_wide(rules):
    # the bar beside the narrow line is wide over 0.8 um only
    shapes = [box(0, 0, 0.20, 3.00), box(0.41, 0, 0.61, 3.00), box(0.41, 1.00, 1.41, 1.80)]
    assert not count(rules, "M1.e", "Metal1", shapes)


def kit_construction(metal, width, space, run):
    """The kit deck's Mn.e, redone in klayout.db: a separation check between
    the metal and its own wide part, with the same projection limit."""
    return metal.separation_check(widespace.wide_part(metal, width), space, False,
                                  db.Region.Euclidian, None, run + 1, None)


def test_the_kits_construction_sees_a_narrow_bar():
    metal = db.Region(pair(1.00, 0.20, 0.23, 1.55))
    assert kit_construction(metal, um(0.39), um(0.24), um(1.0)).count() == 1
    assert len(widespace.violations(metal, um(0.39), um(0.24), um(1.0))) == 1


def test_the_kits_construction_misses_two_wide_bars():
    metal = db.Region(pair(1.00, 1.54, 0.23, 1.55))
    assert kit_construction(metal, um(0.39), um(0.24), um(1.0)).is_empty()
    assert len(widespace.violations(metal, um(0.39), um(0.24), um(1.0))) == 1


def test_odd_width_is_refused():
    with pytest.raises(widespace.WideSpaceError):
        widespace.wide_part(db.Region(box(0, 0, 1, 1)), 391)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "zatrim.layout.widespace", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def write(tmp_path, shapes, layer=(8, 0)):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("case")
    for shape in shapes:
        cell.shapes(layout.layer(*layer)).insert(shape)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def test_command_reports_a_finding(tmp_path):
    result = run(write(tmp_path, pair(1.00, 0.20, 0.215, 2.00)))
    assert result.returncode == 1
    assert "M1.e Metal1 space 0.215 um" in result.stdout


def test_command_passes_a_clean_case(tmp_path):
    result = run(write(tmp_path, pair(1.00, 0.20, 0.22, 2.00)))
    assert result.returncode == 0 and "0 finding(s)" in result.stdout


def test_missing_gds_fails(tmp_path):
    assert run(tmp_path / "none.gds").returncode == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    assert run(path).returncode == 2


def test_no_argument_fails():
    assert run().returncode == 2


def test_missing_rule_table_fails(tmp_path):
    with pytest.raises(widespace.WideSpaceError):
        widespace.kit_rules(tmp_path / "none.json")


def test_rule_table_without_a_rule_fails(tmp_path):
    table = json.loads(widespace.RULE_TABLE.read_text())
    del table["drc_rules"]["Mn_e_cr"]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(table))
    with pytest.raises(widespace.WideSpaceError):
        widespace.kit_rules(path)


# ----------------------------------------------------------------------------
# The cells, their junctions and the block
# ----------------------------------------------------------------------------

def built(*targets):
    result = subprocess.run(["make", *targets], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return [ROOT / target for target in targets]


@pytest.fixture(scope="module")
def cells(rules):
    """Each row cell's metal regions by metal, and its width from its
    prBoundary, in dbu."""
    found = {}
    for name, path in zip(ROW, built(*(f"build/gds/{name}.gds" for name in ROW))):
        layout = db.Layout()
        layout.read(str(path))
        top = layout.cell(name)
        metals = {}
        for _, metal, layer, *_ in rules:
            index = layout.find_layer(*layer)
            # merged() copies the shapes: a region read straight from the
            # layout is empty once the layout is gone
            metals[metal] = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        boundary = db.Region(top.begin_shapes_rec(layout.find_layer(*template.LAYERS["prBoundary"]))).bbox()
        assert boundary.left == 0 and boundary.bottom == 0 and boundary.height() == um(template.HEIGHT)
        found[name] = (metals, boundary.width())
    del layout
    assert all(metals["Metal1"].count() for metals, _ in found.values())
    return found


@pytest.mark.parametrize("name", ROW)
def test_cell_is_clean(rules, name):
    path, = built(f"build/gds/{name}.gds")
    assert widespace.check_gds(path, rules) == []


def junction_findings(rules, cells, left, right, mirror_left, mirror_right):
    """Findings within 10 um of the side junction of LEFT and RIGHT, each
    possibly mirrored, and of the rail junctions with RIGHT flipped above and
    below LEFT. Each window cuts the metal across the junction only, 12 um
    from it, and findings at the cut are dropped."""
    height, reach, keep = um(template.HEIGHT), um(12), um(10)
    (left_metal, left_width), (right_metal, right_width) = cells[left], cells[right]
    place_left = db.Trans(db.Trans.M90, left_width, 0) if mirror_left else db.Trans()
    side = db.Trans(db.Trans.M90, left_width + right_width, 0) if mirror_right else db.Trans(left_width, 0)
    flip = db.Trans(db.Trans.R180, right_width, 0) if mirror_right else db.Trans(db.Trans.M0, 0, 0)
    above, below = db.Trans(0, 2 * height) * flip, flip
    wide, tall = left_width + right_width + reach, 2 * height + reach
    # placement, window, and the junction's coordinate across it (0 for x, 1 for y)
    junctions = [
        (side, db.Box(left_width - reach, -tall, left_width + reach, tall), 0, left_width),
        (above, db.Box(-wide, height - reach, wide, height + reach), 1, height),
        (below, db.Box(-wide, -reach, wide, reach), 1, 0),
    ]
    findings = []
    for name, metal, _, width, space, run in rules:
        for place_right, window, axis, at in junctions:
            region = (left_metal[metal].transformed(place_left) + right_metal[metal].transformed(place_right)) & window
            for pair in widespace.violations(region, um(width), um(space), um(run)):
                centre = pair.bbox().center()
                if abs((centre.x, centre.y)[axis] - at) <= keep:
                    findings.append((name, metal, str(pair)))
    return findings


@pytest.mark.parametrize("left, right", list(itertools.product(ROW, ROW)))
def test_junctions_are_clean(rules, cells, left, right):
    for mirror_left, mirror_right in itertools.product((False, True), repeat=2):
        assert junction_findings(rules, cells, left, right, mirror_left, mirror_right) == []


def test_junction_check_sees_a_planted_bar(rules, cells):
    # a 1 um Metal1 bar 0.1 um inside the right side and a 0.2 um bar 0.1 um
    # inside the left side: clean in the cell, 0.2 um apart once two abut
    metals, width = cells["zt_buf_1"]
    planted = dict(metals)
    planted["Metal1"] = metals["Metal1"] + db.Region(box(width * DBU - 1.1, 10.0, width * DBU - 0.1, 12.0)) \
        + db.Region(box(0.1, 10.0, 0.3, 12.0))
    alone = [pair for name, metal, _, wide, space, run in rules if metal == "Metal1"
             for pair in widespace.violations(planted["Metal1"], um(wide), um(space), um(run))]
    assert alone == []
    found = junction_findings(rules, {"a": (planted, width)}, "a", "a", False, False)
    assert [name for name, _, _ in found] == ["M1.e"]


def test_junction_check_sees_a_gap_between_rails(rules, cells):
    # zt_buf_1 laid 0.06 um short of its neighbour: the 3.6 um rails stop
    # 0.06 um apart on Metal1 and Metal3
    metals, width = cells["zt_buf_1"]
    found = junction_findings(rules, {"a": (metals, width + um(0.06))}, "a", "a", False, False)
    assert sorted({(name, metal) for name, metal, _ in found}) == [("M1.e", "Metal1"), ("Mn.e", "Metal3")]


def test_block_is_clean(rules):
    path, = built("build/gds/zt_demo.gds")
    assert widespace.check_gds(path, rules) == []
