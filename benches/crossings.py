import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

CONFIG = "benches/crossings.toml"
RUNS = "build/crossings"
DOCUMENT = "doc/crossings.rst"
PARALLEL = int(os.environ.get("CROSSINGS_JOBS", "2"))


class Crossing:
    def __init__(self, name, corner, at, label):
        self.name = name
        self.corner = corner
        self.at = at
        self.label = label


# CROSSINGS
# The passive crossings keep the supply and temperature of their base corner.
CROSSINGS = [
    Crossing("ss_hot", "ss", "temp=125", "ss, 1.08 V, 125 C"),
    Crossing("ff_low", "ff", "vdd=1.08", "ff, 1.08 V, 125 C"),
    Crossing("sf_hot", "sf", "temp=125", "sf, 1.08 V, 125 C"),
    Crossing("fs_cold", "fs", "temp=-40", "fs, 1.32 V, -40 C"),
    Crossing("ss_rcbest", "ss_rcbest", None, "ss, 1.08 V, -40 C, res and cap bcs"),
    Crossing("ff_rcworst", "ff_rcworst", None, "ff, 1.32 V, 125 C, res and cap wcs"),
]

# the read and cell current benches at the ordinary corners, on the same commit, to set the
# crossings' split against
CORNERS = [
    Crossing("tt", "tt", None, "tt, 1.20 V, 27 C"),
    Crossing("ss", "ss", None, "ss, 1.08 V, -40 C"),
    Crossing("ff", "ff", None, "ff, 1.32 V, 125 C"),
    Crossing("sf", "sf", None, "sf, 1.08 V, -40 C"),
    Crossing("fs", "fs", None, "fs, 1.32 V, 125 C"),
]

SAMPLES = {"offset": 30, "timing": 10}
BENCHES = ["read", "bitcell_read", "bitcell_write", "leakage", "timing", "offset"]
WITH_CORNERS = ("read", "bitcell_read")

# LIMITS
SPLIT_LIMIT_MV = 100
# figure, statistic, bound, limit
LIMITS = {
    "read": [("split_mv", "least", "min", SPLIT_LIMIT_MV), ("access_ns", "greatest", "max", 4.0),
             ("droop_pct", "greatest", "max", 40)],
    "offset": [("offset_mv", "sigma", "max", 15)],
    "timing": [("timing_errors", "greatest", "max", 0)],
    "bitcell_read": [],
    "bitcell_write": [("flipped", "least", "min", 1)],
    "leakage": [],
}
LEAKAGE_LIMIT_UA = 10
LEAKAGE_BINDS = ("ff", "ff_rcworst")  # ff, 1.32 V, 125 C


class LogError(Exception):
    pass


# SIGNOFF OUTPUT
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<least>[-+0-9.eE]+)"
                    r"(?:\.\.(?P<greatest>[-+0-9.eE]+)(?:\(sigma (?P<sigma>[-+0-9.eE]+)\))?)?$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<rest>.*)$")


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise LogError(f"unparsed number {text!r} in {line!r}")


def parse_output(text, bench):
    """Figures, rows and failure of one `signoff sim` run of one bench."""
    result = {"figures": {}, "rows": [], "failure": None, "remarks": []}
    heads = 0
    for line in text.splitlines():
        row = ROW.match(line)
        if row:
            result["rows"].append({"row": row["row"], "status": row["status"], "text": row["rest"]})
            # a row left unmeasured by its unit check still has its figure, and only runs
            # that gave no value make the bench fail
            if row["status"] == "not measured":
                if "gave no value" in row["rest"] and result["failure"] is None:
                    result["failure"] = row["rest"]
                elif "gave no value" not in row["rest"]:
                    # keep what signoff measured, not its advice on the configuration
                    finding = re.split(r", so |; ", row["rest"])[0]
                    result["remarks"].append({"row": row["row"], "finding": finding})
            continue
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        heads += 1
        body = line.split(": ", 1)[1]
        items = body.split(", ")
        matches = [FIGURE.match(item) for item in items]
        if not any(matches):
            result["failure"] = body
            continue
        if not all(matches):
            raise LogError(f"garbled figure line {line!r}")
        for match in matches:
            least = number(match["least"], line)
            greatest = number(match["greatest"], line) if match["greatest"] else least
            sigma = number(match["sigma"], line) if match["sigma"] else None
            if greatest < least:
                raise LogError(f"range out of order in {line!r}")
            result["figures"][match["name"]] = {"least": least, "greatest": greatest, "sigma": sigma}
    if heads == 0:
        raise LogError(f"no line of bench {bench} in the output")
    return result


def judge(bench, parsed, rc, crossing_name):
    """Figures that miss a limit; a failed run is reported as failed, never measured."""
    if rc != 0 and parsed["failure"] is None and not parsed["figures"]:
        parsed["failure"] = f"signoff sim exited {rc}"
    if parsed["failure"] is not None:
        return []
    missed = []
    limits = list(LIMITS[bench])
    if bench == "leakage" and crossing_name in LEAKAGE_BINDS:
        limits.append(("ileak_ua", "greatest", "max", LEAKAGE_LIMIT_UA))
    for name, statistic, bound, limit in limits:
        figure = parsed["figures"].get(name)
        value = None if figure is None else figure[statistic]
        if value is None:
            missed.append(f"{name} not printed")
        elif (bound == "min" and value < limit) or (bound == "max" and value > limit):
            missed.append(f"{name} {statistic} {value:g} against {bound} {limit:g}")
    return missed


# RUNS
def command(bench, crossing, folder):
    words = ["signoff", "sim", CONFIG, bench, "--corner", crossing.corner, "-j", "1", "--out", folder]
    if crossing.at:
        words += ["--at", crossing.at]
    # every other bench runs once, even where a row of its own takes mismatch samples
    words += ["--samples", str(SAMPLES.get(bench, 0))]
    return words


def run_one(bench, crossing, stamp):
    folder = os.path.join(RUNS, bench, crossing.name)
    os.makedirs(folder, exist_ok=True)
    log = os.path.join(RUNS, bench, crossing.name + ".txt")
    words = command(bench, crossing, folder)
    start = time.time()
    with open(log, "w") as handle:
        process = subprocess.Popen(words, stdout=handle, stderr=subprocess.STDOUT)
        # wait4 gives the CPU time of signoff and every ngspice run below it
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    result = {
        "bench": bench,
        "crossing": crossing.name,
        "command": " ".join(words),
        "rc": process.returncode,
        "cpu_s": usage.ru_utime + usage.ru_stime,
        "wall_s": time.time() - start,
        "runs": SAMPLES.get(bench, 1),
        "log": log,
        **stamp,
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
    }
    with open(os.path.join(RUNS, bench, crossing.name + ".json"), "w") as handle:
        json.dump(result, handle, indent=1)
    return result


def jobs(benches):
    planned = [(bench, crossing) for bench in benches for crossing in CROSSINGS]
    planned += [(bench, corner) for bench in benches if bench in WITH_CORNERS for corner in CORNERS]
    return planned


def run_all(benches):
    # taken once at the start, so a commit made while the runs go on does not relabel them
    stamp = {"commit": git("rev-parse", "--short", "HEAD"),
             "dirty": bool(git("status", "--porcelain", "--untracked-files=no"))}
    with ThreadPoolExecutor(PARALLEL) as pool:
        for result in pool.map(lambda job: run_one(*job, stamp), jobs(benches)):
            print(f"{result['bench']} {result['crossing']}: exit {result['rc']}, "
                  f"{result['cpu_s']:.0f} CPU s", flush=True)


def git(*words):
    return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout.strip()


# REPORT
def load_results(folder=RUNS):
    results = []
    for bench, crossing in jobs(BENCHES):
        path = os.path.join(folder, bench, crossing.name + ".json")
        if not os.path.exists(path):
            continue
        try:
            with open(path) as handle:
                results.append(json.load(handle))
        except (OSError, ValueError) as error:
            raise LogError(f"cannot read {path}: {error}")
    return results


def collect(results):
    entries = []
    for result in results:
        try:
            with open(result["log"]) as handle:
                parsed = parse_output(handle.read(), result["bench"])
        except (OSError, LogError) as error:
            parsed = {"figures": {}, "rows": [], "failure": f"output unreadable: {error}", "remarks": []}
        missed = judge(result["bench"], parsed, result["rc"], result["crossing"])
        entries.append({**result, **parsed, "missed": missed})
    return entries


def cell(entry, name, statistic, digits=4):
    if entry is None:
        return "not run"
    if entry["failure"] is not None:
        return "failed"
    figure = entry["figures"].get(name)
    if figure is None or figure[statistic] is None:
        return "not printed"
    return f"{figure[statistic]:.{digits}g}"


def table(header, rows):
    widths = [max(len(str(line[column])) for line in [header] + rows) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    out = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    for line in rows:
        out.append(" ".join(str(text).ljust(width) for text, width in zip(line, widths)).rstrip())
    out.append(rule)
    return out


COLUMNS = {
    "read": [("Split (mV)", "split_mv", "least"), ("Access (ns)", "access_ns", "greatest"),
             ("Droop (% of VDD)", "droop_pct", "greatest")],
    "bitcell_read": [("Cell current (uA)", "iread_ua", "least")],
    "offset": [("Offset sigma (mV)", "offset_mv", "sigma"), ("Least (mV)", "offset_mv", "least"),
               ("Greatest (mV)", "offset_mv", "greatest")],
    "timing": [("Errors", "timing_errors", "greatest"),
               ("Least recovery (ns)", "recovery_margin_ns", "least")],
    "bitcell_write": [("Written", "flipped", "least"), ("Write time (ns)", "write_ns", "greatest")],
    "leakage": [("Leakage (uA)", "ileak_ua", "greatest")],
}
TITLES = {
    "read": "Read",
    "bitcell_read": "Cell read current",
    "offset": "Sense amplifier offset, 30 samples",
    "timing": "Self-timed control at the 5 ns clock, 10 samples",
    "bitcell_write": "Bitcell write",
    "leakage": "Standby leakage",
}


def extreme(entries, bench, name, statistic, pick):
    found = [(entry["figures"][name][statistic], entry["crossing"]) for entry in entries
             if entry["bench"] == bench and entry["failure"] is None and name in entry["figures"]
             and entry["crossing"] in {crossing.name for crossing in CROSSINGS}]
    return pick(found) if found else None


def figure_of(by_key, bench, name, figure, statistic):
    entry = by_key.get((bench, name))
    if entry is None or entry["failure"] is not None or figure not in entry["figures"]:
        return None
    return entry["figures"][figure][statistic]


def render(entries):
    labels = {crossing.name: crossing.label for crossing in CROSSINGS + CORNERS}
    by_key = {(entry["bench"], entry["crossing"]): entry for entry in entries}
    commits = sorted({entry["commit"] + (" with uncommitted changes" if entry["dirty"] else "")
                      for entry in entries})
    date = max(entry["date"] for entry in entries)
    out = ["Corner crossings", "================", ""]
    out += [
        "The ordinary corners pair slow with cold and fast with hot. Here the shortest bench of each block",
        "is run once at the crossings that the specification's ranges also allow, on the netlists that",
        "``signoff/ticsa.toml`` names at that commit. The supply and temperature crossings are the locked",
        "corners moved with ``--at``, and the passive crossings are the corners of ``benches/crossings.toml``.",
        f"``make crossings`` made every figure below on commit {' and '.join(commits)}, finishing {date}.",
        "Each crossing is held to the rows of the ordinary corners: a split at SAE of at least 100 mV,",
        "access within 4 ns, no bitline falling by more than 40% of VDD, an offset sigma of at most 15 mV,",
        "a written cell and no timing error. Standby leakage binds only at ff, 1.32 V and 125 C, so it is",
        "judged at ff_rcworst alone. A run that failed is shown as failed, never as a figure.",
        "",
    ]
    out += table(["Crossing", "Process", "Supply and temperature", "Resistors and capacitors"], [
        [crossing.name, crossing.corner.split("_")[0], crossing.label.split(", ", 1)[1].split(", res")[0],
         "bcs" if "bcs" in crossing.label else "wcs" if "wcs" in crossing.label else "as the corner"]
        for crossing in CROSSINGS])
    out.append("")

    # FINDINGS
    split = extreme(entries, "read", "split_mv", "least", min)
    recovery = extreme(entries, "timing", "recovery_margin_ns", "least", min)
    corner_splits = [(by_key[("read", corner.name)]["figures"]["split_mv"]["least"], corner.name)
                     for corner in CORNERS if ("read", corner.name) in by_key
                     and by_key[("read", corner.name)]["failure"] is None
                     and "split_mv" in by_key[("read", corner.name)]["figures"]]
    out += ["Findings", "--------", ""]
    if split:
        out.append(f"- The smallest split at SAE is {split[0]:.1f} mV at {split[1]} ({labels[split[1]]}).")
    else:
        out.append("- No read run at a crossing gave a split.")
    if split and corner_splits:
        low = min(corner_splits)
        under = [(entry["figures"]["split_mv"]["least"], entry["crossing"]) for entry in entries
                 if entry["bench"] == "read" and entry["crossing"] in labels and entry["failure"] is None
                 and entry["crossing"] not in {corner.name for corner in CORNERS}
                 and "split_mv" in entry["figures"] and entry["figures"]["split_mv"]["least"] < low[0]]
        if not under:
            out.append(f"- Every crossing keeps a split at or above the least of the ordinary corners "
                       f"({low[0]:.1f} mV at {low[1]}), so the split window still tracks the cell there.")
        for value, name in sorted(under):
            current = figure_of(by_key, "bitcell_read", name, "iread_ua", "least")
            said = f" with a cell current of {current:.1f} uA" if current is not None else ""
            out.append(f"- The split at {name} ({value:.1f} mV{said}) is under the least of the ordinary "
                       f"corners ({low[0]:.1f} mV at {low[1]}), so the split window does not track the "
                       f"cell there as closely as across the corners.")
        currents = [figure_of(by_key, "bitcell_read", corner.name, "iread_ua", "least") for corner in CORNERS]
        currents = [value for value in currents if value is not None]
        if currents:
            out.append(f"- The cell read current spans {min(currents):.1f} to {max(currents):.1f} uA over "
                       f"the ordinary corners.")
    margins = []
    for crossing in CROSSINGS:
        value = figure_of(by_key, "read", crossing.name, "split_mv", "least")
        sigma = figure_of(by_key, "offset", crossing.name, "offset_mv", "sigma")
        if value is not None and sigma is not None:
            margins.append((value - SPLIT_LIMIT_MV - 3 * sigma, crossing.name, sigma))
    if margins:
        margin, name, sigma = min(margins)
        out.append(f"- The least margin of the split over {SPLIT_LIMIT_MV} mV plus three offset sigmas of the "
                   f"same crossing is {margin:.1f} mV at {name} (sigma {sigma:.2f} mV).")
    if recovery:
        out.append(f"- The least timing recovery before the next clock edge is {recovery[0]:.3f} ns at "
                   f"{recovery[1]} ({labels[recovery[1]]}).")
    else:
        out.append("- No timing run at a crossing gave a recovery margin.")
    misses = [entry for entry in entries if entry["missed"]]
    failures = [entry for entry in entries if entry["failure"] is not None]
    for entry in misses:
        out.append(f"- {entry['bench']} at {entry['crossing']} misses: {'; '.join(entry['missed'])}.")
    for entry in failures:
        out.append(f"- {entry['bench']} at {entry['crossing']} failed: {entry['failure']}")
    for entry in entries:
        for remark in entry["remarks"]:
            out.append(f"- {entry['bench']} at {entry['crossing']}: ``signoff sim`` left {remark['row']} unjudged "
                       f"({remark['finding']}).")
    planned = jobs(BENCHES)
    absent = [(bench, crossing.name) for bench, crossing in planned if (bench, crossing.name) not in by_key]
    for bench, name in absent:
        out.append(f"- {bench} at {name} was not run.")
    if not misses and not failures and not absent:
        out.append("- Every bench ran at every crossing and kept its rows.")
    out.append("")

    # TABLES
    for bench in BENCHES:
        title = TITLES[bench]
        out += [title, "-" * len(title), ""]
        names = [crossing.name for crossing in CROSSINGS]
        if bench in WITH_CORNERS:
            names += [corner.name for corner in CORNERS]
        rows = []
        for name in names:
            entry = by_key.get((bench, name))
            rows.append([name] + [cell(entry, figure, statistic) for _, figure, statistic in COLUMNS[bench]])
        out += table(["Crossing" if bench not in WITH_CORNERS else "Crossing or corner"]
                     + [heading for heading, _, _ in COLUMNS[bench]], rows)
        out.append("")

    # COST
    out += ["Simulation cost", "---------------", ""]
    out += [
        "CPU time is that of ``signoff sim`` and every ngspice run under it, one thread each, on this",
        "machine, from the wait4 call that reaps it. A mismatch bench counts each sample as a run, and",
        "an offset sample is a search of ten transients.",
        "",
    ]
    rows = []
    total = 0.0
    for bench in BENCHES:
        done = [entry for entry in entries if entry["bench"] == bench]
        if not done:
            rows.append([bench, "not run", "", ""])
            continue
        cpu = sum(entry["cpu_s"] for entry in done)
        runs = sum(entry["runs"] for entry in done)
        total += cpu
        rows.append([bench, str(len(done)), f"{cpu / runs:.0f}", f"{cpu / 60:.1f}"])
    out += table(["Bench", "Crossings and corners", "CPU s per run", "CPU min in all"], rows)
    out += ["", f"The whole crossings run took {total / 60:.0f} CPU minutes.", ""]
    return "\n".join(out)


def report(folder=RUNS, document=DOCUMENT):
    try:
        results = load_results(folder)
    except LogError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    if not results:
        print(f"crossings: no run recorded in {folder}", file=sys.stderr)
        return 1
    entries = collect(results)
    with open(document, "w") as handle:
        handle.write(render(entries))
    bad = [entry for entry in entries if entry["missed"] or entry["failure"] is not None]
    for entry in bad:
        print(f"crossings: {entry['bench']} at {entry['crossing']}: "
              f"{entry['failure'] or '; '.join(entry['missed'])}", file=sys.stderr)
    return 1 if bad else 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=["run", "report"])
    parser.add_argument("--bench", action="append", choices=BENCHES, help="run only these benches")
    parser.add_argument("--document", default=DOCUMENT)
    args = parser.parse_args(argv)
    if args.step == "run":
        run_all(args.bench or BENCHES)
        return 0
    return report(document=args.document)


if __name__ == "__main__":
    sys.exit(main())
