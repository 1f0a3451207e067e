# ============================================================================
# zt_term50_1.py  Layout of the 50 ohm termination zt_term50_1
# ============================================================================
#
# Run as: klayout -zz -r zatrim/layout/zt_term50_1.py -rd output=build/gds/zt_term50_1.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from zatrim.layout.template import Box, CellLayout, HEIGHT, PIN_BOTTOM, PIN_TOP, PIN_WIDTH, RAIL_WIDTH

# At 17 sites only 4.6 um lies inside the guard spacing, which holds one
# turned resistor but not both legs with their pins. 34 sites hold them.
SITES = 34

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The cell is mirror symmetric about its centre line to give both legs the
# same wiring. Each resistor lies turned with its terminals upright. The
# inner terminal faces its pin across a Metal1 plate, and the outer one is
# fed from the VCC rail by a Metal3 riser.

CENTRE = 8.16

PIN_A = 6.72

RA_X = 4.04
RAN_X = 13.93
RESISTOR_Y = 15.16

# A pin of template width carries only 2.88 mA. Its Metal2 is widened to
# 4.32 um on the side away from the pair to take the 8 mA of a leg.
STRIP = 4.32

RISER = (0.30, 4.62)
FEED_LEFT = 0.90

RAIL_TOP = HEIGHT - RAIL_WIDTH / 2


def mirrored(box):
    return Box(round(2 * CENTRE - box.right, 4), box.bottom, round(2 * CENTRE - box.left, 4), box.top)


def resistor(cell, name, x):
    return cell.rppd(name, 10, 1.59, x, RESISTOR_Y, turn=True)


def draw(output):
    cell = CellLayout("zt_term50_1", SITES)

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------

    ra = resistor(cell, "RA", RA_X)
    resistor(cell, "RAN", RAN_X)

    # ------------------------------------------------------------------------
    # Template
    # ------------------------------------------------------------------------

    cell.template()

    # ------------------------------------------------------------------------
    # Inputs A and AN
    # ------------------------------------------------------------------------

    inner = ra["M"]
    pin = Box(PIN_A - PIN_WIDTH / 2, PIN_BOTTOM, PIN_A + PIN_WIDTH / 2, PIN_TOP)
    strip = Box(pin.right - STRIP, PIN_BOTTOM, pin.right, PIN_TOP)
    plate = Box(inner.left, inner.bottom, pin.right, inner.top)
    a_side = (pin, strip, plate)
    for name, (pin, strip, plate) in (("A", a_side), ("AN", [mirrored(box) for box in a_side])):
        cell.rect("Metal2", strip)
        cell.pin(name, "Metal2", pin)
        cell.via12(plate)

    # ------------------------------------------------------------------------
    # VCC: Metal3 risers to the outer terminals
    # ------------------------------------------------------------------------
    # Metal1 from the rail would be under 2 um wide beside the resistor, far
    # short of 8 mA, so each leg is fed on 4.32 um of Metal3 instead.

    outer = ra["P"]
    feed = Box(FEED_LEFT, outer.bottom, outer.right, outer.top)
    riser = Box(RISER[0], outer.bottom, RISER[1], RAIL_TOP + 0.2)
    for pad, column in ((feed, riser), (mirrored(feed), mirrored(riser))):
        cell.rect("Metal3", column)
        cell.via12(pad)
        cell.via23(pad)

    cell.write(output)
    return cell


if __name__ == "__main__" or "output" in globals():
    draw(globals().get("output", "build/gds/zt_term50_1.gds"))
