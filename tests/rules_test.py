# Rule script tests

import os
import re
import subprocess
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "layout", "rules.py")

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)

passed = 0
failed = 0


def write(name, shapes):
    """Write one top cell holding (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(CASES, name + ".gds")
    layout.write(path)
    return path


def tie(x, y):
    """A contacted 1 um P+ substrate tie with its corner at x, y."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x, y, x + 1, y + 1),
            (CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def run(mode, path):
    result = subprocess.run([sys.executable, SCRIPT, mode, path], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.M)
    return float(match.group(1)) if match else None


def check(name, condition, output):
    global passed, failed
    if condition:
        passed += 1
        print(f"pass {name}")
    else:
        failed += 1
        print(f"FAIL {name}\n{output}")


def latchup_case(name, shapes, code, worst=None):
    status, output = run("lub", write(name, shapes))
    value = figure(output, "lub_worst_um")
    good = status == code
    if worst is not None:
        good = good and value is not None and abs(value - worst) <= 0.03
    check(name, good, output)


def space_case(name, shapes, code, violations=None, closest=None):
    status, output = run("space", write(name, shapes))
    good = status == code
    if violations is not None:
        good = good and figure(output, "wide_space_violations") == violations
    if closest is not None:
        good = good and f"closest {closest:.3f} um" in output
    check(name, good, output)


def strip(x, layer=ACTIV):
    """A 0.5 um N+ strip level with the tie, whose far edge lies x - 0.5 um from the tie's edge at 1 um."""
    return (layer, x, 0, x + 0.5, 1)


os.makedirs(CASES, exist_ok=True)
print("running rules_test.py")

# latch-up: distances with known answers
latchup_case("lub_pass_19um", tie(0, 0) + [strip(19.5)], 0, 19.0)
latchup_case("lub_fail_21um", tie(0, 0) + [strip(21.5)], 1, 21.0)
latchup_case("lub_worst_far_right", tie(0, 0) + [strip(5.5), (ACTIV, -21.0, 0, -20.5, 1)], 1, 21.0)
latchup_case("lub_worst_far_left", tie(0, 0) + [(ACTIV, -5.5, 0, -5.0, 1), strip(21.5)], 1, 21.0)
latchup_case("lub_worst_near_left", tie(0, 0) + [(ACTIV, -20.5, 0, -20.0, 1), strip(5.5)], 1, 20.5)
latchup_case("lub_diagonal", tie(0, 0) + [(ACTIV, 15, 15, 15.2, 15.2)], 1, 14.2 * 2 ** 0.5)
latchup_case("lub_two_ties", tie(0, 0) + tie(40, 0) + [strip(20)], 0, 19.5)

# latch-up: what counts as N+ and as a tie
latchup_case("lub_well_ignored", tie(0, 0) + [strip(10.5), (ACTIV, 60, 0, 61, 1), (NWELL, 59, -1, 62, 2)], 0, 10.0)
latchup_case("lub_psd_ignored", tie(0, 0) + [strip(10.5), (ACTIV, 60, 0, 61, 1), (PSD, 60, 0, 61, 1)], 0, 10.0)
latchup_case("lub_uncontacted_tie",
             [(ACTIV, 0, 0, 1, 1), (PSD, 0, 0, 1, 1), strip(5.5)], 1)
latchup_case("lub_tie_in_well", tie(0, 0) + [(NWELL, -1, -1, 2, 2), strip(5.5)], 1)

# latch-up: inputs that cannot be measured
latchup_case("lub_no_nplus", tie(0, 0), 2)
status, output = run("lub", os.path.join(CASES, "missing.gds"))
check("lub_missing_file", status == 2, output)
garbled = os.path.join(CASES, "garbled.gds")
with open(garbled, "wb") as stream:
    stream.write(b"this is not a layout\n" * 8)
status, output = run("lub", garbled)
check("lub_garbled_file", status == 2, output)
status, output = run("width", write("space_mode", tie(0, 0)))
check("unknown_mode", status == 2, output)

# wide-metal spacing on Metal1: 0.5 um line beside a 0.16 um line over 5 um
space_case("m1_wide_021", [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.71, 0, 0.87, 5)], 1, 1, 0.21)
space_case("m1_wide_023", [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.73, 0, 0.89, 5)], 0, 0)
space_case("m1_narrow_019", [(METAL1, 0, 0, 0.2, 5), (METAL1, 0.39, 0, 0.59, 5)], 0, 0)
space_case("m1_short_run", [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.7, 0, 0.86, 0.8)], 0, 0)
space_case("m1_worst_first", [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.7, 0, 0.86, 5),
                              (METAL1, 10, 0, 10.5, 5), (METAL1, 10.71, 0, 10.87, 5)], 1, 2, 0.2)
space_case("m1_worst_second", [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.71, 0, 0.87, 5),
                               (METAL1, 10, 0, 10.5, 5), (METAL1, 10.7, 0, 10.86, 5)], 1, 2, 0.2)
space_case("m1_two_wide_021", [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.71, 0, 1.21, 5)], 1, 1, 0.21)
space_case("m1_notch_021", [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.5, 0, 0.71, 0.2), (METAL1, 0.71, 0, 0.87, 5)], 1, 1, 0.21)
space_case("m1_plate_05", [(METAL1, 0, 0, 11, 11), (METAL1, 11.5, 0, 11.7, 11)], 1, 1, 0.5)
space_case("m1_plate_061", [(METAL1, 0, 0, 11, 11), (METAL1, 11.61, 0, 11.81, 11)], 0, 0)

# wide-metal spacing on Metal2 and TopMetal2
space_case("m2_wide_023", [(METAL2, 0, 0, 0.5, 5), (METAL2, 0.73, 0, 0.93, 5)], 1, 1, 0.23)
space_case("m2_wide_025", [(METAL2, 0, 0, 0.5, 5), (METAL2, 0.75, 0, 0.95, 5)], 0, 0)
space_case("tm2_49", [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10.9, 0, 16.9, 60)], 1, 1, 4.9)
space_case("tm2_51", [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 11.1, 0, 17.1, 60)], 0, 0)

status, output = run("space", os.path.join(CASES, "missing.gds"))
check("space_missing_file", status == 2, output)
status, output = run("space", garbled)
check("space_garbled_file", status == 2, output)

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
