# ============================================================================
# ftsweep.py  npn13G2 fT sweep decks, parsing and peak picking
# ============================================================================

import collections
import math
import pathlib

from zatrim import spice

# ----------------------------------------------------------------------------
# Device and bench settings
# ----------------------------------------------------------------------------

EMITTER_WIDTH  = 0.07     # um, drawn, per emitter
EMITTER_LENGTH = 0.90     # um, drawn, per emitter
EMITTER_AREA   = EMITTER_WIDTH * EMITTER_LENGTH
NX_RANGE       = range(1, 11)

VCE            = 1.2      # V
START          = 0.1e-3   # A per emitter
STOP           = 6.0e-3   # A per emitter
POINTS         = 33

SPOT           = 20e9     # Hz, fT = f * |h21| here
CHECK          = 40e9     # Hz, one octave up on the same slope
SLOPE_LIMIT    = 0.05     # largest change of f * |h21| from SPOT to CHECK
FLAT_LIMIT     = 0.03     # least (max - min) / max of a curve with a peak

SWEEP_TAG      = "ftsweep"
POINT_TAG      = "ftpoint"
DEVICE_FIELDS  = ("ic", "gm", "cbe", "cbex", "cbc", "cbcx", "cbep")
MODEL_FIELDS   = ("re", "rcx", "rci")
POINT_FIELDS   = DEVICE_FIELDS + MODEL_FIELDS + ("ft", "ft_check")

DEVICE         = "@q.xq.qnpn13g2"
MODEL          = "@xq:npn13g2_nx_vbic"

Point          = collections.namedtuple("Point", "ic vbe ft ft_check")
Peak           = collections.namedtuple("Peak", "index ic ft")


class FtSweepError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def emitter_currents(nx):
    """Log-spaced emitter currents for NX emitters."""
    ratio = (STOP / START) ** (1.0 / (POINTS - 1))
    return [nx * START * ratio**step for step in range(POINTS)]


def _bench(corner, nx, emitter, title):
    # The emitter is driven by a current source so the bias cannot run away
    # thermally, and the collector follows the emitter at VCE through ec.
    return f"""* {title}
{spice.model_lines(corner)}

* bias and drive
ie   e   0    dc {emitter:.6e}
ce   e   0    1
lb   b   0    1
iac  0   b    dc 0 ac 1
ec   top 0    e 0 1
vce  c   top  dc {VCE:g}

* device under test
xq   c   b    e e npn13G2 Nx={nx}
"""


def sweep_deck(corner, nx):
    """Deck printing one table row of fT per emitter current."""
    currents = emitter_currents(nx)
    values = " ".join(f"{value:.6e}" for value in currents)

    # Both frequencies come from one ac analysis because vectors made in one
    # ac plot are not found after the next ac starts a new plot.
    return _bench(corner, nx, currents[0], f"ft_density  npn13G2 Nx={nx} fT sweep") + f"""
.control
version -s
compose emitter values {values}
let count = length(emitter)
let index = 0
echo "{SWEEP_TAG} begin $&count"
while index < count
  let current = emitter[index]
  alter ie dc = $&current
  ac oct 1 {SPOT:g} {CHECK:g}
  let gain = mag(i(vce)) * frequency
  let ft = gain[0]
  let ft_check = gain[1]
  let collector = {DEVICE}[ic]
  let vbe = {DEVICE}[vbe]
  echo "{SWEEP_TAG} $&index $&collector $&vbe $&ft $&ft_check"
  let index = index + 1
end
echo "{SWEEP_TAG} end $&count"
.endc
.end
"""


def point_deck(corner, nx, emitter):
    """Deck printing operating-point values and the AC fT at one bias."""
    assignments = [f"let {name} = {DEVICE}[{name}]" for name in DEVICE_FIELDS]
    assignments += [f"let {name} = {MODEL}[{name}]" for name in MODEL_FIELDS]
    lets = "\n".join(assignments)
    row = " ".join(f"$&{field}" for field in POINT_FIELDS)
    return _bench(corner, nx, emitter, f"ft_density  npn13G2 Nx={nx} fT operating point") + f"""
.control
version -s
ac oct 1 {SPOT:g} {CHECK:g}
let gain = mag(i(vce)) * frequency
{lets}
let ft = gain[0]
let ft_check = gain[1]
echo "{POINT_TAG} {row}"
.endc
.end
"""


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def _number(text, where):
    return spice.number(text, where, FtSweepError)


def _tagged(text, tag):
    return spice.tagged(text, tag, FtSweepError)

def parse_table(text, count):
    """Rows of one sweep, checked for framing, order and numbers."""
    rows = _tagged(text, SWEEP_TAG)
    if not rows:
        raise FtSweepError(f"no {SWEEP_TAG} rows in ngspice output")

    number, fields = rows[0]
    if fields != ["begin", str(count)]:
        raise FtSweepError(f"line {number}: expected '{SWEEP_TAG} begin {count}'")
    number, fields = rows[-1]
    if fields != ["end", str(count)]:
        raise FtSweepError(f"line {number}: table is not closed, output truncated")

    body = rows[1:-1]
    if len(body) != count:
        raise FtSweepError(f"expected {count} rows, found {len(body)}")

    points = []
    for expected, (number, fields) in enumerate(body):
        where = f"line {number}"
        if len(fields) != 5:
            raise FtSweepError(f"{where}: expected 5 fields, found {len(fields)}")
        if fields[0] != str(expected):
            raise FtSweepError(f"{where}: expected row {expected}, found {fields[0]!r}")
        ic, vbe, ft, ft_check = (_number(field, where) for field in fields[1:])
        if ic <= 0 or ft <= 0 or ft_check <= 0:
            raise FtSweepError(f"{where}: current and fT must be positive")
        points.append(Point(ic, vbe, ft, ft_check))
    return points


def load_table(path, count):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FtSweepError(f"no ngspice output at {path}")
    return parse_table(path.read_text(), count)


def parse_point(text):
    """Operating-point row of the point deck as a dict."""
    return spice.named_row(text, POINT_TAG, POINT_FIELDS, FtSweepError)


def ngspice_version(text):
    for line in (text or "").splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == "**" and fields[1].startswith("ngspice-"):
            return fields[1]
    raise FtSweepError("no ngspice version line in output")


# ----------------------------------------------------------------------------
# Peak picking
# ----------------------------------------------------------------------------

def pick_peak(points):
    """Current and fT of the highest fT, refined in log current."""
    if len(points) < 3:
        raise FtSweepError(f"{len(points)} points cannot bracket a peak")
    currents = [point.ic for point in points]
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise FtSweepError("collector current does not rise along the sweep")

    for index, point in enumerate(points):
        step = abs(point.ft_check / point.ft - 1)
        if step > SLOPE_LIMIT:
            raise FtSweepError(f"row {index}: f*|h21| moves {step:.1%} between spot "
                               f"frequencies, not on the 20 dB/decade slope")

    values = [point.ft for point in points]
    highest, lowest = max(values), min(values)
    if (highest - lowest) / highest < FLAT_LIMIT:
        raise FtSweepError(f"curve is flat within {FLAT_LIMIT:.0%}, no peak")

    index = values.index(highest)
    if index in (0, len(points) - 1):
        raise FtSweepError(f"peak at row {index}, the edge of the swept range")

    # vertex of the parabola through the peak and its neighbours
    x = [math.log(currents[step]) for step in (index - 1, index, index + 1)]
    y = values[index - 1:index + 2]
    left = (y[1] - y[0]) / (x[1] - x[0])
    right = (y[2] - y[1]) / (x[2] - x[1])
    curvature = (right - left) / (x[2] - x[0])
    vertex = (x[0] + x[1]) / 2 - left / (2 * curvature)
    top = y[1] + left * (vertex - x[1]) + curvature * (vertex - x[0]) * (vertex - x[1])
    return Peak(index, math.exp(vertex), top)


# ----------------------------------------------------------------------------
# Charge-control estimate
# ----------------------------------------------------------------------------

def charge_control_ft(values):
    """fT from gm, junction capacitances and series resistances."""
    # cbep is the extrinsic base-collector junction seen by the parasitic
    # transistor, so it is charged with the collector side. The resistances
    # are the model values at TNOM, which the self-heating moves by a few
    # percent only.
    collector_side = values["cbc"] + values["cbcx"] + values["cbep"]
    emitter_side = values["cbe"] + values["cbex"]
    delay = ((emitter_side + collector_side) / values["gm"]
             + collector_side * (values["re"] + values["rcx"] + values["rci"]))
    return 1 / (2 * math.pi * delay)

