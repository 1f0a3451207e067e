# ============================================================================
# buftran.py  zt_buf_1 swing, delay and power from a buf_tran run
# ============================================================================

import collections

import numpy as np

from zatrim import spice

TAG         = "buftran"
COLUMNS     = ("bt_time", "bt_drive", "bt_y", "bt_yn", "bt_supply", "bt_tail")
SETTLE      = 100e-12    # s, window whose mean is a settled level
GUARD       = 10e-12     # s, between that window and the input crossing
FLATNESS    = 0.01       # spread allowed in a level window, of the swing
LOW         = 0.2        # transition thresholds, of the settled swing
HIGH        = 0.8
WHOLE       = 1e-3       # periods by which the window may miss a whole number

Run     = collections.namedtuple("Run", "vdd period wave")
Edge    = collections.namedtuple("Edge", "direction input output delay first last")
Figures = collections.namedtuple(
    "Figures", "swing_mv swing_diff_mv delay_ps delay_rise_ps delay_fall_ps "
               "rise_ps fall_ps tail_ma supply_ma power_mw levels")


class BufTranError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def printed_table(text, tag, columns, error=BufTranError):
    """Columns of the table that ngspice's print wrote after the row '<tag> rows N'."""
    rows = [row for row in spice.tagged(text, tag, error) if row[1][:1] == ["rows"]]
    if len(rows) != 1:
        raise error(f"expected one '{tag} rows' line, found {len(rows)}")
    start, fields = rows[0]
    if len(fields) != 2:
        raise error(f"line {start}: expected '{tag} rows <count>'")
    count = spice.number(fields[1], f"line {start}", error)
    if count != int(count) or count < 2:
        raise error(f"line {start}: {fields[1]} is no row count")
    count = int(count)

    lines = text.splitlines()
    header = next((number for number in range(start, len(lines))
                   if lines[number].split()[:1] == ["Index"]), None)
    if header is None:
        raise error(f"no table after line {start}")
    names = lines[header].split()[1:]
    if names != list(columns):
        raise error(f"line {header + 1}: columns {' '.join(names)}, "
                    f"expected {' '.join(columns)}")

    # ngspice rules a line of dashes under the column names
    values = []
    for index, number in enumerate(range(header + 2, header + 2 + count)):
        fields = lines[number].split() if number < len(lines) else []
        if len(fields) != len(columns) + 1 or fields[0] != str(index):
            raise error(f"line {number + 1}: expected row {index} of {count}, "
                        f"the table is garbled or truncated")
        values.append([spice.number(field, f"line {number + 1}", error)
                       for field in fields[1:]])
    table = np.array(values)
    return {name: table[:, column] for column, name in enumerate(columns)}


def parse(text):
    """Supply, period and the printed waveforms of one buf_tran run."""
    rows = spice.closed_rows(text, TAG, BufTranError)
    setup = [(number, fields) for number, fields in rows if fields[:1] == ["setup"]]
    if len(setup) != 1 or len(setup[0][1]) != 3:
        raise BufTranError(f"expected one '{TAG} setup <vdd> <period>' line")
    number, fields = setup[0]
    vdd, period = (spice.number(field, f"line {number}", BufTranError) for field in fields[1:])
    if not vdd > 0 or not period > 0:
        raise BufTranError(f"line {number}: supply and period must be positive")

    wave = printed_table(text, TAG, COLUMNS)
    if np.any(np.diff(wave["bt_time"]) <= 0):
        raise BufTranError("the time column does not rise")
    return Run(vdd, period, wave)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, values, level):
    """(time, direction) of every crossing of LEVEL, interpolated, +1 rising."""
    above = np.asarray(values) >= level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        before, after = values[index], values[index + 1]
        fraction = (level - before) / (after - before)
        moment = time[index] + fraction * (time[index + 1] - time[index])
        found.append((float(moment), 1 if after > before else -1))
    return found


def level_before(time, values, moment):
    """Mean and spread of VALUES over the settle window that ends GUARD before MOMENT."""
    stop = moment - GUARD
    start = stop - SETTLE
    if start < time[0]:
        raise BufTranError(f"no settled level before {moment * 1e12:.2f} ps, "
                           f"the window starts too late")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BufTranError(f"fewer than two samples in the level window before "
                           f"{moment * 1e12:.2f} ps")
    part = values[inside]
    mean = np.trapezoid(part, time[inside]) / (time[inside][-1] - time[inside][0])
    return float(mean), float(part.max() - part.min())


def first_crossing(time, values, level, direction, start, stop):
    for moment, sense in crossings(time, values, level):
        if start <= moment < stop and sense == direction:
            return moment
    return None


def input_edges(wave):
    """The one rising and one falling zero crossing of V(A) - V(AN), in time order."""
    edges = crossings(wave["bt_time"], wave["bt_drive"], 0.0)
    if sorted(direction for _, direction in edges) != [-1, 1]:
        raise BufTranError(f"expected one rising and one falling input edge, "
                           f"found {len(edges)} crossings")
    return edges


def output_edge(wave, moment, direction, stop):
    """Differential output edge after the input edge at MOMENT, up to STOP."""
    time = wave["bt_time"]
    difference = wave["bt_y"] - wave["bt_yn"]
    found = [(at, sense) for at, sense in crossings(time, difference, 0.0)
             if moment - GUARD <= at < stop]
    name = "rising" if direction > 0 else "falling"
    if not found:
        raise BufTranError(f"no output edge after the {name} input edge")
    if len(found) > 1 or found[0][1] != direction:
        raise BufTranError(f"V(Y) - V(YN) crosses zero {len(found)} times after the "
                           f"{name} input edge, a glitch or an inverted output")
    return found[0][0]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _whole_periods(time, period):
    length = time[-1] - time[0]
    count = round(length / period)
    if count < 1 or abs(length - count * period) > WHOLE * period:
        raise BufTranError(f"the window of {length * 1e12:.2f} ps is not a whole "
                           f"number of {period * 1e12:.2f} ps periods")
    return count


def _mean(time, values):
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def figures(run):
    """Swing, delay, transitions, tail current and power of one run.

    power_mw is vdd times the mean current into the DUT's VCC port. That
    current holds the DUT's followers, its QD, its base divider and its own
    input resistors RA and RAN, whose current is the driver's tail and is
    sunk by the drive sources. The DUT's tail current enters through Y and
    YN from the load's input resistors and is not counted, so in a chain of
    buffers the figure is one cell's share of the supply.
    """
    wave = run.wave
    time = wave["bt_time"]
    difference = wave["bt_y"] - wave["bt_yn"]
    edges = input_edges(wave)

    # settled levels before each input edge
    levels = {}
    for moment, direction in edges:
        levels[direction] = (level_before(time, wave["bt_y"], moment),
                             level_before(time, difference, moment))
    (low, low_spread), (diff_low, diff_low_spread) = levels[1]
    (high, high_spread), (diff_high, diff_high_spread) = levels[-1]
    swing = high - low
    swing_diff = diff_high - diff_low
    if not swing > 0 or not swing_diff > 0:
        raise BufTranError(f"Y does not follow A: settled swing {swing * 1e3:.2f} mV, "
                           f"differential {swing_diff * 1e3:.2f} mV")
    for name, spread, size in (("Y", max(low_spread, high_spread), swing),
                               ("V(Y) - V(YN)", max(diff_low_spread, diff_high_spread),
                                swing_diff)):
        if spread > FLATNESS * size:
            raise BufTranError(f"{name} has not settled before an input edge, it moves "
                               f"by {spread * 1e3:.2f} mV in the level window")

    # delay and transition of each edge
    found = {}
    for index, (moment, direction) in enumerate(edges):
        stop = edges[index + 1][0] - GUARD if index + 1 < len(edges) else time[-1]
        output = output_edge(wave, moment, direction, stop)
        begin, end = (low, high) if direction > 0 else (high, low)
        first = first_crossing(time, wave["bt_y"], begin + LOW * (end - begin),
                               direction, moment - GUARD, stop)
        last = None
        if first is not None:
            last = first_crossing(time, wave["bt_y"], begin + HIGH * (end - begin),
                                  direction, first, stop)
        if last is None:
            name = "rising" if direction > 0 else "falling"
            raise BufTranError(f"Y does not complete its {name} transition "
                               f"before the next input edge")
        found[direction] = Edge(direction, moment, output, output - moment, first, last)

    count = _whole_periods(time, run.period)
    supply = _mean(time, wave["bt_supply"])
    tail = _mean(time, wave["bt_tail"])
    if not supply > 0 or not tail > 0:
        raise BufTranError(f"supply {supply * 1e3:.3f} mA and tail {tail * 1e3:.3f} mA "
                           f"must both flow, over {count} periods")

    rise, fall = found[1], found[-1]
    return Figures(
        swing_mv=swing * 1e3,
        swing_diff_mv=swing_diff * 1e3,
        delay_ps=(rise.delay + fall.delay) / 2 * 1e12,
        delay_rise_ps=rise.delay * 1e12,
        delay_fall_ps=fall.delay * 1e12,
        rise_ps=(rise.last - rise.first) * 1e12,
        fall_ps=(fall.last - fall.first) * 1e12,
        tail_ma=tail * 1e3,
        supply_ma=supply * 1e3,
        power_mw=run.vdd * supply * 1e3,
        levels={"low": low, "high": high, "diff_low": diff_low, "diff_high": diff_high},
    )


def report(text):
    return figures(parse(text))
