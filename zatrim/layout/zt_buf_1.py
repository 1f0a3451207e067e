# ============================================================================
# zt_buf_1.py  Layout of the current-mode buffer zt_buf_1
# ============================================================================
#
# Run as: klayout -zz -r zatrim/layout/zt_buf_1.py -rd output=build/gds/zt_buf_1.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from zatrim.layout.template import Box, CellLayout, HEIGHT, PIN_BOTTOM, PIN_TOP, PIN_WIDTH, RAIL_WIDTH

SITES = 119

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Stages run left to right in columns. The A half of each pair sits in the
# top row and the B half in the middle row; the collector diode and the
# tail source take the bottom row.

ROW_A, ROW_B, ROW_C = 21.30, 13.60, 5.90

PIN_A, PIN_AN = 3.36, 6.24
PIN_Y, PIN_YN = 52.32, 55.20

COLUMN_1 = 12.90
COLUMN_2 = 24.25
COLUMN_3 = 39.95
COLUMN_4 = 47.00

RESISTOR_FOOT = 2.60
HEAD = 0.43

# Metal1 plates where a tail current turns between Metal1 and Metal2 are
# 2.6 um or more each way (1 mA/um, SG13G2 Process Specification 2.15)
SPREAD = 0.70        # beyond a collector pin on each side
PLATE = 3.25         # height over a collector pin
PLATE_DROP = 1.20    # below the input pins' top end
FOOT_TAIL = 0.40     # beyond each side of a resistor end carrying a tail
FOOT_FOLLOWER = 0.20 # beyond each side of a first-follower resistor end

RAIL_TOP = HEIGHT - RAIL_WIDTH / 2
RAIL_BOTTOM = RAIL_WIDTH / 2


def pin_span(centre):
    return centre - PIN_WIDTH / 2, centre + PIN_WIDTH / 2


def draw(output):
    cell = CellLayout("zt_buf_1", SITES)
    width = cell.width

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------

    ra = cell.rppd("RA", 3.0, 1.175, 2.30, 26.70)
    ran = cell.rppd("RAN", 3.0, 1.175, 6.30, 26.70)

    q1a = cell.npn("Q1A", 1, COLUMN_1, ROW_A)
    q1b = cell.npn("Q1B", 1, COLUMN_1, ROW_B)
    r1a = cell.rppd("R1A", 1.2, 15.6, 16.90, RESISTOR_FOOT)
    r1b = cell.rppd("R1B", 1.2, 15.6, 19.10, RESISTOR_FOOT)

    qd = cell.npn("QD", 2, COLUMN_2, ROW_A)
    q2a = cell.npn("Q2A", 1, COLUMN_2, ROW_B)
    q2b = cell.npn("Q2B", 1, COLUMN_2, ROW_C)
    r2a = cell.rppd("R2A", 2.5, 12.36, 30.00, RESISTOR_FOOT)
    r2b = cell.rppd("R2B", 2.5, 12.36, 33.50, RESISTOR_FOOT)

    q3a = cell.npn("Q3A", 1, COLUMN_3, ROW_A)
    q3b = cell.npn("Q3B", 1, COLUMN_3, ROW_B)
    qt = cell.npn("QT", 3, COLUMN_3, ROW_C)
    rt = cell.rppd("RT", 2.5, 5.35, 47.60, RESISTOR_FOOT)

    q4a = cell.npn("Q4A", 1, COLUMN_4, ROW_A)
    q4b = cell.npn("Q4B", 1, COLUMN_4, ROW_B)

    # the divider lies turned above the top row
    rb2 = cell.rppd("RB2", 0.5, 1.81, 46.61, 26.55, turn=True)
    rb1 = cell.rppd("RB1", 0.5, 6.89, 54.69, 26.55, turn=True)

    # ------------------------------------------------------------------------
    # Template
    # ------------------------------------------------------------------------

    riser = (9.50, 10.70)
    riser_metal1 = 11.10
    cell.boundary()
    cell.rails()
    cell.vbias_track()
    cell.guard_ring(column_top=27.40)

    # ------------------------------------------------------------------------
    # VEE: resistor feet
    # ------------------------------------------------------------------------

    for device, spread in ((r1a, FOOT_FOLLOWER), (r1b, FOOT_FOLLOWER),
                           (r2a, FOOT_TAIL), (r2b, FOOT_TAIL), (rt, FOOT_TAIL)):
        foot = device["P"]
        cell.stub("Metal1", foot.left - spread, RAIL_BOTTOM - 0.2, foot.right + spread, foot.top)

    # ------------------------------------------------------------------------
    # VCC: collectors, diode and resistor heads
    # ------------------------------------------------------------------------

    for device in (ra, ran, rb1):
        top = device["M"]
        cell.stub("Metal1", top.left, top.bottom, top.right, RAIL_TOP + 0.2)

    collector = q1a["C"]
    cell.stub("Metal1", collector.left, collector.bottom, collector.right, RAIL_TOP + 0.2)

    # QD is diode connected: a bar inside its ring joins base and collector
    base, collector = qd["B"], qd["C"]
    cell.stub("Metal1", COLUMN_2 - 2.30, base.bottom, COLUMN_2 - 1.50, collector.top)
    cell.stub("Metal1", COLUMN_2 - 2.30, base.bottom, base.left, base.top)
    cell.stub("Metal1", COLUMN_2 - 2.70, collector.bottom, collector.right, RAIL_TOP + 0.2)

    # Q1B reaches VCC on a Metal2 riser past Q1A
    collector = q1b["C"]
    cell.stub("Metal1", riser[0], collector.bottom, collector.right, collector.bottom + 1.60)
    cell.via12(Box(riser[0], collector.bottom, riser[1], collector.bottom + 1.24))
    # the riser stops short of the rail, so it cannot meet a neighbour's via island
    cell.stub("Metal2", riser[0], collector.bottom, riser[1], RAIL_TOP - 0.24)
    cell.via12(Box(riser[0], RAIL_TOP - 1.04, riser[1], RAIL_TOP - 0.24))
    cell.stub("Metal1", riser[0], RAIL_TOP - 1.04, riser_metal1, RAIL_TOP + 0.2)

    # ------------------------------------------------------------------------
    # Inputs A and AN
    # ------------------------------------------------------------------------

    for centre, name, load, follower in ((PIN_A, "A", ra, q1a), (PIN_AN, "AN", ran, q1b)):
        left, right = pin_span(centre)
        cell.pin(name, "Metal2", Box(left, PIN_BOTTOM, right, PIN_TOP))
        head = load["P"]
        cell.stub("Metal2", left, PIN_TOP, right, head.top)
        cell.via12(Box(left, PIN_TOP, right, head.top))
        # a Metal1 plate over pin and head, for the driving tail current
        cell.stub("Metal1", min(left, head.left), PIN_TOP - PLATE_DROP, max(right, head.right), head.top)
        base = follower["B"]
        cell.stub("Metal1", left, base.bottom, base.left + 0.2, base.top)
        cell.via12(Box(left, base.bottom - 0.30, right, base.top))

    # ------------------------------------------------------------------------
    # E1A and E1B: first follower emitters
    # ------------------------------------------------------------------------

    spine = (16.92, 18.08)
    emitter = q1a["E"]
    cell.stub("Metal2", emitter.right, emitter.bottom, spine[1], emitter.bottom + 1.19)
    cell.stub("Metal2", spine[0], 12.04, spine[1], emitter.bottom + 1.19)
    head = r1a["M"]
    cell.via12(Box(spine[0], head.bottom, spine[1], head.top + 0.40))
    cell.stub("Metal1", head.left - FOOT_FOLLOWER, head.bottom, head.right + FOOT_FOLLOWER,
              head.top + 0.40)
    base = q2a["B"]
    cell.stub("Metal1", spine[0], base.bottom, base.left + 0.2, base.top)
    cell.via12(Box(spine[0], base.bottom - 0.30, spine[1], base.top))

    spine = (19.12, 20.28)
    emitter = q1b["E"]
    hop = Box(emitter.left, emitter.bottom, spine[1], emitter.bottom + 1.19)
    cell.rect("Metal3", hop)
    cell.via23(Box(emitter.left, emitter.bottom, emitter.right, emitter.bottom + 1.19))
    cell.via23(Box(spine[0], hop.bottom, spine[1], hop.top))
    base = q2b["B"]
    cell.stub("Metal2", spine[0], base.bottom - 0.30, spine[1], r1b["M"].top + 0.40)
    head = r1b["M"]
    cell.via12(Box(spine[0], head.bottom, spine[1], head.top + 0.40))
    cell.stub("Metal1", head.left - FOOT_FOLLOWER, head.bottom, head.right + FOOT_FOLLOWER,
              head.top + 0.40)
    cell.stub("Metal1", spine[0], base.bottom, base.left + 0.2, base.top)
    cell.via12(Box(spine[0], base.bottom - 0.30, spine[1], base.top))

    # ------------------------------------------------------------------------
    # C2: diode emitter to the second follower collectors
    # ------------------------------------------------------------------------

    spine = (27.85, 29.05)
    bus_bottom, bus_top = 26.45, 27.15
    emitter = qd["E"]
    cell.stub("Metal2", emitter.right, emitter.bottom, spine[1], emitter.top)

    collector = q2a["C"]
    cell.stub("Metal2", collector.left, collector.bottom, collector.right, emitter.bottom)
    cell.via12(Box(collector.left, collector.bottom, collector.right, collector.bottom + 1.90))
    cell.stub("Metal1", collector.left - SPREAD, collector.bottom, collector.right + SPREAD,
              collector.bottom + PLATE)

    collector = q2b["C"]
    cell.stub("Metal1", collector.left, collector.bottom, spine[1], collector.bottom + 3.30)
    cell.via12(Box(spine[0], collector.bottom, spine[1], collector.bottom + 2.40))
    cell.stub("Metal2", spine[0], collector.bottom, spine[1] + 0.40, bus_top)

    # ------------------------------------------------------------------------
    # E2A and E2B: second follower emitters
    # ------------------------------------------------------------------------

    for follower, load, switch, spine in ((q2a, r2a, q3a, (30.02, 31.62)), (q2b, r2b, q3b, (33.52, 35.12))):
        emitter = follower["E"]
        hop = Box(emitter.left, emitter.bottom, spine[1], emitter.top)
        cell.rect("Metal3", hop)
        cell.via23(Box(emitter.left, hop.bottom, emitter.right, hop.top))
        cell.via23(Box(spine[0], hop.bottom, spine[1], hop.top))
        head = load["M"]
        base = switch["B"]
        cell.stub("Metal2", spine[0], min(hop.bottom, base.bottom - 0.30), spine[1],
             max(head.top + 0.90, base.top))
        cell.via12(Box(spine[0], head.bottom, spine[1], head.top + 0.90))
        cell.stub("Metal1", head.left - FOOT_TAIL, head.bottom, head.right + FOOT_TAIL, head.top + 0.90)
        cell.stub("Metal1", spine[0], base.bottom, base.left + 0.2, base.top)
        cell.via12(Box(spine[0], base.bottom - 0.30, spine[1], base.top))

    # ------------------------------------------------------------------------
    # TAIL: switch emitters and the tail collector on a Metal3 spine
    # ------------------------------------------------------------------------

    spine = (39.10, 40.80)
    collector = qt["C"]
    cell.via12(Box(collector.left, collector.bottom, collector.right, collector.bottom + 1.99))
    cell.via23(Box(spine[0], collector.bottom, spine[1], collector.bottom + 1.99))
    for switch in (q3a, q3b):
        emitter = switch["E"]
        cell.via23(Box(spine[0], emitter.bottom, spine[1], emitter.top))
    cell.rect("Metal3", Box(spine[0], collector.bottom, spine[1], q3a["E"].top))

    # ------------------------------------------------------------------------
    # XA and XB: switch collectors to common-base emitters
    # ------------------------------------------------------------------------

    for switch, cascode in ((q3a, q4a), (q3b, q4b)):
        collector, emitter = switch["C"], cascode["E"]
        cell.via12(Box(collector.left, collector.bottom, collector.right, collector.bottom + 1.29))
        cell.stub("Metal1", collector.left - SPREAD, collector.bottom, collector.right + SPREAD,
                  collector.bottom + PLATE)
        cell.stub("Metal2", collector.left, collector.bottom + 0.02, emitter.right, collector.bottom + 1.62)
        cell.stub("Metal2", emitter.left, emitter.top - 0.10, emitter.right, collector.bottom + 0.10)

    # ------------------------------------------------------------------------
    # ET: tail emitter to its degeneration
    # ------------------------------------------------------------------------

    emitter = qt["E"]
    head = rt["M"]
    cell.stub("Metal2", emitter.right - 0.10, emitter.bottom, head.right, emitter.top)
    cell.stub("Metal2", head.left, emitter.bottom, head.right, head.top + 0.60)
    cell.via12(Box(head.left, head.bottom, head.right, head.top + 0.60))
    cell.stub("Metal1", head.left - FOOT_TAIL, head.bottom, head.right + FOOT_TAIL, head.top + 0.60)

    # ------------------------------------------------------------------------
    # VBIAS: tail base to the track
    # ------------------------------------------------------------------------

    base = qt["B"]
    cell.rect("Metal1", Box(COLUMN_3 - 0.45, 3.00, COLUMN_3 + 4.05, base.top))
    cell.via12(Box(COLUMN_3 - 0.45, 3.00, COLUMN_3 + 4.05, 4.50))
    cell.via23(Box(COLUMN_3 - 0.45, 3.00, COLUMN_3 + 4.05, 4.50))

    # ------------------------------------------------------------------------
    # Outputs: common-base collectors, YN from the A half
    # ------------------------------------------------------------------------

    # 2.80 um keeps the YN plate 0.19 um below the VCB via pad at 25.30 um (M1.b)
    for cascode, centre, name, height in ((q4a, PIN_YN, "YN", 2.80), (q4b, PIN_Y, "Y", 2.80)):
        left, right = pin_span(centre)
        collector = cascode["C"]
        cell.stub("Metal1", collector.left, collector.bottom, right, collector.bottom + height)
        cell.via12(Box(left, collector.bottom, right, collector.bottom + height))
        cell.pin(name, "Metal2", Box(left, PIN_BOTTOM, right, PIN_TOP))

    # ------------------------------------------------------------------------
    # VCB: divider to the common-base bases
    # ------------------------------------------------------------------------

    spine = (48.40, 48.80)
    low, high = rb2["M"], rb1["P"]
    cell.stub("Metal1", low.left, low.bottom, high.right, low.top)
    cell.stub("Metal1", low.left, 25.40, low.left + 0.80, low.top)
    cell.stub("Metal1", low.left, 25.40, spine[1], 25.70)
    cell.via12(Box(spine[0], 25.30, spine[1], 25.74))
    cell.stub("Metal2", spine[0], q4b["B"].bottom - 0.10, spine[1], 25.74)
    for cascode in (q4a, q4b):
        base = cascode["B"]
        cell.stub("Metal1", base.right - 0.2, base.bottom, spine[1], base.top)
        cell.via12(Box(spine[0], base.bottom - 0.10, spine[1], base.top + 0.10))

    # C2 reaches the divider on a Metal3 bus above the top row
    head = rb2["P"]
    cell.rect("Metal3", Box(27.85, bus_bottom, head.right + 0.10, bus_top))
    cell.via23(Box(27.85, bus_bottom, 29.05, bus_top))
    pad = Box(head.left - 0.10, head.bottom, head.right + 0.10, head.top)
    cell.rect("Metal1", pad)
    cell.via12(pad)
    cell.via23(pad)

    cell.write(output)
    return cell


if __name__ == "__main__" or "output" in globals():
    draw(globals().get("output", "build/gds/zt_buf_1.gds"))
