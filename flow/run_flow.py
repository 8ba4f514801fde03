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
