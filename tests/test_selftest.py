import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import run_flow  # noqa: E402
import selftest  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


# SELF-TEST BENCH
def test_bench_passes():
    assert selftest.parse_bench(case("selftest_pass.log")) == 0


def test_bench_counts_misses():
    assert selftest.parse_bench(case("selftest_misses.log")) == 2


@pytest.mark.parametrize("name", ["selftest_garbled.log", "selftest_truncated.log", "selftest_no_cases.log"])
def test_bench_bad_summary_fails(name):
    with pytest.raises(ValueError):
        selftest.parse_bench(case(name))


def test_bench_summary_twice_fails():
    with pytest.raises(ValueError):
        selftest.parse_bench(case("selftest_pass.log") + case("selftest_misses.log"))


# BENCH IN ICARUS
SOURCES = [selftest.BENCH, "rtl/ticsa.sv", selftest.CONTROLLER]


def test_bench_fails_unknown_data(tmp_path):
    text = selftest.icarus("bench", SOURCES, work=str(tmp_path), echo=False)
    assert selftest.parse_bench(text) == 0
    assert re.search(r"^PASS stuck_at_unknown: address 6, element 1$", text, re.M)
    assert re.search(r"^PASS early_launch: address 0, element 1$", text, re.M)


def test_bench_rejects_model_violations(tmp_path):
    # every input launched inside the macro's pin hold
    text = selftest.icarus("bench", SOURCES, work=str(tmp_path), options=["-Pticsa_bist_tb.LAUNCH_NS=0.05"],
                           echo=False)
    assert re.search(r"^MISS clean: the model counted [1-9]\d* violations$", text, re.M)
    assert re.search(r"^MISS clean_again: the model counted [1-9]\d* violations$", text, re.M)


# RESET TEST
def test_reset_clean():
    assert selftest.parse_reset(case("reset_clean.log")) == 0


def test_reset_counts_unknown_bits():
    assert selftest.parse_reset(case("reset_unknown.log")) == 3


@pytest.mark.parametrize("name", ["reset_garbled.log", "selftest_pass.log"])
def test_reset_bad_summary_fails(name):
    with pytest.raises(ValueError):
        selftest.parse_reset(case(name))


# FLOW
def test_flow_worst_at_slow_setup_and_fast_hold():
    problems, setup, hold = run_flow.parse_check(case("flow_check_slow_worst.log"))
    assert problems == []
    assert setup == pytest.approx(0.2764)
    assert hold == pytest.approx(0.0581)


def test_flow_worst_at_fast_setup_and_slow_hold():
    problems, setup, hold = run_flow.parse_check(case("flow_check_fast_worst.log"))
    assert problems == []
    assert setup == pytest.approx(-0.05)
    assert hold == pytest.approx(0.042)


def test_flow_lists_unconstrained_endpoints():
    problems, _, _ = run_flow.parse_check(case("flow_check_unconstrained.log"))
    assert len(problems) == 3


@pytest.mark.parametrize("text", [case("flow_check_one_corner.log"), case("flow_check_slow_worst.log").replace("check_setup end\n", "")])
def test_flow_incomplete_report_fails(text):
    with pytest.raises(ValueError):
        run_flow.parse_check(text)


def test_flow_route_violations():
    assert run_flow.route_violations(os.path.join(HERE, "cases", "flow_route_metrics.json")) == 3


def test_flow_route_violations_missing_fails():
    with pytest.raises(ValueError):
        run_flow.route_violations(os.path.join(HERE, "cases", "flow_route_metrics_missing.json"))


# FLOW CONSTRAINTS
SDC = """set access 2.9     ;# slow
set hold 1.1
set_input_delay {*}$outside -max $access [get_ports {dout[*]}]
set_input_delay {*}$outside -min $hold [get_ports {dout[*]}]
set_input_delay {*}$outside -max 1.0 [get_ports {start rst_n}]
"""


def test_input_delays_resolve_variables():
    assert run_flow.input_delays(SDC, "dout[*]") == (2.9, 1.1)


def test_input_delays_literal_min_first():
    text = "set_input_delay -min 0.5 [get_ports {dout[*]}]\nset_input_delay -max 3.0 [get_ports {dout[*]}]\n"
    assert run_flow.input_delays(text, "dout[*]") == (3.0, 0.5)


@pytest.mark.parametrize("text", [
    SDC.replace("-min $hold [get_ports {dout[*]}]", "-min $hold [get_ports {start}]"),
    SDC.replace("-max $access", "-max $late"),
    SDC.replace("set access 2.9", "set access 2.9x"),
    SDC + "set_input_delay -max 3.0 [get_ports {dout[*]}]\n",
])
def test_input_delays_bad_script_fails(text):
    with pytest.raises(ValueError):
        run_flow.input_delays(text, "dout[*]")


def read_table(*rows):
    rule = "========= ========== =========== ========"
    return "\n".join(["Read", "~~~~", "", rule, "Crossing  Split (mV) Access (ns) Droop", rule] + list(rows)
                     + [rule, "", "Cell read current", "~~~~~~~~~~~~~~~~~"])


HOT = "ss_hot    186        2.885       19.61"
COLD = "ss        192.3      2.857       20.39"


@pytest.mark.parametrize("rows", [(HOT, COLD), (COLD, HOT)])
def test_read_access_slowest_in_either_order(rows):
    found = run_flow.read_access(read_table(*rows))
    assert sorted(found) == [("ss", 2.857), ("ss_hot", 2.885)]
    assert max(found, key=lambda row: row[1]) == ("ss_hot", 2.885)


def test_read_access_spans_every_table():
    found = run_flow.read_access(read_table(COLD) + "\n\n" + read_table(HOT))
    assert [access for _, access in found] == [2.857, 2.885]


@pytest.mark.parametrize("text", [
    read_table(HOT, COLD.replace("2.857", "failed")),
    read_table(HOT.replace("2.885", "")),
    read_table(HOT.replace("2.885", "     ")),
    read_table(),
    read_table(HOT).replace("Access (ns)", "Delay (ns) "),
    read_table(HOT).replace("Read\n~~~~", "Write\n~~~~~"),
])
def test_read_access_bad_record_fails(text):
    with pytest.raises(ValueError):
        run_flow.read_access(text)


# The budget of DOUT against the crossings record and the model figures.
def project_file(path):
    with open(os.path.join(HERE, "..", path)) as handle:
        return handle.read()


def test_dout_budget_not_below_slowest_access():
    latest, _ = run_flow.input_delays(project_file("flow/ticsa_bist.sdc"), "dout[*]")
    slowest = max(access for _, access in run_flow.read_access(project_file("doc/crossings.rst")))
    assert latest >= slowest


def test_dout_hold_not_after_fastest():
    _, earliest = run_flow.input_delays(project_file("flow/ticsa_bist.sdc"), "dout[*]")
    row = re.search(r"^\| DOUT hold \(ns\) \|(.*)\|$", project_file("doc/design.md"), re.M)
    assert row is not None
    holds = [float(cell) for cell in row.group(1).split("|")[:5]]
    assert len(holds) == 5
    fastest = min(access for _, access in run_flow.read_access(project_file("doc/crossings.rst")))
    assert earliest <= min(holds) < fastest
