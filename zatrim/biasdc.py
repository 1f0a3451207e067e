# ============================================================================
# biasdc.py  zt_bias_1 DC figures from a bias_dc deck run
# ============================================================================

import collections

from zatrim import headroom, spice

TAG          = "biasdc"
STEPS        = 64        # load sweep, tails
STATED_LOADS = 10        # tails at which the load shift is stated
SHIFT_LIMIT  = 15e-3     # V, VBIAS change that still counts as fed
ROW_CELLS    = 10        # buffers on the row of the rail-sign test
REPLICA      = "XQR"

Load    = collections.namedtuple("Load", "count level collector base")
Figures = collections.namedtuple(
    "Figures", "vbias_v replica_ma load_shift_mv pushed cells_fed limited_by ports")


class BiasDcError(RuntimeError):
    pass


def _number(text, where):
    return spice.number(text, where, BiasDcError)


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def parse(text):
    """Level row, port currents and load sweep of one run."""
    rows = spice.closed_rows(text, TAG, BiasDcError)

    level = None
    ports = {}
    loads = []
    for number, fields in rows:
        where = f"line {number}"
        kind = fields[0] if fields else ""
        if kind == "level" and len(fields) == 4:
            if level is not None:
                raise BiasDcError(f"{where}: level printed twice")
            level = tuple(_number(field, where) for field in fields[1:])
        elif kind == "port" and len(fields) == 3:
            if fields[1] in ports:
                raise BiasDcError(f"{where}: port {fields[1]} printed twice")
            ports[fields[1]] = _number(fields[2], where)
        elif kind == "load" and len(fields) == 5:
            count = int(_number(fields[1], where))
            if count != len(loads):
                raise BiasDcError(f"{where}: load step {count} out of order")
            loads.append(Load(count, *(_number(field, where) for field in fields[2:])))
        else:
            raise BiasDcError(f"{where}: unreadable {TAG} row {' '.join(fields)!r}")

    if level is None:
        raise BiasDcError("no level row")
    expected = ["bias"] + [f"cell{index}" for index in range(1, ROW_CELLS + 1)]
    if sorted(ports) != sorted(expected):
        raise BiasDcError(f"port rows for {sorted(ports)}, expected {sorted(expected)}")
    if len(loads) != STEPS + 1:
        raise BiasDcError(f"expected {STEPS + 1} load steps, found {len(loads)}")
    return level, ports, loads


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def follower_fault(load, unloaded):
    """Why LOAD no longer counts as fed, or None."""
    shift = unloaded.level - load.level
    vce = load.collector - load.level
    vcb = load.collector - load.base
    if abs(shift) > SHIFT_LIMIT:
        return f"VBIAS shift {shift * 1e3:.2f} mV above {SHIFT_LIMIT * 1e3:g} mV"
    if vce < headroom.VCE_FLOOR:
        return f"follower VCE {vce:.3f} V below {headroom.VCE_FLOOR:g} V"
    if vce > headroom.VCE_LIMIT:
        return f"follower VCE {vce:.3f} V above {headroom.VCE_LIMIT:g} V"
    if vcb > headroom.VCB_LIMIT:
        return f"follower VCB {vcb:.3f} V above {headroom.VCB_LIMIT:g} V"
    return None


def cells_fed(loads):
    """Largest tail count below which every step keeps the rail, and why it stops."""
    for load in loads:
        fault = follower_fault(load, loads[0])
        if fault:
            if load.count == 0:
                raise BiasDcError(f"the unloaded bias cell fails: {fault}")
            return load.count - 1, f"{load.count} tails: {fault}"
    return loads[-1].count, f"every step up to {loads[-1].count} tails holds"


def figures(text, replica_nx):
    if replica_nx < 1:
        raise BiasDcError(f"replica Nx must be at least 1, found {replica_nx}")
    (vbias, replica, _), ports, loads = parse(text)
    fed, reason = cells_fed(loads)
    return Figures(
        vbias_v=vbias,
        replica_ma=replica / replica_nx * 1e3,
        load_shift_mv=abs(loads[0].level - loads[STATED_LOADS].level) * 1e3,
        pushed=sum(1 for current in ports.values() if not current > 0),
        cells_fed=fed,
        limited_by=reason,
        ports=ports,
    )


def replica_emitters(subcircuit):
    for device in subcircuit.devices:
        if device.name.upper() == REPLICA:
            return device.nx
    raise BiasDcError(f"{subcircuit.name} has no {REPLICA}")
