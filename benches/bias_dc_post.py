#!/usr/bin/env python3
# ============================================================================
# bias_dc_post.py  zt_bias_1 DC figures from a bias_dc run
# ============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zatrim import biasdc, headroom, spice  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        text = spice.run_log(argv, biasdc.BiasDcError)
        biasdc.parse(text)
        cell = headroom.schematic_cells()["zt_bias_1"]
        result = biasdc.figures(text, biasdc.replica_emitters(cell))
    except (biasdc.BiasDcError, headroom.HeadroomError) as error:
        print(f"bias_dc: {error}", file=sys.stderr)
        return 1

    for port, current in result.ports.items():
        sense = "drawn from" if current > 0 else "pushed into"
        print(f"rail current at {port}: {abs(current) * 1e6:.3f} uA {sense} the bias cell")
    print(f"fanout limit: {result.limited_by}")
    spice.print_figures([
        ("vbias_v", result.vbias_v, ".5f"),
        ("replica_ma", result.replica_ma, ".5f"),
        ("load_shift_mv", result.load_shift_mv, ".3f"),
        ("pushed", result.pushed, "d"),
        ("cells_fed", result.cells_fed, "d"),
    ])
    return 0


if __name__ == "__main__":
    sys.exit(main())
