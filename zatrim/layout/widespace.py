# ============================================================================
# widespace.py  Space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f)
# ============================================================================
#
# Run as: python3 -m zatrim.layout.widespace GDS [GDS ...]
#
# The kit's KLayout deck draws these rules as a separation check between a
# metal and its own wide part. Where both lines are wide, each is in both
# layers and its own copy shields the pair, so the deck reports a narrow
# line beside a wide one but not two wide bars 0.23 um apart
# (tests/test_widespace.py redoes its construction on both cases). The
# check below takes every space or notch under the limit on the merged metal
# and keeps those that run beside a wide part for more than the rule's
# length. The figures are the kit's, read from its rule table.

import json
import os
import pathlib
import sys

import klayout.db as db

from zatrim.wiring_layout import GDS

RULE_TABLE = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / \
    "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"

# metal, GDS layer, prefix of its rules in the kit's table
METALS = [(metal, GDS[metal], "M1" if metal == "Metal1" else "Mn")
          for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]


class WideSpaceError(RuntimeError):
    pass


def kit_rules(path=RULE_TABLE):
    """(rule name, metal, layer, width, space, run) in um, for rules e and f."""
    try:
        table = json.loads(pathlib.Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise WideSpaceError(f"cannot read the kit's rule table {path}: {error}") from error
    rules = []
    for metal, layer, prefix in METALS:
        for letter in "ef":
            key = f"{prefix}_{letter}"
            try:
                width, space, run = (float(table[key + "_w"]), float(table[key]), float(table[key + "_cr"]))
            except (KeyError, TypeError, ValueError) as error:
                raise WideSpaceError(f"the kit's rule table has no usable {key}: {error}") from error
            rules.append((f"{prefix}.{letter}", metal, layer, width, space, run))
    return rules


def wide_part(region, width):
    """The parts of REGION wider than WIDTH (dbu)."""
    half = width // 2
    if 2 * half != width:
        raise WideSpaceError(f"width {width} dbu is odd, so the opening cannot keep exactly what is wider")
    return region.sized(-half).sized(half)


def violations(region, width, space, run):
    """Edge pairs of REGION closer than SPACE where one side runs beside a
    part wider than WIDTH for more than RUN (all in dbu)."""
    merged = region.merged()
    wide_edges = merged.edges() & wide_part(merged, width).edges()
    found = []
    for pair in merged.space_check(space, False, db.Region.Euclidian, None, run + 1, None).each():
        # the length of each side that borders a wide part
        beside = [sum(piece.length() for piece in (db.Edges([edge]) & wide_edges).each())
                  for edge in (pair.first, pair.second)]
        if max(beside) > run:
            found.append(pair)
    return found


def check_cell(layout, cell, rules):
    """Findings of CELL as (rule, metal, gap um, x um, y um)."""
    dbu, findings = layout.dbu, []
    for name, metal, layer, width, space, run in rules:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        for pair in violations(region, round(width / dbu), round(space / dbu), round(run / dbu)):
            centre = pair.bbox().center()
            findings.append((name, metal, pair.distance() * dbu, centre.x * dbu, centre.y * dbu))
    return sorted(findings, key=lambda finding: (finding[0], finding[1], finding[3], finding[4]))


def check_gds(path, rules):
    path = pathlib.Path(path)
    if not path.is_file():
        raise WideSpaceError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WideSpaceError(f"{path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WideSpaceError(f"{path}: {len(tops)} top cells, expected one")
    return check_cell(layout, tops[0], rules)


def main(argv):
    if not argv:
        sys.stderr.write("usage: python3 -m zatrim.layout.widespace GDS [GDS ...]\n")
        return 2
    try:
        rules = kit_rules()
        results = [(path, check_gds(path, rules)) for path in argv]
    except WideSpaceError as error:
        sys.stderr.write(f"widespace: {error}\n")
        return 2
    for path, findings in results:
        for name, metal, gap, x, y in findings:
            print(f"{path}: {name} {metal} space {gap:.3f} um at ({x:.3f}, {y:.3f})")
        print(f"{path}: {len(findings)} finding(s)")
    return 1 if any(findings for _, findings in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
