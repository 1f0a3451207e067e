#!/usr/bin/env python3
# ============================================================================
# headroom_post.py  Headroom figures from a headroom deck run
# ============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zatrim import headroom, spice  # noqa: E402


def device_lines(results):
    yield (f"{'device':24s} {'Nx':>3s} {'VCE (V)':>8s} {'VCB (V)':>8s} "
           f"{'Ic/emitter (mA)':>15s} {'base':>8s} {'margin (mV)':>11s}")
    for instance, (_, point, verdict) in results.items():
        # the delay's tables repeat for every code: one line each
        if instance.startswith("xpdly_"):
            yield (f"{instance:24s} worst margin {verdict.margin_mv:.1f} mV at "
                   f"{verdict.worst.lower()}, least VCE {verdict.vce_min_mv:.1f} mV at "
                   f"{verdict.least.lower()}, VBIAS {point.bias_current * 1e6:.3f} uA")
            continue
        for record, margin in zip(point.records, verdict.margins):
            sign = "reversed" if headroom.reversed_base(record) else "forward"
            yield (f"{instance + '.' + record.name.lower():24s} {record.nx:3d} "
                   f"{record.vce:8.3f} {record.vcb:8.3f} "
                   f"{record.ic_per_emitter * 1e3:15.4f} {sign:>8s} {margin:11.1f}")
        yield f"{instance + ' VBIAS port':24s} {point.bias_current * 1e6:.3f} uA drawn"


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        text = spice.run_log(argv, headroom.HeadroomError)
        headroom.tables(text)
        results = headroom.judge_output(text, headroom.schematic_cells())
        total = headroom.totals(results)
        # the deck holds zt_pdly_1, so its MOS tables must be there
        mos_margin, mos_worst = headroom.mos_totals(headroom.mos_tables(text))
    except headroom.HeadroomError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    for line in device_lines(results):
        print(line)
    for failure in total["failures"]:
        print(f"rule broken: {failure}")
    print(f"worst margin at {total['worst']}, least VCE at {total['least']}")
    figures = [
        ("margin_mv", total["margin_mv"], ".2f"),
        ("reversed", total["reversed"], "d"),
        ("vce_min_mv", total["vce_min_mv"], ".2f"),
        ("sources_over", total["sources_over"], "d"),
        ("rail_pushed", total["rail_pushed"], "d"),
        ("mos_margin_mv", mos_margin, ".2f"),
    ]
    print(f"worst MOS margin at {mos_worst}")
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
