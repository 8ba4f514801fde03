import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
STAGE = os.path.join("ihp-sg13g2", "ticsa_bist", "base")


def fail(message):
    print("run_flow: " + message, file=sys.stderr)
    sys.exit(1)


def flow_variables(flow_home):
    return [
        "-f", os.path.join(flow_home, "Makefile"),
        "DESIGN_CONFIG=" + os.path.join(ROOT, "flow", "config.mk"),
        "WORK_HOME=" + WORK,
        "PROJECT_ROOT=" + ROOT,
    ]


def run(command, log_name):
    log_path = os.path.join(WORK, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=WORK, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail("%s exited with %d, see %s" % (command[0], result.returncode, log_path))
    with open(log_path) as log:
        return log.read()


def parse_check(text):
    """Unconstrained items and worst setup and hold slack over the corners."""
    inside = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.S | re.M)
    if inside is None:
        raise ValueError("check_setup output missing")
    problems = [line for line in inside.group(1).splitlines() if line.strip()]

    slack = {"setup_slack": {}, "hold_slack": {}}
    for kind, corner, value in re.findall(r"^(setup_slack|hold_slack) (slow|fast) (\S+)$", text, re.M):
        slack[kind][corner] = float(value)
    for kind, corners in slack.items():
        if set(corners) != {"slow", "fast"}:
            raise ValueError("%s missing for a corner" % kind)
    return problems, min(slack["setup_slack"].values()), min(slack["hold_slack"].values())


def route_violations(metrics_path):
    with open(metrics_path) as handle:
        metrics = json.load(handle)
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ValueError("%s has no %s" % (metrics_path, key))
    return int(metrics[key])


def input_delays(sdc_text, ports):
    """Max and min input delay of one port group, with the script's own variables resolved."""
    variables = dict(re.findall(r"^set (\w+) +(\S+)", sdc_text, re.M))
    pattern = r"^set_input_delay .*-(max|min) (\S+) \[get_ports \{%s\}\]$" % re.escape(ports)
    found = {}
    for side, value in re.findall(pattern, sdc_text, re.M):
        if side in found:
            raise ValueError("%s has two %s input delays" % (ports, side))
        if value.startswith("$"):
            if value[1:] not in variables:
                raise ValueError("%s is not set" % value)
            value = variables[value[1:]]
        found[side] = float(value)
    if set(found) != {"max", "min"}:
        raise ValueError("%s lacks a max or a min input delay" % ports)
    return found["max"], found["min"]


def read_access(record_text):
    """Access in ns of every row of the Read tables of the crossings record, as (row, access) pairs."""
    tables = re.findall(r"^Read\n~+\n\n(.*?)(?:\n\n|\Z)", record_text, re.S | re.M)
    if not tables:
        raise ValueError("no Read table")
    rows = []
    for table in tables:
        lines = table.splitlines()
        rules = [index for index, line in enumerate(lines) if re.fullmatch(r"=+( +=+)*", line)]
        starts = [match.start() for match in re.finditer(r"=+", lines[0])] if lines else []
        if len(lines) < 5 or rules != [0, 2, len(lines) - 1] or len(starts) < 2:
            raise ValueError("Read table is not a simple table with rows")
        ends = starts[1:] + [None]
        header = [lines[1][start:end].strip() for start, end in zip(starts, ends)]
        if "Access (ns)" not in header:
            raise ValueError("Read table has no access column")
        column = header.index("Access (ns)")
        gaps = [index for index, mark in enumerate(lines[0][:starts[-1]]) if mark == " "]
        for line in lines[3:-1]:
            name = line[:starts[1]].strip()
            if any(line[index:index + 1].strip() for index in gaps):
                raise ValueError("row %s runs across the columns of the Read table" % name)
            text = line[starts[column]:ends[column]].strip()
            try:
                rows.append((name, float(text)))
            except ValueError:
                raise ValueError("access of %s reads %r" % (name, text)) from None
    return rows


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isabs(flow_home) or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail("FLOW_HOME is not set to the folder of the flow's Makefile")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(tool + " is not installed")

    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    variables = flow_variables(flow_home)
    run(["make"] + variables + ["finish"], "flow.log")

    # The session reads the flow's exported variables, libraries and results folder included.
    environment = run(["make"] + variables + ["print-RESULTS_DIR", "print-SLOW_LIB_FILES",
                                              "print-FAST_LIB_FILES", "print-BIST_SDC"], "variables.log")
    for name, value in re.findall(r"^(\w+): (.*)$", environment, re.M):
        os.environ[name] = value.strip()

    check = os.path.join(ROOT, "flow", "check.tcl")
    text = run(["openroad", "-no_init", "-exit", check], "check.log")
    try:
        problems, setup, hold = parse_check(text)
        violations = route_violations(os.path.join(WORK, "logs", STAGE, "5_2_route.json"))
    except (ValueError, OSError) as error:
        fail(str(error))

    if problems:
        for line in problems:
            print("unconstrained: " + line)
        fail("check_setup reports %d unconstrained or unclocked items" % len(problems))
    print("route_violations = %d" % violations)
    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)


if __name__ == "__main__":
    main()
