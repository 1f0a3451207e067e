# ============================================================================
# stages.py  Drawn stages of the current-mode buffer, shared by cells
# ============================================================================
#
# The stages of zt_buf_1 in the buffer's own coordinates. A cell draws them
# inside CellLayout.framed() to place them elsewhere or mirrored.

from zatrim.layout.template import Box, HEIGHT, PIN_BOTTOM, PIN_TOP, PIN_WIDTH, RAIL_WIDTH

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

# metal of the TAIL spine between the switch emitters
TAIL_SPINE = (39.10, 40.80)

# C2 bus from the diode emitter to the base divider, Metal3
C2_SPINE = (27.85, 29.05)
C2_BUS = (26.45, 27.15)


def pin_span(centre):
    return centre - PIN_WIDTH / 2, centre + PIN_WIDTH / 2


def foot(cell, device, spread):
    """Metal1 from a resistor's lower end down onto the VEE rail."""
    end = device["P"]
    cell.stub("Metal1", end.left - spread, RAIL_BOTTOM - 0.2, end.right + spread, end.top)


def to_vcc(cell, terminal):
    """Metal1 from a terminal straight up onto the VCC rail."""
    cell.stub("Metal1", terminal.left, terminal.bottom, terminal.right, RAIL_TOP + 0.2)


# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

def input_loads(cell, names=("RA", "RAN")):
    """The load pair of an input, rppd to VCC above the input stripes."""
    loads = (cell.rppd(names[0], 3.0, 1.175, 2.30, 26.70),
             cell.rppd(names[1], 3.0, 1.175, 6.30, 26.70))
    for load in loads:
        to_vcc(cell, load["M"])
    return loads


def input_stripes(cell, followers, loads=None, nets=None):
    """Metal2 input stripes to the first follower bases.

    With LOADS the stripes reach the load heads, and with NETS they are
    the cell's ports.
    """
    for index, (centre, follower) in enumerate(((PIN_A, followers[0]), (PIN_AN, followers[1]))):
        left, right = pin_span(centre)
        stripe = Box(left, PIN_BOTTOM, right, PIN_TOP)
        if nets:
            cell.pin(nets[index], "Metal2", stripe)
        else:
            cell.rect("Metal2", stripe)
        if loads:
            head = loads[index]["P"]
            cell.stub("Metal2", left, PIN_TOP, right, head.top)
            cell.via12(Box(left, PIN_TOP, right, head.top))
            # a Metal1 plate over pin and head, for the driving tail current
            cell.stub("Metal1", min(left, head.left), PIN_TOP - PLATE_DROP,
                      max(right, head.right), head.top)
        base = follower["B"]
        cell.stub("Metal1", left, base.bottom, base.left + 0.2, base.top)
        cell.via12(Box(left, base.bottom - 0.30, right, base.top))


# ----------------------------------------------------------------------------
# Follower pairs
# ----------------------------------------------------------------------------

def follower_pairs(cell, names=("Q1A", "Q1B", "R1A", "R1B", "QD", "Q2A", "Q2B", "R2A", "R2B")):
    """Both emitter-follower pairs, their pull-downs and the collector diode.

    Returns the devices by their role in zt_buf_1.
    """
    q1a = cell.npn(names[0], 1, COLUMN_1, ROW_A)
    q1b = cell.npn(names[1], 1, COLUMN_1, ROW_B)
    r1a = cell.rppd(names[2], 1.2, 15.6, 16.90, RESISTOR_FOOT)
    r1b = cell.rppd(names[3], 1.2, 15.6, 19.10, RESISTOR_FOOT)

    qd = cell.npn(names[4], 2, COLUMN_2, ROW_A)
    q2a = cell.npn(names[5], 1, COLUMN_2, ROW_B)
    q2b = cell.npn(names[6], 1, COLUMN_2, ROW_C)
    r2a = cell.rppd(names[7], 2.5, 12.36, 30.00, RESISTOR_FOOT)
    r2b = cell.rppd(names[8], 2.5, 12.36, 33.50, RESISTOR_FOOT)

    for device, spread in ((r1a, FOOT_FOLLOWER), (r1b, FOOT_FOLLOWER),
                           (r2a, FOOT_TAIL), (r2b, FOOT_TAIL)):
        foot(cell, device, spread)

    # VCC: Q1A collector and the diode
    to_vcc(cell, q1a["C"])

    # QD is diode connected: a bar inside its ring joins base and collector
    base, collector = qd["B"], qd["C"]
    cell.stub("Metal1", COLUMN_2 - 2.30, base.bottom, COLUMN_2 - 1.50, collector.top)
    cell.stub("Metal1", COLUMN_2 - 2.30, base.bottom, base.left, base.top)
    cell.stub("Metal1", COLUMN_2 - 2.70, collector.bottom, collector.right, RAIL_TOP + 0.2)

    # Q1B reaches VCC on a Metal2 riser past Q1A
    riser = (9.50, 10.70)
    riser_metal1 = 11.10
    collector = q1b["C"]
    cell.stub("Metal1", riser[0], collector.bottom, collector.right, collector.bottom + 1.60)
    cell.via12(Box(riser[0], collector.bottom, riser[1], collector.bottom + 1.24))
    # the riser stops short of the rail, so it cannot meet a neighbour's via island
    cell.stub("Metal2", riser[0], collector.bottom, riser[1], RAIL_TOP - 0.24)
    cell.via12(Box(riser[0], RAIL_TOP - 1.04, riser[1], RAIL_TOP - 0.24))
    cell.stub("Metal1", riser[0], RAIL_TOP - 1.04, riser_metal1, RAIL_TOP + 0.2)

    return {"Q1A": q1a, "Q1B": q1b, "R1A": r1a, "R1B": r1b, "QD": qd,
            "Q2A": q2a, "Q2B": q2b, "R2A": r2a, "R2B": r2b}


def first_emitters(cell, parts, switches):
    """E1A and E1B to the second followers, E2A and E2B to the switch bases, and C2."""
    q1a, q1b, r1a, r1b = parts["Q1A"], parts["Q1B"], parts["R1A"], parts["R1B"]
    qd, q2a, q2b, r2a, r2b = parts["QD"], parts["Q2A"], parts["Q2B"], parts["R2A"], parts["R2B"]

    # E1A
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

    # E1B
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

    # C2: diode emitter to the second follower collectors
    bus_top = C2_BUS[1]
    emitter = qd["E"]
    cell.stub("Metal2", emitter.right, emitter.bottom, C2_SPINE[1], emitter.top)

    collector = q2a["C"]
    cell.stub("Metal2", collector.left, collector.bottom, collector.right, emitter.bottom)
    cell.via12(Box(collector.left, collector.bottom, collector.right, collector.bottom + 1.90))
    cell.stub("Metal1", collector.left - SPREAD, collector.bottom, collector.right + SPREAD,
              collector.bottom + PLATE)

    collector = q2b["C"]
    cell.stub("Metal1", collector.left, collector.bottom, C2_SPINE[1], collector.bottom + 3.30)
    cell.via12(Box(C2_SPINE[0], collector.bottom, C2_SPINE[1], collector.bottom + 2.40))
    cell.stub("Metal2", C2_SPINE[0], collector.bottom, C2_SPINE[1] + 0.40, bus_top)

    # E2A and E2B
    for follower, load, switch, spine in ((q2a, r2a, switches[0], (30.02, 31.62)),
                                          (q2b, r2b, switches[1], (33.52, 35.12))):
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


# ----------------------------------------------------------------------------
# Switch pair
# ----------------------------------------------------------------------------

def switch_pair(cell, names=("Q3A", "Q3B")):
    """The current switch, its emitters joined on a Metal3 spine."""
    q3a = cell.npn(names[0], 1, COLUMN_3, ROW_A)
    q3b = cell.npn(names[1], 1, COLUMN_3, ROW_B)
    for switch in (q3a, q3b):
        emitter = switch["E"]
        cell.via23(Box(TAIL_SPINE[0], emitter.bottom, TAIL_SPINE[1], emitter.top))
    cell.rect("Metal3", Box(TAIL_SPINE[0], q3b["E"].bottom, TAIL_SPINE[1], q3a["E"].top))
    return q3a, q3b


def switch_collectors(cell, switches, cascodes):
    """XA and XB: switch collectors to the common-base emitters."""
    for switch, cascode in zip(switches, cascodes):
        collector, emitter = switch["C"], cascode["E"]
        cell.via12(Box(collector.left, collector.bottom, collector.right, collector.bottom + 1.29))
        cell.stub("Metal1", collector.left - SPREAD, collector.bottom, collector.right + SPREAD,
                  collector.bottom + PLATE)
        cell.stub("Metal2", collector.left, collector.bottom + 0.02, emitter.right, collector.bottom + 1.62)
        cell.stub("Metal2", emitter.left, emitter.top - 0.10, emitter.right, collector.bottom + 0.10)


# ----------------------------------------------------------------------------
# Degenerated source
# ----------------------------------------------------------------------------

def degenerated_source(cell, names=("QT", "RT")):
    """The tail: QT on VBIAS over RT, its collector on the TAIL spine."""
    qt = cell.npn(names[0], 3, COLUMN_3, ROW_C)
    rt = cell.rppd(names[1], 2.5, 5.35, 47.60, RESISTOR_FOOT)
    foot(cell, rt, FOOT_TAIL)

    collector = qt["C"]
    cell.via12(Box(collector.left, collector.bottom, collector.right, collector.bottom + 1.99))
    cell.via23(Box(TAIL_SPINE[0], collector.bottom, TAIL_SPINE[1], collector.bottom + 1.99))
    cell.rect("Metal3", Box(TAIL_SPINE[0], collector.bottom, TAIL_SPINE[1], ROW_B))

    # ET: emitter to the degeneration
    emitter = qt["E"]
    head = rt["M"]
    cell.stub("Metal2", emitter.right - 0.10, emitter.bottom, head.right, emitter.top)
    cell.stub("Metal2", head.left, emitter.bottom, head.right, head.top + 0.60)
    cell.via12(Box(head.left, head.bottom, head.right, head.top + 0.60))
    cell.stub("Metal1", head.left - FOOT_TAIL, head.bottom, head.right + FOOT_TAIL, head.top + 0.60)

    # VBIAS: base to the track
    base = qt["B"]
    cell.rect("Metal1", Box(COLUMN_3 - 0.45, 3.00, COLUMN_3 + 4.05, base.top))
    cell.via12(Box(COLUMN_3 - 0.45, 3.00, COLUMN_3 + 4.05, 4.50))
    cell.via23(Box(COLUMN_3 - 0.45, 3.00, COLUMN_3 + 4.05, 4.50))
    return qt, rt


# ----------------------------------------------------------------------------
# Common-base pair
# ----------------------------------------------------------------------------

def common_base(cell, names=("Q4A", "Q4B", "RB1", "RB2")):
    """The common-base pair and its base divider, turned above the top row."""
    q4a = cell.npn(names[0], 1, COLUMN_4, ROW_A)
    q4b = cell.npn(names[1], 1, COLUMN_4, ROW_B)
    rb2 = cell.rppd(names[3], 0.5, 1.81, 46.61, 26.55, turn=True)
    rb1 = cell.rppd(names[2], 0.5, 6.89, 54.69, 26.55, turn=True)
    to_vcc(cell, rb1["M"])

    # VCB: divider to the common-base bases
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
    cell.rect("Metal3", Box(C2_SPINE[0], C2_BUS[0], head.right + 0.10, C2_BUS[1]))
    cell.via23(Box(C2_SPINE[0], C2_BUS[0], C2_SPINE[1], C2_BUS[1]))
    pad = Box(head.left - 0.10, head.bottom, head.right + 0.10, head.top)
    cell.rect("Metal1", pad)
    cell.via12(pad)
    cell.via23(pad)
    return q4a, q4b


def outputs(cell, cascodes, nets=("YN", "Y")):
    """Common-base collectors to the output stripes, YN from the A half."""
    # 2.80 um keeps the YN plate 0.19 um below the VCB via pad at 25.30 um (M1.b)
    for cascode, centre, name in ((cascodes[0], PIN_YN, nets[0]), (cascodes[1], PIN_Y, nets[1])):
        left, right = pin_span(centre)
        collector = cascode["C"]
        cell.stub("Metal1", collector.left, collector.bottom, right, collector.bottom + 2.80)
        cell.via12(Box(left, collector.bottom, right, collector.bottom + 2.80))
        stripe = Box(left, PIN_BOTTOM, right, PIN_TOP)
        if name:
            cell.pin(name, "Metal2", stripe)
        else:
            cell.rect("Metal2", stripe)


# ----------------------------------------------------------------------------
# Whole buffer
# ----------------------------------------------------------------------------

def buffer(cell, inputs=("A", "AN"), outputs_to=("YN", "Y"), prefix=""):
    """Every device and wire of zt_buf_1, without the template.

    INPUTS and OUTPUTS_TO name the port stripes; None leaves a stripe
    unlabelled, for a buffer inside a larger cell.
    """
    def named(*names):
        return tuple(prefix + name for name in names)

    loads = input_loads(cell, named("RA", "RAN"))
    parts = follower_pairs(cell, named("Q1A", "Q1B", "R1A", "R1B", "QD", "Q2A", "Q2B", "R2A", "R2B"))
    switches = switch_pair(cell, named("Q3A", "Q3B"))
    degenerated_source(cell, named("QT", "RT"))
    cascodes = common_base(cell, named("Q4A", "Q4B", "RB1", "RB2"))

    input_stripes(cell, (parts["Q1A"], parts["Q1B"]), loads, inputs if inputs[0] else None)
    first_emitters(cell, parts, switches)
    switch_collectors(cell, switches, cascodes)
    outputs(cell, cascodes, outputs_to)
