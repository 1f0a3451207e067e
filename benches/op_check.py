#!/usr/bin/env python3
# ============================================================================
# op_check.py  zt_buf_1 operating point and headroom over corners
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
NETLIST = ROOT / "build" / "xschem" / f"{headroom.CELL}.spice"
DOC     = ROOT / "doc" / f"{headroom.CELL}_op.rst"
COMMAND = "python3 benches/op_check.py"
CORNER  = "tt"
COLD    = ("slow", -40.0, 4.94)
PLAN_COLD_TAIL = 0.47   # V, the plan's schematic figure for the cold tail

TITLES  = {"a_high": "A high", "a_low": "A low"}


class CheckError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def make_netlist():
    target = os.path.relpath(NETLIST, ROOT)
    result = subprocess.run(["make", target], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CheckError(f"make {target} failed:\n{result.stdout}{result.stderr}")
    if not NETLIST.is_file():
        raise CheckError(f"make left no {target}")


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


def run_state(corner, subcircuit, state, folder):
    folder = folder / state
    include = os.path.relpath(NETLIST, folder)
    output = spice.run(headroom.buffer_deck(corner, include, subcircuit, state), folder, "op")
    point = headroom.parse_output(output, subcircuit)
    return {
        "point": point,
        "bench": headroom.parse_bench(output),
        "verdict": headroom.judge(point),
        "version": ftsweep.ngspice_version(output),
    }


def run_condition(corners, subcircuit, condition):
    corner = spice.corner_at(corners, *condition)
    folder = RUNS / condition_name(condition)
    return {state: run_state(corner, subcircuit, state, folder) for state in headroom.STATES}


def totals(sweep):
    """Worst margin, least conducting VCE and every failure over the sweep."""
    results = [result for states in sweep.values() for result in states.values()]
    margin = min(result["verdict"].margin_mv for result in results)
    least = min(result["verdict"].vce_min_mv for result in results)
    failures = [(f"{condition_title(condition)}, {TITLES[state]}", failure)
                for condition, states in sweep.items()
                for state, result in states.items()
                for failure in result["verdict"].failures]
    return margin, least, failures


def tail_vce(results):
    return min(record.vce for result in results.values()
               for record in result["point"].records if label(record.name) == "QT")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def label(name):
    # xschem prefixes every kit device with X, the schematic name follows it
    return name[1:] if name.upper().startswith("X") else name


def device_table(result):
    header = ("Device", "Nx", "VCE (V)", "VCB (V)", "Ic per emitter (mA)",
              "Base current", "Margin (mV)", "BVCEO − VCE (mV)")
    rows = []
    for record, margin in zip(result["point"].records, result["verdict"].margins):
        state = "on" if headroom.conducting(record) else "off"
        rows.append((
            label(record.name), str(record.nx), f"{record.vce:.3f}", f"{record.vcb:.3f}",
            f"{record.ic_per_emitter * 1e3:.4f} ({state})",
            "forward" if record.ib > 0 else "reversed",
            f"{margin:.1f}", f"{(headroom.BVCEO - record.vce) * 1e3:.1f}"))
    return simple_table(header, rows, numeric=(1, 2, 3, 4, 6, 7))


def summary_table(results):
    header = ("State", "Margin (mV)", "Set by", "Reversed", "Load swing (mV)",
              "Cell supply (mA)", "Bench supply (mA)", "VBIAS current (µA)", "Result")
    rows = []
    for state, result in results.items():
        verdict, bench = result["verdict"], result["bench"]
        rows.append((
            TITLES[state], f"{verdict.margin_mv:.1f}", label(verdict.worst),
            str(verdict.reversed), f"{bench['swing'] * 1e3:.1f}",
            f"{bench['cell'] * 1e3:.3f}", f"{bench['supply'] * 1e3:.3f}",
            f"{result['point'].bias_current * 1e6:.3f}",
            "fails" if verdict.failures else "passes"))
    return simple_table(header, rows, numeric=(1, 3, 4, 5, 6, 7))


def corner_table(sweep):
    header = ("Condition", "VBIAS (V)", "Margin (mV)", "Set by", "Least VCE (mV)",
              "Set by", "QT VCE (mV)", "Reversed", "Result")
    rows = []
    for condition, results in sweep.items():
        margin = min((result["verdict"].margin_mv, label(result["verdict"].worst))
                     for result in results.values())
        least = min((result["verdict"].vce_min_mv, label(result["verdict"].least))
                    for result in results.values())
        vbias = min(result["bench"]["vbias"] for result in results.values())
        failed = any(result["verdict"].failures for result in results.values())
        rows.append((
            condition_title(condition), f"{vbias:.4f}", f"{margin[0]:.1f}", margin[1],
            f"{least[0]:.1f}", least[1], f"{tail_vce(results) * 1e3:.1f}",
            str(max(result["verdict"].reversed for result in results.values())),
            "fails" if failed else "passes"))
    return simple_table(header, rows, numeric=(1, 2, 4, 6, 7))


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
        ("VBIAS port current", "from the bias rail into the cell", "the tested cell"),
    ]
    return simple_table(header, rows)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def findings(results):
    failures = [f"{TITLES[state]}, {failure}"
                for state, result in results.items()
                for failure in result["verdict"].failures]
    worst = " and by ".join(f"{label(result['verdict'].worst)} with {TITLES[state]}"
                            for state, result in results.items())
    least = min(result["verdict"].margin_mv for result in results.values())
    sentence = f"The worst margin is {least:.1f} mV, set by {worst}."

    state, record = max(((state, record) for state, result in results.items()
                         for record in result["point"].records),
                        key=lambda pair: pair[1].vce)
    distance = (headroom.BVCEO - record.vce) * 1e3
    sentence += (f" The highest VCE is {record.vce:.3f} V at {label(record.name)} with "
                 f"{TITLES[state]}, {abs(distance):.1f} mV "
                 f"{'below' if distance >= 0 else 'above'} BVCEO.")
    if not failures:
        return [f"Every rule is met in both input states. {sentence}"]
    return [f"The cell fails {len(failures)} rule checks, listed below. {sentence}",
            bullets(failures)]


def sweep_findings(sweep):
    margin, least, failures = totals(sweep)
    cold = sweep[COLD]
    cold_least = min(result["verdict"].vce_min_mv for result in cold.values())
    text = (f"Over all conditions the worst margin is {margin:.1f} mV and the least "
            f"conducting VCE is {least:.1f} mV. At the cold corner "
            f"({condition_title(COLD)}) the tail QT keeps {tail_vce(cold):.3f} V and "
            f"the least conducting VCE of the cell is {cold_least / 1e3:.3f} V, beside "
            f"about {PLAN_COLD_TAIL:g} V that a schematic run of the plan gave for the tail.")
    if not failures:
        return [f"{text} Every rule is met at every condition."]
    return [f"{text} The rule checks listed below fail.",
            bullets(f"{where}, {failure}" for where, failure in failures)]


def bullets(items):
    return "\n".join(f"* {item}" for item in items)


def document(corners, subcircuit, sweep, date):
    corner = corners[CORNER]
    nominal = sweep[(CORNER, corner["temp"], corner["vdd"])]
    width, length = (float(value) * 1e6 for value in headroom.tail_size(subcircuit))
    vbias = {result["bench"]["vbias"] for result in nominal.values()}
    version = next(iter(nominal.values()))["version"]
    temperatures, supplies = headroom.headroom_grid()
    provenance = simple_table(
        ("Item", "Value"),
        [("Command", f"``{COMMAND}``"), ("Simulator", version),
         ("Netlist", "xschem export of zt_buf_1 (schematic)"),
         ("gmin", f"{headroom.GMIN:g} S"), ("Run date", date)])

    paragraphs = [
        "zt_buf_1 is a current-mode buffer in which Y follows A. The inputs A "
        "and AN are shifted down by two emitter-follower levels (Q1A and Q1B, "
        "then Q2A and Q2B) to the bases of the switch pair Q3A and Q3B, which "
        "steers the tail current of QT. The switched current leaves through the "
        "common-base devices Q4A and Q4B as collector current at YN and Y, so the "
        "outputs must be loaded by the input resistors of the next cell. The "
        "collectors of Q2A and Q2B return to VCC through the diode-connected QD, "
        "and the divider RB1 and RB2 from VCC to the emitter of QD sets the base "
        "voltage VCB of Q4A and Q4B.",

        "The inputs are forced by voltage sources, one at vdd and the other at "
        f"vdd − {headroom.SWING:g} V, and both input states are run. Y and YN "
        "drive the inputs of a second zt_buf_1 as a fanout-of-one load, whose own "
        "outputs are loaded by rppd resistors "
        f"(w = {headroom.LOAD_W * 1e6:g} µm, l = {headroom.LOAD_L * 1e6:g} µm) to VCC. "
        f"Every run sets gmin to {headroom.GMIN:g} S, the ngspice default, which the "
        "kit's .spiceinit leaves unchanged.",

        f"Until the bias cell exists, VBIAS comes from a replica of the tail. A "
        f"reference current of {headroom.IREF * 1e3:g} mA flows into a "
        f"diode-connected npn13G2 with Nx = {headroom.REPLICA_NX}, which is "
        f"degenerated by the same rppd as RT (w = {width:g} µm, l = {length:g} µm). "
        "The base voltage of the replica is copied to VBIAS by a unity-gain "
        "voltage-controlled source, to avoid loading the replica with the base "
        "current of the two cells. The reference is ideal, so the tail current "
        "does not follow the supply as it will with zt_bias_1.",

        "Every npn13G2 of the tested cell is judged against the headroom rules "
        "given below.",

        rule_table(),

        f"The margin of a device is the least of {headroom.VCB_LIMIT:g} V − VCB, "
        f"{headroom.VEB_LIMIT:g} V − VEB and, while it conducts, "
        f"{headroom.VCE_LIMIT:g} V − VCE. The worst margin is the least over all "
        "devices, and the least VCE is taken over the conducting devices only. "
        "A reverse base current of up to 1 nA is leakage, whose sign the "
        "simulator's gmin decides, and is not counted. The VBIAS port current "
        "is measured by a 0 V source from the bias rail and is positive when it "
        f"flows into the cell. VCE is also compared with BVCEO ({headroom.BVCEO:g} V) "
        "for information, and this comparison is not judged.",

        "The rules are checked at both sign-off corners, at "
        f"{' °C and '.join(f'{value:g}' for value in temperatures)} °C and with "
        f"vdd at {' V and '.join(f'{value:g}' for value in supplies)} V, and at "
        "the nominal tt point. The table below gives the worst of the two input "
        "states at each condition. The QT VCE column is the tail source's own "
        "collector-emitter voltage.",

        corner_table(sweep),
    ]
    paragraphs += sweep_findings(sweep)

    paragraphs += [
        f"At the nominal point (corner {CORNER}, {describe_corner(corner, supply=True)}) "
        f"VBIAS is {' and '.join(f'{value:.4f}' for value in sorted(vbias))} V. The "
        "results of both input states are summarized below. The load swing is "
        "V(Y) − V(YN) at the inputs of the load cell. The cell supply is the "
        "current into the VCC port of the tested cell and includes the current of "
        "its input resistor on the low input, which the forcing source sinks. The "
        "bench supply also contains the load cell, its loads and the replica.",

        summary_table(nominal),
    ]
    paragraphs += findings(nominal)

    for state, result in nominal.items():
        high, low = headroom.input_levels(corner, state)
        paragraphs += [
            f"With {TITLES[state]} (A = {high:g} V, AN = {low:g} V) at the nominal "
            "point, the devices of the tested cell are at the operating points below.",
            device_table(result),
        ]

    paragraphs += ["This document was made by the run listed below.", provenance]
    body = "\n\n".join(
        text if text.startswith(("=", "*"))
        else textwrap.fill(text, 78, break_on_hyphens=False)
        for text in paragraphs)

    return f""".. Generated by benches/op_check.py. Do not edit, run the script again.

========================
zt_buf_1 Operating Point
========================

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
        make_netlist()
        subcircuit = headroom.load_subcircuit(NETLIST, headroom.CELL)
        sweep = {condition: run_condition(corners, subcircuit, condition)
                 for condition in sweep_conditions}
    except (CheckError, spice.SpiceError, headroom.HeadroomError,
            ftsweep.FtSweepError) as error:
        print(f"op_check: {error}", file=sys.stderr)
        return 2

    nominal = sweep[sweep_conditions[0]]
    for state, result in nominal.items():
        high, low = headroom.input_levels(corners[CORNER], state)
        print(f"\n{TITLES[state]}  A = {high:g} V  AN = {low:g} V  "
              f"VBIAS = {result['bench']['vbias']:.4f} V")
        print(device_table(result))
    print()
    print(corner_table(sweep))

    margin, least, failures = totals(sweep)
    reversed_count = len({record.name for states in sweep.values()
                          for result in states.values()
                          for record in result["point"].records
                          if headroom.reversed_base(record)})
    print(f"\nmargin_mv  {margin:.1f}")
    print(f"vce_min_mv {least:.1f}")
    print(f"reversed   {reversed_count}")
    for where, failure in failures:
        print(f"FAIL {where}: {failure}")

    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(document(corners, subcircuit, sweep, datetime.date.today().isoformat()))
    print(f"wrote {os.path.relpath(DOC, ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
