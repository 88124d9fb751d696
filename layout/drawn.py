# Drawn core matching and supplies

import argparse
import math
import os
import re
import sys

# one thread for the solver, on a shared machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy
import klayout.db as db
import klayout.pex as pex

from coupling import subcircuit
from rules import LayoutError, load, region

ARRAYS = ("nunit", "punit", "mirror")

# Sheet resistances (Ohm per square) and via resistances (Ohm per cut) of the kit's Magic
# extraction rules, ihp-sg13g2-extract.tech in libs.tech/magic: the typical set and the
# corner sets that a corner's res setting names. The typical set equals the RPSQ and RPV
# values of the kit's parasitics/itf/sg13g2_typ.itf. Temperature is not modelled, because
# the kit gives no temperature coefficient for its metals.
SHEETS = {
    "typ": {"metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088,
            "topmetal1": 0.018, "topmetal2": 0.011,
            "cont": 17.0, "via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0, "topvia1": 2.2, "topvia2": 1.1},
    "wcs": {"metal1": 0.135, "metal2": 0.103, "metal3": 0.103, "metal4": 0.103, "metal5": 0.103,
            "topmetal1": 0.021, "topmetal2": 0.015,
            "cont": 22.0, "via1": 20.0, "via2": 20.0, "via3": 20.0, "via4": 20.0, "topvia1": 4.0, "topvia2": 2.2},
    "bcs": {"metal1": 0.085, "metal2": 0.073, "metal3": 0.073, "metal4": 0.073, "metal5": 0.073,
            "topmetal1": 0.015, "topmetal2": 0.007,
            "cont": 8.0, "via1": 5.0, "via2": 5.0, "via3": 5.0, "via4": 5.0, "topvia1": 1.0, "topvia2": 0.5},
}

# Conductors bottom to top with their GDS layers, and the cut between each and the next
METALS = [("metal1", (8, 0)), ("metal2", (10, 0)), ("metal3", (30, 0)), ("metal4", (50, 0)),
          ("metal5", (67, 0)), ("topmetal1", (126, 0)), ("topmetal2", (134, 0))]
CUTS = [("via1", (19, 0)), ("via2", (29, 0)), ("via3", (49, 0)), ("via4", (66, 0)),
        ("topvia1", (125, 0)), ("topvia2", (133, 0))]
CUT_SIDES = {"topvia1": 0.42, "topvia2": 0.9}
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
LABELS = [(134, 25), (126, 25), (67, 25), (8, 25)]

# Design currents at VCTRL 0.9 V (A). Every VNU and VPU unit carries I_U/32 with I_U = 2 uA.
# Segment k of the weight mirror carries W_k (0.9 V - V_k) / (4 R_U) in its outputs, shared
# over its output units, with R_U = 66.7 kOhm and the design knees V_k below, and
# each of its diode units carries the current of one output unit. Rectifier devices on a
# supply carry their own design currents: the inverter's source and sink 3 uA, the fold
# device 3.1 uA and each turn-down copy a quarter of it, the PMOS follower 3.1 uA. The
# rectifier cells are named by their size, so this table must follow the netlist's sizes.
I_U = 2e-6
R_U = 66.7e3
WEIGHTS = (3.113, 2.421, 4.306, 7.657, 13.62, 24.22)
KNEES = (0.06667, 0.23333, 0.36667, 0.5, 0.63333, 0.76667)
RECTIFIER_CURRENTS = [
    (r"^pmos_w6_l2$", 3e-6),
    (r"^nmos_w5_l2$", 3e-6),
    (r"^pmos_w4_l2$", 3.1e-6),
    (r"^pmos_w8_l0p25$", 3.1e-6 / 4),
]


def segment_current(k):
    return WEIGHTS[k - 1] * (0.9 - KNEES[k - 1]) / (4 * R_U)


def netlist_devices(path, name):
    """Number of MOS devices in subcircuit name of an extracted netlist."""
    try:
        ports, elements = subcircuit(path, name)
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    except ValueError as error:
        raise LayoutError(str(error))
    mos = re.compile(r"sg13_(lv|hv)_[np]mos")
    return sum(1 for words in elements
               if words[0].lower().startswith("x") and any(mos.fullmatch(word) for word in words))


def tiles(cell):
    """Array tiles of the top cell: array, device, instance."""
    for instance in cell.each_inst():
        match = re.match(r"^(" + "|".join(ARRAYS) + r")_(.+)$", instance.cell.name)
        if match:
            yield match.group(1), match.group(2), instance


def centroids(layout, cell):
    """Offset (um) of every array device's centroid from its array's centre."""
    dbu = layout.dbu
    members = {}
    for array, device, instance in tiles(cell):
        box = instance.bbox()
        centre = ((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)
        members.setdefault(array, {}).setdefault(device, []).append((centre, box))
    if not members:
        raise LayoutError(f"no array tiles ({', '.join(ARRAYS)}) in {cell.name}")
    offsets = {}
    for array, devices in members.items():
        outline = db.Box()
        for placed in devices.values():
            for centre, box in placed:
                outline += box
        centre_x = (outline.left + outline.right) / 2 * dbu
        centre_y = (outline.bottom + outline.top) / 2 * dbu
        for device, placed in devices.items():
            if device == "dummy":
                continue
            x = sum(point[0] for point, box in placed) / len(placed)
            y = sum(point[1] for point, box in placed) / len(placed)
            offsets[f"{array}_{device}"] = math.hypot(x - centre_x, y - centre_y)
    return offsets


def supply_net(layout, cell, name):
    """Metal of one net, found from its label and grown through the cuts."""
    metals = [region(layout, cell, pair) for label, pair in METALS]
    cuts = [region(layout, cell, pair) for label, pair in CUTS]
    points = []
    for pair in LABELS:
        index = layout.find_layer(*pair)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string == name:
                points.append((pair, shape.text.trans.disp))
    if not points:
        raise LayoutError(f"no label {name} in {cell.name}")
    pair, point = points[0]
    level = [p for label, p in METALS].index((pair[0], 0))
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    net = [db.Region() for metal in metals]
    net[level] = metals[level].interacting(probe)
    if net[level].is_empty():
        raise LayoutError(f"label {name} lies on no metal")
    while True:
        grown = False
        for level in range(len(metals)):
            touching = db.Region()
            if level > 0:
                touching += cuts[level - 1].interacting(net[level - 1])
            if level < len(cuts):
                touching += cuts[level].interacting(net[level + 1])
            found = metals[level].interacting(touching) + net[level]
            found.merge()
            if found.area() > net[level].area():
                net[level] = found
                grown = True
        if not grown:
            break
    net_cuts = [cuts[level].interacting(net[level]).interacting(net[level + 1]) for level in range(len(cuts))]
    return net, net_cuts, point, level_of(net, point)


def level_of(net, point):
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return max(level for level, shapes in enumerate(net) if not shapes.interacting(probe).is_empty())


def unit_box(instance):
    """Outline of the unit in a tile: its child placed at the tile's origin."""
    for child in instance.cell.each_inst():
        if child.trans.disp == db.Vector(0, 0):
            return child.bbox().transformed(instance.trans)
    return instance.bbox()


def loads(layout, cell, net_m1):
    """Contacts of the devices on a net that draw current, with the current and whether they
    belong to a unit of an array."""
    activ = region(layout, cell, ACTIV)
    gates = activ & region(layout, cell, GATPOLY)
    terminals = activ.interacting(gates) - gates
    contacts = region(layout, cell, CONT) & terminals & net_m1

    # Output units of each mirror segment share its current.
    outputs = {}
    for array, device, instance in tiles(cell):
        match = re.fullmatch(r"Mo(\d)", device)
        if array == "mirror" and match:
            outputs[int(match.group(1))] = outputs.get(int(match.group(1)), 0) + 1

    result = []
    for instance in cell.each_inst():
        name = instance.cell.name
        match = re.match(r"^(" + "|".join(ARRAYS) + r")_(.+)$", name)
        current = 0.0
        box = instance.bbox()
        if match and match.group(2) != "dummy":
            array, device = match.groups()
            box = unit_box(instance)
            segment = re.fullmatch(r"M[od](\d)", device)
            if array in ("nunit", "punit"):
                current = I_U / 32
            elif segment and int(segment.group(1)) in outputs:
                k = int(segment.group(1))
                current = segment_current(k) / outputs[k]
        elif not match:
            for pattern, value in RECTIFIER_CURRENTS:
                if re.search(pattern, name):
                    current = value
        if current == 0.0:
            continue
        inside = contacts & db.Region(box)
        if not inside.is_empty():
            result.append((inside, current, bool(match)))
    return result


class Laplacian:
    """Conductance matrix of a resistor network with its ground removed, solved by conjugate
    gradients, because the supply networks hold tens of thousands of nodes."""

    def __init__(self, size, ends):
        self.size = size
        first = numpy.array([a for a, b, g in ends], dtype=int)
        second = numpy.array([b for a, b, g in ends], dtype=int)
        conductance = numpy.array([g for a, b, g in ends])
        self.diagonal = numpy.zeros(size)
        for this in (first, second):
            inner = this >= 0
            self.diagonal += numpy.bincount(this[inner], conductance[inner], size)
        both = (first >= 0) & (second >= 0)
        self.first, self.second, self.conductance = first[both], second[both], conductance[both]

    def product(self, vector):
        result = self.diagonal * vector
        result -= numpy.bincount(self.first, self.conductance * vector[self.second], self.size)
        result -= numpy.bincount(self.second, self.conductance * vector[self.first], self.size)
        return result

    def solve(self, vector, tolerance=1e-12, limit=200000):
        if self.size == 0:
            return numpy.zeros(0)
        if numpy.any(self.diagonal <= 0):
            raise LayoutError("a piece of the supply network is joined to nothing")
        solution = numpy.zeros(self.size)
        residual = vector.copy()
        scaled = residual / self.diagonal
        direction = scaled.copy()
        product = residual @ scaled
        target = tolerance * numpy.linalg.norm(vector)
        for step in range(limit):
            if numpy.linalg.norm(residual) <= target:
                return solution
            applied = self.product(direction)
            length = product / (direction @ applied)
            solution += length * direction
            residual -= length * applied
            scaled = residual / self.diagonal
            next_product = residual @ scaled
            direction = scaled + (next_product / product) * direction
            product = next_product
        raise LayoutError(f"the supply network did not converge in {limit} steps")


def supply(layout, cell, name, corner):
    """Worst drop at a unit's source with every load drawing its current (V), the resistance
    from the pin to that source (Ohm), the total current (A) and the number of loads."""
    dbu = layout.dbu
    sheets = SHEETS[corner]
    net, net_cuts, pin, pin_level = supply_net(layout, cell, name)
    groups = loads(layout, cell, net[0])
    if not groups:
        raise LayoutError(f"no device contacts on {name}")

    tech = pex.RExtractorTech()
    geometry = {}
    for level, (label, pair) in enumerate(METALS):
        conductor = pex.RExtractorTechConductor()
        conductor.layer = level
        conductor.resistance = sheets[label]
        conductor.algorithm = pex.Algorithm.SquareCounting
        tech.add_conductor(conductor)
        geometry[level] = net[level]
    for level, (label, pair) in enumerate(CUTS):
        via = pex.RExtractorTechVia()
        via.cut_layer = 100 + level
        via.bottom_conductor = level
        via.top_conductor = level + 1
        # Ohm um2 over the drawn cut
        side = CUT_SIDES.get(label, 0.19)
        via.resistance = sheets[label] * side * side
        tech.add_via(via)
        geometry[100 + level] = net_cuts[level]

    # Ports on Metal1: each contact of each load, then the pin if it lies on Metal1 too
    ports = []
    for contacts, current, unit in groups:
        count = contacts.count()
        for polygon in contacts.each():
            ports.append((polygon.bbox().center(), current / count, unit))
    vertex_ports = {0: [point for point, current, unit in ports]}
    pin_key = (pin_level, len(vertex_ports.get(pin_level, [])))
    vertex_ports.setdefault(pin_level, []).append(pin)
    network = pex.RNetExtractor(dbu).extract(tech, geometry, vertex_ports, {})

    port_node = {}
    nodes = set()
    for node in network.each_node():
        nodes.add(node.object_id())
        if node.type() == pex.RNode.VertexPort:
            port_node[(node.layer(), node.port_index())] = node.object_id()
    ground = port_node.get(pin_key)
    if ground is None:
        raise LayoutError(f"the {name} pin is not in the extracted network")
    missing = sum(1 for number in range(len(ports)) if (0, number) not in port_node)
    if missing:
        raise LayoutError(f"{missing} contacts on {name} are not joined to its pin")

    # Nodal equations with the pin grounded; loads draw current out of their nodes.
    index = {node: number for number, node in enumerate(sorted(nodes - {ground}))}
    ends = []
    for element in network.each_element():
        a, b = element.a().object_id(), element.b().object_id()
        ends.append((index.get(a, -1), index.get(b, -1), 1.0 / max(element.resistance(), 1e-6)))
    laplacian = Laplacian(len(index), ends)
    vector = numpy.zeros(len(index))
    for number, (point, current, unit) in enumerate(ports):
        node = port_node[(0, number)]
        if node in index:
            vector[index[node]] -= current
    voltages = laplacian.solve(vector)

    # Worst unit contact: the largest drop, and its resistance to the pin
    contact = sheets["cont"]
    worst_drop = -1.0
    worst = None
    for number, (point, current, unit) in enumerate(ports):
        node = port_node[(0, number)]
        if unit:
            voltage = abs(voltages[index[node]]) if node in index else 0.0
            if voltage + current * contact > worst_drop:
                worst_drop = voltage + current * contact
                worst = (node, point)
    node, point = worst
    resistance = 0.0
    if node in index:
        column = numpy.zeros(len(index))
        column[index[node]] = 1.0
        resistance = laplacian.solve(column)[index[node]]
    print(f"supply {name}: worst unit source at ({point.x * dbu:.2f}, {point.y * dbu:.2f}) um")
    total = sum(current for contacts, current, unit in groups)
    return resistance + contact, worst_drop, total, len(groups)


def main(arguments):
    parser = argparse.ArgumentParser(prog="drawn.py")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--res", choices=sorted(SHEETS), default="typ")
    parser.add_argument("--netlist", help="extracted netlist that must hold the layout's MOS devices")
    try:
        options = parser.parse_args(arguments)
    except SystemExit:
        return 2
    try:
        layout, cell = load(options.gds, options.cell)
        print(f"drawn: {options.gds}, cell {cell.name}, {options.res} sheets")

        # Check that the netlist is this layout's
        if options.netlist:
            gates = (region(layout, cell, ACTIV) & region(layout, cell, GATPOLY)).count()
            devices = netlist_devices(options.netlist, cell.name)
            print(f"drawn: {gates} gates drawn, {devices} MOS devices in {options.netlist}")
            if gates != devices:
                raise LayoutError(f"{options.netlist} is not the netlist of {options.gds}")

        # Centroids
        offsets = centroids(layout, cell)
        for device in sorted(offsets):
            print(f"centroid_um_{device} = {offsets[device]:.3f}")
        worst = max(offsets, key=offsets.get)
        print(f"drawn: worst centroid {worst}")
        print(f"centroid_um = {offsets[worst]:.3f}")

        # Supplies
        drops = []
        for name in ("VDD", "VSS"):
            resistance, drop, total, count = supply(layout, cell, name, options.res)
            print(f"supply {name}: {count} devices drawing {total * 1e6:.1f} uA")
            print(f"r_{name.lower()}_ohm = {resistance:.2f}")
            print(f"drop_{name.lower()}_mv = {drop * 1e3:.4f}")
            drops.append(drop * 1e3)
        print(f"drop_mv = {max(drops):.4f}")
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
