# ============================================================================
# wiring.py  Current-mode wiring check: drawn wires and cuts against DC current
# ============================================================================
#
# Each wire piece and cut array drawn in a cell's own top cell must carry
# the largest current that can flow through it: by Kirchhoff's current law,
# the current that the device terminals on one side of it draw from the
# other side. The kit's device cells (npn13G2, rppd, ptap1) are left out:
# their inner metal and contacts are the device's, held by headroom_source
# and term_density. A joined rail's body (every shape inside its pin band)
# carries the current of the row from the block's feeds, and is judged in
# the routed block; the wires that leave it are judged here.
#
# Currents come from an operating point of the extracted netlists with a
# 0 V source in series with every device terminal and port. Drawn devices
# and nets are matched to the extracted ones by their connections.

import collections

from zatrim import spice

# ----------------------------------------------------------------------------
# Kit limits
# ----------------------------------------------------------------------------
# SG13G2 Process Specification, section 2.15 (11 years at 105 °C). A wire
# carries density x width, but never less than the flat current given for
# the narrowest widths (0.36 mA in Metal1 up to 0.36 um, 0.6 mA in Metal2
# to Metal5 up to 0.3 um), which is density x floor.

WIRES = {                 # layer: (density mA/um, floor width um)
    "Metal1":    (1.0, 0.36),
    "Metal2":    (2.0, 0.30),
    "Metal3":    (2.0, 0.30),
    "Metal4":    (2.0, 0.30),
    "Metal5":    (2.0, 0.30),
    "TopMetal1": (15.0, 0.0),
}

CUTS = {                  # layer: mA per cut
    "Cont":    0.3,
    "Via1":    0.4,
    "Via2":    0.4,
    "Via3":    0.4,
    "Via4":    0.4,
    "TopVia1": 1.4,
}

# ----------------------------------------------------------------------------
# Device terminals
# ----------------------------------------------------------------------------
# Node roles of each kit device as the extracted netlist writes it. None is
# a substrate or body node, which carries leakage only.

ROLES = {
    "npn13g2": ("C", "B", "E", None),
    "rppd":    ("end", "end", None),
}
TAP_CELLS = ("ptap1", "ntap1")

TAG = "wiring"

Terminal = collections.namedtuple("Terminal", "device model role node net")
Cell     = collections.namedtuple("Cell", "name ports terminals cards")
Device   = collections.namedtuple("Device", "name model pins")          # pins: ((role, net), ...)
Netlist  = collections.namedtuple("Netlist", "ports devices")
Source   = collections.namedtuple("Source", "kind instance device role net")
Node     = collections.namedtuple("Node", "kind layer size key where", defaults=("",))
Graph    = collections.namedtuple("Graph", "net label nodes edges")
Item     = collections.namedtuple("Item", "cell net layer size current capacity where",
                                  defaults=("",))


class WiringError(RuntimeError):
    pass


def capacity_wire(layer, width):
    """mA that a wire of WIDTH um on LAYER may carry."""
    if layer not in WIRES:
        raise WiringError(f"no current limit for wire layer {layer}")
    if not width > 0:
        raise WiringError(f"{layer}: width must be positive, found {width}")
    density, floor = WIRES[layer]
    return density * max(width, floor)


def capacity_cuts(layer, count):
    """mA that an array of COUNT cuts on LAYER may carry."""
    if layer not in CUTS:
        raise WiringError(f"no current limit for cut layer {layer}")
    if count < 1:
        raise WiringError(f"{layer}: an array needs at least one cut, found {count}")
    return CUTS[layer] * count


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

def net_of(node):
    """The net of an extracted node: resistor pieces are NET__piece."""
    return node.split("__", 1)[0]


def parse_cell(text, name):
    """Ports, device terminals and the other cards of subcircuit NAME."""
    if text is None or not text.strip():
        raise WiringError(f"{name}: extracted netlist is empty")
    ports = None
    terminals = []
    cards = []
    ended = False
    for card in spice.cards(text, WiringError):
        fields = card.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise WiringError(f"{name}: nested .subckt")
            if len(fields) > 1 and fields[1].lower() == name.lower():
                ports = tuple(field for field in fields[2:] if "=" not in field)
            continue
        if ports is None:
            continue
        if keyword == ".ends":
            ended = True
            break
        if keyword[0] == "x":
            positional = [field for field in fields if "=" not in field]
            model = positional[-1].lower()
            if model not in ROLES:
                raise WiringError(f"{name}: {fields[0]} is a {model}, which has no terminal rule")
            nodes = positional[1:-1]
            if len(nodes) != len(ROLES[model]):
                raise WiringError(f"{name}: {fields[0]} has {len(nodes)} nodes, "
                                  f"a {model} has {len(ROLES[model])}")
            for node, role in zip(nodes, ROLES[model]):
                terminals.append(Terminal(fields[0], model, role, node, net_of(node)))
        elif keyword[0] in "rc":
            if len(fields) < 4:
                raise WiringError(f"{name}: cannot read {card!r}")
        else:
            raise WiringError(f"{name}: unexpected card {card!r}")
        cards.append(card)
    if ports is None:
        raise WiringError(f"no .subckt {name} in the extracted netlist")
    if not ended:
        raise WiringError(f"{name}: .subckt has no .ends")
    if not any(terminal.role for terminal in terminals):
        raise WiringError(f"{name}: no device terminals")
    return Cell(name, ports, tuple(terminals), tuple(cards))


def netlist_of(cell):
    """The devices of CELL with the nets of their current-carrying terminals."""
    pins = collections.OrderedDict()
    models = {}
    for terminal in cell.terminals:
        models[terminal.device] = terminal.model
        if terminal.role:
            pins.setdefault(terminal.device, []).append((terminal.role, terminal.net))
    devices = [Device(name, models[name], tuple(found)) for name, found in pins.items()]
    return Netlist(tuple(cell.ports), tuple(devices))


# ----------------------------------------------------------------------------
# Matching drawn and extracted netlists
# ----------------------------------------------------------------------------
# Colour refinement over both netlists at once: a net starts from its port
# name (or none), a device from its model, and each round a net takes the
# colours of the device terminals on it and a device the colours of its
# nets. Nets and devices of one final colour are then paired; more than one
# pair per colour means the two are interchangeable in the circuit (the
# halves of a pair are told apart by their port labels).

def _nets(netlist):
    return sorted({net for device in netlist.devices for _, net in device.pins})


def refine(drawn, extracted):
    """Maps of drawn nets and devices to extracted ones."""
    sides = {"d": drawn, "e": extracted}
    net_colour = {}
    device_colour = {}
    for side, netlist in sides.items():
        for net in _nets(netlist):
            net_colour[(side, net)] = ("port", net) if net in netlist.ports else ("net",)
        for device in netlist.devices:
            device_colour[(side, device.name)] = (device.model,)

    classes = 0
    for _ in range(sum(len(_nets(n)) + len(n.devices) for n in sides.values()) + 1):
        table = {}
        new_devices = {}
        for side, netlist in sides.items():
            for device in netlist.devices:
                key = (device_colour[(side, device.name)],
                       tuple(sorted((role, net_colour[(side, net)]) for role, net in device.pins)))
                new_devices[(side, device.name)] = table.setdefault(("d", key), len(table))
        on_net = collections.defaultdict(list)
        for side, netlist in sides.items():
            for device in netlist.devices:
                for role, net in device.pins:
                    on_net[(side, net)].append((new_devices[(side, device.name)], role))
        new_nets = {}
        for key, colour in net_colour.items():
            signature = (colour, tuple(sorted(on_net[key])))
            new_nets[key] = table.setdefault(("n", signature), len(table))
        device_colour, net_colour = new_devices, new_nets
        count = len(set(new_devices.values())) + len(set(new_nets.values()))
        if count == classes:
            break
        classes = count

    def pair(colours, what):
        groups = collections.defaultdict(lambda: ([], []))
        for (side, name), colour in colours.items():
            groups[colour][0 if side == "d" else 1].append(name)
        mapping = {}
        for colour, (left, right) in groups.items():
            if len(left) != len(right):
                shown = (left or right)[0]
                raise WiringError(f"{what} {shown}: {len(left)} drawn and {len(right)} "
                                  f"extracted with the same connections")
            mapping.update(zip(sorted(left), sorted(right)))
        return mapping

    return pair(net_colour, "net"), pair(device_colour, "device")


# ----------------------------------------------------------------------------
# Sensed deck
# ----------------------------------------------------------------------------

def _node(instance, node, ports):
    if node.lower() in ("0", "gnd"):
        return "0"
    if node in ports:
        return ports[node]
    return f"{instance}_{node}"


def sensed(cell, instance, nets):
    """CELL flattened under INSTANCE, with a 0 V source at each terminal and port.

    Returns the cards and a map of source name to Source: kind 'terminal'
    (current into the device) or 'port' (current into the cell).
    """
    if len(nets) != len(cell.ports):
        raise WiringError(f"{instance}: {len(nets)} nets for {len(cell.ports)} ports of {cell.name}")
    lines = []
    sources = {}
    inner = {}
    for port, outer in zip(cell.ports, nets):
        node = f"{instance}_{port}"
        source = f"vp_{instance}_{port}".lower()
        lines.append(f"{source} {outer} {node} dc 0")
        sources[source] = Source("port", instance, port, None, port)
        inner[port] = node

    devices = collections.OrderedDict()
    for terminal in cell.terminals:
        devices.setdefault(terminal.device, []).append(terminal)
    cards = {card.split()[0]: card for card in cell.cards}
    for card in cell.cards:
        fields = card.split()
        name = fields[0]
        if name[0].lower() == "x":
            continue
        nodes = [_node(instance, node, inner) for node in fields[1:3]]
        lines.append(" ".join([f"{name[0]}{instance}_{name[1:]}", *nodes, *fields[3:]]))
    for device, terminals in devices.items():
        fields = cards[device].split()
        settings = [field for field in fields if "=" in field]
        model = terminals[0].model
        nodes = []
        for index, terminal in enumerate(terminals):
            outer = _node(instance, terminal.node, inner)
            if terminal.role is None:
                nodes.append(outer)
                continue
            node = f"s_{instance}_{device[1:]}_{index}".lower()
            source = f"vs_{instance}_{device[1:]}_{index}".lower()
            lines.append(f"{source} {outer} {node} dc 0")
            sources[source] = Source("terminal", instance, device, terminal.role, terminal.net)
            nodes.append(node)
        lines.append(" ".join([f"x{instance}_{device[1:]}", *nodes, model, *settings]))
    return lines, sources


def print_lines(state, sources):
    lines = []
    for index, source in enumerate(sources):
        lines.append(f"let w{index} = i({source})")
        lines.append(f'echo "{TAG} {state} {source} $&w{index}"')
    return lines


def parse_currents(text, sources, states):
    """Current of every source in every state, from tagged output rows."""
    found = {}
    for line, fields in spice.closed_rows(text, TAG, WiringError):
        if len(fields) != 3:
            raise WiringError(f"line {line}: expected state, source and current")
        state, source, value = fields
        if state not in states or source not in sources:
            raise WiringError(f"line {line}: unknown state or source {state} {source}")
        found[(state, source)] = spice.number(value, f"line {line}", WiringError)
    missing = [(state, source) for state in states for source in sources
               if (state, source) not in found]
    if missing:
        raise WiringError(f"no current printed for {len(missing)} sources, "
                          f"first {missing[0][1]} in {missing[0][0]}")
    return found


# ----------------------------------------------------------------------------
# Bench deck
# ----------------------------------------------------------------------------
# The drawn cells in one chain: the bias cell feeds a buffer, whose input
# pair is driven at the buffer's levels in both states, and whose tail
# current flows through the termination. Each net then carries the largest
# current that the cells drive into one another.

CHAIN = (
    ("xbias", "zt_bias_1",   {"VBIAS": "vbias", "VCC": "vcc", "VEE": "0"}),
    ("xbuf",  "zt_buf_1",    {"A": "a", "AN": "an", "Y": "y", "YN": "yn",
                              "VBIAS": "vbias", "VCC": "vcc", "VEE": "0"}),
    ("xterm", "zt_term50_1", {"A": "y", "AN": "yn", "VBIAS": "vbias", "VCC": "vcc", "VEE": "0"}),
)
STATES = ("high", "low")
GMIN   = 1e-12

# Drawn cells that the chain does not hold yet, with the reason. The bench
# prints and drops each before it builds the deck, and each stands in
# signoff/pending.
NOT_CHAINED = {
    "zt_pdly_1": "the bench reads no MOS device: Magic extracts each finger of a "
                 "cascode or switch as a device of its own, where the layout has one PCell",
}


def deck(header, cells):
    """The chain of CELLS (name: Cell), every terminal sensed, in both input states."""
    names = [name for _, name, _ in CHAIN]
    if sorted(cells) != sorted(names):
        raise WiringError(f"the chain holds {sorted(names)}, the drawn cells are {sorted(cells)}")
    body = []
    sources = {}
    owner = {}
    for instance, name, nets in CHAIN:
        cell = cells[name]
        missing = [port for port in cell.ports if port not in nets]
        if missing:
            raise WiringError(f"{instance}: ports {missing} of {name} are not connected")
        lines, found = sensed(cell, instance, [nets[port] for port in cell.ports])
        body.extend(lines)
        sources.update(found)
        owner.update({source: instance for source in found})
    control = ["op", *print_lines("high", sources),
               "let low = v(a) - 0.3", "let high = v(a)",
               "alter va dc = $&low", "alter van dc = $&high",
               "op", *print_lines("low", sources), f'echo "{TAG} end"']
    text = "\n".join([
        "* wiring  drawn cells in a chain, every device terminal sensed",
        header,
        "vsupply vcc 0 dc {vdd}",
        "va a 0 dc {vdd}",
        "van an 0 dc {vdd-0.3}",
        *body,
        f".option gmin={GMIN:g}",
        ".control", *control, ".endc", ".end", ""])
    return text, sources, owner



def instance_currents(currents, sources, instance):
    """Currents of one instance in mA: {state: {(device, role, net): I}} for
    terminals, and {state: {port: I}} for ports."""
    terminals = collections.defaultdict(dict)
    ports = collections.defaultdict(dict)
    for (state, name), value in currents.items():
        source = sources[name]
        if source.instance != instance:
            continue
        if source.kind == "port":
            ports[state][source.device] = value * 1e3
        else:
            key = (source.device, source.role, source.net)
            terminals[state][key] = terminals[state].get(key, 0.0) + value * 1e3
    if not terminals:
        raise WiringError(f"no currents for instance {instance}")
    return dict(terminals), dict(ports)


# ----------------------------------------------------------------------------
# Current bounds
# ----------------------------------------------------------------------------
# A graph holds one drawn net: its wire pieces and cut arrays, the device
# terminals they land on, and the rail body of a joined net. Each node
# draws a current from the net (a terminal: the current into the device; a
# wire that is a port's pin: minus the current into the cell; the rail:
# whatever balances the rest). Taking a wire or array out splits the graph;
# the current through it is at most what the parts beyond it draw. Where
# one part meets it twice there is a loop, and the bound is all the current
# that the net carries.

def bounds(graph, drawn):
    """Largest current (mA) through each wire and cut node of GRAPH.

    DRAWN gives the current each node draws from the net; a rail node
    takes the balance. A node inside loops is bounded together with
    every loop through it: whatever enters that group.
    """
    import networkx

    whole = networkx.Graph()
    whole.add_nodes_from(range(len(graph.nodes)))
    whole.add_edges_from(graph.edges)
    if not networkx.is_connected(whole):
        raise WiringError(f"net {graph.label}: the drawn wires do not join all its terminals")
    rails = [index for index, node in enumerate(graph.nodes) if node.kind == "rail"]
    if len(rails) > 1:
        raise WiringError(f"net {graph.label}: more than one rail body")
    load = [drawn.get(index, 0.0) for index in range(len(graph.nodes))]
    if rails:
        load[rails[0]] = -sum(value for index, value in enumerate(load) if index != rails[0])
    blocks = [block for block in networkx.biconnected_components(whole) if len(block) > 2]

    found = {}
    for index, node in enumerate(graph.nodes):
        if node.kind not in ("wire", "cuts"):
            continue
        group = {index}
        for block in blocks:
            if index in block:
                group |= block
        through = sum(max(load[member], 0.0) for member in group)
        rest = whole.subgraph(set(whole) - group)
        for part in networkx.connected_components(rest):
            through += max(sum(load[member] for member in part), 0.0)
        found[index] = through
    return found


def judge(cell_name, graphs, terminal_map, currents, ports):
    """Items of one cell over every state.

    TERMINAL_MAP takes a drawn terminal key (device, role, net) to the
    extracted one; CURRENTS and PORTS are instance_currents' two maps.
    """
    items = []
    for graph in graphs:
        worst = {}
        for state, found in currents.items():
            drawn = {}
            for index, node in enumerate(graph.nodes):
                if node.kind == "terminal":
                    key = terminal_map.get(node.key)
                    if key is None or key not in found:
                        raise WiringError(f"{cell_name}: no current for terminal {node.key}")
                    drawn[index] = found[key]
                elif node.kind == "wire" and node.key:
                    if node.key not in ports.get(state, {}):
                        raise WiringError(f"{cell_name}: no current for port {node.key}")
                    drawn[index] = -ports[state][node.key]
            for index, value in bounds(graph, drawn).items():
                worst[index] = max(worst.get(index, 0.0), value)
        for index, current in worst.items():
            node = graph.nodes[index]
            if node.kind == "wire":
                capacity = capacity_wire(node.layer, node.size)
            else:
                capacity = capacity_cuts(node.layer, node.size)
            items.append(Item(cell_name, graph.label, node.layer, node.size, current, capacity,
                              node.where))
    return items


def terminal_map(net_map, device_map, extracted):
    """Drawn terminal keys (device, role, net) to extracted ones."""
    pins = {device.name: device.pins for device in extracted.devices}
    drawn_net = {e: d for d, e in net_map.items()}
    mapping = {}
    for drawn_device, extracted_device in device_map.items():
        for role, net in pins[extracted_device]:
            mapping[(drawn_device, role, drawn_net[net])] = (extracted_device, role, net)
    return mapping


def margin(item):
    return item.capacity - item.current


def worst(items):
    """The item with the least margin."""
    if not items:
        raise WiringError("no wiring items to judge")
    return min(items, key=margin)


def over_limit(items):
    """Nets with any item above its limit."""
    return sorted({(item.cell, item.net) for item in items if margin(item) < 0})
