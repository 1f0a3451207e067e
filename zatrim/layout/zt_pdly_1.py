# ============================================================================
# zt_pdly_1.py  Layout of the programmable delay zt_pdly_1
# ============================================================================
#
# Run as: klayout -zz -r zatrim/layout/zt_pdly_1.py -rd output=build/gds/zt_pdly_1.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from zatrim import pdly
from zatrim.layout import stages
from zatrim.layout.template import Box, CellLayout, PIN_BOTTOM, PIN_TOP, PIN_WIDTH, RAIL_WIDTH

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# x1 and x2 are whole buffers. Front end B follows x2 as a third buffer
# without its tail, and carries the common-base pair and the outputs. Front
# end A is the same stages mirrored, with its switch pair facing the
# common-base pair from the right. The weight bank follows in columns, and
# the select pins close the cell.

SITES       = 1394          # a multiple of 17, for the ptap1 band contacts
X2          = 57.12
FRONT_B     = 114.24
MIRROR      = FRONT_B + 99.95   # front end A: x = MIRROR - local x
BANK        = 212.16
COLUMN      = 21.12
SELECT_PINS = 636.00        # centre of the first select pin

# Metal3 tracks, bottom and top. The tail lines are kept apart from each
# other and from VCAS, and narrow along the bank with the current they
# carry, because their capacitance slows the switch pairs' common emitters.
# Tail line B crosses front end A 0.24 um (Mn.e) above its XA and XB bands.
TAIL        = {"B": 6.91, "A": 10.90}    # bottom of each tail line
TAIL_UNIT   = 2.8 / 63      # mA per unit source, tt, 125 C, 5.46 V, rounded up
TAIL_MARGIN = 1.10
VCAS        = (13.00, 13.30)
SELECT      = 13.80         # bottom of the lowest select line
SELECT_STEP = 0.51
SELECT_W    = 0.30
VBIAS_HIGH  = (20.00, 20.60)
LINK        = {"P": (9.00, 10.44), "N": (11.00, 12.44)}    # stripe to stripe, a tail current
TAP_LINE    = {"P": (24.22, 24.58), "N": (25.84, 26.20)}   # tap A to front end A, base current

RAIL_TOP = stages.RAIL_TOP

# ----------------------------------------------------------------------------
# Weight columns
# ----------------------------------------------------------------------------
# Each column holds one source: its npn13G2 at the top, its rppd segments
# turned in lanes below, and its cascode and switch at the bottom. The A and
# B sources of each weight are interleaved about the bank's centre.

ORDER = ("A5_0", "B5_0", "B5_1", "A5_1", "A4_0", "B4_0", "A3_0", "B3_0", "B2_0", "A2_0",
         "A1_0", "B1_0", "B0_0", "A0_0", "B4_1", "A4_1", "A5_2", "B5_2", "B5_3", "A5_3")

NPN_X       = 4.085
NPN_Y       = 24.20
LANE_TOP    = 19.40         # top of the first lane
LANE_PITCH  = 1.30
LANE_X      = 19.42         # origin of a turned segment
DIVIDER_Y   = 14.20
DIVIDER_TAP = 12.50         # x of a divider's VCAS end in its column
MOS_Y       = 2.60
CASCODE_X   = 3.20
SWITCH_GAP  = 1.20

TRACK_L1 = (0.615, 1.415)   # left lane heads
TRACK_L2 = (2.00, 2.60)
TRACK_R1 = (19.30, 20.10)   # right lane heads


def span(centre, width=PIN_WIDTH):
    return centre - width / 2, centre + width / 2


def tail_width(units):
    """Metal3 width of a tail line that carries UNITS unit sources."""
    return max(0.60, round(units * TAIL_UNIT * TAIL_MARGIN / 2.0 + 0.005, 2))


def tail_boxes(side):
    """Tail line of SIDE over each column, as wide as the sources beyond it."""
    units = [pdly.weight_devices(int(tag[1]))[int(tag.split("_")[1])] if tag[0] == side else 0
             for tag in ORDER]
    boxes = []
    for index in range(len(ORDER)):
        left = BANK + index * COLUMN
        width = tail_width(sum(units[index:]))
        boxes.append(Box(left, TAIL[side], left + COLUMN, TAIL[side] + width))
    return boxes


def select_line(side, bit):
    bottom = SELECT + (2 * bit + (side == "B")) * SELECT_STEP
    return bottom, bottom + SELECT_W


def via_stack(cell, box):
    """Metal1 to Metal3 over BOX."""
    cell.via12(box)
    cell.via23(box)


def weight_column(cell, tag, tail):
    """One weight source of zt_pdly_1, named by side, bit and index, its
    collector on the tail line TAIL (bottom and top)."""
    side, bit = tag[0], int(tag[1])
    nx = pdly.weight_devices(bit)[int(tag.split("_")[1])]
    lanes = pdly.segments(nx)
    odd = lanes % 2 == 1

    npn = cell.npn(f"QW{tag}", nx, NPN_X, NPN_Y)
    emitter, base, collector = npn["E"], npn["B"], npn["C"]

    # segments, entered from the emitter's side and left on the left
    heads = []
    for index in range(lanes):
        y = LANE_TOP - 1.20 - index * LANE_PITCH
        lane = cell.rppd(f"RW{tag}_{index}", pdly.UNIT_W, pdly.SEGMENT_L, LANE_X, y, turn=True)
        entry = "M" if (index % 2 == 0) == odd else "P"
        exit_ = "P" if entry == "M" else "M"
        heads.append((lane[entry], lane[exit_]))
    for (_, out), (into, _) in zip(heads, heads[1:]):
        cell.stub("Metal1", out.left - 0.10, into.bottom, out.right + 0.10, out.top)

    # emitter to the first segment
    first = heads[0][0]
    track = TRACK_R1 if odd else TRACK_L1
    if odd:
        cell.stub("Metal2", emitter.right - 0.10, emitter.bottom, track[1], emitter.top)
    else:
        cell.stub("Metal2", track[0], emitter.bottom, emitter.left + 0.10, emitter.top)
    cell.stub("Metal2", track[0], first.bottom, track[1], emitter.top)
    cell.via12(Box(track[0], first.bottom, track[1], first.top))

    # collector to its tail line
    track = TRACK_L2 if odd else TRACK_R1
    if odd:
        cell.stub("Metal1", track[0], collector.bottom, collector.left + 0.20, collector.top)
    else:
        cell.stub("Metal1", collector.right - 0.20, collector.bottom, track[1], collector.top)
    cell.via12(Box(track[0], collector.bottom - 0.25, track[1], collector.top + 0.25))
    cell.stub("Metal2", track[0], tail[0], track[1], collector.top + 0.25)
    cell.via23(Box(track[0], tail[0], track[1], tail[1]))

    # base to the upper VBIAS line
    middle = base.centre[0]
    cell.stub("Metal1", middle - 0.30, VBIAS_HIGH[0] + 0.10, middle + 0.30, base.top)
    via_stack(cell, Box(middle - 0.30, VBIAS_HIGH[0] + 0.10, middle + 0.30, VBIAS_HIGH[1]))

    # cascode and switch
    cascode = cell.mos(f"MC{tag}", "sg13_hv_nmos", pdly.CASCODE_W * nx,
                       pdly.fingers(pdly.CASCODE_W * nx, pdly.CASCODE_FINGER), pdly.CASCODE_L,
                       CASCODE_X, MOS_Y)
    right = cascode["Activ"].right
    switch = cell.mos(f"MS{tag}", "sg13_lv_nmos", pdly.SWITCH_W * nx,
                      pdly.fingers(pdly.SWITCH_W * nx, pdly.SWITCH_FINGER), pdly.SWITCH_L,
                      right + SWITCH_GAP, MOS_Y)

    # last segment down to the cascode drain
    last = heads[-1][1]
    drain = cascode["D"]
    cell.via12(Box(TRACK_L1[0], last.bottom, TRACK_L1[1], last.top))
    cell.stub("Metal2", TRACK_L1[0], drain.bottom, TRACK_L1[1], last.top)
    cell.stub("Metal2", TRACK_L1[0], drain.bottom, drain.left + 0.10, drain.top)

    # cascode source to switch drain
    low = cascode["S"]
    link = Box(right + 0.35, low.bottom, right + 0.95, low.bottom + 0.86)
    cell.stub("Metal1", low.right - 0.10, low.bottom, link.right, low.top)
    cell.via12(link)
    drain = switch["D"]
    cell.stub("Metal2", link.left, link.bottom, link.right, drain.top)
    cell.stub("Metal2", link.left, drain.bottom, drain.left + 0.10, drain.top)

    # The sources of one weight are alike, so LVS could pair them either
    # way. Names on the emitter and the two drain nets pin the pairing, and
    # with it the names in the extracted netlist that the benches probe.
    cell.label("Metal2.text", f"EW{tag}", *emitter.centre)
    cell.label("Metal2.text", f"D{tag}", *cascode["D"].centre)
    cell.label("Metal2.text", f"W{tag}", link.centre[0], drain.centre[1])

    # switch source to VEE
    low = switch["S"]
    cell.stub("Metal1", low.left, stages.RAIL_BOTTOM - 0.20, low.right, low.top)

    # cascode gate to VCAS, switch gate to its select line
    for device, line in ((cascode, VCAS), (switch, select_line(side, bit))):
        gate = device["G"]
        middle = device["Activ"].centre[0]
        cell.via12(Box(middle - 0.30, gate.bottom, middle + 0.30, gate.top))
        cell.stub("Metal2", middle - 0.30, gate.bottom, middle + 0.30, line[1])
        cell.via23(Box(middle - 0.30, line[0], middle + 0.30, line[1]))


def divider(cell, name, length, x, vcas_left):
    """A turned VCAS divider resistor with its head pads; returns the heads."""
    resistor = cell.rppd(name, pdly.DIVIDER_TOP[0], length, x, DIVIDER_Y, turn=True)
    heads = (resistor["P"], resistor["M"])
    for head in heads:
        cell.stub("Metal1", head.centre[0] - 0.30, head.bottom, head.centre[0] + 0.30, head.top)
    vcas = heads[0] if vcas_left else heads[1]
    cell.via12(Box(vcas.centre[0] - 0.30, vcas.bottom, vcas.centre[0] + 0.30, vcas.top))
    cell.stub("Metal2", vcas.centre[0] - 0.30, VCAS[0], vcas.centre[0] + 0.30, vcas.top)
    cell.via23(Box(vcas.centre[0] - 0.30, VCAS[0], vcas.centre[0] + 0.30, VCAS[1]))
    return heads[1] if vcas_left else heads[0]


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw(output):
    cell = CellLayout("zt_pdly_1", SITES)

    # taps
    stages.buffer(cell, inputs=("A", "AN"), outputs_to=(None, None), prefix="X1_")
    with cell.framed(X2):
        stages.buffer(cell, inputs=(None, None), outputs_to=(None, None), prefix="X2_")

    # front end B, with the common-base pair and the outputs
    with cell.framed(FRONT_B):
        loads = stages.input_loads(cell, ("RLB", "RLBN"))
        front_b = stages.follower_pairs(cell, ("Q1C", "Q1D", "R1C", "R1D", "QDB",
                                               "Q2C", "Q2D", "R2C", "R2D"))
        switches_b = stages.switch_pair(cell, ("Q3C", "Q3D"))
        cascodes = stages.common_base(cell)
        stages.input_stripes(cell, (front_b["Q1A"], front_b["Q1B"]), loads)
        stages.first_emitters(cell, front_b, switches_b)
        stages.switch_collectors(cell, switches_b, cascodes)
        stages.outputs(cell, cascodes)
        spine = stages.TAIL_SPINE
        cell.rect("Metal3", Box(spine[0], TAIL["B"], spine[1], switches_b[1]["E"].top))

    # front end A, mirrored
    with cell.framed(MIRROR, mirror=True):
        front_a = stages.follower_pairs(cell)
        switches_a = stages.switch_pair(cell)
        stages.input_stripes(cell, (front_a["Q1A"], front_a["Q1B"]))
        stages.first_emitters(cell, front_a, switches_a)
        left, right = stages.pin_span(stages.PIN_AN)
        cell.stub("Metal2", left, PIN_TOP - 0.2, right, TAP_LINE["N"][1] + 0.10)

        # XA and XB over the output stripes on Metal3
        stop = MIRROR - FRONT_B - stages.PIN_YN - PIN_WIDTH / 2 - 0.40
        for switch in switches_a:
            collector = switch["C"]
            cell.via12(Box(collector.left, collector.bottom, collector.right, collector.bottom + 1.29))
            cell.stub("Metal1", collector.left - stages.SPREAD, collector.bottom,
                      collector.right + stages.SPREAD, collector.bottom + stages.PLATE)
            band = (collector.bottom + 0.02, collector.bottom + 1.62)
            cell.stub("Metal2", collector.left, band[0], stop, band[1])
            cell.via23(Box(stop - 1.30, band[0], stop, band[1]))
            target = MIRROR - FRONT_B - stages.COLUMN_4
            cell.stub("Metal3", stop - 1.30, band[0], target + 0.75, band[1])
            cell.via23(Box(target - 0.75, band[0], target + 0.75, band[1]))

        spine = stages.TAIL_SPINE
        cell.rect("Metal3", Box(spine[0], TAIL["A"], spine[1], switches_a[1]["E"].top))

    # tail lines, full width up to the bank and narrowing along it
    tails = {side: tail_boxes(side) for side in "AB"}
    for side, start in (("A", MIRROR - stages.TAIL_SPINE[1]),
                        ("B", FRONT_B + stages.TAIL_SPINE[0])):
        first = tails[side][0]
        cell.rect("Metal3", Box(start, first.bottom, first.left, first.top))
        for box in tails[side]:
            cell.rect("Metal3", box)

    # stripe links: x1 to x2 and x2 to front end B
    for start in (0.0, X2):
        for key, out, into in (("P", stages.PIN_Y, stages.PIN_A), ("N", stages.PIN_YN, stages.PIN_AN)):
            low, high = LINK[key]
            a, b = span(start + out), span(start + X2 + into)
            cell.rect("Metal3", Box(a[0], low, b[1], high))
            cell.via23(Box(a[0], low, a[1], high))
            cell.via23(Box(b[0], low, b[1], high))

    # tap A to front end A
    for key, pin in (("P", stages.PIN_A), ("N", stages.PIN_AN)):
        low, high = TAP_LINE[key]
        a, b = span(X2 + pin), span(MIRROR - pin)
        cell.rect("Metal3", Box(a[0], low, b[1], high))
        cell.via23(Box(a[0], low, a[1], high))
        cell.via23(Box(b[0], low, b[1], high))

    # weight bank
    for index, tag in enumerate(ORDER):
        box = tails[tag[0]][index]
        with cell.framed(BANK + index * COLUMN):
            weight_column(cell, tag, (box.bottom, box.top))

    # VCAS divider: VCAS end of each resistor at DIVIDER_TAP in its column,
    # RC2 from column 0 to VEE, RC1 from VBIAS to column 19
    x = BANK + DIVIDER_TAP + pdly.DIVIDER_LOW[1] + 0.28
    foot = divider(cell, "RC2", pdly.DIVIDER_LOW[1], x, vcas_left=True)
    middle = foot.centre[0]
    cell.via12(Box(middle - 0.30, foot.bottom, middle + 0.30, foot.top))
    cell.stub("Metal2", middle - 0.30, 2.00, middle + 0.30, foot.top)
    cell.via12(Box(middle - 0.30, 2.00, middle + 0.30, 2.60))
    cell.stub("Metal1", middle - 0.30, stages.RAIL_BOTTOM - 0.20, middle + 0.30, 2.60)

    x = BANK + 19 * COLUMN + DIVIDER_TAP - 0.28
    head = divider(cell, "RC1", pdly.DIVIDER_TOP[1], x, vcas_left=False)
    middle = head.centre[0]
    cell.via12(Box(middle - 0.30, head.bottom, middle + 0.30, head.top))
    cell.stub("Metal2", middle - 0.30, head.bottom, middle + 0.30, VBIAS_HIGH[1])
    cell.via23(Box(middle - 0.30, VBIAS_HIGH[0], middle + 0.30, VBIAS_HIGH[1]))

    # bank lines
    end = BANK + 20 * COLUMN
    cell.rect("Metal3", Box(BANK, VCAS[0], end, VCAS[1]))
    cell.rect("Metal3", Box(BANK, VBIAS_HIGH[0], end, VBIAS_HIGH[1]))
    for boundary in (5, 10, 15):
        x = BANK + boundary * COLUMN - 0.20
        cell.stub("Metal2", x - 0.30, 2.40, x + 0.30, VBIAS_HIGH[1])
        cell.via23(Box(x - 0.30, 2.50, x + 0.30, 4.70))
        cell.via23(Box(x - 0.30, VBIAS_HIGH[0], x + 0.30, VBIAS_HIGH[1]))

    # select lines and pins
    for index, port in enumerate(pdly.PORTS[4:4 + 2 * pdly.BITS]):
        side, bit = port[1], int(port[3])
        low, high = select_line(side, bit)
        centre = SELECT_PINS + index * 2 * PIN_WIDTH
        left, right = span(centre)
        cell.rect("Metal3", Box(BANK, low, right, high))
        cell.pin(port, "Metal2", Box(left, PIN_BOTTOM, right, PIN_TOP))
        cell.via23(Box(left, low, right, high))

    cell.template()
    cell.write(output)
    return cell


if __name__ == "__main__" or "output" in globals():
    draw(globals().get("output", "build/gds/zt_pdly_1.gds"))
