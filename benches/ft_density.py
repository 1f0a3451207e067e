#!/usr/bin/env python3
# ============================================================================
# ft_density.py  npn13G2 peak-fT current density datasheet
# ============================================================================

import datetime
import os
import pathlib
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zatrim.report import describe_corner, simple_table  # noqa: E402
from zatrim import ftsweep, spice  # noqa: E402

RUNS    = ROOT / "build" / "runs" / "ft_density"
DOC     = ROOT / "doc" / "ft_density.rst"
COMMAND = "python3 benches/ft_density.py"


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def sweep_corner(name, corner):
    """Peak per Nx for one corner, and the ngspice version line."""
    folder = RUNS / name
    peaks = {}
    version = None
    for nx in ftsweep.NX_RANGE:
        run = f"nx{nx:02d}"
        spice.run(ftsweep.sweep_deck(corner, nx), folder, run)
        output = folder / f"{run}.out"
        peaks[nx] = ftsweep.pick_peak(ftsweep.load_table(output, ftsweep.POINTS))
        version = ftsweep.ngspice_version(output.read_text())
    return peaks, version


def density(peak, nx):
    return peak.ic * 1e3 / nx / ftsweep.EMITTER_AREA


def kit_version():
    # The kit has no version file, so the newest changelog heading stands in.
    try:
        changelog = spice.kit_root() / "CHANGELOG.md"
        for line in changelog.read_text().splitlines():
            if line.startswith("## "):
                return f"ihp-sg13g2, changelog heading \"{line[3:].strip()}\""
    except (OSError, spice.SpiceError):
        pass
    return "ihp-sg13g2, version not readable"


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def peak_table(results):
    header = ("Corner", "Nx", "Peak fT (GHz)", "Ic at peak (mA)",
              "Ic per emitter (mA)", "Density (mA/µm²)")
    rows = []
    for name, peaks in results.items():
        for nx, peak in peaks.items():
            rows.append((name, str(nx), f"{peak.ft / 1e9:.1f}", f"{peak.ic * 1e3:.3f}",
                         f"{peak.ic * 1e3 / nx:.3f}", f"{density(peak, nx):.1f}"))
    return simple_table(header, rows, numeric=range(1, 6))


def design_density(peaks):
    return min(density(peak, nx) for nx, peak in peaks.items())


def document(corners, results, version, date):
    typical, slow = results["tt"], results["slow"]
    spread = max(density(peak, nx) for nx, peak in typical.items()) - design_density(typical)
    provenance = simple_table(
        ("Item", "Value"),
        [("Command", f"``{COMMAND}``"), ("Simulator", version),
         ("Kit", kit_version()), ("Run date", date)])

    paragraphs = [
        "The current-mode cells size each npn13G2 from the collector-current "
        "density at which its transit frequency fT is highest. The drawn emitter "
        f"is Nx × {ftsweep.EMITTER_WIDTH:.2f} µm × {ftsweep.EMITTER_LENGTH:.2f} µm "
        f"({ftsweep.EMITTER_AREA:.3f} µm² per emitter), as both the model header "
        "and the PCell defaults of the kit give it, and all densities are "
        "referred to this drawn area.",

        f"Each device from Nx = {min(ftsweep.NX_RANGE)} to {max(ftsweep.NX_RANGE)} "
        f"is biased at VCE = {ftsweep.VCE:g} V by a forced emitter current, which "
        f"is stepped over {ftsweep.POINTS} log-spaced values from "
        f"{ftsweep.START * 1e3:g} mA to {ftsweep.STOP * 1e3:g} mA per emitter. "
        f"fT is taken as f × \\|h21\\| at {ftsweep.SPOT / 1e9:g} GHz, where h21 "
        "is the short-circuit current gain from an AC current into the base to "
        "the collector, which is held at AC ground. The value at "
        f"{ftsweep.CHECK / 1e9:g} GHz must lie within {ftsweep.SLOPE_LIMIT:.0%} of "
        "it to show that the spot frequency is on the 20 dB/decade slope. The "
        "self-heating of the model is left on.",

        "The peak is placed at the vertex of a parabola in log(Ic) through the "
        "highest sample and its two neighbours. A sweep is rejected when its "
        "highest sample is the first or the last, or when its fT varies by less "
        f"than {ftsweep.FLAT_LIMIT:.0%}.",

        "The two sign-off corners are used. Corner tt uses "
        f"{describe_corner(corners['tt'])}, and corner slow uses {describe_corner(corners['slow'])}.",

        "The peak fT and the collector current at the peak are given below for "
        "each corner and emitter count.",

        peak_table(results),

        f"For sizing, a design density of {design_density(typical):.1f} mA/µm² is "
        f"used, which is the lowest tt peak over Nx = {min(ftsweep.NX_RANGE)} to "
        f"{max(ftsweep.NX_RANGE)}. The tt peaks lie within {spread:.1f} mA/µm² of "
        "it. The lowest slow-corner peak is "
        f"{design_density(slow):.1f} mA/µm².",

        "This document was made by the run listed below.",

        provenance,
    ]
    body = "\n\n".join(text if text.startswith("=") else textwrap.fill(text, 78)
                        for text in paragraphs)

    return f""".. Generated by benches/ft_density.py. Do not edit, run the script again.

=============================================
npn13G2 Transit Frequency and Current Density
=============================================

1  Peak fT Current Density
==========================

{body}
"""


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corners = spice.corners()
    missing = {"tt", "slow"} - set(corners)
    if missing:
        raise SystemExit(f"ft_density: no corner {', '.join(sorted(missing))} in the limits file")

    results = {}
    version = None
    for name in ("tt", "slow"):
        results[name], version = sweep_corner(name, corners[name])
        for nx, peak in results[name].items():
            print(f"{name:5s} Nx={nx:2d}  fT {peak.ft / 1e9:6.1f} GHz  "
                  f"Ic {peak.ic * 1e3:7.3f} mA  {density(peak, nx):5.1f} mA/um^2")

    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(document(corners, results, version, datetime.date.today().isoformat()))
    print(f"wrote {os.path.relpath(DOC, ROOT)}")


if __name__ == "__main__":
    main()
