# ============================================================================
# bufrate.py  zt_buf_1 toggle rate and bandwidth from a buf_rate run
# ============================================================================

import collections
import math

import numpy as np

from zatrim import spice
from zatrim.buftran import printed_table

TAG        = "bufrate"
FRACTION   = 0.7          # of the low-rate swing, least swing that holds
PHASES     = ("reference", "ladder", "bisect")
COLUMNS    = ("frequency", "br_gain")
SEARCH     = ("reference", "first", "ratio", "rungs", "halvings", "fraction")
AGREEMENT  = 1.5          # factor within which rate and bandwidth must agree

# A single pole keeps 0.7 of its swing up to a fixed multiple of its -3 dB
# frequency. For a square wave the swing is tanh(pi f3dB / 2 f), so the
# multiple is pi / (2 atanh 0.7) = 1.81. The bench's ramps last a quarter
# period above 30 GHz, which lowers it to 1.327.
SINGLE_POLE = 1.327

Search  = collections.namedtuple("Search", SEARCH)
Point   = collections.namedtuple("Point", "run phase rate swing ramp")
Figures = collections.namedtuple(
    "Figures", "max_rate_ghz low_rate_swing_mv max_rate_swing_mv failed_ghz "
               "bandwidth_ghz gain peaking_db rate_ratio agrees capped")


class BufRateError(RuntimeError):
    pass


def _number(text, where):
    return spice.number(text, where, BufRateError)


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def parse(text):
    """Search settings, every transient run and the AC gain of one run."""
    rows = spice.closed_rows(text, TAG, BufRateError)

    search = None
    points = []
    for number, fields in rows:
        where = f"line {number}"
        kind = fields[0] if fields else ""
        if kind == "search" and len(fields) == 1 + len(SEARCH):
            if search is not None:
                raise BufRateError(f"{where}: search settings printed twice")
            search = Search(*(_number(field, where) for field in fields[1:]))
        elif kind == "run" and len(fields) == 6 and fields[2] in PHASES:
            index = _number(fields[1], where)
            if index != len(points):
                raise BufRateError(f"{where}: run {fields[1]} out of order")
            points.append(Point(len(points), fields[2],
                                *(_number(field, where) for field in fields[3:])))
        elif kind != "rows":
            raise BufRateError(f"{where}: unreadable {TAG} row {' '.join(fields)!r}")

    if search is None:
        raise BufRateError("no search settings row")
    if search.fraction != FRACTION:
        raise BufRateError(f"the deck holds {search.fraction:g} of the low-rate swing, "
                           f"the figure is defined at {FRACTION:g}")
    if not points or points[0].phase != "reference":
        raise BufRateError("no reference run")
    if any(point.phase == "reference" for point in points[1:]):
        raise BufRateError("more than one reference run")
    if not all(point.rate > 0 and point.swing > 0 for point in points):
        raise BufRateError("every run needs a positive rate and swing")

    table = printed_table(text, TAG, COLUMNS, BufRateError)
    if np.any(np.diff(table["frequency"]) <= 0) or table["frequency"][0] <= 0:
        raise BufRateError("the frequency column does not rise from above 0")
    return search, points, table


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def holds(point, reference):
    return point.swing >= FRACTION * reference.swing


def max_rate(search, points):
    """Highest point below every failing rate, the lowest failing point, and
    whether the range ran out before any rate failed."""
    reference, tested = points[0], points[1:]
    if not tested:
        raise BufRateError("no rate was tried above the reference")
    if min(point.rate for point in tested) <= reference.rate:
        raise BufRateError("a tried rate is not above the reference rate")

    lowest = min(tested, key=lambda point: point.rate)
    if not holds(lowest, reference):
        raise BufRateError(f"the lowest rate tried, {lowest.rate / 1e9:.3f} GHz, already "
                           f"fails: swing {lowest.swing * 1e3:.2f} mV against "
                           f"{FRACTION:g} of {reference.swing * 1e3:.2f} mV")

    failing = [point for point in tested if not holds(point, reference)]
    if not failing:
        ladder = [point for point in tested if point.phase == "ladder"]
        top = search.first * search.ratio ** (search.rungs - 1)
        highest = max(tested, key=lambda point: point.rate)
        if len(ladder) != search.rungs or not math.isclose(highest.rate, top, rel_tol=1e-4):
            raise BufRateError(f"no rate failed, but the ladder stopped at "
                               f"{highest.rate / 1e9:.3f} GHz, below its top of "
                               f"{top / 1e9:.3f} GHz")
        return highest, None, True

    failed = min(failing, key=lambda point: point.rate)
    found = max((point for point in tested if point.rate < failed.rate),
                key=lambda point: point.rate)
    return found, failed, False


def bandwidth(table):
    """-3 dB frequency of the differential gain against its lowest-frequency value."""
    frequency, gain = table["frequency"], table["br_gain"]
    if not gain[0] > 0:
        raise BufRateError("no gain at the lowest frequency")
    level = gain[0] / math.sqrt(2)
    below = np.flatnonzero(gain < level)
    if not below.size:
        raise BufRateError(f"the gain stays above -3 dB up to "
                           f"{frequency[-1] / 1e9:.1f} GHz")
    index = below[0]

    # straight line in dB over log frequency between the two points
    before, after = (20 * math.log10(gain[index - 1]), 20 * math.log10(gain[index]))
    target = 20 * math.log10(level)
    fraction = (target - before) / (after - before)
    low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
    return 10 ** (low + fraction * (high - low)), gain[0], 20 * math.log10(gain.max() / gain[0])


def agrees(ratio, capped):
    """Whether the rate over the bandwidth lies within AGREEMENT of the single pole's."""
    # a capped rate is only a floor, so only too low a ratio disagrees
    above = ratio / SINGLE_POLE >= 1 / AGREEMENT
    return above and (capped or ratio / SINGLE_POLE <= AGREEMENT)


def figures(search, points, table):
    found, failed, capped = max_rate(search, points)
    reference = points[0]
    band, gain, peaking = bandwidth(table)
    ratio = found.rate / band
    return Figures(
        max_rate_ghz=found.rate / 1e9,
        low_rate_swing_mv=reference.swing * 1e3,
        max_rate_swing_mv=found.swing * 1e3,
        failed_ghz=failed.rate / 1e9 if failed else None,
        bandwidth_ghz=band / 1e9,
        gain=gain,
        peaking_db=peaking,
        rate_ratio=ratio,
        agrees=agrees(ratio, capped),
        capped=capped,
    )


def report(text):
    return figures(*parse(text))
