"""Writes the results page from the spec tables and reports of a whole sign-off run."""

import argparse
import glob
import json
import os
import re
import sys
import tomllib

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?")
LIMIT = re.compile(r"no limit|at least (\S+)|at most (\S+)|at least (\S+), at most (\S+)")
VERDICTS = ("PASS", "OPEN", "FAIL", "ERROR")
CHECK_STATUSES = ("pass", "fail", "error", "open", "n/a")
ITEM_STATUSES = ("pass", "fail", "error")
SIZES = ("area_um2", "width_um", "height_um")
TITLES = {"ticsa": "the macro", "ticsa_slice": "the drawn column slice", "ticsa_bitcell": "the drawn bitcell and array"}

# Script benches cannot be told apart by their netlist, so each one is named here.
COMMAND_SOURCES = {
    "model": "model",
    "selftest": "RTL",
    "flow": "flow",
    "kit_rules": "layout",
    "kit_rules_pair": "layout",
    "kit_rules_array": "layout",
    "kit_rules_junction": "layout",
    "array_loads": "extracted layout",
}

SOURCE_RULE = (
    "The Source column is taken from the configuration and from the run itself. A row whose figure is a "
    "cell's size comes from the layout. A row of a script bench comes from what that script runs: the timed "
    "model (model), the self-test controller in Icarus (RTL), the OpenROAD flow (flow) or the drawn layout "
    "(layout). A row of a SPICE deck comes from the netlist that signoff gave that deck in the run. It is "
    "\"extracted CELLS in the whole macro\" where that netlist holds the drawn CELLS, extracted, beside other "
    "cells of the project from their schematics, \"extracted CELLS\" where the drawn cells stand alone, and "
    "\"schematic\" where it holds no drawn cell."
)


class ResultsError(Exception):
    pass


# CONFIGURATION
def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"cannot read {path}: {error}")


def load_configuration(path, root):
    """The configuration with its included files, lists of tables joined."""
    merged = {}
    top = load_toml(path)
    includes = top.get("include", [])
    for part in ([includes] if isinstance(includes, str) else includes):
        for key, value in load_configuration(os.path.join(root, part), root).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in top.items():
        if key == "include":
            continue
        merged[key] = merged.get(key, []) + value if isinstance(value, list) and key in merged else value
    return merged


def drawn_cells(configuration):
    library = configuration.get("library", {})
    entries = {entry["name"]: entry for entry in configuration.get("cell", [])}
    names = list(library.get("cells", [])) + [name for name in entries if name not in library.get("cells", [])]
    return {name.lower() for name in names if entries.get(name, {}).get("layout", library.get("layout", ""))}


def project_cells(configuration):
    library = configuration.get("library", {})
    kit = {entry["name"] for entry in configuration.get("cell", []) if entry.get("schematic") == ""}
    return {name.lower() for name in library.get("cells", []) if name not in kit}


# SOURCE
def netlist_cells(spec_folder, bench):
    found = sorted(glob.glob(os.path.join(spec_folder, bench, "*", "cells.spice")))
    if not found:
        raise ResultsError(f"no run of bench {bench} under {spec_folder}, so its netlist is unknown")
    with open(found[0]) as handle:
        return {line.split()[1].lower() for line in handle if re.match(r"(?i)\.subckt\s+\S", line)}


def row_source(row, configuration, spec_folder):
    bench, _, quantity = row["figure"].rpartition(".")
    benches = {entry["name"]: entry for entry in configuration.get("bench", [])}
    if bench not in benches:
        if quantity in SIZES:
            return "layout"
        raise ResultsError(f"row {row['name']}: bench {bench} is not in the configuration")
    if "command" in benches[bench]:
        if bench not in COMMAND_SOURCES:
            raise ResultsError(f"row {row['name']}: no source is known for the script bench {bench}")
        return COMMAND_SOURCES[bench]

    held = netlist_cells(spec_folder, bench)
    drawn = held & drawn_cells(configuration)
    if not drawn:
        return "schematic"
    names = " and ".join(sorted(drawn))
    if held & (project_cells(configuration) - drawn):
        return f"extracted {names} in the whole macro"
    return f"extracted {names}"


# TABLE
def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise ResultsError(f"not a table line: {line!r}")
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace(r"\|", "|") for cell in cells]


def number(text, context):
    try:
        return float(text)
    except ValueError:
        raise ResultsError(f"{context}: {text!r} is not a number")


def check_row(row, context):
    status = STATUS.fullmatch(row["Status"])
    if not status:
        raise ResultsError(f"{context}: unknown status {row['Status']!r}")
    limit = LIMIT.fullmatch(row["Limit"])
    if not limit:
        raise ResultsError(f"{context}: unknown limit {row['Limit']!r}")
    word = status.group(1)
    if word == "not measured":
        if row["Worst"]:
            raise ResultsError(f"{context}: a value {row['Worst']!r} on a row that was not measured")
        return
    worst = number(row["Worst"], context)
    number(row["Least"], context)
    number(row["Greatest"], context)
    least = limit.group(1) or limit.group(3)
    most = limit.group(2) or limit.group(4)
    within = (least is None or worst >= number(least, context)) and (most is None or worst <= number(most, context))
    expected = "measured" if row["Limit"] == "no limit" else "met" if within else "missed"
    if word != expected:
        # Worst is printed to 5 digits, so a value on the bar itself can read either way.
        bars = [number(bar, context) for bar in (least, most) if bar is not None]
        if not any(abs(worst - bar) <= 1e-4 * max(abs(bar), 1e-12) for bar in bars):
            raise ResultsError(f"{context}: status {row['Status']!r} against worst {row['Worst']} and limit {row['Limit']!r}")


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error}")
    if len(lines) < 2 or split_cells(lines[0]) != COLUMNS or not re.fullmatch(r"(\|-+)+\|", lines[1]):
        raise ResultsError(f"{path}: no table of {', '.join(COLUMNS)}")

    rows = []
    for number_of_line, line in enumerate(lines[2:], start=3):
        context = f"{path}, line {number_of_line}"
        cells = split_cells(line)
        if len(cells) != len(COLUMNS):
            raise ResultsError(f"{context}: {len(cells)} cells, expected {len(COLUMNS)}")
        row = dict(zip(COLUMNS, cells))
        check_row(row, context)
        rows.append(row)
    if not rows:
        raise ResultsError(f"{path}: the table has no rows")
    return rows


def match_rows(table, configuration, path):
    """Each table row with its [[spec]] entry, found by the words that signoff prints for it."""
    specs = {}
    for entry in configuration.get("spec", []):
        label = entry.get("about") or entry["name"]
        if label in specs:
            raise ResultsError(f"two rows of the configuration read {label!r}")
        specs[label] = entry
    matched = []
    for row in table:
        if row["Row"] not in specs:
            raise ResultsError(f"{path}: row {row['Row']!r} is not in the configuration")
        matched.append((row, specs.pop(row["Row"])))
    if specs:
        raise ResultsError(f"{path}: rows of the configuration missing from the table: {', '.join(sorted(specs))}")
    return matched


def shown_status(status):
    return re.sub(r"^missed", "not met", status)


def is_met(status):
    return status.startswith(("met", "measured"))


# REPORT
def read_report(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ResultsError(f"cannot read {path}: {error}")
    if report.get("verdict") not in VERDICTS:
        raise ResultsError(f"{path}: verdict {report.get('verdict')!r} is not one of a whole run")
    if not isinstance(report.get("checks"), dict):
        raise ResultsError(f"{path}: no checks")
    return report


# PENDING
def read_pending(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error}")
    rows = []
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        reason = reason.strip(" \t\r|#")
        if not reason:
            raise ResultsError(f"{path}: the pending row {key} gives no reason")
        rows.append((key, reason))
    return rows


def wildcard(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def covers(key, name, check, item):
    """Whether a pending key NAME:CHECK or NAME:CHECK:ITEM, with * allowed in NAME and ITEM, holds this item."""
    parts = key.split(":", 2)
    if len(parts) < 2 or parts[1] != check or not wildcard(parts[0], name):
        return False
    return len(parts) == 2 or wildcard(parts[2], item)


# PAGE
def escape(text):
    return text.replace("|", r"\|")


def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(escape(cell) for cell in row) + " |" for row in rows]
    return lines


def configuration_names(signoff_folder):
    names = sorted(os.path.basename(path)[:-5] for path in glob.glob(os.path.join(signoff_folder, "*.toml"))
                   if not path.endswith(".limits.toml"))
    if not names:
        raise ResultsError(f"no configuration in {signoff_folder}")
    return names


def configuration_section(name, runs, root, signoff_folder):
    """The section of one configuration, and its open items as (name, check, item, status, text)."""
    run = os.path.join(runs, name)
    if not os.path.isdir(run):
        raise ResultsError(f"no run folder {run} for configuration {name}")
    configuration = load_configuration(os.path.join(signoff_folder, f"{name}.toml"), root)
    table_path = os.path.join(run, "spec", "table.md")
    report = read_report(os.path.join(run, "report.json"))
    rows = match_rows(read_table(table_path), configuration, table_path)

    title = f"{name}, {TITLES[name]}" if name in TITLES else name
    lines = [f"## {title}", "", f"The configuration `signoff/{name}.toml` ended SIGNOFF {report['verdict']}.", ""]
    body, open_items = [], []
    texts = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}
    for row, entry in rows:
        source = row_source(entry, configuration, os.path.join(run, "spec")) if entry.get("figure") else "none"
        status = shown_status(row["Status"])
        item = texts.get(entry["name"], {})
        # signoff can fail a row whose figure is met, for example one met on cells that a drawn block lacks
        failed = is_met(row["Status"]) and item.get("status", "pass") != "pass"
        if failed:
            status = f"{item['status']}, although {status}"
        body.append([row[column] for column in COLUMNS[:-1]] + [status, source])
        if failed or not is_met(row["Status"]):
            open_items.append((name, "spec", entry["name"], status, item.get("pending") or item.get("text", "")))
    lines += table_lines(COLUMNS + ["Source"], body)

    checks, row_names = [], {entry["name"] for _, entry in rows}
    for check, result in report["checks"].items():
        if result.get("status") not in CHECK_STATUSES:
            raise ResultsError(f"{run}/report.json: check {check} has the status {result.get('status')!r}")
        checks.append([check, result["status"]])
        for item in result.get("items", []):
            if item.get("status") not in ITEM_STATUSES:
                raise ResultsError(f"{run}/report.json: item {check}:{item.get('name')} has the status {item.get('status')!r}")
            if item["status"] != "pass" and not (check == "spec" and item["name"] in row_names):
                open_items.append((name, check, item["name"], item["status"], item.get("pending") or item.get("text", "")))
    lines += ["", "Checks of the configuration in the same run:", ""] + table_lines(["Check", "Status"], checks)
    return lines, open_items


def open_section(open_items, pending):
    rows, used = [], set()
    for name, check, item, status, text in open_items:
        found = [(key, reason) for key, reason in pending if covers(key, name, check, item)]
        used.update(key for key, _ in found)
        reason = found[0][1] if found else f"not pending: {text}".rstrip(": ")
        rows.append([f"{name}:{check}:{item}", status, reason])
    rows += [[key, "pending", reason] for key, reason in pending if key not in used]
    if not rows:
        return ["## Open items", "", "Nothing is open. Every row was met and `signoff/pending` is empty."]
    lines = ["## Open items", "",
             "The rows and checks that were not met in the run, and every row of `signoff/pending`, are listed here.", ""]
    return lines + table_lines(["Item", "Status", "Reason"], rows)


def build_page(runs, commit, date, root="."):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise ResultsError(f"commit {commit!r} is not a hash")
    if not date.strip():
        raise ResultsError("no date given")
    signoff_folder = os.path.join(root, "signoff")
    pending = read_pending(os.path.join(signoff_folder, "pending"))
    names = configuration_names(signoff_folder)

    lines = ["# Sign-off results", "",
             f"This page is generated by `doc/results.py` from the sign-off run of commit {commit}, started {date}.", ""]
    open_rows = []
    for name in names:
        section, missed = configuration_section(name, runs, root, signoff_folder)
        lines += section + [""]
        open_rows += missed
    lines += open_section(open_rows, pending) + ["", "## Source column", "", SOURCE_RULE]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="signoff run folder of a whole run, such as build/signoff")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc/results.md")
    args = parser.parse_args(argv)

    try:
        page = build_page(args.runs, args.commit, args.date, args.root)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(page)
    return 0


if __name__ == "__main__":
    sys.exit(main())
