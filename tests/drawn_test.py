# Drawn core and coupling measurement tests

import os
import random
import re
import subprocess
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "layout", "drawn.py")

ACTIV, GATPOLY, CONT, METAL1, OUTLINE = (1, 0), (5, 0), (6, 0), (8, 0), (235, 0)
METAL1_LABEL = (8, 25)

# Contact of a unit, relative to its tile's corner (um)
CONTACT = (0.38, 1.0)
# Design current of segment 6's one output unit (A)
SEGMENT6 = 24.22 * (0.9 - 0.76667) / (4 * 66.7e3)
TYPICAL = {"metal1": 0.110, "cont": 17.0}
WORST = {"metal1": 0.135, "cont": 22.0}

passed = 0
failed = 0


def write(name, tiles, straps=(), labels=()):
    """Write a top cell core with 2 um tiles (array, device, x, y), each holding one contacted
    unit at its corner, Metal1 straps (x1, y1, x2, y2) and Metal1 labels (net, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    unit = layout.create_cell("unit")
    for layer, box in ((ACTIV, (0.2, 0.8, 1.8, 1.2)), (GATPOLY, (0.9, 0.6, 1.1, 1.4)),
                       (CONT, (0.3, 0.92, 0.46, 1.08)), (METAL1, (0.25, 0.85, 0.51, 1.15))):
        unit.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top = layout.create_cell("core")
    cells = {}
    for array, device, x, y in tiles:
        tile_name = f"{array}_{device}"
        if tile_name not in cells:
            tile = layout.create_cell(tile_name)
            tile.insert(db.DCellInstArray(unit.cell_index(), db.DTrans()))
            tile.shapes(layout.layer(*OUTLINE)).insert(db.DBox(0, 0, 2, 2))
            cells[tile_name] = tile
        top.insert(db.DCellInstArray(cells[tile_name].cell_index(), db.DTrans(db.DVector(x, y))))
    for box in straps:
        top.shapes(layout.layer(*METAL1)).insert(db.DBox(*box))
    for net, x, y in labels:
        top.shapes(layout.layer(*METAL1_LABEL)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    path = os.path.join(CASES, name_of(name))
    layout.write(path)
    return path


def name_of(name):
    return name + ".gds"


def feed(net, x, y, length):
    """A 0.3 um Metal1 strap from a tile's contact out to the left, with its net's label at
    its far end; the path holds length / 0.3 squares."""
    contact_x, contact_y = x + CONTACT[0], y + CONTACT[1]
    far = contact_x - length
    return (far - 0.1, contact_y - 0.15, x + 0.51, contact_y + 0.15), (net, far, contact_y)


def supplied(name, tiles, vdd, vss):
    """A case whose supplies each feed one tile: (tile index, strap length)."""
    straps = []
    labels = []
    for net, (index, length) in (("VDD", vdd), ("VSS", vss)):
        array, device, x, y = tiles[index]
        strap, label = feed(net, x, y, length)
        straps.append(strap)
        labels.append(label)
    return write(name, tiles, straps, labels)


def run(path, *options):
    command = [sys.executable, SCRIPT, path, "core", *options]
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.M)
    return float(match.group(1)) if match else None


def near(value, expected, tolerance):
    return value is not None and abs(value - expected) <= tolerance * abs(expected)


def check(name, condition, output):
    global passed, failed
    if condition:
        passed += 1
        print(f"pass {name}")
    else:
        failed += 1
        print(f"FAIL {name}\n{output}")


# Six slots of 2 um in three columns and two lines, centre (3, 2): Ma's pair is centred, the
# odd units of the other two sit 1 um and 2.236 um from the centre.
ARRAY = [("nunit", "Ma", 0, 0), ("nunit", "Ma", 4, 2), ("nunit", "Mb", 2, 0), ("nunit", "Mc", 0, 2),
         ("nunit", "dummy", 4, 0), ("nunit", "dummy", 2, 2)]
SUPPLIES = [("punit", "Mp", 0, 10), ("mirror", "Mo6", 0, 20), ("mirror", "dummy", 2, 20)]

os.makedirs(CASES, exist_ok=True)
print("drawn_test: writing cases to", CASES)

# Known centroids, and the worst in both orders of the names
status, output = run(supplied("known", ARRAY + SUPPLIES, (6, 10.0), (7, 50.0)))
check("known centroids", status == 0 and figure(output, "centroid_um_nunit_Ma") == 0.0
      and figure(output, "centroid_um_nunit_Mb") == 1.0 and near(figure(output, "centroid_um_nunit_Mc"), 2.236, 0.001)
      and near(figure(output, "centroid_um"), 2.236, 0.001) and "worst centroid nunit_Mc" in output, output)
swapped = [(array, {"Mb": "Mc", "Mc": "Mb"}.get(device, device), x, y) for array, device, x, y in ARRAY]
status, output = run(supplied("swapped", swapped + SUPPLIES, (6, 10.0), (7, 50.0)))
check("worst centroid, names swapped", status == 0 and near(figure(output, "centroid_um"), 2.236, 0.001)
      and "worst centroid nunit_Mb" in output, output)

# A unit moved off its partner's mirror position must show.
planted = [("nunit", "Ma", 4, 0) if (device, x, y) == ("Ma", 4, 2) else
           ("nunit", "dummy", 4, 2) if (device, x, y) == ("dummy", 4, 0) else
           (array, device, x, y) for array, device, x, y in ARRAY]
status, output = run(supplied("planted", planted + SUPPLIES, (6, 10.0), (7, 50.0)))
check("planted offset", status == 0 and figure(output, "centroid_um_nunit_Ma") == 1.0, output)

# A strap of known squares between the pin and one source, at both sheet sets
status, output = run(os.path.join(CASES, name_of("known")))
expected = 50.0 / 0.3 * TYPICAL["metal1"] + TYPICAL["cont"]
check("VSS strap resistance", near(figure(output, "r_vss_ohm"), expected, 0.03), output)
check("VSS drop at segment 6's current", near(figure(output, "drop_vss_mv"), SEGMENT6 * expected * 1e3, 0.03), output)
expected_vdd = 10.0 / 0.3 * TYPICAL["metal1"] + TYPICAL["cont"]
check("VDD strap resistance", near(figure(output, "r_vdd_ohm"), expected_vdd, 0.03), output)
check("worst drop of the two supplies, VSS larger", near(figure(output, "drop_mv"), figure(output, "drop_vss_mv"), 0.0)
      and figure(output, "drop_vss_mv") > figure(output, "drop_vdd_mv"), output)
status, output = run(os.path.join(CASES, name_of("known")), "--res", "wcs")
expected = 50.0 / 0.3 * WORST["metal1"] + WORST["cont"]
check("VSS strap resistance, wcs sheets", status == 0 and near(figure(output, "r_vss_ohm"), expected, 0.03), output)

# VDD larger: a long VDD strap to a VPU unit, a short VSS strap to a VNU unit
status, output = run(supplied("vdd_worse", ARRAY + SUPPLIES, (6, 300.0), (3, 5.0)))
check("worst drop of the two supplies, VDD larger", status == 0 and figure(output, "drop_vdd_mv") > figure(output, "drop_vss_mv")
      and figure(output, "drop_mv") == figure(output, "drop_vdd_mv"), output)

# Two sources on one VSS strap: the far one is the worst in either order of the instances
for order, name in ((1, "far_first"), (-1, "far_second")):
    pair = [("mirror", "Mo6", 0, 20), ("mirror", "Mo5", -30, 20)][::order]
    tiles = ARRAY + [("punit", "Mp", 0, 10)] + pair
    vdd_strap, vdd_label = feed("VDD", 0, 10, 10.0)
    vss_strap, vss_label = feed("VSS", 0, 20, 80.0)
    status, output = run(write(name, tiles, [vdd_strap, vss_strap], [vdd_label, vss_label]))
    expected = 80.0 / 0.3 * TYPICAL["metal1"] + TYPICAL["cont"]
    check(f"worst source on a shared strap, {name.replace('_', ' ')}", status == 0
          and near(figure(output, "r_vss_ohm"), expected, 0.03) and "worst unit source at (0.38, 21.00)" in output, output)

# Inputs that cannot be measured
status, output = run(os.path.join(CASES, "absent.gds"))
check("missing GDS fails", status == 2, output)
garbled = os.path.join(CASES, "garbled.gds")
with open(garbled, "wb") as stream:
    stream.write(bytes(random.Random(1).randrange(256) for index in range(4096)))
status, output = run(garbled)
check("garbled GDS fails", status == 2, output)
vdd_strap, vdd_label = feed("VDD", 0, 10, 10.0)
vss_strap, vss_label = feed("VSS", 0, 20, 50.0)
status, output = run(write("no_vdd_label", ARRAY + SUPPLIES, [vdd_strap, vss_strap], [vss_label]))
check("missing VDD label fails", status == 2 and "no label VDD" in output, output)
status, output = run(write("no_tiles", [], [vdd_strap, vss_strap], [vdd_label, vss_label]))
check("missing tile cells fails", status == 2 and "no array tiles" in output, output)
status, output = run(os.path.join(CASES, name_of("known")), "--res", "hot")
check("unknown sheet set fails", status == 2, output)

# The extracted netlist must hold exactly the drawn MOS devices.
gates = len(ARRAY + SUPPLIES)
for count, code in ((gates, 0), (gates - 1, 2)):
    netlist = os.path.join(CASES, f"netlist_{count}.spice")
    with open(netlist, "w") as stream:
        stream.write("* extracted\n.subckt core VDD VSS\n")
        for index in range(count):
            stream.write(f"X{index} VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u\n")
        stream.write(".ends\n")
    status, output = run(os.path.join(CASES, name_of("known")), "--netlist", netlist)
    check(f"netlist of {count} devices against {gates} drawn", status == code, output)
status, output = run(os.path.join(CASES, name_of("known")), "--netlist", os.path.join(CASES, "absent.spice"))
check("missing netlist fails", status == 2, output)

# Supply coupling script: known sums, the worst in both orders, and inputs that cannot be read
COUPLING = os.path.join(HERE, "..", "layout", "coupling.py")
NETS = "VDD VSS IN1 IN2 IN3 IN4 IN5 IN6 S"


def coupling(name, lines):
    path = os.path.join(CASES, name + ".spice")
    with open(path, "w") as stream:
        stream.write(f"* extracted\n.subckt core {NETS}\n")
        stream.write("X0 d1 d1 VSS VSS sg13_lv_nmos w=1u l=2u\n")
        for net in ("d2", "d3", "d4", "d5", "d6"):
            stream.write(f"X{net} {net} {net} VSS VSS sg13_lv_nmos w=1u l=2u\n")
        stream.write("\n".join(lines) + "\n.ends\n")
    result = subprocess.run([sys.executable, COUPLING, path, "core"], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


status, output = coupling("coupling_known", ["C0 VDD IN1 1.5f", "C1 IN1 VDD 0.5f", "C2 VDD d3 2e-16", "C3 VSS IN1 9f"])
check("coupling sums both orders of the ends", status == 0 and figure(output, "c_vdd_in1_af") == 2000.0
      and figure(output, "c_vdd_d3_af") == 200.0 and figure(output, "c_vdd_s_af") == 0.0, output)
for name, lines, worst in (("coupling_s_larger", ["C0 VDD IN2 1f", "C1 S VDD 3f"], 3000.0),
                           ("coupling_in_larger", ["C0 VDD IN2 3f", "C1 S VDD 1f"], 3000.0)):
    status, output = coupling(name, lines)
    check(f"coupling worst, {name.split('_')[1]} larger", status == 0 and figure(output, "c_vdd_worst_af") == worst, output)
status, output = coupling("coupling_garbled", ["C0 VDD IN1 lots"])
check("garbled capacitor fails", status == 2, output)
result = subprocess.run([sys.executable, COUPLING, os.path.join(CASES, "absent.spice")], capture_output=True, text=True)
check("missing extracted netlist fails", result.returncode == 2, result.stdout + result.stderr)
path = os.path.join(CASES, "coupling_no_d6.spice")
with open(path, "w") as stream:
    stream.write(f"* extracted\n.subckt core {NETS}\nC0 VDD d1 1f\n.ends\n")
result = subprocess.run([sys.executable, COUPLING, path], capture_output=True, text=True)
check("missing net fails", result.returncode == 2 and "no net D2" in result.stderr, result.stdout + result.stderr)

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
