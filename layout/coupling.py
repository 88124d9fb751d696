# Supply coupling in the extracted core

import argparse
import re
import sys

VICTIMS = ["IN1", "IN2", "IN3", "IN4", "IN5", "IN6", "D1", "D2", "D3", "D4", "D5", "D6", "S"]
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.lower())
    if not match:
        raise ValueError(f"not a value: {text}")
    scale = 1.0
    if match.group(2):
        scale = UNITS.get(match.group(2)[0])
        if scale is None:
            raise ValueError(f"not a value: {text}")
    return float(match.group(1)) * scale


def subcircuit(path, name):
    """Ports and element lines, as lists of words, of one subcircuit of a SPICE netlist."""
    with open(path) as stream:
        lines = stream.read().splitlines()
    ports = None
    elements = []
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
            if inside:
                ports = words[2:]
        elif keyword == ".ends":
            inside = False
        elif inside:
            elements.append(words)
    if ports is None:
        raise ValueError(f"{path} has no subcircuit {name}")
    return ports, elements


def couplings(path, cell, aggressor):
    """Capacitance (F) from the aggressor to every other net of one subcircuit, and its nets."""
    ports, elements = subcircuit(path, cell)
    nets = {port.upper() for port in ports}
    totals = {}
    for words in elements:
        keyword = words[0].lower()
        if keyword.startswith("x"):
            nets.update(word.upper() for word in words[1:] if "=" not in word)
        if keyword.startswith("c") and len(words) >= 4:
            first, second = words[1].upper(), words[2].upper()
            nets.update((first, second))
            value = number(words[3])
            if aggressor in (first, second) and first != second:
                other = second if first == aggressor else first
                totals[other] = totals.get(other, 0.0) + value
    return totals, nets


def main(arguments):
    parser = argparse.ArgumentParser(prog="coupling.py")
    parser.add_argument("netlist")
    parser.add_argument("cell", nargs="?", default="core")
    parser.add_argument("--from", dest="aggressor", default="VDD")
    try:
        options = parser.parse_args(arguments)
    except SystemExit:
        return 2
    try:
        totals, nets = couplings(options.netlist, options.cell, options.aggressor.upper())
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    missing = [victim for victim in VICTIMS if victim not in nets]
    if options.aggressor.upper() not in nets:
        missing.insert(0, options.aggressor.upper())
    if missing:
        print(f"error: no net {', '.join(missing)} in {options.cell} of {options.netlist}", file=sys.stderr)
        return 2
    print(f"coupling: {options.netlist}, cell {options.cell}, from {options.aggressor.upper()}")
    for victim in VICTIMS:
        print(f"c_{options.aggressor.lower()}_{victim.lower()}_af = {totals.get(victim, 0.0) * 1e18:.2f}")
    print(f"c_{options.aggressor.lower()}_worst_af = {max(totals.get(victim, 0.0) for victim in VICTIMS) * 1e18:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
