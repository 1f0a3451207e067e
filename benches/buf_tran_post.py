#!/usr/bin/env python3
# ============================================================================
# buf_tran_post.py  zt_buf_1 transient figures from a buf_tran run
# ============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zatrim import buftran, spice  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        result = buftran.report(spice.run_log(argv, buftran.BufTranError))
    except buftran.BufTranError as error:
        print(f"buf_tran: {error}", file=sys.stderr)
        return 1

    levels = result.levels
    print(f"Y settles at {levels['low']:.4f} V and {levels['high']:.4f} V, "
          f"V(Y) - V(YN) at {levels['diff_low'] * 1e3:.2f} mV and "
          f"{levels['diff_high'] * 1e3:.2f} mV")
    print(f"DUT supply current {result.supply_ma:.4f} mA, input resistors included")
    spice.print_figures([
        ("swing_mv", result.swing_mv, ".2f"),
        ("swing_diff_mv", result.swing_diff_mv, ".2f"),
        ("delay_rise_ps", result.delay_rise_ps, ".3f"),
        ("delay_fall_ps", result.delay_fall_ps, ".3f"),
        ("delay_ps", result.delay_ps, ".3f"),
        ("rise_ps", result.rise_ps, ".3f"),
        ("fall_ps", result.fall_ps, ".3f"),
        ("tail_ma", result.tail_ma, ".4f"),
        ("power_mw", result.power_mw, ".3f"),
    ])
    return 0


if __name__ == "__main__":
    sys.exit(main())
