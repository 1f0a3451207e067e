# ============================================================================
# zt_bias_1.py  Layout of the bias generator zt_bias_1
# ============================================================================
#
# Run as: klayout -zz -r zatrim/layout/zt_bias_1.py -rd output=build/gds/zt_bias_1.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from zatrim.layout.template import Box, CellLayout, HEIGHT, RAIL_WIDTH, VBIAS_BOTTOM

# The ptap1 band puts its contacts on a 0.34 um pitch from the cell edge, and
# the band is shared with the flipped row. Keep the width a multiple of
# 17 sites (8.16 um), as zt_buf_1 is, so that both cells' contacts coincide
# in every flip and offset. 42 sites would hold the devices.
SITES = 51

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The three transistors share one column at the left, so they run at one
# temperature. The replica degeneration and RPD stand on the VEE rail to the
# right, and the resistors from VCC hang above the replica from the VCC rail.

COLUMN = 5.30
ROW_F, ROW_D, ROW_R = 21.30, 13.60, 5.90

REPLICA = (9.70, 13.20, 16.70)
RESISTOR_FOOT = 2.60
HEAD_TOP = 28.30
HEAD = 0.43

RREF_X, RC_X, RPD_X = 9.90, 13.40, 20.30

PAD_HEIGHT = 1.10

RAIL_TOP = HEIGHT - RAIL_WIDTH / 2
RAIL_BOTTOM = RAIL_WIDTH / 2


def hanging(cell, name, w, l, x):
    return cell.rppd(name, w, l, x, round(HEAD_TOP - HEAD - l, 4))


def collector_pad(cell, device):
    collector = device["C"]
    return cell.stub("Metal1", collector.left, collector.bottom,
                collector.right, collector.bottom + PAD_HEIGHT)


def draw(output):
    cell = CellLayout("zt_bias_1", SITES)

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------

    qf = cell.npn("QF", 1, COLUMN, ROW_F)
    qd = cell.npn("QD", 1, COLUMN, ROW_D)
    qr = cell.npn("QR", 1, COLUMN, ROW_R)

    rr1, rr2, rr3 = (cell.rppd(name, 2.5, 5.35, x, RESISTOR_FOOT)
                     for name, x in zip(("RR1", "RR2", "RR3"), REPLICA))

    rref = hanging(cell, "RREF", 1.5, 13.95, RREF_X)
    rc = hanging(cell, "RC", 1.5, 13.5, RC_X)
    rpd = cell.rppd("RPD", 1.5, 16.5, RPD_X, RESISTOR_FOOT)

    # ------------------------------------------------------------------------
    # Template
    # ------------------------------------------------------------------------

    cell.template()

    # ------------------------------------------------------------------------
    # VCC: resistor heads
    # ------------------------------------------------------------------------

    for device in (rref, rc):
        head = device["M"]
        cell.stub("Metal1", head.left, head.bottom, head.right, RAIL_TOP + 0.2)

    # ------------------------------------------------------------------------
    # A: RREF to the QD diode and the QF base
    # ------------------------------------------------------------------------

    # one bar right of the emitters joins both bases and the QD collector
    lane = (COLUMN + 0.55, COLUMN + 1.55)
    collector_pad(cell, qd)
    cell.stub("Metal1", lane[0], qd["B"].bottom, lane[1], qf["B"].top)
    foot = rref["P"]
    cell.stub("Metal1", lane[0], qd["B"].bottom, foot.right, foot.top)

    # ------------------------------------------------------------------------
    # REF: QD emitter to the QR diode
    # ------------------------------------------------------------------------

    emitter, collector = qd["E"], qr["C"]
    pad = collector_pad(cell, qr)
    cell.via12(Box(emitter.left, pad.bottom, emitter.right, pad.top))
    cell.stub("Metal2", emitter.left, pad.bottom, emitter.right, emitter.bottom)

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
