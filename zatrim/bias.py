# ============================================================================
# bias.py  Circuit of the bias generator zt_bias_1
# ============================================================================
#
# One description of the cell, from which xschem/zt_bias_1.sch is drawn
# (python3 -m zatrim.schematic zt_bias_1) and the layout takes its chains.
#
# The reference current reaches the replica QR by two chains from VCC: RREF
# through the diode QD, whose top drives the follower QF, and RX straight
# into QR's collector. The RX share sees one VBE less of fixed drop, so the
# replica follows the supply less than a single reference resistor would.
# QF has two emitters to run the density of QD, which carries only the RREF
# share, so VBIAS sits on the replica's base voltage.

from zatrim.circuit import Instance, npn, rppd

NAME = "zt_bias_1"
PORTS = ("VBIAS", "VCC", "VEE")

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
# Both chains are made of segments as long as the buffer's input resistor
# RA (1.175 um), so that their end resistance is the same share of each
# segment as in the loads. The swing I.R then follows neither the sheet nor
# the contact resistance, in process or temperature.

SEGMENT_W   = 1.0            # um
SEGMENT_L   = 1.175          # um, as RA of zt_buf_1
RREF_COUNT  = 13
RX_COUNT    = 19
REPLICA     = (2.5, 5.35)    # rppd w, l of each of RR1 to RR3, the buffer's RT
COLLECTOR   = (1.5, 13.5)    # RC, VCC to the follower collector
PULL_DOWN   = (1.5, 16.5)    # RPD, VBIAS to VEE
FOLLOWER_NX = 2


def chain(prefix, top, bottom, count):
    """COUNT segments in series from TOP to BOTTOM, joints named prefix1 on."""
    nodes = [top] + [f"{prefix}{index}" for index in range(1, count)] + [bottom]
    return [rppd(f"{prefix}{index + 1}", nodes[index], nodes[index + 1], SEGMENT_W, SEGMENT_L)
            for index in range(count)]


def groups():
    """Instances of zt_bias_1 in drawing groups."""
    replica = [
        npn("QD", "A", "A", "REF"),
        npn("QR", "REF", "REF", "ER"),
        rppd("RR1", "ER", "R1", *REPLICA),
        rppd("RR2", "R1", "R2", *REPLICA),
        rppd("RR3", "R2", "VEE", *REPLICA),
    ]
    follower = [
        rppd("RC", "VCC", "CF", *COLLECTOR),
        npn("QF", "CF", "A", "VBIAS", FOLLOWER_NX),
        rppd("RPD", "VBIAS", "VEE", *PULL_DOWN),
    ]
    return [
        ("replica", replica),
        ("follower", follower),
        ("reference RREF", chain("RREF", "VCC", "A", RREF_COUNT)),
        ("reference RX", chain("RX", "VCC", "REF", RX_COUNT)),
    ]


def instances():
    return [item for _, members in groups() for item in members]


def port_kinds():
    return [("VBIAS", "opin"), ("VCC", "iopin"), ("VEE", "iopin")]


def symbol_sides():
    """Pins of the symbol: left, right, top and bottom."""
    return ([], [("VBIAS", "out")], [("VCC", "inout")], [("VEE", "inout")])
