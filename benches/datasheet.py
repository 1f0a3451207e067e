#!/usr/bin/env python3
# ============================================================================
# datasheet.py  Buffer datasheet from sign-off runs and the Liberty
# ============================================================================

import datetime
import os
import pathlib
import re
import subprocess
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zatrim import kitref, spice  # noqa: E402
from zatrim.report import simple_table  # noqa: E402

DOC      = ROOT / "doc" / "datasheet.rst"
CONFIG   = "signoff/zatrim.toml"
BENCHES  = ("buf_tran", "buf_rate")
COMMAND  = "python3 benches/datasheet.py"
SLEW     = 0.0186     # ns, the kit's smallest table transition
LOAD     = 0.005      # pF, about one zt_buf_1 input
FREQUENCY = 1e9       # Hz, toggle rate of the kit buffer's power
FIGURE   = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class DatasheetError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(bench):
    result = subprocess.run(["signoff", "sim", CONFIG, bench], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"signoff sim {bench} failed:\n{result.stdout}{result.stderr}")
    return ROOT / "build" / "signoff" / f"zatrim.sim.{bench}" / "spec" / bench


def figures(folder):
    """Every 'name = number' line of a run's logs."""
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = spice.number(match.group(2), f"{path}", DatasheetError)
    if not found:
        raise DatasheetError(f"no figures in {folder}")
    return found


def corner_figures(folder, corners):
    found = {}
    for corner in corners:
        run = folder / corner
        if not run.is_dir():
            raise DatasheetError(f"no run folder {run}")
        found[corner] = figures(run)
    return found


def need(values, name, where):
    if name not in values:
        raise DatasheetError(f"{where} printed no {name}")
    return values[name]


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def buffer_table(runs, libraries, corners):
    header = ("Figure", *[f"{corner}" for corner in corners], "Run")
    rows = []
    specs = [
        ("Swing, single-ended (mV)", "buf_tran", "swing_mv", "{:.1f}"),
        ("Tail current (mA)", "buf_tran", "tail_ma", "{:.3f}"),
        ("Delay, differential (ps)", "buf_tran", "delay_ps", "{:.2f}"),
        ("Rise transition of Y (ps)", "buf_tran", "rise_ps", "{:.2f}"),
        ("Fall transition of Y (ps)", "buf_tran", "fall_ps", "{:.2f}"),
        ("Maximum toggle rate (GHz)", "buf_rate", "max_rate_ghz", "{:.1f}"),
        ("AC bandwidth, −3 dB (GHz)", "buf_rate", "bandwidth_ghz", "{:.1f}"),
        ("Rate over bandwidth", "buf_rate", "rate_ratio", "{:.3f}"),
        ("Power (mW)", "buf_tran", "power_mw", "{:.1f}"),
    ]
    for title, bench, name, form in specs:
        cells = [form.format(need(runs[bench][corner], name, f"{bench} at {corner}"))
                 for corner in corners]
        rows.append((title, *cells, f"``signoff sim {CONFIG} {bench}``"))
    areas = [f"{float(kitref.cell(libraries[corner], 'zt_buf_1')['area']):.1f}"
             for corner in corners]
    rows.append(("Area (µm²)", *areas, "lib/zatrim_*.lib, from the layout"))
    return simple_table(header, rows, numeric=tuple(range(1, 1 + len(corners))))


def kit_table(ours, kit, power_ours):
    ours_delay = kitref.delay(ours, "zt_buf_1", "Y", "A", SLEW, LOAD)
    kit_delay = kitref.delay(kit, kitref.KIT_CELL, "X", "A", SLEW, LOAD)
    kit_power = kitref.switching_power(kit, kitref.KIT_CELL, "X", "A", SLEW, LOAD, 1.2, FREQUENCY)
    header = ("Figure", "zt_buf_1", "sg13g2_buf_1", "Ratio")
    rows = [
        ("Rise delay (ps)", f"{ours_delay.rise * 1e3:.2f}", f"{kit_delay.rise * 1e3:.2f}",
         f"{ours_delay.rise / kit_delay.rise:.3f}"),
        ("Fall delay (ps)", f"{ours_delay.fall * 1e3:.2f}", f"{kit_delay.fall * 1e3:.2f}",
         f"{ours_delay.fall / kit_delay.fall:.3f}"),
        ("Power (mW)", f"{power_ours:.2f}", f"{kit_power * 1e3:.5f}",
         f"{power_ours / (kit_power * 1e3):.0f}"),
    ]
    return simple_table(header, rows, numeric=(1, 2, 3))


def document(runs, libraries, kit, corners, date):
    typical = corners[0]
    paragraphs = [
        "zt_buf_1 is the current-mode buffer and unit delay of the library. The "
        "figures below were measured on the netlists that ``signoff extract`` "
        "writes, with the extracted zt_bias_1 on VBIAS and a second zt_buf_1 as "
        "the fanout-of-one load. Each row names the run that made it.",

        buffer_table(runs, libraries, corners),

        "A and AN are driven by ideal voltage ramps, 5 ps from 20 % to 80 % "
        "(above 30 GHz each ramp lasts a quarter period), and the bandwidth's "
        "small-signal run takes V(Y) − V(YN) against V(A) − V(AN). The "
        "transitions, the toggle rate and the bandwidth therefore leave out the "
        "input pole of the buffer's own 125 Ω loads. A zt_buf_1 driven by "
        "another current-mode cell, as in a chain, toggles lower and has less "
        "bandwidth.",

        "The maximum toggle rate is the highest rate at which the single-ended "
        "swing stays at or above 0.7 of its low-rate value. It is cross-checked "
        "against the −3 dB bandwidth of V(Y) − V(YN) from a small-signal run of "
        "the same netlist and fixture. For a single pole and the bench's drive "
        "the rate is 1.327 times the bandwidth, and the two must agree within a "
        "factor of 1.5. The power is that of the cell alone from VCC and does "
        "not depend on the toggle rate.",

        "The comparison with the kit's sg13g2_buf_1 below takes both delays from "
        f"the Liberty tables at an input transition of {SLEW * 1e3:g} ps (the "
        f"kit's smallest) and a load of {LOAD * 1e3:g} fF, zt_buf_1 at {typical} and "
        "the kit's buffer from its typical library at 1.2 V and 25 °C. The kit "
        f"buffer's power is taken at a toggle rate of {FREQUENCY / 1e9:g} GHz, from "
        "its internal energy, the load's C V² and its leakage.",

        kit_table(libraries[typical], kit,
                  need(runs["buf_tran"][typical], "power_mw", f"buf_tran at {typical}")),

        f"This document was written by ``{COMMAND}`` on {date}.",
    ]
    body = "\n\n".join(text if text.startswith("=") else
                       textwrap.fill(text, 78, break_on_hyphens=False) for text in paragraphs)
    return f""".. Generated by benches/datasheet.py. Do not edit, run the script again.

=================
zatrim Datasheet
=================

1  Buffer zt_buf_1
==================

{body}
"""


def main():
    corners = list(spice.corners())
    try:
        runs = {bench: corner_figures(simulate(bench), corners) for bench in BENCHES}
        libraries = {corner: kitref.read(ROOT / "lib" / f"zatrim_{corner}.lib")
                     for corner in corners}
        kit = kitref.read(pathlib.Path(os.environ.get("PDK_ROOT", "")) / kitref.KIT_LIBERTY)
        text = document(runs, libraries, kit, corners, datetime.date.today().isoformat())
    except (DatasheetError, kitref.KitRefError, spice.SpiceError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    DOC.write_text(text)
    print(f"wrote {os.path.relpath(DOC, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
