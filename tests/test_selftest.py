import os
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
