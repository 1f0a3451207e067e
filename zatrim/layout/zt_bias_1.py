# ============================================================================
# zt_bias_1.py  Layout of the bias generator zt_bias_1
# ============================================================================
#
# Run as: klayout -zz -r zatrim/layout/zt_bias_1.py -rd output=build/gds/zt_bias_1.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from zatrim import bias
from zatrim.layout.template import Box, CellLayout, HEIGHT, RAIL_WIDTH, VBIAS_BOTTOM

# The ptap1 band puts its contacts on a 0.34 um pitch from the cell edge, and
# the band is shared with the flipped row. Keep the width a multiple of
# 17 sites (8.16 um), as zt_buf_1 is, so that both cells' contacts coincide
# in every flip and offset.
SITES = 68

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The three transistors share one column at the left, so they run at one
# temperature. The replica degeneration stands on the VEE rail to the right
# and RC hangs from the VCC rail. The RREF and RX segments fill a field of
# slots right of RC, and RPD stands at the right edge.

COLUMN = 5.30
ROW_F, ROW_D, ROW_R = 21.30, 13.60, 5.90

REPLICA = (9.70, 13.20, 16.70)
RESISTOR_FOOT = 2.60
HEAD_TOP = 28.30
HEAD = 0.43

RC_X, RPD_X = 13.40, 29.10

# slot (column, row) of the field, segment origin at FIELD_X, FIELD_Y; rows
# overlap so that their EXTBlock and pSD merge
FIELD_X, FIELD_Y = 16.20, 4.50
FIELD_PITCH_X, FIELD_PITCH_Y = 2.00, 2.35

# chains in slot order from VCC; columns 0 and 1 start at row 3, above RR3
RREF_SLOTS = ([(0, row) for row in range(8, 2, -1)] + [(1, row) for row in range(3, 9)]
              + [(2, 8)])
RX_SLOTS = ([(3, row) for row in range(8, -1, -1)] + [(4, row) for row in range(0, 6)]
            + [(5, row) for row in range(5, 1, -1)])

# Metal3 lanes of the two chain ends, and the A tap on the base lane
A_LANE = (16.10, 16.90)
REF_LANE = (8.20, 9.10)
JUMPER = 1.00

PAD_HEIGHT = 1.10

RAIL_TOP = HEIGHT - RAIL_WIDTH / 2
RAIL_BOTTOM = RAIL_WIDTH / 2


def hanging(cell, name, w, l, x):
    return cell.rppd(name, w, l, x, round(HEAD_TOP - HEAD - l, 4))


def field_chain(cell, prefix, slots, count):
    if len(slots) != count:
        raise ValueError(f"{prefix}: {len(slots)} slots for {count} segments")
    return [cell.rppd(f"{prefix}{index + 1}", bias.SEGMENT_W, bias.SEGMENT_L,
                      round(FIELD_X + column * FIELD_PITCH_X, 4),
                      round(FIELD_Y + row * FIELD_PITCH_Y, 4))
            for index, (column, row) in enumerate(slots)]


def join_chain(cell, devices, slots):
    """Metal1 joints between consecutive segments, entering the first at its top."""
    boundary = slots[0][1] + 1
    for index in range(len(slots) - 1):
        (column, row), (next_column, next_row) = slots[index], slots[index + 1]
        leaving = row if boundary == row + 1 else row + 1
        out = devices[index]["P" if leaving == row else "M"]
        if next_column == column:
            if abs(next_row - row) != 1:
                raise ValueError(f"slots {slots[index]} and {slots[index + 1]} do not touch")
            into = devices[index + 1]["P" if next_row > row else "M"]
            cell.stub("Metal1", out.left, min(out.bottom, into.bottom),
                      out.right, max(out.top, into.top))
        else:
            if next_row != row or abs(next_column - column) != 1:
                raise ValueError(f"slots {slots[index]} and {slots[index + 1]} do not touch")
            into = devices[index + 1]["P" if leaving == row else "M"]
            # the jumper grows away from the bodies, to carry the chain current
            if leaving == row:
                bottom, top = out.top - JUMPER, out.top
            else:
                bottom, top = out.bottom, out.bottom + JUMPER
            cell.stub("Metal1", min(out.left, into.left), bottom, max(out.right, into.right), top)
        boundary = leaving
        next_boundary_options = (next_row, next_row + 1)
        if boundary not in next_boundary_options:
            raise ValueError(f"slot {slots[index + 1]} has no head at boundary {boundary}")


def collector_pad(cell, device):
    collector = device["C"]
    return cell.stub("Metal1", collector.left, collector.bottom,
                collector.right, collector.bottom + PAD_HEIGHT)


def draw(output):
    cell = CellLayout("zt_bias_1", SITES)

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------

    qf = cell.npn("QF", bias.FOLLOWER_NX, COLUMN, ROW_F)
    qd = cell.npn("QD", 1, COLUMN, ROW_D)
    qr = cell.npn("QR", 1, COLUMN, ROW_R)

    rr1, rr2, rr3 = (cell.rppd(name, 2.5, 5.35, x, RESISTOR_FOOT)
                     for name, x in zip(("RR1", "RR2", "RR3"), REPLICA))

    rc = hanging(cell, "RC", *bias.COLLECTOR, RC_X)
    rpd = cell.rppd("RPD", *bias.PULL_DOWN, RPD_X, RESISTOR_FOOT)
    rref = field_chain(cell, "RREF", RREF_SLOTS, bias.RREF_COUNT)
    rx = field_chain(cell, "RX", RX_SLOTS, bias.RX_COUNT)

    # ------------------------------------------------------------------------
    # Template
    # ------------------------------------------------------------------------

    cell.template()

    # ------------------------------------------------------------------------
    # VCC: resistor heads
    # ------------------------------------------------------------------------

    for head in (rc["M"], rref[0]["M"], rx[0]["M"]):
        cell.stub("Metal1", head.left, head.bottom, head.right, RAIL_TOP + 0.2)

    # ------------------------------------------------------------------------
    # Field joints
    # ------------------------------------------------------------------------

    join_chain(cell, rref, RREF_SLOTS)
    join_chain(cell, rx, RX_SLOTS)

    # ------------------------------------------------------------------------
    # A: RREF to the QD diode and the QF base
    # ------------------------------------------------------------------------

    # one bar right of the emitters joins both bases and the QD collector;
    # it keeps 0.22 um from the emitter's Metal1 (M1.e, a wide line)
    lane = (COLUMN + 0.57, COLUMN + 1.55)
    collector_pad(cell, qd)
    cell.stub("Metal1", lane[0], qd["B"].bottom, lane[1], qf["B"].top)
    tap = Box(lane[1] + 1.19, A_LANE[0], lane[1] + 2.15, A_LANE[1])
    cell.stub("Metal1", lane[0], A_LANE[0], tap.right, A_LANE[1])
    cell.via12(tap)
    cell.via23(tap)

    end = rref[-1]["P"]
    drop = Box(end.left, A_LANE[0], end.right, A_LANE[1] + 0.10)
    cell.stub("Metal1", end.left, drop.bottom, end.right, end.top)
    cell.via12(drop)
    cell.via23(drop)
    cell.rect("Metal3", Box(tap.left, A_LANE[0], end.right, A_LANE[1]))

    # ------------------------------------------------------------------------
    # REF: QD emitter to the QR diode
    # ------------------------------------------------------------------------

    emitter, collector = qd["E"], qr["C"]
    pad = collector_pad(cell, qr)
    cell.via12(Box(emitter.left, pad.bottom, emitter.right, pad.top))
    cell.stub("Metal2", emitter.left, pad.bottom, emitter.right, emitter.bottom)

    # RX joins on Metal3 from the field
    branch = Box(emitter.right + 1.30, REF_LANE[0], emitter.right + 2.26, REF_LANE[1])
    cell.stub("Metal2", emitter.left, REF_LANE[0], branch.right, REF_LANE[1])
    cell.via23(branch)
    end = rx[-1]["P"]
    rise = Box(end.left, end.top - 1.25, end.right, end.top)
    cell.via12(rise)
    cell.via23(rise)
    cell.rect("Metal3", Box(branch.left, REF_LANE[0], end.right, REF_LANE[1]))
    cell.rect("Metal3", Box(end.left, min(rise.bottom, REF_LANE[0]), end.right,
                            max(rise.top, REF_LANE[1])))

    base = qr["B"]
    cell.stub("Metal1", COLUMN - 2.30, base.bottom, COLUMN - 1.50, collector.top)
    cell.stub("Metal1", COLUMN - 2.30, base.bottom, base.left, base.top)
    # the collector link is as tall as the pad, for the diode current
    cell.stub("Metal1", COLUMN - 2.30, collector.bottom, collector.left, collector.bottom + PAD_HEIGHT)

    # ------------------------------------------------------------------------
    # ER, R1, R2: QR emitter down the replica chain
    # ------------------------------------------------------------------------

    emitter, head = qr["E"], rr1["M"]
    ledge = head.bottom + 1.00
    cell.via12(Box(head.left, head.bottom, head.right, ledge))
    cell.stub("Metal2", emitter.right, emitter.bottom, head.right, emitter.top)
    cell.stub("Metal2", head.left, emitter.bottom, head.right, ledge)

    # R1 joins the feet on Metal2, because Metal1 there would meet the rail
    left, right = rr1["P"], rr2["P"]
    cell.stub("Metal2", left.left, left.bottom, right.right, left.bottom + 1.00)
    for foot in (left, right):
        cell.cuts("Via1", foot)

    cell.stub("Metal1", rr2["M"].left, rr2["M"].bottom, rr3["M"].right, ledge)

    # ------------------------------------------------------------------------
    # VEE: resistor feet
    # ------------------------------------------------------------------------

    for device in (rr3, rpd):
        foot = device["P"]
        cell.stub("Metal1", foot.left, RAIL_BOTTOM - 0.2, foot.right, foot.top)

    # ------------------------------------------------------------------------
    # CF: RC to the QF collector
    # ------------------------------------------------------------------------

    low = rc["P"]
    cell.via12(Box(low.left, low.top - 1.34, low.right, low.top))
    pad = collector_pad(cell, qf)
    cell.via12(pad)
    cell.stub("Metal2", low.left, low.top - 1.34, low.right, pad.top)
    cell.stub("Metal2", pad.left, pad.bottom, low.right, pad.top)

    # ------------------------------------------------------------------------
    # VBIAS: QF emitter and RPD to the track
    # ------------------------------------------------------------------------

    emitter = qf["E"]
    spine = (COLUMN - 0.925, COLUMN + 0.925)
    cell.rect("Metal3", Box(spine[0], VBIAS_BOTTOM + 1.00, spine[1], emitter.top))
    cell.rect("Metal3", emitter.grown(0.10, 0.10))
    cell.cuts("Via2", emitter)

    head = rpd["M"]
    pad = Box(head.left, head.bottom, head.right, head.bottom + 1.40)
    cell.via12(pad)
    cell.via23(pad)
    cell.rect("Metal3", Box(spine[0], pad.bottom, pad.right, pad.top))

    cell.write(output)
    return cell


if __name__ == "__main__" or "output" in globals():
    draw(globals().get("output", "build/gds/zt_bias_1.gds"))
