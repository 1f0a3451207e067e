# ============================================================================
# headroom.py  npn13G2 operating points against the headroom rules
# ============================================================================

import collections
import pathlib
import re
import tomllib

from zatrim import spice

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

VCB_LIMIT      = 3.8      # V, every device
VEB_LIMIT      = 1.0      # V, reverse emitter-base, every device
VCE_LIMIT      = 1.6      # V, conducting devices
VCE_FLOOR      = 0.3      # V, conducting devices
BVCEO          = 1.4      # V, reported only
CONDUCTING     = 10e-6    # A per emitter, least Ic of a conducting device
REVERSAL       = 1e-9     # A out of the base, least reverse current counted
SOURCE_LIMIT   = 1.2e-3   # A per emitter, devices with the base on the bias net
GMIN           = 1e-12    # S, ngspice default, which the kit's .spiceinit keeps
VBIAS_GUESS    = 2.3      # V, nodeset of the replica, a starting point only

MODEL          = "npn13g2"
KIT_INSTANCE   = "qnpn13g2"
TAG            = "headroom"
BENCH_TAG      = "opbench"
ROW_FIELDS     = ("vc", "vb", "ve", "ic", "ib")

Device         = collections.namedtuple("Device", "name collector base emitter nx")
Subcircuit     = collections.namedtuple("Subcircuit", "name ports devices settings")
Record         = collections.namedtuple(
    "Record", "name nx base_net vc vb ve ic ib vce vcb vbe ic_per_emitter")
OperatingPoint = collections.namedtuple("OperatingPoint", "records bias_current")
Verdict        = collections.namedtuple(
    "Verdict", "margin_mv worst reversed vce_min_mv least failures margins")


class HeadroomError(RuntimeError):
    pass


def headroom_grid(path=spice.LIMITS, row="headroom_margin"):
    """Temperatures and supplies of the locked headroom row."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    for entry in table.get("spec", []):
        if entry.get("name") == row:
            at = entry.get("at", {})
            try:
                return (tuple(float(value) for value in at["temp"]),
                        tuple(float(value) for value in at["vdd"]))
            except (KeyError, TypeError, ValueError):
                raise HeadroomError(f"{row} in {path} has no temp and vdd lists") from None
    raise HeadroomError(f"no spec row {row} in {path}")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def _cards(text):
    cards = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise HeadroomError("netlist starts with a continuation line")
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)
    return [re.sub(r"\s*=\s*", "=", card) for card in cards]


def _emitters(text, where):
    try:
        nx = int(text)
    except ValueError:
        raise HeadroomError(f"{where}: Nx is not a whole number: {text!r}") from None
    if nx < 1:
        raise HeadroomError(f"{where}: Nx must be at least 1, found {nx}")
    return nx


def parse_subcircuit(text, name):
    """Ports, npn13G2 devices and instance settings of subcircuit NAME."""
    if text is None or not text.strip():
        raise HeadroomError("netlist is empty")

    ports = None
    devices = []
    settings = {}
    for card in _cards(text):
        fields = card.split()
        keyword = fields[0].lower()

        if keyword == ".subckt":
            if ports is not None:
                raise HeadroomError(f"nested .subckt inside {name}")
            if len(fields) > 1 and fields[1].lower() == name.lower():
                ports = tuple(field for field in fields[2:] if "=" not in field)
            continue
        if ports is None:
            continue
        if keyword == ".ends":
            break
        if not keyword.startswith("x"):
            continue

        instance = fields[0].upper()
        if instance in settings:
            raise HeadroomError(f".subckt {name} names {fields[0]} twice")
        settings[instance] = {key.lower(): value for key, value in
                              (field.split("=", 1) for field in fields if "=" in field)}

        positional = [field for field in fields if "=" not in field]
        if positional[-1].lower() != MODEL:
            continue
        nodes = positional[1:-1]
        if len(nodes) != 4:
            raise HeadroomError(f"{fields[0]}: npn13G2 needs 4 nodes, found {len(nodes)}")
        nx = _emitters(settings[instance].get("nx", "1"), fields[0])
        devices.append(Device(fields[0], nodes[0], nodes[1], nodes[2], nx))
    else:
        if ports is None:
            raise HeadroomError(f"no .subckt {name} in netlist")
        raise HeadroomError(f".subckt {name} has no .ends")

    if not devices:
        raise HeadroomError(f".subckt {name} holds no npn13G2")
    return Subcircuit(name, ports, tuple(devices), settings)


def load_subcircuit(path, name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise HeadroomError(f"no netlist at {path}")
    return parse_subcircuit(path.read_text(), name)


# ----------------------------------------------------------------------------
# Print lines
# ----------------------------------------------------------------------------

def _node(net, ports, instance):
    """Vector for NET inside INSTANCE, or None when it is ground."""
    outer = ports.get(net.upper())
    if outer is None:
        return f"v({instance}.{net})".lower()
    if outer.lower() in ("0", "gnd"):
        return None
    return f"v({outer})".lower()


def device_vector(instance, device):
    # The kit wraps the VBIC instance Qnpn13G2 in its own subcircuit, so it
    # sits one level below the netlist instance.
    return f"@q.{instance}.{device.name}.{KIT_INSTANCE}".lower()


def control_lines(subcircuit, instance, nets, bias_source):
    """ngspice lines that print every device of INSTANCE after an op."""
    if len(nets) != len(subcircuit.ports):
        raise HeadroomError(f"{instance}: {len(nets)} nets for "
                            f"{len(subcircuit.ports)} ports of {subcircuit.name}")
    ports = {port.upper(): net for port, net in zip(subcircuit.ports, nets)}
    count = len(subcircuit.devices)

    # Every device gets its own vectors, so a failed let cannot repeat the
    # values of the device before it.
    lines = [f'echo "{TAG} begin {count}"']
    for index, device in enumerate(subcircuit.devices):
        prefix = f"hr{index}"
        for field, net in (("vc", device.collector), ("vb", device.base),
                           ("ve", device.emitter)):
            vector = _node(net, ports, instance)
            lines.append(f"let {prefix}_{field} = {vector if vector else 0}")
        vector = device_vector(instance, device)
        lines.append(f"let {prefix}_ic = {vector}[ic]")
        lines.append(f"let {prefix}_ib = {vector}[ib]")
        row = " ".join(f"$&{prefix}_{field}" for field in ROW_FIELDS)
        lines.append(f'echo "{TAG} device {device.name.lower()} {row}"')
    lines.append(f"let hr_bias = i({bias_source.lower()})")
    lines.append(f'echo "{TAG} bias $&hr_bias"')
    lines.append(f'echo "{TAG} end {count}"')
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def _number(text, where):
    return spice.number(text, where, HeadroomError)


def _tagged(text, tag):
    return spice.tagged(text, tag, HeadroomError)

def measure(device, vc, vb, ve, ic, ib):
    return Record(device.name, device.nx, device.base, vc, vb, ve, ic, ib,
                  vc - ve, vc - vb, vb - ve, ic / device.nx)


def parse_output(text, subcircuit):
    """Per-device records and the bias-port current from printed op values."""
    rows = _tagged(text, TAG)
    if not rows:
        raise HeadroomError(f"no {TAG} rows in ngspice output")
    count = len(subcircuit.devices)

    number, fields = rows[0]
    if fields != ["begin", str(count)]:
        raise HeadroomError(f"line {number}: expected '{TAG} begin {count}'")
    number, fields = rows[-1]
    if fields != ["end", str(count)]:
        raise HeadroomError(f"line {number}: table is not closed, output truncated")
    body = rows[1:-1]
    if len(body) != count + 1:
        raise HeadroomError(f"expected {count} device rows and a bias row, "
                            f"found {len(body)} rows")

    records = []
    for device, (number, fields) in zip(subcircuit.devices, body):
        where = f"line {number}"
        if len(fields) != 2 + len(ROW_FIELDS):
            raise HeadroomError(f"{where}: expected {2 + len(ROW_FIELDS)} fields, "
                                f"found {len(fields)}")
        if fields[0] != "device" or fields[1] != device.name.lower():
            raise HeadroomError(f"{where}: expected device {device.name.lower()}, "
                                f"found {' '.join(fields[:2])!r}")
        values = [_number(field, where) for field in fields[2:]]
        records.append(measure(device, *values))

    number, fields = body[-1]
    if len(fields) != 2 or fields[0] != "bias":
        raise HeadroomError(f"line {number}: expected '{TAG} bias <current>'")
    return OperatingPoint(tuple(records), _number(fields[1], f"line {number}"))


def load_output(path, subcircuit):
    path = pathlib.Path(path)
    if not path.is_file():
        raise HeadroomError(f"no ngspice output at {path}")
    return parse_output(path.read_text(), subcircuit)


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def conducting(record):
    return record.ic_per_emitter > CONDUCTING


def reversed_base(record):
    # A reverse base current under 1 nA is leakage, and gmin decides its sign
    return record.ib < -REVERSAL


def margin_mv(record):
    """Least margin of one device to its VCB, reverse VEB and, when on, VCE limit."""
    margin = min(VCB_LIMIT - record.vcb, VEB_LIMIT + record.vbe)
    if conducting(record):
        margin = min(margin, VCE_LIMIT - record.vce)
    return margin * 1e3


def judge(point, bias_net="VBIAS"):
    """Worst margin, least conducting VCE, the reversed count and every broken rule."""
    if not point.records:
        raise HeadroomError("no devices to judge")
    on = [record for record in point.records if conducting(record)]
    if not on:
        raise HeadroomError("no conducting device, so no least VCE")

    failures = []
    reversed_count = 0
    for record in point.records:
        if record.vcb > VCB_LIMIT:
            failures.append(f"{record.name}: VCB {record.vcb:.3f} V above {VCB_LIMIT:g} V")
        if -record.vbe > VEB_LIMIT:
            failures.append(f"{record.name}: reverse VEB {-record.vbe:.3f} V above "
                            f"{VEB_LIMIT:g} V")
        if conducting(record) and record.vce > VCE_LIMIT:
            failures.append(f"{record.name}: VCE {record.vce:.3f} V above {VCE_LIMIT:g} V "
                            f"while conducting")
        if conducting(record) and record.vce < VCE_FLOOR:
            failures.append(f"{record.name}: VCE {record.vce:.3f} V below {VCE_FLOOR:g} V "
                            f"while conducting")
        if reversed_base(record):
            reversed_count += 1
            failures.append(f"{record.name}: base current {record.ib:.3e} A, reversed by "
                            f"more than {REVERSAL * 1e9:g} nA")
        if (record.base_net.upper() == bias_net.upper()
                and record.ic_per_emitter > SOURCE_LIMIT):
            failures.append(f"{record.name}: current source at "
                            f"{record.ic_per_emitter * 1e3:.3f} mA per emitter, above "
                            f"{SOURCE_LIMIT * 1e3:g} mA")
    if not point.bias_current > 0:
        failures.append(f"{bias_net}: {point.bias_current:.3e} A, current does not flow "
                        f"from the bias rail into the cell")

    margins = [margin_mv(record) for record in point.records]
    worst = min(range(len(margins)), key=margins.__getitem__)
    least = min(on, key=lambda record: record.vce)
    return Verdict(margins[worst], point.records[worst].name, reversed_count,
                   least.vce * 1e3, least.name, failures, margins)


# ----------------------------------------------------------------------------
# Buffer testbench
# ----------------------------------------------------------------------------

CELL           = "zt_buf_1"
INSTANCE       = "xdut"
BIAS_SOURCE    = "vbias"
SWING          = 0.3      # V, input difference
IREF           = 2.4e-3   # A, replica reference
REPLICA_NX     = 3
TAIL_RESISTOR  = "XRT"
LOAD_W         = 3.0e-6   # m, loads of the fanout cell
LOAD_L         = 1.175e-6
STATES         = ("a_high", "a_low")
DUT_NETS       = {"A": "a", "AN": "an", "Y": "y", "YN": "yn",
                  "VBIAS": "bias", "VCC": "vccdut", "VEE": "0"}
LOAD_NETS      = {"A": "y", "AN": "yn", "Y": "ly", "YN": "lyn",
                  "VBIAS": "rail", "VCC": "vcc", "VEE": "0"}
BENCH_FIELDS   = ("vbias", "swing", "cell", "supply")


def input_levels(corner, state):
    vdd = corner["vdd"]
    if state == "a_high":
        return vdd, vdd - SWING
    if state == "a_low":
        return vdd - SWING, vdd
    raise HeadroomError(f"unknown input state {state!r}")


def _connect(subcircuit, nets):
    try:
        return [nets[port.upper()] for port in subcircuit.ports]
    except KeyError as error:
        raise HeadroomError(f"{subcircuit.name}: no bench net for port {error}") from None


def tail_size(subcircuit):
    """Width and length of the tail resistor, which the replica copies."""
    values = subcircuit.settings.get(TAIL_RESISTOR)
    if not values or "w" not in values or "l" not in values:
        raise HeadroomError(f"{subcircuit.name}: no w and l on {TAIL_RESISTOR}")
    return values["w"], values["l"]


def replica_lines(width, length, output):
    """Tail replica on IREF whose base voltage is copied to OUTPUT."""
    return f"""iref   vcc    ref     dc {IREF:g}
xqr    ref    ref     eref  0  npn13G2 Nx={REPLICA_NX}
xrr    eref   0       0     rppd w={width} l={length} m=1 b=0
ebias  {output:6s} 0       ref   0  1"""


def buffer_deck(corner, netlist, subcircuit, state):
    """Operating-point deck of zt_buf_1 with a fanout-of-one load."""
    if subcircuit.name != CELL or len(subcircuit.ports) != len(DUT_NETS):
        raise HeadroomError(f"the buffer bench needs {CELL} with ports "
                            f"{' '.join(DUT_NETS)}, not {subcircuit.name}")
    dut = _connect(subcircuit, DUT_NETS)
    load = _connect(subcircuit, LOAD_NETS)
    width, length = tail_size(subcircuit)
    vdd = corner["vdd"]
    high, low = input_levels(corner, state)
    row = " ".join(f"$&ob_{field}" for field in BENCH_FIELDS)

    # VBIAS is buffered by a unity-gain source so the base currents of the
    # two cells do not load the replica. Only the DUT draws through vbias.
    return f"""* op_check  {CELL} operating point, {state}
{spice.model_lines(corner)}
.include {netlist}

* supplies and inputs
vcc    vcc    0       dc {vdd:g}
vdut   vcc    vccdut  dc 0
va     a      0       dc {high:g}
van    an     0       dc {low:g}

* bias replica
{replica_lines(width, length, "rail")}
{BIAS_SOURCE}  rail   bias    dc 0

* device under test and fanout-of-one load
{INSTANCE}   {' '.join(dut)} {CELL}
xload  {' '.join(load)} {CELL}
xrly   vcc    ly      0     rppd w={LOAD_W:g} l={LOAD_L:g} m=1 b=0
xrlyn  vcc    lyn     0     rppd w={LOAD_W:g} l={LOAD_L:g} m=1 b=0

.option gmin={GMIN:g}

* The op at tt, 125 C and 4.94 V finds no solution from a cold start, so
* the replica nodes get a starting point. The solution does not depend on it.
.nodeset v(ref)={VBIAS_GUESS:g} v(bias)={VBIAS_GUESS:g}

.control
version -s
op
{control_lines(subcircuit, INSTANCE, dut, BIAS_SOURCE)}
let ob_vbias = v(bias)
let ob_swing = v(y) - v(yn)
let ob_cell = i(vdut)
let ob_supply = -i(vcc)
echo "{BENCH_TAG} {row}"
.endc
.end
"""


def parse_bench(text):
    """Bias voltage, load-input swing and supply currents as a dict."""
    return spice.named_row(text, BENCH_TAG, BENCH_FIELDS, HeadroomError)

