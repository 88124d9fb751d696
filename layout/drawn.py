# Matching and supply figures of the drawn core
#
# usage: drawn.py GDS [CELL] [--temp C] [--res typ|wcs|bcs]
# Prints name = number lines and a verdict against the project's limits; exit 2 when the
# layout cannot be measured.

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

CENTROID_LIMIT = 1.0
DROP_LIMIT_MV = 0.2
ARRAYS = ("nunit", "punit", "mirror")

# Sheet resistances (Ohm per square) and via resistances (Ohm per cut) of the kit's Magic
# extraction rules, ihp-sg13g2-extract.tech in libs.tech/magic: the typical set and the
# high-end and low-end corner sets. The typical set equals the RPSQ and RPV values of the
# kit's parasitics/itf/sg13g2_typ.itf.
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

# The kit gives no temperature coefficient for its metals, so the sheets are scaled by that of
# bulk aluminium, 0.0039/K from 27 C, and the corner's temperature enters through it.
ALUMINIUM_TC = 0.0039

# Conductors bottom to top with their GDS layers, and the cut between each and the next
METALS = [("metal1", (8, 0)), ("metal2", (10, 0)), ("metal3", (30, 0)), ("metal4", (50, 0)),
          ("metal5", (67, 0)), ("topmetal1", (126, 0)), ("topmetal2", (134, 0))]
CUTS = [("via1", (19, 0)), ("via2", (29, 0)), ("via3", (49, 0)), ("via4", (66, 0)),
        ("topvia1", (125, 0)), ("topvia2", (133, 0))]
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
LABELS = [(134, 25), (126, 25), (67, 25)]

# Currents at VCTRL 0.9 V (A), design values. Every VNU and VPU unit carries I_U/32, the
# bank's outputs sum to IOUT into S and share it equally, each diode unit runs at the density
# of its outputs, and the rectifier devices on a supply carry their design currents: the
# inverter's source and sink 4 uA, the fold device and each turn-down copy 3.1 uA at the
# peak, the PMOS follower 3.1 uA.
I_U = 2e-6
IOUT = 64e-6
CELL_CURRENTS = [
    (r"^nunit_(?!dummy)", I_U / 32),
    (r"^punit_(?!dummy)", I_U / 32),
    (r"^pmos_w8_l2$", 4e-6),
    (r"^nmos_w5_l2$", 4e-6),
    (r"^pmos_w4_l2$", 3.1e-6),
    (r"^pmos_w8_l0p25$", 3.1e-6 / 4),
]


class LayoutError(Exception):
    pass


def load(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    cell = layout.cell(name) if name else (layout.top_cells()[0] if len(layout.top_cells()) == 1 else None)
    if cell is None:
        raise LayoutError(f"{path} has no cell {name}" if name else f"{path} has no single top cell")
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def centroids(layout, cell):
    """Offset (um) of every array device's centroid from its array's centre."""
    dbu = layout.dbu
    members = {}
    for instance in cell.each_inst():
        match = re.match(r"^(" + "|".join(ARRAYS) + r")_(.+)$", instance.cell.name)
        if not match:
            continue
        box = instance.bbox()
        centre = ((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)
        members.setdefault(match.group(1), {}).setdefault(match.group(2), []).append((centre, box))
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
    """Metal of one net, found from its label on the top metal and grown through the cuts."""
    dbu = layout.dbu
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
    return net, net_cuts, point


def loads(layout, cell, net_m1):
    """Source and drain contacts of devices on the net, with the current each takes (A)."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    gates = activ & region(layout, cell, GATPOLY)
    terminals = (activ.interacting(gates) - gates)
    contacts = region(layout, cell, CONT) & terminals & net_m1
    result = []
    mirror = {}
    for instance in cell.each_inst():
        name = instance.cell.name
        current = 0.0
        for pattern, value in CELL_CURRENTS:
            if re.search(pattern, name):
                current = value
        if name.startswith("mirror_") and "dummy" not in name:
            mirror[instance] = instance.bbox()
        if current == 0.0:
            continue
        inside = contacts & db.Region(instance.bbox())
        if not inside.is_empty():
            result.append((inside, current, name.startswith(ARRAYS)))
    outputs = [instance for instance in mirror if instance.cell.name.startswith("mirror_Mo")]
    for instance, box in mirror.items():
        inside = contacts & db.Region(box)
        if not inside.is_empty() and outputs:
            result.append((inside, IOUT / len(outputs), True))
    return result


def solve(resistors, nodes, currents, ground):
    """Node voltages of a resistor network, one node grounded; currents drawn out of nodes."""
    index = {node: number for number, node in enumerate(n for n in nodes if n != ground)}
    size = len(index)
    matrix = numpy.zeros((size, size))
    for a, b, resistance in resistors:
        g = 1.0 / max(resistance, 1e-6)
        for x, y in ((a, b), (b, a)):
            if x in index:
                matrix[index[x], index[x]] += g
                if y in index:
                    matrix[index[x], index[y]] -= g
    vector = numpy.zeros(size)
    for node, current in currents.items():
        if node in index:
            vector[index[node]] -= current
    return matrix, index, vector


def supply(layout, cell, name, corner, temperature):
    dbu = layout.dbu
    sheets = SHEETS[corner]
    scale = 1.0 + ALUMINIUM_TC * (temperature - 27.0)
    net, net_cuts, pin = supply_net(layout, cell, name)
    groups = loads(layout, cell, net[0])
    if not groups:
        raise LayoutError(f"no device contacts on {name}")

    tech = pex.RExtractorTech()
    geometry = {}
    for level, (label, pair) in enumerate(METALS):
        conductor = pex.RExtractorTechConductor()
        conductor.layer = level
        conductor.resistance = sheets[label] * scale
        conductor.algorithm = pex.Algorithm.SquareCounting
        tech.add_conductor(conductor)
        geometry[level] = net[level]
    for level, (label, pair) in enumerate(CUTS):
        via = pex.RExtractorTechVia()
        via.cut_layer = 100 + level
        via.bottom_conductor = level
        via.top_conductor = level + 1
        # Ohm um2 over the drawn cut of 0.19 um (TopVia1 0.42 um, TopVia2 0.9 um)
        side = {"topvia1": 0.42, "topvia2": 0.9}.get(label, 0.19)
        via.resistance = sheets[label] * scale * side * side
        tech.add_via(via)
        geometry[100 + level] = net_cuts[level]

    # Ports: the pin on the top metal, then each contact of each load
    ports = [pin]
    port_currents = [0.0]
    port_units = [False]
    contact_resistance = sheets["cont"] * scale
    for contacts, current, unit in groups:
        count = contacts.count()
        for polygon in contacts.each():
            box = polygon.bbox()
            ports.append(box.center())
            port_currents.append(current / count)
            port_units.append(unit)
    pin_level = max(level for level, region_ in enumerate(net) if region_.interacting(
        db.Region(db.Box(pin.x - 1, pin.y - 1, pin.x + 1, pin.y + 1))).count())
    vertex_ports = {0: ports[1:], pin_level: [pin]}
    network = pex.RNetExtractor(dbu).extract(tech, geometry, vertex_ports, {})

    # Node of each port, and the network's resistors
    port_node = {}
    nodes = set()
    for node in network.each_node():
        nodes.add(node.object_id())
        if node.type() == pex.RNode.VertexPort:
            key = (node.layer(), node.port_index())
            port_node[key] = node.object_id()
    resistors = []
    for element in network.each_element():
        resistors.append((element.a().object_id(), element.b().object_id(), element.resistance()))
    ground = port_node.get((pin_level, 0))
    if ground is None:
        raise LayoutError(f"the {name} pin is not in the extracted network")

    # Each contact's current flows through its contact resistance into the network.
    currents = {}
    missing = 0
    for number in range(1, len(ports)):
        node = port_node.get((0, number - 1))
        if node is None:
            missing += 1
            continue
        currents[node] = currents.get(node, 0.0) + port_currents[number]
    if missing:
        raise LayoutError(f"{missing} contacts on {name} are not joined to its pin")
    matrix, index, vector = solve(resistors, nodes, currents, ground)
    voltages = numpy.linalg.solve(matrix, vector) if len(index) else numpy.zeros(0)

    # Worst resistance from the pin to a unit's source, and the worst drop there with every
    # load drawing its current
    worst_resistance = 0.0
    worst_drop = 0.0
    inverse_columns = {}
    for number in range(1, len(ports)):
        node = port_node[(0, number - 1)]
        if node not in index or not port_units[number]:
            continue
        worst_drop = max(worst_drop, abs(voltages[index[node]]) + port_currents[number] * contact_resistance)
    load_nodes = sorted({port_node[(0, number - 1)] for number in range(1, len(ports)) if port_units[number]} & set(index))
    if load_nodes:
        unit = numpy.zeros((len(index), len(load_nodes)))
        for column, node in enumerate(load_nodes):
            unit[index[node], column] = 1.0
        response = numpy.linalg.solve(matrix, unit)
        for column, node in enumerate(load_nodes):
            if response[index[node], column] > worst_resistance:
                worst_resistance = response[index[node], column]
                worst_at = [ports[number] for number in range(1, len(ports)) if port_node[(0, number - 1)] == node][0]
        print(f"supply {name}: worst load at ({worst_at.x * dbu:.2f}, {worst_at.y * dbu:.2f}) um")
    total = sum(current for contacts, current, unit in groups)
    return worst_resistance + contact_resistance, worst_drop, total, len(groups)


def main(arguments):
    parser = argparse.ArgumentParser(prog="drawn.py")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--res", choices=sorted(SHEETS), default="typ")
    try:
        options = parser.parse_args(arguments)
    except SystemExit:
        return 2
    try:
        layout, cell = load(options.gds, options.cell)
        print(f"drawn: {options.gds}, cell {cell.name}, {options.res} sheets at {options.temp:g} C")
        offsets = centroids(layout, cell)
        for device in sorted(offsets):
            print(f"centroid_um_{device} = {offsets[device]:.3f}")
        worst = max(offsets.values())
        print(f"centroid_um = {worst:.3f}")
        drops = []
        for name in ("VDD", "VSS"):
            resistance, drop, total, count = supply(layout, cell, name, options.res, options.temp)
            print(f"supply {name}: {count} devices drawing {total * 1e6:.1f} uA")
            print(f"r_{name.lower()}_ohm = {resistance:.2f}")
            print(f"drop_{name.lower()}_mv = {drop * 1e3:.4f}")
            drops.append(drop * 1e3)
        print(f"drop_mv = {max(drops):.4f}")
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    good = worst <= CENTROID_LIMIT and max(drops) <= DROP_LIMIT_MV
    print(f"drawn {'pass' if good else 'fail'}: worst centroid {worst:.3f} um (at most {CENTROID_LIMIT:g}), "
          f"worst supply drop {max(drops):.4f} mV (at most {DROP_LIMIT_MV:g})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
