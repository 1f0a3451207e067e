# ============================================================================
# pdly.py  Circuit of the programmable delay zt_pdly_1
# ============================================================================
#
# One description of the cell, from which xschem/zt_pdly_1.sch is drawn
# (python3 -m zatrim.schematic) and against which its benches are built.
#
# X1 buffers the input into tap A, X2 delays tap A by one stage into tap B.
# Each tap drives two follower pairs and a switch pair, as in zt_buf_1; the
# two switch pairs share one common-base output pair. Each pair's tail is the
# sum of N binary-weighted sources: weight k is a pair of npn13G2 sources of
# 2^k unit emitters on VBIAS, one on pair A and one on pair B, each
# degenerated to VEE through an sg13_hv_nmos cascode on VCAS and an
# sg13_lv_nmos switch driven by SA[k] or SB[k].

from zatrim.circuit import Instance, fingers, mos, npn, rppd, subckt

NAME = "zt_pdly_1"
BITS = 6
UNITS = 2 ** BITS - 1

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
# A unit emitter runs the tail of zt_buf_1 (2.4 mA at tt) over 63. Every
# weight resistor is a chain of equal rppd segments, 1.0 um wide, one segment
# for eight emitters: a device of Nx emitters has 8/Nx segments in series, so
# the end resistance scales with the weight as the body does. Each source
# device has its own cascode and switch, their widths in proportion to Nx.

NX_MAX         = 8
UNIT_W         = 1.0          # um, rppd width of every weight segment
UNIT_L         = 145.0        # um, rppd length for one emitter
SEGMENT_L      = UNIT_L / NX_MAX
CASCODE_W      = 7.5          # um per unit emitter, sg13_hv_nmos
CASCODE_L      = 0.45
CASCODE_FINGER = 5.0          # um, largest finger
SWITCH_W       = 1.5          # um per unit emitter, sg13_lv_nmos
SWITCH_L       = 0.13
SWITCH_FINGER  = 3.0          # um, largest finger
DIVIDER_TOP    = (0.5, 100.0)  # rppd w, l of VBIAS to VCAS
DIVIDER_LOW    = (0.5, 90.0)   # rppd w, l of VCAS to VEE

PORTS = ("A", "AN", "Y", "YN",
         *[f"SA[{k}]" for k in reversed(range(BITS))],
         *[f"SB[{k}]" for k in reversed(range(BITS))],
         "VBIAS", "VCC", "VEE")

def select_level(code, bit, side):
    """1 when SA[bit] (side A) or SB[bit] (side B) is at vlogic for CODE, else 0."""
    towards_b = (code >> bit) & 1
    return towards_b if side == "B" else 1 - towards_b


def weight_devices(k):
    """Nx of each npn13G2 of weight k."""
    units = 2 ** k
    if units <= NX_MAX:
        return [units]
    return [NX_MAX] * (units // NX_MAX)


def front_end(tap, positive, negative, diode, ends):
    """Follower pairs and switch pair of one tap, as in zt_buf_1."""
    p, n = ends
    return [
        npn(f"Q1{p}", "VCC", positive, f"E1{p}"),
        npn(f"Q1{n}", "VCC", negative, f"E1{n}"),
        rppd(f"R1{p}", f"E1{p}", "VEE", 1.2, 15.6),
        rppd(f"R1{n}", f"E1{n}", "VEE", 1.2, 15.6),
        npn(f"QD{tap}", "VCC", "VCC", diode, 2),
        npn(f"Q2{p}", diode, f"E1{p}", f"E2{p}"),
        npn(f"Q2{n}", diode, f"E1{n}", f"E2{n}"),
        rppd(f"R2{p}", f"E2{p}", "VEE", 2.5, 12.36),
        rppd(f"R2{n}", f"E2{n}", "VEE", 2.5, 12.36),
        npn(f"Q3{p}", "XA", f"E2{p}", f"TAIL{tap}"),
        npn(f"Q3{n}", "XB", f"E2{n}", f"TAIL{tap}"),
    ]


def segments(nx):
    """rppd segments in series under a source of NX emitters."""
    return NX_MAX // nx


def weight_bank(side):
    """The N weight sources of one side, each with its cascode and switch."""
    found = []
    for k in range(BITS):
        for j, nx in enumerate(weight_devices(k)):
            tag = f"{side}{k}_{j}"
            found.append(npn(f"QW{tag}", f"TAIL{side}", "VBIAS", f"EW{tag}", nx))
            chain = [f"EW{tag}"] + [f"EW{tag}_{s}" for s in range(1, segments(nx))] + [f"D{tag}"]
            for s in range(segments(nx)):
                found.append(rppd(f"RW{tag}_{s}", chain[s], chain[s + 1], UNIT_W, SEGMENT_L))
            found.append(mos(f"MC{tag}", "sg13_hv_nmos", f"D{tag}", "VCAS", f"W{tag}",
                             CASCODE_W * nx, CASCODE_L, CASCODE_FINGER))
            found.append(mos(f"MS{tag}", "sg13_lv_nmos", f"W{tag}", f"S{side}[{k}]", "VEE",
                             SWITCH_W * nx, SWITCH_L, SWITCH_FINGER))
    return found


def groups():
    """Instances of zt_pdly_1 in drawing groups."""
    taps = [
        Instance("x1", "zt_buf_1.sym", {},
                 {"A": "A", "AN": "AN", "Y": "TA", "YN": "TAN", "VBIAS": "VBIAS",
                  "VCC": "VCC", "VEE": "VEE"}),
        Instance("x2", "zt_buf_1.sym", {},
                 {"A": "TA", "AN": "TAN", "Y": "TB", "YN": "TBN", "VBIAS": "VBIAS",
                  "VCC": "VCC", "VEE": "VEE"}),
        rppd("RLB", "VCC", "TB", 3.0, 1.175),
        rppd("RLBN", "VCC", "TBN", 3.0, 1.175),
    ]
    output = [
        npn("Q4A", "YN", "VCB", "XA"),
        npn("Q4B", "Y", "VCB", "XB"),
        rppd("RB1", "VCC", "VCB", 0.5, 6.89),
        rppd("RB2", "VCB", "C2B", 0.5, 1.81),
        rppd("RC1", "VBIAS", "VCAS", *DIVIDER_TOP),
        rppd("RC2", "VCAS", "VEE", *DIVIDER_LOW),
    ]
    return [
        ("taps", taps),
        ("interpolator, tap A", front_end("A", "TA", "TAN", "C2A", ("A", "B"))),
        ("interpolator, tap B", front_end("B", "TB", "TBN", "C2B", ("C", "D"))),
        ("output and VCAS", output),
        ("weights, pair A", weight_bank("A")),
        ("weights, pair B", weight_bank("B")),
    ]


def instances():
    """Every instance of zt_pdly_1."""
    return [item for _, members in groups() for item in members]


def port_kinds():
    """Ports of the schematic, selects as buses."""
    return [("A", "ipin"), ("AN", "ipin"), (f"SA[{BITS - 1}:0]", "ipin"),
            (f"SB[{BITS - 1}:0]", "ipin"), ("VBIAS", "ipin"), ("Y", "opin"),
            ("YN", "opin"), ("VCC", "iopin"), ("VEE", "iopin")]


def symbol_sides():
    """Pins of the symbol: left, right, top and bottom."""
    return ([("A", "in"), ("AN", "in"), (f"SA[{BITS - 1}:0]", "in"), (f"SB[{BITS - 1}:0]", "in")],
            [("Y", "out"), ("YN", "out")],
            [("VCC", "inout")],
            [("VBIAS", "in"), ("VEE", "inout")])


# ----------------------------------------------------------------------------
# SPICE text, for trials before the schematic is drawn
# ----------------------------------------------------------------------------

def spice_subckt():
    return subckt(NAME, PORTS, instances())
