#!/usr/bin/env python3
# ============================================================================
# buf_rate_post.py  zt_buf_1 toggle rate and bandwidth from a buf_rate run
# ============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zatrim import bufrate, spice  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        result = bufrate.report(spice.run_log(argv, bufrate.BufRateError))
    except bufrate.BufRateError as error:
        print(f"buf_rate: {error}", file=sys.stderr)
        return 1

    if result.capped:
        print(f"no rate up to {result.max_rate_ghz:.3f} GHz fails, so max_rate_ghz is "
              f"the top of the range and the rate is at least that")
    else:
        print(f"the swing holds at {result.max_rate_ghz:.3f} GHz and fails at "
              f"{result.failed_ghz:.3f} GHz")
    verdict = "agrees" if result.agrees else "DISAGREES"
    print(f"rate over bandwidth {result.rate_ratio:.3f} {verdict} with the single pole's "
          f"{bufrate.SINGLE_POLE:.3f} within a factor {bufrate.AGREEMENT:g}")
    print(f"differential gain {result.gain:.4f}, peaking {result.peaking_db:.2f} dB")
    spice.print_figures([
        ("max_rate_ghz", result.max_rate_ghz, ".3f"),
        ("low_rate_swing_mv", result.low_rate_swing_mv, ".2f"),
        ("max_rate_swing_mv", result.max_rate_swing_mv, ".2f"),
        ("bandwidth_ghz", result.bandwidth_ghz, ".3f"),
        ("rate_ratio", result.rate_ratio, ".3f"),
        ("rate_agrees", int(result.agrees), "d"),
    ])
    return 0


if __name__ == "__main__":
    sys.exit(main())
