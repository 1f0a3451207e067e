# ============================================================================
# wiring_layout.py  Drawn nets of a cell as graphs of wires, cuts and terminals
# ============================================================================
#
# Reads one cell's GDS with klayout.db. Nets are traced on a flattened copy
# through Metal1 to TopMetal1 and their vias, but not through Cont, which
# below would join the two ends of a resistor. Wire pieces and cut arrays
# are taken from the cell's own top cell only; device cells give their
# terminal pins.

import collections
import pathlib

import klayout.db as db

from zatrim.wiring import (ROLES, TAP_CELLS, CUTS, WIRES, Device, Graph, Netlist, Node,
                           WiringError)

GDS = {
    "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_LAYERS = {
    "Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2),
    "Metal4": (50, 2), "Metal5": (67, 2), "TopMetal1": (126, 2),
}
TEXT_LAYERS = {
    "Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
    "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25),
}
DEVICE_TEXT = (63, 0)

STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
         "Via4", "Metal5", "TopVia1", "TopMetal1")
BELOW = {cut: STACK[i - 1] for i, cut in enumerate(STACK) if cut in CUTS}
ABOVE = {cut: STACK[i + 1] for i, cut in enumerate(STACK) if cut in CUTS}
BELOW["Cont"] = None
ABOVE["Cont"] = "Metal1"

# cuts closer than this belong to one array (the widest array spacing of
# Via1 to Via4 is 0.29 um)
ARRAY_GAP = 0.30


class CellShapes:
    """One cell's drawn nets, devices and port pins."""

    def __init__(self, path, name, joined=()):
        path = pathlib.Path(path)
        if not path.is_file():
            raise WiringError(f"no layout at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise WiringError(f"{path}: cannot read: {error}") from None
        self.top = self.layout.cell(name)
        if self.top is None:
            raise WiringError(f"{path}: no cell {name}")
        self.name = name
        self.joined = set(joined)
        self.dbu = self.layout.dbu
        self.devices = self._devices()
        self._trace()

    # ------------------------------------------------------------------------
    # Reading
    # ------------------------------------------------------------------------

    def _layer(self, pair):
        return self.layout.find_layer(*pair)

    def own(self, layer):
        """Shapes of LAYER drawn in the top cell itself."""
        index = self._layer(GDS[layer])
        return db.Region(self.top.shapes(index)) if index is not None else db.Region()

    def _devices(self):
        devices = []
        for number, instance in enumerate(self.top.each_inst()):
            child = self.layout.cell(instance.cell_index)
            model = child.name.split("$", 1)[0].lower()
            if model in TAP_CELLS:
                continue
            if model not in ROLES:
                raise WiringError(f"{self.name}: device cell {child.name} has no terminal rule")
            if instance.is_regular_array():
                raise WiringError(f"{self.name}: {child.name} is placed as an array")
            trans = instance.cell_inst.trans
            pins = []
            for layer, pair in PIN_LAYERS.items():
                index = self._layer(pair)
                if index is None:
                    continue
                for item in child.begin_shapes_rec(index).each():
                    pins.append((layer, item.shape().bbox().transformed(item.trans())))
            terminals = []
            for layer, box, role in self._roles(child, model, pins):
                metal = db.Region(child.begin_shapes_rec(self._layer(GDS[layer]))).merged()
                metal = metal.interacting(db.Region(box)).transformed(trans)
                terminals.append((role, layer, box.transformed(trans), metal))
            devices.append((f"{child.name}@{number}", model, terminals))
        return devices

    def _roles(self, child, model, pins):
        if model == "rppd":
            ends = [(layer, box) for layer, box in pins if layer == "Metal1"]
            if len(ends) != 2:
                raise WiringError(f"{child.name}: an rppd needs two Metal1 pins, found {len(ends)}")
            return [(layer, box, "end") for layer, box in ends]
        index = self._layer(DEVICE_TEXT)
        labels = []
        if index is not None:
            labels = [item.shape().text.transformed(item.trans())
                      for item in child.begin_shapes_rec(index).each()
                      if item.shape().is_text() and item.shape().text.string in ROLES[model]]
        roles = []
        for text in labels:
            point = db.Point(text.trans.disp.x, text.trans.disp.y)
            hits = [(layer, box) for layer, box in pins if box.contains(point)]
            if len(hits) != 1:
                raise WiringError(f"{child.name}: label {text.string} lies in {len(hits)} pins")
            roles.append((hits[0][0], hits[0][1], text.string))
        wanted = sorted(role for role in ROLES[model] if role)
        if sorted(role for _, _, role in roles) != wanted:
            raise WiringError(f"{child.name}: expected pins {wanted}, found "
                              f"{sorted(role for _, _, role in roles)}")
        return roles

    def _trace(self):
        flat = db.Layout()
        flat.dbu = self.dbu
        top = flat.create_cell(self.name)
        top.copy_tree(self.top)
        top.flatten(True)
        self._flat = flat
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
        self.regions = {}
        for layer in STACK:
            index = flat.find_layer(*GDS[layer])
            self.regions[layer] = (self.l2n.make_layer(index, layer) if index is not None
                                   else self.l2n.make_layer(layer))
        for below, cut, above in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
            self.l2n.connect(self.regions[below])
            self.l2n.connect(self.regions[below], self.regions[cut])
            self.l2n.connect(self.regions[cut], self.regions[above])
        self.l2n.connect(self.regions["TopMetal1"])
        for layer, pair in TEXT_LAYERS.items():
            index = flat.find_layer(*pair)
            if index is not None:
                text = self.l2n.make_text_layer(index, f"{layer}.text")
                self.l2n.connect(self.regions[layer], text)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.name)
        if self.circuit is None:
            raise WiringError(f"{self.name}: no circuit after net extraction")

    def net_key(self, net):
        return net.name if net.name else f"#{net.cluster_id}"

    def net_at(self, layer, box):
        net = self.l2n.probe_net(self.regions[layer], box.center().to_dtype(self.dbu))
        if net is None:
            raise WiringError(f"{self.name}: no {layer} net at {box}")
        return net

    # ------------------------------------------------------------------------
    # Netlist and pins
    # ------------------------------------------------------------------------

    def netlist(self):
        """Devices with the drawn nets of their terminals, and the labelled ports."""
        devices = []
        for name, model, terminals in self.devices:
            pins = tuple((role, self.net_key(self.net_at(layer, box)))
                         for role, layer, box, _ in terminals)
            devices.append(Device(name, model, pins))
        ports = sorted({self.net_key(net) for net in self.circuit.each_net() if net.name})
        return Netlist(tuple(ports), tuple(devices))

    def pins(self):
        """(port, layer, box) of every labelled pin shape in the top cell."""
        found = []
        for layer, pair in PIN_LAYERS.items():
            pin_index, text_index = self._layer(pair), self._layer(TEXT_LAYERS[layer])
            if pin_index is None:
                continue
            texts = []
            if text_index is not None:
                texts = [shape.text for shape in self.top.shapes(text_index).each() if shape.is_text()]
            for shape in self.top.shapes(pin_index).each():
                box = shape.bbox()
                names = {text.string for text in texts
                         if box.contains(db.Point(text.trans.disp.x, text.trans.disp.y))}
                if len(names) != 1:
                    raise WiringError(f"{self.name}: {layer} pin at {box} has labels {sorted(names)}")
                found.append((names.pop(), layer, box))
        return found

    # ------------------------------------------------------------------------
    # Graphs
    # ------------------------------------------------------------------------

    def graphs(self):
        """Graph of every net that has wires or cuts in the top cell."""
        pins = self.pins()
        terminals = collections.defaultdict(list)
        for name, model, found in self.devices:
            for role, layer, box, metal in found:
                net = self.net_key(self.net_at(layer, box))
                terminals[net].append(((name, role, net), layer, metal))

        own = {layer: self.own(layer) for layer in WIRES}
        cuts = {layer: self.own(layer) for layer in CUTS}
        graphs = []
        for net in self.circuit.each_net():
            key = self.net_key(net)
            graph = self._graph(net, key, own, cuts, terminals[key], pins)
            if graph is not None:
                graphs.append(graph)
        if not graphs:
            raise WiringError(f"{self.name}: no drawn wires in the top cell")
        return graphs

    def _graph(self, net, key, own, cuts, terminals, pins):
        nodes, regions = [], []
        band = db.Region()
        if net.name in self.joined:
            for port, layer, box in pins:
                if port == net.name:
                    band.insert(box)
        rail_parts = {}

        device_metal = collections.defaultdict(db.Region)
        for _, layer, metal in terminals:
            device_metal[layer] += metal
        for layer in WIRES:
            mine = self.l2n.shapes_of_net(net, self.regions[layer], True)
            drawn = [polygon for polygon in own[layer].each()
                     if not db.Region(polygon).interacting(mine).is_empty()]
            boxes = set()
            for polygon in drawn:
                piece = db.Region(polygon)
                # a shape inside another drawn shape, or inside the device
                # metal it lands on, adds no conductor of its own
                if any(other != polygon and db.Region(other).covering(piece).count()
                       for other in drawn):
                    continue
                if not (piece - device_metal[layer]).count():
                    continue
                if not band.is_empty():
                    inside = piece & band
                    if not inside.is_empty():
                        rail_parts[layer] = rail_parts.get(layer, db.Region()) + inside
                    piece = piece - band
                for part in piece.each():
                    if part.is_box():
                        if part.bbox() in boxes:
                            continue
                        boxes.add(part.bbox())
                    port = None
                    if net.name and net.name not in self.joined:
                        for name, pin_layer, box in pins:
                            if (name == net.name and pin_layer == layer
                                    and db.Region(part).covering(db.Region(box)).count()):
                                port = name
                    nodes.append(Node("wire", layer, None, port, _where(part.bbox(), self.dbu)))
                    regions.append({layer: db.Region(part)})

        for layer in CUTS:
            metal = "Metal1" if layer == "Cont" else layer
            drawn = cuts[layer].interacting(self.l2n.shapes_of_net(net, self.regions[metal], True))
            if drawn.is_empty():
                continue
            if not band.is_empty():
                inside = drawn.inside(band)
                if not inside.is_empty():
                    rail_parts[layer] = inside
                drawn = drawn.not_inside(band)
            arrays = drawn.sized(int(round(ARRAY_GAP / 2 / self.dbu))).merged()
            for polygon in arrays.each():
                group = drawn.interacting(db.Region(polygon))
                touches = {side: group for side in (BELOW[layer], ABOVE[layer]) if side}
                nodes.append(Node("cuts", layer, group.count(), None, _where(group.bbox(), self.dbu)))
                regions.append(touches)

        if not nodes:
            return None
        if rail_parts:
            nodes.append(Node("rail", None, None, net.name))
            regions.append(self._rail_regions(rail_parts))
        for terminal, layer, metal in terminals:
            nodes.append(Node("terminal", layer, None, terminal))
            regions.append({layer: metal})
        ports = [name for name, _, _ in pins if name == net.name and name not in self.joined]
        if ports and not any(node.key == ports[0] for node in nodes if node.kind == "wire"):
            raise WiringError(f"{self.name}: no drawn wire is the pin of {ports[0]}")

        edges = set()
        for i in range(len(nodes)):
            for j in range(i + 1, len(nodes)):
                if _touch(nodes[i], regions[i], nodes[j], regions[j]):
                    edges.add((i, j))

        sized = []
        for index, node in enumerate(nodes):
            if node.kind == "wire":
                region = regions[index][node.layer]
                box = region.bbox()
                ends = []
                for i, j in edges:
                    other = j if i == index else i if j == index else None
                    if other is not None and node.layer in regions[other]:
                        meet = regions[other][node.layer] & db.Region(box.enlarged(1, 1))
                        if not meet.is_empty():
                            ends.append(meet.bbox())
                if node.key:
                    ends.extend(_pin_ends(box))
                width = _width(region, ends)
                node = node._replace(size=round(width * self.dbu, 4))
            sized.append(node)
        return Graph(key, net.name or key, tuple(sized), frozenset(edges))

    @staticmethod
    def _rail_regions(parts):
        found = collections.defaultdict(db.Region)
        for layer, region in parts.items():
            if layer in CUTS:
                for side in (BELOW[layer], ABOVE[layer]):
                    if side:
                        found[side] += region
            else:
                found[layer] += region
        return dict(found)


def _touch(node, regions, other, other_regions):
    """Two nodes touch where they share a metal layer and their shapes meet."""
    if node.kind == "terminal" and other.kind == "terminal":
        return False
    for layer, region in regions.items():
        if layer in other_regions and region.interacting(other_regions[layer]).count():
            if node.kind == "cuts" and other.kind == "cuts":
                continue
            return True
    return False


def _where(box, dbu):
    return f"({box.left * dbu:.2f}, {box.bottom * dbu:.2f})-({box.right * dbu:.2f}, {box.top * dbu:.2f})"


def _pin_ends(box):
    """A router may land at either end of a pin: two slivers at its ends."""
    if box.height() >= box.width():
        return [db.Box(box.left, box.bottom, box.right, box.bottom + 1),
                db.Box(box.left, box.top - 1, box.right, box.top)]
    return [db.Box(box.left, box.bottom, box.left + 1, box.top),
            db.Box(box.right - 1, box.bottom, box.right, box.top)]


def _width(region, ends):
    """Width of one drawn wire across its current, in database units.

    ENDS are the boxes where neighbours meet the wire. Current between two
    ends that lie apart along x crosses the wire's height, and along y its
    width. Ends that overlap both ways pass current between layers where
    they overlap, and a wire with no two ends apart carries no current
    along itself: it is judged by its longer side. Any polygon that is not
    a box is judged by its narrowest width.
    """
    polygon = next(region.each())
    if not polygon.is_box():
        return _narrowest(region)
    box = polygon.bbox()
    widths = []
    for first in range(len(ends)):
        for second in range(first + 1, len(ends)):
            a, b = ends[first], ends[second]
            apart_x = a.right <= b.left or b.right <= a.left
            apart_y = a.top <= b.bottom or b.top <= a.bottom
            if apart_x:
                widths.append(box.height())
            if apart_y:
                widths.append(box.width())
    return min(widths) if widths else max(box.width(), box.height())


def _narrowest(region):
    """Least width of a merged region, in database units."""
    box = region.bbox()
    pairs = region.width_check(box.width() + box.height() + 1, False, db.Metrics.Projection)
    widths = [pair.distance() for pair in pairs.each()]
    if not widths:
        raise WiringError(f"a drawn wire at {box} has no width")
    return min(widths)
