# ============================================================================
# circuit.py  Instances of kit devices in a cell description
# ============================================================================

import collections

Instance = collections.namedtuple("Instance", "name symbol params pins")

SPICE_ORDER = {
    "sg13g2_pr/rppd.sym": ("P", "M", None),
    "sg13g2_pr/npn13G2.sym": ("C", "B", "E", "S"),
    "sg13g2_pr/sg13_hv_nmos.sym": ("D", "G", "S", "B"),
    "sg13g2_pr/sg13_lv_nmos.sym": ("D", "G", "S", "B"),
    "zt_buf_1.sym": ("A", "AN", "Y", "YN", "VBIAS", "VCC", "VEE"),
}
SPICE_MODEL = {
    "sg13g2_pr/rppd.sym": "rppd",
    "sg13g2_pr/npn13G2.sym": "npn13G2",
    "sg13g2_pr/sg13_hv_nmos.sym": "sg13_hv_nmos",
    "sg13g2_pr/sg13_lv_nmos.sym": "sg13_lv_nmos",
    "zt_buf_1.sym": "zt_buf_1",
}


def _fmt(value):
    return f"{value:g}e-6"


def rppd(name, a, b, w, l):
    return Instance(name, "sg13g2_pr/rppd.sym",
                    {"w": _fmt(w), "l": _fmt(l), "b": "0", "m": "1"},
                    {"P": a, "M": b})


def npn(name, c, b, e, nx=1):
    return Instance(name, "sg13g2_pr/npn13G2.sym", {"Nx": str(nx)},
                    {"C": c, "B": b, "E": e, "S": "VEE"})


def fingers(w, finger):
    """Gate fingers of a device W um wide with fingers of at most FINGER um."""
    return max(1, int(-(-round(w, 6) // finger)))


def mos(name, kind, d, g, s, w, l, finger):
    count = fingers(w, finger)
    return Instance(name, f"sg13g2_pr/{kind}.sym",
                    {"w": _fmt(round(w, 4)), "l": _fmt(l), "ng": str(count), "m": "1"},
                    {"D": d, "G": g, "S": s, "B": "VEE"})


def subckt(name, ports, instances):
    """SPICE subcircuit of a description, as xschem would write it."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for item in instances:
        nodes = " ".join(item.pins[pin] if pin else "VEE" for pin in SPICE_ORDER[item.symbol])
        params = " ".join(f"{key}={value}" for key, value in item.params.items())
        lines.append(f"X{item.name.lstrip('x')} {nodes} {SPICE_MODEL[item.symbol]} {params}".rstrip())
    lines.append(".ends")
    return "\n".join(lines)
