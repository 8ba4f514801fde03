import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "selftest")
CONTROLLER = "rtl/ticsa_bist.sv"
BENCH = "tests/ticsa_bist_tb.sv"
RESET_BENCH = "tests/ticsa_bist_reset_tb.sv"

BENCH_SUMMARY = re.compile(r"^selftest summary: cases=(\d+) failures=(\d+)$", re.M)
RESET_SUMMARY = re.compile(r"^reset summary: checks=(\d+) unknown_outputs=(\d+)$", re.M)


def parse_bench(text):
    """Failing cases from the bench's summary line."""
    found = BENCH_SUMMARY.findall(text)
    if len(found) != 1:
        raise ValueError("expected one bench summary line, found %d" % len(found))
    cases, failures = (int(value) for value in found[0])
    if cases == 0 or failures > cases:
        raise ValueError("bench summary counts %d cases and %d failures" % (cases, failures))
    return failures


def parse_reset(text):
    """Output bits left unknown, from the reset test's summary line."""
    found = RESET_SUMMARY.findall(text)
    if len(found) != 1:
        raise ValueError("expected one reset summary line, found %d" % len(found))
    checks, unknown = (int(value) for value in found[0])
    if checks == 0:
        raise ValueError("reset summary counts no checks")
    return unknown


def run(command, echo=True):
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if echo or result.returncode != 0:
        sys.stdout.write(result.stdout)
    if result.returncode != 0:
        raise RuntimeError("%s exited with %d" % (command[0], result.returncode))
    return result.stdout


def icarus(name, sources, work=WORK, options=(), echo=True):
    image = os.path.join(work, name + ".vvp")
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale"] + list(options) + ["-o", image] + sources, echo=False)
    return run(["vvp", "-n", image], echo=echo)


def verilator(name, sources):
    folder = os.path.join(WORK, "verilator_" + name)
    shutil.rmtree(folder, ignore_errors=True)
    # Verilator has no unknown values, so the bench's x words start as zero and its cases with unknown
    # data are left out. Those are judged in the Icarus run only.
    run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--x-assign", "0", "--x-initial", "0", "--top-module", "ticsa_bist_tb",
         "-Mdir", folder, "-o", name] + sources, echo=False)
    return run([os.path.join(folder, name)])


def main():
    parser = argparse.ArgumentParser()
    # TICSA_MODEL points the bench at another model of the macro.
    parser.add_argument("--model", default=os.environ.get("TICSA_MODEL", "rtl/ticsa.sv"), help="macro model")
    options = parser.parse_args()

    try:
        for tool in ("iverilog", "vvp", "verilator"):
            if shutil.which(tool) is None:
                raise RuntimeError(tool + " is not installed")
        for source in (CONTROLLER, BENCH, RESET_BENCH, options.model):
            if not os.path.isfile(os.path.join(ROOT, source)):
                raise RuntimeError(source + " is missing")
        os.makedirs(WORK, exist_ok=True)

        # The bench comes first so that its timescale covers the controller.
        sources = [BENCH, options.model, CONTROLLER]
        failures = parse_bench(icarus("bench", sources))
        failures += parse_bench(verilator("bench", sources))
        unknown = parse_reset(icarus("reset", [RESET_BENCH, CONTROLLER]))
    except (RuntimeError, ValueError) as error:
        print("selftest: " + str(error), file=sys.stderr)
        return 1

    print("failures = %d" % failures)
    print("unknown_outputs = %d" % unknown)
    return 0


if __name__ == "__main__":
    sys.exit(main())
