import argparse
import sys
from pathlib import Path


class CostError(Exception):
    pass


# RUN FOLDERS
def span(folder):
    """First and last modification time of the files in a folder tree, in seconds."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if not times:
        raise CostError(f"{folder} holds no file")
    return min(times), max(times)


def run_folders(spec):
    """{bench: [run folder]} of one signoff spec folder (spec/BENCH/POINT)."""
    spec = Path(spec)
    if not spec.is_dir():
        raise CostError(f"{spec} is missing")
    runs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        points = sorted(path for path in bench.iterdir() if path.is_dir())
        if points:
            runs[bench.name] = points
    if not runs:
        raise CostError(f"{spec} holds no bench run")
    return runs


def bench_costs(spec):
    """[(bench, runs, minutes, longest minutes)], a run's cost being the span of its folder."""
    rows = []
    for bench, folders in run_folders(spec).items():
        minutes = [(last - first) / 60 for first, last in map(span, folders)]
        rows.append((bench, len(minutes), sum(minutes), max(minutes)))
    return rows


# PHASES
def phases(runs, start):
    """[(phase, wall minutes)] of a CI run from its signoff folder and the time it started."""
    macro, faults, analog = runs / "ticsa" / "spec", runs / "ticsa" / "faults", runs / "ticsa_slice"
    rows_first, rows_last = span(macro)
    faults_first, faults_last = span(faults)
    cell_first, cell_last = span(runs / "ticsa_bitcell")
    slice_first, slice_last = span(analog)
    if not (start <= rows_first <= rows_last <= faults_first <= faults_last <= cell_first <= cell_last
            <= slice_first <= slice_last):
        raise CostError("the phases of the run are not in the order build, macro rows, faults, bitcell, slice")
    return [
        ("build and unit tests", (rows_first - start) / 60),
        ("macro rows", (rows_last - rows_first) / 60),
        ("macro faults", (faults_last - faults_first) / 60),
        ("bitcell configuration", (cell_last - cell_first) / 60),
        ("slice configuration", (slice_last - slice_first) / 60),
        ("whole run", (slice_last - start) / 60),
    ]


def table(runs, start):
    lines = ["| Bench | Runs | CPU minutes | Longest run (min) |", "|---|---|---|---|"]
    total = 0.0
    for config in ("ticsa", "ticsa_bitcell", "ticsa_slice"):
        for bench, count, minutes, longest in bench_costs(runs / config / "spec"):
            lines.append(f"| {bench} ({config}) | {count} | {minutes:.1f} | {longest:.1f} |")
            total += minutes
    for fault in sorted(path for path in (runs / "ticsa" / "faults").iterdir() if (path / "run" / "spec").is_dir()):
        for bench, count, minutes, longest in bench_costs(fault / "run" / "spec"):
            lines.append(f"| {bench} (fault {fault.name}) | {count} | {minutes:.1f} | {longest:.1f} |")
            total += minutes
    lines.append(f"| all runs | | {total:.1f} | |")
    lines += ["", "| Phase | Wall minutes |", "|---|---|"]
    lines += [f"| {name} | {minutes:.1f} |" for name, minutes in phases(runs, start)]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="signoff's run folder of the CI run (build/signoff)")
    parser.add_argument("start", help="file holding the time the CI run started, in seconds")
    args = parser.parse_args(argv)
    try:
        text = Path(args.start).read_text().strip()
        try:
            start = float(text)
        except ValueError:
            raise CostError(f"{args.start} holds {text!r}, not a time")
        print(table(Path(args.runs), start))
    except (CostError, OSError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
