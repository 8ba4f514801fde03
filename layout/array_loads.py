import argparse
import re
import sys
from collections import defaultdict

ROWS = 16
COLUMNS = 16
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class LoadError(Exception):
    pass


def farads(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in ("", "f", "p", "n", "u", "m"):
        raise LoadError(f"capacitance not understood: {text}")
    value, suffix = match.groups()
    return float(value) * SUFFIXES.get(suffix.lower(), 1.0)


def subcircuits(text):
    """Capacitors of each subcircuit, as (net, net, farads)."""
    found = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            found[name] = []
        elif keyword == ".ends":
            name = None
        elif name and keyword.startswith("c"):
            if len(words) < 4:
                raise LoadError(f"capacitor line not understood: {line}")
            found[name].append((words[1], words[2], farads(words[3])))
    return found


def net_totals(capacitors):
    totals = defaultdict(float)
    for first, second, value in capacitors:
        totals[first] += value
        totals[second] += value
    return totals


def between(capacitors, first, second):
    return sum(value for a, b, value in capacitors if {a, b} == {first, second})


def report(text, cell, array):
    circuits = subcircuits(text)
    for name in (cell, array):
        if not circuits.get(name):
            raise LoadError(f"no capacitors of {name} in the netlist")
    cell_totals = net_totals(circuits[cell])
    array_caps = circuits[array]
    array_totals = net_totals(array_caps)

    lines = []
    bitlines = [f"BL{c}" for c in range(COLUMNS)] + [f"BLB{c}" for c in range(COLUMNS)]
    wordlines = [f"WL{r}" for r in range(ROWS)]
    for totals, nets in ((cell_totals, ["BL", "BLB", "WL"]), (array_totals, bitlines + wordlines)):
        for net in nets:
            if net not in totals:
                raise LoadError(f"net {net} has no capacitance")

    cell_bitline = max(cell_totals["BL"], cell_totals["BLB"])
    array_bitline = max(array_totals[net] for net in bitlines)
    coupling = [between(array_caps, f"BLB{c}", f"BL{c + 1}") for c in range(COLUMNS - 1)]
    array_wordline = max(array_totals[net] for net in wordlines)

    lines.append(f"cell_bitline_ff = {cell_bitline * 1e15:.3f}")
    lines.append(f"cell_bitline_sum_ff = {ROWS * cell_bitline * 1e15:.3f}")
    lines.append(f"array_bitline_ff = {array_bitline * 1e15:.3f}")
    lines.append(f"array_bitline_least_ff = {min(array_totals[net] for net in bitlines) * 1e15:.3f}")
    lines.append(f"neighbour_coupling_ff = {max(coupling) * 1e15:.3f}")
    lines.append(f"neighbour_coupling_least_ff = {min(coupling) * 1e15:.3f}")
    lines.append(f"cell_wordline_ff = {cell_totals['WL'] * 1e15:.3f}")
    lines.append(f"array_wordline_ff = {array_wordline * 1e15:.3f}")
    lines.append(f"array_wordline_per_cell_ff = {array_wordline / COLUMNS * 1e15:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", default="ticsa_bitcell")
    parser.add_argument("--array", default="ticsa_array_core")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            print("\n".join(report(handle.read(), args.cell, args.array)))
    except (OSError, LoadError) as error:
        print(f"array_loads: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
