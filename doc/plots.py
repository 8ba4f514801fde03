"""Draws the datasheet's plots from signoff run folders and the crossings record."""

import argparse
import csv
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
import sequence  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SUPPLY = {"tt": 1.20, "ss": 1.08, "ff": 1.32, "sf": 1.08, "fs": 1.32}
SIZE = (6.4, 3.6)


# matplotlib is loaded only when a plot is drawn, so the quick read can be tested where it is not installed
def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    pyplot().close(figure)


# READ AT TT
def read_plot(raw, png):
    # the read of word 30 (row 15, even columns), right after a write of the opposite value to word 28
    cycles = sequence.read_cycles()
    edges, _ = sequence.edge_times(cycles, sequence.FIRST_EDGES_NS["read"])
    start_ns = edges[cycles.index(sequence.Cycle(10.0, 1, 0, 30, 0))] - 0.2
    stop_ns = start_ns + 3.7
    waves = measure.read_raw(raw)
    time = measure.signal(waves, "time") * 1e9
    inside = (time >= start_ns) & (time <= stop_ns)
    figure, (controls, analog) = pyplot().subplots(2, 1, sharex=True, figsize=(6.4, 5.6))

    for name, label in (("clk", "CLK"), ("wl15", "WL15"), ("iso", "ISO"), ("sae", "SAE"), ("dout0", "DOUT0")):
        controls.plot(time[inside], measure.signal(waves, name)[inside], label=label)
    controls.set_ylabel("V")
    controls.legend(loc="center right", fontsize=8, ncol=5)

    for name, label in (("bl0", "BL0"), ("blb0", "BLB0"), ("dl", "DL"), ("dlb", "DLB"), ("sa", "SA"), ("sab", "SAB")):
        analog.plot(time[inside], measure.signal(waves, name)[inside], label=label)
    analog.set_ylabel("V")
    analog.set_xlabel("time (ns)")
    analog.legend(loc="lower left", fontsize=8, ncol=3)
    save(figure, png)


# CONTROL EDGES AT TT
def edges_plot(raw, png):
    # a write to word 1 after a read of column 0, then a read of word 1, at the 5 ns clock
    cycles = sequence.timing_cycles()
    edges, _ = sequence.edge_times(cycles, sequence.FIRST_EDGES_NS["timing"])
    start_ns = edges[1] - 0.3
    stop_ns = edges[3]
    waves = measure.read_raw(raw)
    time = measure.signal(waves, "time") * 1e9
    inside = (time >= start_ns) & (time <= stop_ns)
    names = (("clk", "CLK"), ("acc", "ACC"), ("pcb1", "PCB1"), ("wlen", "WLEN"), ("iso", "ISO"), ("sae", "SAE"),
             ("wde", "WDE"))
    figure, axes = pyplot().subplots(figsize=(6.4, 4.8))

    # one trace above the other, each on its own 1.5 V band
    for index, (name, label) in enumerate(names):
        offset = 1.5 * (len(names) - 1 - index)
        axes.plot(time[inside], measure.signal(waves, name)[inside] + offset)
        axes.text(start_ns - 0.05, offset + 0.3, label, ha="right", fontsize=8)
    axes.set_yticks([])
    axes.set_xlim(start_ns - 0.9, stop_ns)
    axes.set_xlabel("time (ns)")
    axes.text(edges[1] + 0.1, 1.5 * len(names) - 0.2, "write, word 1", fontsize=8)
    axes.text(edges[2] + 0.1, 1.5 * len(names) - 0.2, "read, word 1", fontsize=8)
    save(figure, png)


# QUICK READ
def words_read(waves):
    """Address, word on DOUT just before the next edge, and word expected, of each read of the read bench."""
    make_cycles, make_contents, _ = sequence.SEQUENCES["read"]
    cycles = make_cycles()
    time = measure.signal(waves, "time")
    vdd, edges, stops = measure.cycle_windows(time, waves, cycles)
    douts = [measure.signal(waves, f"dout{bit}") for bit in range(sequence.BITS)]
    memory = dict(make_contents())
    words = []
    for cycle, stop in zip(cycles, stops):
        if not cycle.enable:
            continue
        if cycle.write:
            memory[cycle.address] = cycle.data
            continue
        sample = stop - measure.SAMPLE_BEFORE_EDGE_NS * 1e-9
        word = 0
        for bit, dout in enumerate(douts):
            level = measure.level_at(time, dout, sample)
            # a level between 30% and 70% of VDD is no value
            if 0.3 * vdd <= level <= 0.7 * vdd:
                raise measure.MeasureError(f"DOUT{bit} at {level:.3f} V in the read of word {cycle.address}")
            word |= (level > 0.7 * vdd) << bit
        words.append((cycle.address, word, memory[cycle.address]))
    if not words:
        raise measure.MeasureError("no read cycle")
    return words


def typical_values(values_csv):
    found = {}
    with open(values_csv, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["where"] == "tt" and row["row"] in ("access_time", "bitline_split"):
                found[row["row"]] = float(row["value"])
    if len(found) != 2:
        raise measure.MeasureError(f"{values_csv}: no access or split at tt")
    return found["access_time"], found["bitline_split"]


def quick_read(run, png):
    try:
        access, split = typical_values(os.path.join(run, "spec", "values.csv"))
        raw = os.path.join(run, "spec", "read", "tt", "read.raw")
        words = words_read(measure.read_raw(raw))
    except (OSError, KeyError, ValueError, measure.MeasureError) as error:
        print(f"quick read: {error}", file=sys.stderr)
        return 1
    print(f"access {access:.3f} ns, split at SAE {split:.1f} mV, at tt")
    for address, word, expected in words:
        print(f"word {address:2d} read 0x{word:02x}, expected 0x{expected:02x}")
    read_plot(raw, png)
    print(f"plot of the read in {png}")
    return int(any(word != expected for _, word, expected in words))


# ACCESS AND SPLIT
def corner_values(values_csv):
    access, split = {}, {}
    with open(values_csv, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["where"] not in CORNERS:
                continue
            if row["row"] == "access_time":
                access[row["where"]] = float(row["value"])
            elif row["row"] == "bitline_split":
                split[row["where"]] = float(row["value"])
    missing = [corner for corner in CORNERS if corner not in access or corner not in split]
    if missing:
        raise SystemExit(f"{values_csv}: no access or split at {', '.join(missing)}")
    return access, split


def crossing_values(record):
    # the first Read table of the record is the extracted set
    text = open(record).read()
    found = re.search(r"\nRead\n~+\n\n=+[ =]+\n[^\n]*\n=+[ =]+\n(.*?)\n=+[ =]+\n", text, re.S)
    if not found:
        raise SystemExit(f"{record}: no Read table")
    access, split = {}, {}
    for line in found.group(1).splitlines():
        name, split_mv, access_ns, _ = line.split()
        if name not in CORNERS:
            split[name] = float(split_mv)
            access[name] = float(access_ns)
    return access, split


def corners_plot(values_csv, record, png):
    access, split = corner_values(values_csv)
    cross_access, cross_split = crossing_values(record)
    names = list(CORNERS) + sorted(cross_access)
    access.update(cross_access)
    split.update(cross_split)
    colours = ["tab:blue"] * len(CORNERS) + ["tab:orange"] * len(cross_access)

    figure, (left, right) = pyplot().subplots(1, 2, figsize=(8.0, 3.4))
    left.bar(names, [access[name] for name in names], color=colours)
    left.axhline(4.0, color="red", linestyle="--", linewidth=1)
    left.set_ylabel("access (ns)")
    right.bar(names, [split[name] for name in names], color=colours)
    right.axhline(100, color="red", linestyle="--", linewidth=1)
    right.set_ylabel("split at SAE (mV)")
    for axis in (left, right):
        axis.tick_params(axis="x", rotation=60, labelsize=8)
    save(figure, png)


# OFFSET
def offset_samples(folder):
    samples = {}
    for name in sorted(os.listdir(folder)):
        corner, _, index = name.partition("_sample_")
        if not index:
            continue
        log = open(os.path.join(folder, name, "run.log")).read()
        found = re.findall(r"^offset_mv = (\S+)", log, re.M)
        if not found:
            raise SystemExit(f"{name}: no offset printed")
        samples.setdefault(corner, []).append(float(found[-1]))
    if not samples:
        raise SystemExit(f"{folder}: no samples")
    return samples


def offset_plot(folder, png):
    samples = offset_samples(folder)
    figure, axis = pyplot().subplots(figsize=SIZE)
    axis.hist([samples[corner] for corner in sorted(samples)], bins=12, label=sorted(samples))
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    save(figure, png)


# LEAKAGE
def leakage_values(values_csv):
    points = {}
    with open(values_csv, newline="") as handle:
        for row in csv.DictReader(handle):
            found = re.match(r"(\w+) temp=(\S+)", row["where"])
            if row["row"] == "standby_leakage" and found:
                points.setdefault(found.group(1), []).append((float(found.group(2)), float(row["value"])))
    if not points:
        raise SystemExit(f"{values_csv}: no leakage against temperature")
    return points


def leakage_plot(values_files, png):
    figure, axis = pyplot().subplots(figsize=SIZE)
    for values_csv in values_files:
        for corner, points in sorted(leakage_values(values_csv).items()):
            points.sort()
            axis.semilogy([point[0] for point in points], [point[1] for point in points], "o-", label=f"{corner}, {SUPPLY[corner]:.2f} V")
    axis.axhline(10, color="red", linestyle="--", linewidth=1)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("standby leakage (uA)")
    axis.legend(fontsize=8)
    save(figure, png)


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="plot", required=True)
    read = commands.add_parser("read")
    read.add_argument("raw")
    read.add_argument("png")
    corners = commands.add_parser("corners")
    corners.add_argument("values_csv")
    corners.add_argument("record")
    corners.add_argument("png")
    offset = commands.add_parser("offset")
    offset.add_argument("folder")
    offset.add_argument("png")
    leakage = commands.add_parser("leakage")
    leakage.add_argument("png")
    leakage.add_argument("values_csv", nargs="+")
    edges = commands.add_parser("edges")
    edges.add_argument("raw")
    edges.add_argument("png")
    quick = commands.add_parser("quick")
    quick.add_argument("run")
    quick.add_argument("png")
    args = parser.parse_args(argv)

    if args.plot == "read":
        read_plot(args.raw, args.png)
    elif args.plot == "corners":
        corners_plot(args.values_csv, args.record, args.png)
    elif args.plot == "offset":
        offset_plot(args.folder, args.png)
    elif args.plot == "edges":
        edges_plot(args.raw, args.png)
    elif args.plot == "quick":
        return quick_read(args.run, args.png)
    else:
        leakage_plot(args.values_csv, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
