#!/usr/bin/env python3
# ============================================================================
# op_check.py  Schematic headroom of the drawn cells over corners
# ============================================================================

import datetime
import os
import pathlib
import subprocess
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zatrim.report import describe_corner, simple_table  # noqa: E402
from zatrim import ftsweep, headroom, spice  # noqa: E402

RUNS    = ROOT / "build" / "runs" / "op_check"
DOC     = ROOT / "doc" / "headroom.rst"
COMMAND = "python3 benches/op_check.py"
CORNER  = "tt"
COLD    = ("slow", -40.0, 4.94)

TITLES  = {"a_high": "A high", "a_low": "A low"}


class CheckError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def make_netlists():
    targets = [f"build/xschem/{cell}.spice" for cell in headroom.CELLS]
    result = subprocess.run(["make", *targets], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CheckError(f"make {' '.join(targets)} failed:\n{result.stdout}{result.stderr}")


def conditions(corners):
    """Nominal tt first, then every headroom temperature and supply per corner."""
    temperatures, supplies = headroom.headroom_grid()
    found = [(CORNER, corners[CORNER]["temp"], corners[CORNER]["vdd"])]
    for name in corners:
        for temp in temperatures:
            for vdd in supplies:
                found.append((name, temp, vdd))
    return found


def condition_name(condition):
    name, temp, vdd = condition
    return f"{name}_{temp:+g}C_{vdd:g}V".replace("+", "p").replace("-", "m")


def condition_title(condition):
    name, temp, vdd = condition
    return f"{name}, {temp:g} °C, {vdd:g} V"


def schematic_deck(corner, deck):
    """The sign-off deck with models, supply and schematic netlists in front."""
    includes = "\n".join(f".include {headroom.NETLISTS / f'{cell}.spice'}"
                         for cell in headroom.CELLS)
    return f"""* op_check  schematic headroom
{spice.header(corner)}
{includes}

{deck}"""


def run_condition(corners, cells, deck, condition):
    corner = spice.corner_at(corners, *condition)
    output = spice.run(schematic_deck(corner, deck), RUNS / condition_name(condition), "op")
    results = headroom.judge_output(output, cells)
    return {
        "results": results,
        "totals": headroom.totals(results),
        "summary": headroom.parse_summary(output),
        "version": ftsweep.ngspice_version(output),
    }


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def label(name):
    # xschem prefixes every kit device with X, the schematic name follows it
    return name[1:].upper() if name.upper().startswith("X") else name.upper()


def place(where):
    instance, device = where.split(".")
    return f"{label(device)} of {instance}"


def device_table(run, instance):
    _, point, verdict = run["results"][instance]
    header = ("Device", "Nx", "VCE (V)", "VCB (V)", "Ic per emitter (mA)",
              "Base current", "Margin (mV)", "BVCEO − VCE (mV)")
    rows = []
    for record, margin in zip(point.records, verdict.margins):
        state = "on" if headroom.conducting(record) else "off"
        rows.append((
            label(record.name), str(record.nx), f"{record.vce:.3f}", f"{record.vcb:.3f}",
            f"{record.ic_per_emitter * 1e3:.4f} ({state})",
            "reversed" if headroom.reversed_base(record) else "forward",
            f"{margin:.1f}", f"{(headroom.BVCEO - record.vce) * 1e3:.1f}"))
    return simple_table(header, rows, numeric=(1, 2, 3, 6, 7))


def tail_vce(run):
    return min(record.vce for instance, (cell, point, _) in run["results"].items()
               if instance.startswith("xdut") for record in point.records
               if label(record.name) == "QT")


def corner_table(sweep):
    header = ("Condition", "VBIAS (V)", "Margin (mV)", "Set by", "Least VCE (mV)",
              "Set by", "QT VCE (mV)", "Reversed", "Result")
    rows = []
    for condition, run in sweep.items():
        total = run["totals"]
        vbias = run["summary"]["a_high"]["vbias"]
        rows.append((
            condition_title(condition), f"{vbias:.4f}", f"{total['margin_mv']:.1f}",
            place(total["worst"]), f"{total['vce_min_mv']:.1f}", place(total["least"]),
            f"{tail_vce(run) * 1e3:.1f}", str(total["reversed"]),
            "fails" if total["failures"] else "passes"))
    return simple_table(header, rows, numeric=(1, 2, 4, 6, 7))


def summary_table(run):
    header = ("State", "VBIAS (V)", "Load swing (mV)", "Buffer supply (mA)",
              "Bench supply (mA)", "Buffer VBIAS current (µA)")
    rows = []
    for state, values in run["summary"].items():
        tag = headroom.STATES[state]
        point = run["results"][f"xdut_{tag}"][1]
        rows.append((TITLES[state], f"{values['vbias']:.4f}", f"{values['swing'] * 1e3:.1f}",
                     f"{values['cell'] * 1e3:.3f}", f"{values['supply'] * 1e3:.3f}",
                     f"{point.bias_current * 1e6:.3f}"))
    return simple_table(header, rows, numeric=(1, 2, 3, 4, 5))


def rule_table():
    header = ("Quantity", "Limit", "Applies to")
    rows = [
        ("VCB", f"≤ {headroom.VCB_LIMIT:g} V", "every device"),
        ("Reverse VEB", f"≤ {headroom.VEB_LIMIT:g} V", "every device"),
        ("VCE", f"≤ {headroom.VCE_LIMIT:g} V",
         f"conducting devices (Ic above {headroom.CONDUCTING * 1e6:g} µA per emitter)"),
        ("VCE", f"≥ {headroom.VCE_FLOOR:g} V", "conducting devices"),
        ("Base current", f"not out of the base by more than {headroom.REVERSAL * 1e9:g} nA",
         "every device, off switch halves included"),
        ("Collector current", f"≤ {headroom.SOURCE_LIMIT * 1e3:g} mA per emitter",
         "current sources (base on VBIAS)"),
        ("VBIAS port current", "drawn from the bias cell", "every cell on the rail"),
    ]
    return simple_table(header, rows)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def bullets(items):
    return "\n".join(f"* {item}" for item in items)


def sweep_findings(sweep):
    margin = min(run["totals"]["margin_mv"] for run in sweep.values())
    least = min(run["totals"]["vce_min_mv"] for run in sweep.values())
    failures = [f"{condition_title(condition)}, {failure}"
                for condition, run in sweep.items() for failure in run["totals"]["failures"]]
    text = (f"Over all conditions the worst margin is {margin:.1f} mV and the least "
            f"conducting VCE is {least:.1f} mV. At the cold corner "
            f"({condition_title(COLD)}) the tail QT of the buffer keeps "
            f"{tail_vce(sweep[COLD]):.3f} V.")
    if not failures:
        return [f"{text} Every rule is met at every condition."]
    return [f"{text} The rule checks listed below fail.", bullets(failures)]


def document(corners, sweep, date):
    corner = corners[CORNER]
    nominal = sweep[(CORNER, corner["temp"], corner["vdd"])]
    temperatures, supplies = headroom.headroom_grid()
    provenance = simple_table(
        ("Item", "Value"),
        [("Command", f"``{COMMAND}``"), ("Simulator", nominal["version"]),
         ("Netlists", "xschem exports of zt_bias_1 and zt_buf_1 (schematics)"),
         ("Deck", f"benches/headroom.sp, written by ``{headroom.GENERATOR}``"),
         ("gmin", f"{headroom.GMIN:g} S"), ("Run date", date)])

    paragraphs = [
        "Every npn13G2 of the drawn cells is held to the headroom rules below. "
        "This document runs the rules on the schematics, and the sign-off bench "
        "headroom runs the same deck on the extracted netlists.",

        rule_table(),

        f"The margin of a device is the least of {headroom.VCB_LIMIT:g} V − VCB, "
        f"{headroom.VEB_LIMIT:g} V − VEB and, while it conducts, "
        f"{headroom.VCE_LIMIT:g} V − VCE. The least VCE is taken over the "
        "conducting devices only. A reverse base current of up to 1 nA is "
        "leakage, whose sign the simulator's gmin decides, and is not counted. "
        f"VCE is also compared with BVCEO ({headroom.BVCEO:g} V) for information, "
        "and this comparison is not judged.",

        "The deck holds one zt_bias_1 per input state, driving a zt_buf_1 under "
        "test and a second zt_buf_1 as its fanout-of-one load. The load's outputs "
        "go to VCC through rppd resistors of the input-resistor size. The inputs "
        f"of the tested buffer are forced to vdd and vdd − {headroom.SWING:g} V, "
        "in both orders. Each VBIAS port is fed through a 0 V source, so the "
        "current drawn from the bias cell is measured at every cell. Every run "
        f"sets gmin to {headroom.GMIN:g} S, the ngspice default, which the kit's "
        ".spiceinit leaves unchanged.",

        "The rules are checked at both sign-off corners, at "
        f"{' °C and '.join(f'{value:g}' for value in temperatures)} °C and with "
        f"vdd at {' V and '.join(f'{value:g}' for value in supplies)} V, and at "
        "the nominal tt point. The table below gives the worst device over both "
        "input states and all cells at each condition. The QT VCE column is the "
        "tail source of the tested buffer.",

        corner_table(sweep),
    ]
    paragraphs += sweep_findings(sweep)

    paragraphs += [
        f"At the nominal point (corner {CORNER}, {describe_corner(corner, supply=True)}) "
        "the bias cell and the tested buffer run as listed below. The load swing "
        "is V(Y) − V(YN) at the inputs of the load cell. The buffer supply is "
        "the current into the VCC port of the tested buffer and includes its "
        "input resistor on the low input, which the forcing source sinks. The "
        "bench supply also holds the bias cell, the load cell and its loads.",

        summary_table(nominal),

        "The devices of the bias cell are at the operating points below.",

        device_table(nominal, "xbias_h"),
    ]
    for state, tag in headroom.STATES.items():
        paragraphs += [
            f"With {TITLES[state]}, the devices of the tested buffer are at the "
            "operating points below.",
            device_table(nominal, f"xdut_{tag}"),
        ]

    paragraphs += ["This document was made by the run listed below.", provenance]
    body = "\n\n".join(
        text if text.startswith(("=", "*"))
        else textwrap.fill(text, 78, break_on_hyphens=False)
        for text in paragraphs)

    return f""".. Generated by benches/op_check.py. Do not edit, run the script again.

===========================
Headroom at Schematic Level
===========================

1  Operating Point and Headroom
===============================

{body}
"""


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    try:
        corners = spice.corners()
        sweep_conditions = conditions(corners)
    except (KeyError, spice.SpiceError, headroom.HeadroomError) as error:
        print(f"op_check: no usable corners in the limits file: {error}", file=sys.stderr)
        return 2
    if COLD not in sweep_conditions:
        print(f"op_check: the cold condition {COLD} is not in the headroom grid",
              file=sys.stderr)
        return 2

    try:
        make_netlists()
        # the buffer and its bias cell only; the delay has its own table
        cells = {name: cell for name, cell in headroom.schematic_cells().items()
                 if name in headroom.CELLS}
        deck = headroom.bench_deck(cells)
        sweep = {condition: run_condition(corners, cells, deck, condition)
                 for condition in sweep_conditions}
    except (CheckError, spice.SpiceError, headroom.HeadroomError,
            ftsweep.FtSweepError) as error:
        print(f"op_check: {error}", file=sys.stderr)
        return 2

    print(corner_table(sweep))
    failures = [(condition, failure) for condition, run in sweep.items()
                for failure in run["totals"]["failures"]]
    for condition, failure in failures:
        print(f"FAIL {condition_title(condition)}: {failure}")

    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(document(corners, sweep, datetime.date.today().isoformat()))
    print(f"wrote {os.path.relpath(DOC, ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
