import os
import re
import subprocess
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import model  # noqa: E402
import sequence  # noqa: E402
from measure import MeasureError  # noqa: E402
from sequence import Cycle  # noqa: E402

VDD = 1.2
STEP = 2e-12


def ramp(time, start, level_from, level_to, width=40e-12):
    share = numpy.clip((time - start) / width, 0.0, 1.0)
    return level_from + (level_to - level_from) * share


def pulse(time, rise, fall):
    return ramp(time, rise - 20e-12, 0, VDD) - ramp(time, fall - 20e-12, 0, VDD)


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


# CONTROL SEGMENTS
def control_waves(cycles, fire_delays):
    times, stop = sequence.edge_times(cycles)
    time = numpy.arange(0.0, stop * 1e-9, STEP)
    waves = {"time": time, "vdd": numpy.full_like(time, VDD)}
    clock = numpy.zeros_like(time)
    enable, wordline, sense = (numpy.zeros_like(time) for _ in range(3))
    reads = 0
    for start, cycle in zip(times, cycles):
        start *= 1e-9
        clock += pulse(time, start, start + cycle.period_ns / 2 * 1e-9)
        if not cycle.enable or cycle.write:
            continue
        fire = fire_delays[reads]
        reads += 1
        enable += pulse(time, start + 0.6e-9, start + 0.6e-9 + fire)
        wordline += pulse(time, start + 0.75e-9, start + 0.8e-9 + fire)
        sense += pulse(time, start + 0.75e-9 + fire, start + 2.0e-9 + fire)
    waves.update({"v(clk)": clock, "wlen": enable, "wl15": wordline, "sae": sense})
    return waves


READS = [Cycle(5.0, 0, 0, 0, 0), Cycle(10.0, 1, 0, 31, 0), Cycle(10.0, 1, 1, 3, 0), Cycle(10.0, 1, 0, 30, 0)]


@pytest.mark.parametrize("windows", [(0.3e-9, 0.5e-9), (0.5e-9, 0.3e-9)])
def test_control_segments_take_the_latest_sense_enable(windows):
    waves = control_waves(READS, windows)
    edges = model.control_segments(waves, READS)
    assert (edges["enable"] - edges["clock"]) * 1e9 == pytest.approx(0.6, abs=0.005)
    assert (edges["wordline"] - edges["enable"]) * 1e9 == pytest.approx(0.15, abs=0.005)
    assert (edges["fire"] - edges["wordline"]) * 1e9 == pytest.approx(0.5, abs=0.005)


def test_control_segments_need_a_wordline_after_wlen():
    waves = control_waves(READS, (0.3e-9, 0.3e-9))
    waves["wl15"] = numpy.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        model.control_segments(waves, READS)


# SENSE SEGMENTS
def sense_waves(falling, dout_at):
    time = numpy.arange(0.0, 3e-9, STEP)
    sense = ramp(time, 1.0e-9 - 20e-12, 0, VDD)
    quiet = numpy.full_like(time, VDD)
    node = ramp(time, 1.2e-9 - 20e-12, VDD, 0)
    dout = ramp(time, dout_at - 20e-12, VDD, 0)
    true_node, complement = (node, quiet) if falling == "sa" else (quiet, node)
    return time, sense, true_node, complement, dout


@pytest.mark.parametrize("falling", ["sa", "sab"])
def test_sense_segments(falling):
    fire, resolve, output = model.sense_segments(*sense_waves(falling, 1.5e-9), VDD, 0.5e-9)
    assert fire * 1e9 == pytest.approx(1.0, abs=0.003)
    assert resolve * 1e9 == pytest.approx(0.2, abs=0.003)
    assert output * 1e9 == pytest.approx(0.3, abs=0.003)


def test_sense_segments_fail_when_dout_moves_first():
    with pytest.raises(MeasureError):
        model.sense_segments(*sense_waves("sa", 0.9e-9), VDD, 0.5e-9)


def test_sense_segments_fail_without_sense_enable():
    time, sense, true_node, complement, dout = sense_waves("sa", 1.5e-9)
    with pytest.raises(MeasureError):
        model.sense_segments(time, numpy.zeros_like(time), true_node, complement, dout, VDD, 0.5e-9)


# CAPACITANCE
def test_probe_capacitance():
    assert model.probe_capacitance(10e-15, 1.2, 1.0) * 1e15 == pytest.approx(50.0)


def test_probe_capacitance_fails_on_a_rise():
    with pytest.raises(MeasureError):
        model.probe_capacitance(10e-15, 1.0, 1.2)


# SEARCH
@pytest.mark.parametrize("threshold", [-0.31, 0.043, 1.2])
def test_search_finds_the_least_passing_offset(threshold):
    low, high = model.SEARCH_RANGE_NS
    for _ in range(model.SEARCH_STEPS):
        lower, upper = model.probe_points(low, high)
        low, high = model.narrow(low, high, lower >= threshold, upper >= threshold, lower, upper)
    assert low < threshold <= high
    assert high - low < 0.003


# CAPTURE
def capture_waves(delay, final_high=True):
    time = numpy.arange(0.0, 3e-9, STEP)
    clock = ramp(time, 1.0e-9 - 20e-12, 0, VDD)
    output = ramp(time, 1.0e-9 + delay - 20e-12, 0, VDD)
    if not final_high:
        output = output - ramp(time, 2.0e-9, 0, VDD)
    return time, clock, output


def test_capture_delay():
    time, clock, output = capture_waves(0.25e-9)
    assert model.capture(time, clock, output, VDD, 1.0e-9, 1) * 1e9 == pytest.approx(0.25, abs=0.003)


def test_capture_late_or_wrong():
    time, clock, output = capture_waves(0.3e-9)
    assert model.capture(time, clock, output, VDD, 1.0e-9, 1, reference=0.25e-9) is None
    assert model.capture(time, clock, output, VDD, 1.0e-9, 1, reference=0.28e-9) is not None
    assert model.capture(time, clock, output, VDD, 1.0e-9, 0) is None
    time, clock, output = capture_waves(0.25e-9, final_high=False)
    assert model.capture(time, clock, output, VDD, 1.0e-9, 1) is None


# ENERGY
def energy_waves(cycles, charge, leakage):
    times, stop = sequence.edge_times(cycles)
    time = numpy.arange(0.0, stop * 1e-9 + 1e-9, 10e-12)
    clock = numpy.zeros_like(time)
    current = numpy.full_like(time, -leakage)
    for start, cycle in zip(times, cycles):
        start *= 1e-9
        clock += pulse(time, start, start + cycle.period_ns / 2 * 1e-9)
        if cycle.enable:
            # a 1 ns square pulse carrying the cycle's charge
            current -= numpy.where((time >= start + 0.5e-9) & (time < start + 1.5e-9), charge[cycle.write] / 1e-9, 0)
    return {"time": time, "v(clk)": clock, "vdd": numpy.full_like(time, VDD), "i(idd)": current}


@pytest.mark.parametrize("charge", [{0: 1e-12, 1: 2e-12}, {0: 2e-12, 1: 1e-12}])
def test_cycle_energies(charge):
    cycles = sequence.read_cycles()
    waves = energy_waves(cycles, charge, 1e-6)
    leakage = model.standby_current(waves)
    assert leakage == pytest.approx(1e-6, rel=1e-6)
    energies = model.cycle_energies(waves, cycles, leakage)
    assert energies["read"] == pytest.approx(charge[0] * VDD * 1e12, rel=0.02)
    assert energies["write"] == pytest.approx(charge[1] * VDD * 1e12, rel=0.02)


def test_cycle_energies_need_both_kinds():
    cycles = [Cycle(5.0, 0, 0, 0, 0), Cycle(10.0, 1, 0, 1, 0), Cycle(10.0, 0, 0, 0, 0)]
    waves = energy_waves(cycles, {0: 1e-12, 1: 1e-12}, 1e-6)
    with pytest.raises(MeasureError):
        model.cycle_energies(waves, cycles, 1e-6)


def test_standby_current_must_be_drawn():
    waves = energy_waves([Cycle(10.0, 0, 0, 0, 0)], {0: 0, 1: 0}, -1e-6)
    with pytest.raises(MeasureError):
        model.standby_current(waves)


# MODEL RUN
def test_model_figures():
    figures = model.model_figures(case("model_run.txt"))
    assert figures["access_ns"] == pytest.approx(1.85)
    assert figures["dout_hold_ns"] == pytest.approx(1.1)
    assert figures["energy_pj"] == pytest.approx(3.25)


@pytest.mark.parametrize("name", ["model_run_missing.txt", "model_run_garbled.txt"])
def test_model_figures_fail(name):
    with pytest.raises(MeasureError):
        model.model_figures(case(name))


def test_agreement():
    assert model.agreement(1.9, 2.0) == pytest.approx(5.0)
    assert model.agreement(2.1, 2.0) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        model.agreement(1.0, 0.0)


def test_parameter_text():
    figures = {key: float(index + 1) for index, (_, key) in enumerate(model.PARAMETERS)}
    text = model.parameter_text(figures, "tt")
    assert "localparam real T_CONTROL_NS = 1;" in text
    assert f"localparam real VDD_V = {len(model.PARAMETERS)};" in text
    assert text.count("localparam") == len(model.PARAMETERS)


# OPEN TIME
def test_open_time():
    time = numpy.arange(0.0, 3e-9, STEP)
    # 0.3 ns of full current between two 0.1 ns ramps, so 0.4 ns of full-current charge
    current = 50e-6 * (ramp(time, 1.0e-9, 0, 1, 0.1e-9) - ramp(time, 1.4e-9, 0, 1, 0.1e-9))
    assert model.open_time(time, current, 50e-6, 2.5e-9) * 1e9 == pytest.approx(0.4, abs=0.003)
    assert model.open_time(time, current, 25e-6, 2.5e-9) * 1e9 == pytest.approx(0.8, abs=0.006)


def test_open_time_fails_without_charge():
    time = numpy.arange(0.0, 3e-9, STEP)
    with pytest.raises(MeasureError):
        model.open_time(time, numpy.zeros_like(time), 50e-6, 2.5e-9)
    with pytest.raises(MeasureError):
        model.open_time(time, numpy.full_like(time, 1e-6), 0.0, 2.5e-9)


@pytest.mark.parametrize("outputs", [(1.5e-9, 1.6e-9), (1.6e-9, 1.5e-9)])
def test_worst_sense_takes_the_later_dout(outputs):
    waves = {}
    for index, dout_at in enumerate(outputs):
        time, sense, true_node, complement, dout = sense_waves("sa" if index else "sab", dout_at)
        waves.update({f"k{index}sa": true_node, f"k{index}sab": complement, f"k{index}dout": dout})
    waves.update({"time": time, "sae": sense})
    fire, resolve, output = model.worst_sense(waves, VDD, 0.5e-9)
    assert resolve * 1e9 == pytest.approx(0.2, abs=0.003)
    assert output * 1e9 == pytest.approx(0.4, abs=0.003)


# REGISTER CASES
def register_waves(setup_ns, hold_ns, delay_ns):
    first, second = (edge * 1e-9 for edge in model.REGISTER_EDGES_NS)
    time = numpy.arange(0.0, model.REGISTER_STOP_NS * 1e-9, STEP)
    clock = pulse(time, first, first + 1.5e-9) + pulse(time, second, second + 1.5e-9)
    waves = {"time": time, "vdd": numpy.full_like(time, VDD), "v(clk)": clock}
    for index, (cell, kind, value) in enumerate(model.REGISTER_CASES):
        old, new = (0.0, VDD) if value else (VDD, 0.0)
        if kind == "setup":
            data = ramp(time, second - setup_ns * 1e-9 - 20e-12, old, new)
        else:
            middle = (first + second) / 2
            data = ramp(time, middle, old, new) + ramp(time, second + hold_ns * 1e-9 - 20e-12, 0, old - new)
        output = ramp(time, second + delay_ns * 1e-9 - 20e-12, old, new)
        waves[f"d{index}"] = data
        waves[f"q{index}"] = output
    return waves


def test_register_results():
    waves = register_waves(0.2, 0.1, 0.3)
    count = len(model.REGISTER_CASES)
    results = model.register_results(waves, [0.0] * count)
    for (cell, kind, value), (delay, margin) in zip(model.REGISTER_CASES, results):
        assert delay * 1e9 == pytest.approx(0.3, abs=0.003)
        assert margin * 1e9 == pytest.approx(0.2 if kind == "setup" else 0.1, abs=0.003)
    late = model.register_results(waves, [0.0] * count, references=[0.25e-9] * count)
    assert all(delay is None for delay, _ in late)


# ARRAY LOADS
def array_text(couplings, edges):
    lines = [f"CN{column} BLB{column} BL{column + 1} {value}f" for column, value in enumerate(couplings)]
    for column, value in enumerate(edges):
        lines.append(f"CE{column} BL{column} VSS {value}f")
        lines.append(f"CEB{column} BLB{column} VSS {value}f")
    return "\n".join(lines) + "\n"


def test_array_loads_known_answer():
    assert model.array_loads_ff(array_text(["0.990"] * 15, ["0.300"] * 16)) == pytest.approx((0.99, 0.3))
    with open(os.path.join(HERE, "..", "spice", "ticsa_array.spice")) as handle:
        coupling, edge = model.array_loads_ff(handle.read())
    assert 0.5 < coupling < 2 and 0 < edge < 2


@pytest.mark.parametrize("couplings, edges", [
    (["0.990"] * 14 + ["1.980"], ["0.300"] * 16), (["1.980"] + ["0.990"] * 14, ["0.300"] * 16),
    (["0.990"] * 15, ["0.300"] * 15 + ["0.600"]), (["0.990"] * 15, ["0.600"] + ["0.300"] * 15)])
def test_unequal_array_loads_fail(couplings, edges):
    with pytest.raises(model.BenchError):
        model.array_loads_ff(array_text(couplings, edges))


@pytest.mark.parametrize("text", [
    "", array_text(["0.990"] * 14, ["0.300"] * 16), array_text(["0.990"] * 15, ["0.300"] * 15),
    array_text(["0.99x"] * 15, ["0.300"] * 16), array_text(["0.990"] * 15, ["0.3x0"] * 16),
    array_text(["0.990"] * 15, ["0.300"] * 16).replace("CN3 BLB3 BL4", "CN3 BLB3 BL5")])
def test_missing_or_garbled_array_loads_fail(text):
    with pytest.raises(model.BenchError):
        model.array_loads_ff(text)


# REGISTER SEARCH
def full_search(threshold):
    low, high = model.SEARCH_RANGE_NS
    for _ in range(model.SEARCH_STEPS):
        lower, upper = model.probe_points(low, high)
        low, high = model.narrow(low, high, lower >= threshold, upper >= threshold, lower, upper)
    return high


class SearchCorner:
    def __init__(self):
        self.decks = []

    def simulate(self, name, offsets):
        self.decks.append(list(offsets))
        return offsets


@pytest.fixture
def thresholds(monkeypatch):
    found = {}
    count = len(model.REGISTER_CASES)

    def results(waves, offsets, references=None):
        # passing captures take 0.3 ns, and the margin is the offset itself
        return [(0.3e-9 if offset >= found["values"][index % count] else None, offset * 1e-9)
                for index, offset in enumerate(offsets)]

    monkeypatch.setattr(model, "register_deck", lambda corner, offsets: offsets)
    monkeypatch.setattr(model, "register_results", results)
    return found


def expected_worst(values):
    worst = {}
    for (cell, kind, value), threshold in zip(model.REGISTER_CASES, values):
        worst[kind] = max(worst.get(kind, -1e9), full_search(threshold))
    return worst


@pytest.mark.parametrize("values", [
    [0.062, 0.031, 0.05, 0.01, 0.044, -0.02, 0.03, 0.0],
    [0.01, 0.05, 0.031, 0.062, 0.0, 0.03, -0.02, 0.044],
])
def test_register_search_matches_the_full_search_with_one_deck_less(thresholds, values):
    thresholds["values"] = values
    corner = SearchCorner()
    setup, hold, clock_to_q = model.register_search(corner)
    worst = expected_worst(values)
    assert setup == pytest.approx(worst["setup"])
    assert hold == pytest.approx(worst["hold"])
    assert clock_to_q == pytest.approx(0.3)
    assert len(corner.decks) == model.SEARCH_STEPS


def test_register_search_runs_the_upper_probes_where_a_lower_one_fails(thresholds):
    values = [0.062, 0.4, 0.05, 0.01, 0.044, -0.02, 0.03, 0.0]
    thresholds["values"] = values
    corner = SearchCorner()
    setup, hold, _ = model.register_search(corner)
    assert setup == pytest.approx(expected_worst(values)["setup"])
    assert setup > 0.39
    assert len(corner.decks) == model.SEARCH_STEPS + 1


def test_register_search_fails_when_a_case_passes_at_the_lower_end(thresholds):
    thresholds["values"] = [0.062, 0.031, 0.05, 0.01, 0.044, -0.6, 0.03, 0.0]
    with pytest.raises(MeasureError):
        model.register_search(SearchCorner())


# RECOVERY
RECOVERY_CYCLES = [Cycle(10.0, 1, 1, 3, 0xFF), Cycle(10.0, 1, 0, 3, 0), Cycle(10.0, 0, 0, 0, 0)]


def recovery_waves(cycles, control_falls, line_returns):
    """A control line high from 0.2 ns after each access edge until its fall, and a bitline 0.5 V low from 0.5 ns
    until its return, both with 40 ps ramps."""
    times, stop = sequence.edge_times(cycles)
    time = numpy.arange(0.0, stop * 1e-9, STEP)
    clock = numpy.zeros_like(time)
    control = numpy.zeros_like(time)
    line = numpy.full_like(time, VDD)
    accesses = 0
    for start, cycle in zip(times, cycles):
        start *= 1e-9
        clock += pulse(time, start, start + cycle.period_ns / 2 * 1e-9)
        if not cycle.enable:
            continue
        control += pulse(time, start + 0.2e-9, start + control_falls[accesses])
        line += ramp(time, start + 0.5e-9 - 20e-12, 0, -0.5) - ramp(time, start + line_returns[accesses] - 20e-12, 0, -0.5)
        accesses += 1
    return {"time": time, "v(clk)": clock, "vdd": numpy.full_like(time, VDD), "ctl": control, "bl": line}


@pytest.mark.parametrize("falls, returns, expected", [
    ((2.0e-9, 1.0e-9), (1.5e-9, 3.0e-9), 3.0104),
    ((1.0e-9, 2.0e-9), (3.0e-9, 1.5e-9), 3.0104),
    ((3.5e-9, 1.0e-9), (1.5e-9, 3.0e-9), 3.516),
    ((1.0e-9, 3.5e-9), (3.0e-9, 1.5e-9), 3.516),
])
def test_recovery_takes_the_latest_line_of_any_access(falls, returns, expected):
    waves = recovery_waves(RECOVERY_CYCLES, falls, returns)
    assert model.recovery(waves, RECOVERY_CYCLES, ("ctl",), ("bl",)) * 1e9 == pytest.approx(expected, abs=0.003)


def test_recovery_fails_when_a_line_is_still_away_at_the_next_edge():
    waves = recovery_waves(RECOVERY_CYCLES, (2.0e-9, 1.0e-9), (10.5e-9, 3.0e-9))
    with pytest.raises(MeasureError):
        model.recovery(waves, RECOVERY_CYCLES, ("ctl",), ("bl",))


def test_recovery_fails_on_a_missing_line():
    waves = recovery_waves(RECOVERY_CYCLES, (2.0e-9, 1.0e-9), (1.5e-9, 3.0e-9))
    with pytest.raises(MeasureError):
        model.recovery(waves, RECOVERY_CYCLES, ("ctl", "wde"), ("bl",))


# CLOCK PHASES
def phase_waves(cycles, sets, arms):
    """The one-shot sets a given time after each rising edge, and the delayed inverse of the clock falls 0.3 ns
    after it and rises again a given time after the falling edge."""
    times, stop = sequence.edge_times(cycles)
    time = numpy.arange(0.0, stop * 1e-9, STEP)
    clock = numpy.zeros_like(time)
    one_shot = numpy.zeros_like(time)
    armed = numpy.full_like(time, VDD)
    accesses = 0
    for start, cycle in zip(times, cycles):
        start *= 1e-9
        fall = start + cycle.period_ns / 2 * 1e-9
        clock += pulse(time, start, fall)
        if not cycle.enable:
            continue
        one_shot += pulse(time, start + sets[accesses], start + 2e-9)
        armed -= pulse(time, start + 0.3e-9, fall + arms[accesses])
        accesses += 1
    return {"time": time, "v(clk)": clock, "vdd": numpy.full_like(time, VDD), "go": one_shot, "armed": armed}


@pytest.mark.parametrize("sets, arms", [((0.25e-9, 0.2e-9), (0.4e-9, 0.6e-9)), ((0.2e-9, 0.25e-9), (0.6e-9, 0.4e-9))])
def test_clock_phases(sets, arms):
    waves = phase_waves(RECOVERY_CYCLES, sets, arms)
    high, low = model.clock_phases(waves, RECOVERY_CYCLES, "go", "armed")
    assert high * 1e9 == pytest.approx(0.266, abs=0.003)
    assert low * 1e9 == pytest.approx(0.616, abs=0.003)


def test_clock_phases_fail_without_the_one_shot():
    waves = phase_waves(RECOVERY_CYCLES, (0.25e-9, 0.2e-9), (0.4e-9, 0.6e-9))
    waves["go"] = numpy.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        model.clock_phases(waves, RECOVERY_CYCLES, "go", "armed")


# REFERENCE LINE
def test_reference_fall():
    time = numpy.arange(0.0, 3e-9, STEP)
    wordline = ramp(time, 1.0e-9 - 20e-12, 0, VDD)
    # coupled 20 mV up as the wordline rises, 50 mV down while it is open, then 40 mV up again
    reference = (VDD + ramp(time, 0.8e-9, 0, 0.02, 0.1e-9) - ramp(time, 1.1e-9, 0, 0.05, 0.3e-9)
                 + ramp(time, 2.0e-9, 0, 0.04, 0.1e-9))
    fall = model.reference_fall(time, wordline, reference, VDD, 2.5e-9)
    assert fall * 1e3 == pytest.approx(50.0, abs=0.5)


def test_reference_fall_needs_the_wordline():
    time = numpy.arange(0.0, 3e-9, STEP)
    with pytest.raises(MeasureError):
        model.reference_fall(time, numpy.zeros_like(time), numpy.full_like(time, VDD), VDD, 2.5e-9)


# MODEL CHECKS IN ICARUS
ROOT = os.path.join(HERE, "..")
CHECK_FIGURES = {
    "t_control_ns": 1.0, "t_wordline_ns": 0.2, "t_window_ns": 1.2, "t_open_ns": 0.44, "t_sense_ns": 0.1,
    "t_output_ns": 0.3, "i_cell_ua": 29.0, "c_bitline_ff": 55.0, "read_energy_pj": 2.2, "write_energy_pj": 2.0,
    "leakage_ua": 0.1, "setup_ns": 0.1, "hold_ns": 0.12, "v_reference_mv": 40.0, "min_cycle_ns": 4.2,
    "min_high_ns": 0.4, "min_low_ns": 0.5, "vdd_v": 1.08,
}
CASE_LINE = re.compile(r"^case (\w+) violations=(\d+) word=([01xz]{8}) dout=([01xz]{8})$", re.M)
UNKNOWN = "xxxxxxxx"
STORED = "00111100"
WRITTEN = "11000011"

# violations, the word under test and DOUT after each case (None where DOUT is not the point)
CHECK_CASES = {
    "ce_floating_read": (1, STORED, UNKNOWN),
    "ce_floating_write": (1, UNKNOWN, None),
    "we_floating": (1, UNKNOWN, UNKNOWN),
    "we_unknown": (1, UNKNOWN, UNKNOWN),
    "address_floating_write": (1, UNKNOWN, None),
    "address_floating_read": (1, STORED, UNKNOWN),
    "din_floating_write": (1, "1010x101", None),
    "din_unknown_write": (1, "x0101101", None),
    "din_floating_read": (0, STORED, STORED),
    "floating_idle": (0, STORED, STORED),
    "cycle_short": (1, UNKNOWN, None),
    "cycle_at_limit": (0, WRITTEN, WRITTEN),
    "high_short": (1, UNKNOWN, None),
    "high_at_limit": (0, WRITTEN, None),
    "low_short": (1, UNKNOWN, None),
    "low_at_limit": (0, WRITTEN, None),
    "clock_unknown_write": (1, UNKNOWN, None),
    "clock_floating_idle": (1, STORED, STORED),
    "clock_floating_in_read": (1, STORED, UNKNOWN),
}


def icarus(folder, sources, defines=()):
    binary = os.path.join(folder, "model.vvp")
    subprocess.run(["iverilog", "-g2012", *defines, "-I", str(folder), "-o", binary, *sources], check=True,
                   capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True).stdout


@pytest.fixture(scope="module")
def check_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("checks")
    (folder / "ticsa_corner.svh").write_text(model.parameter_text(CHECK_FIGURES, "test"))
    text = icarus(folder, [os.path.join(ROOT, "rtl", "ticsa.sv"), os.path.join(HERE, "ticsa_model_checks_tb.sv")],
                  ["-DTICSA_CORNER"])
    return {name: (int(count), word, dout) for name, count, word, dout in CASE_LINE.findall(text)}, text


def test_every_check_case_ran(check_run):
    found, text = check_run
    assert sorted(found) == sorted(CHECK_CASES)
    assert "checks done" in text


@pytest.mark.parametrize("name", sorted(CHECK_CASES))
def test_model_check(check_run, name):
    violations, word, dout = CHECK_CASES[name]
    found = check_run[0][name]
    assert found[0] == violations
    assert found[1] == word
    if dout is not None:
        assert found[2] == dout


def test_model_split_takes_off_the_reference_line(tmp_path):
    (tmp_path / "ticsa_corner.svh").write_text(model.parameter_text(CHECK_FIGURES, "test"))
    text = icarus(tmp_path, [os.path.join(ROOT, "rtl", "ticsa.sv"), os.path.join(ROOT, "benches", "ticsa_model_tb.sv")],
                  ["-DTICSA_CORNER"])
    figures = model.model_figures(text, ("split_mv", "violations", "read_errors"))
    # 29 uA for 0.44 ns into 55 fF is 232 mV, less the 40 mV fall of the reference line
    assert figures["split_mv"] == pytest.approx(192.0, abs=0.01)
    assert figures["violations"] == 0 and figures["read_errors"] == 0


def test_model_defaults_run_clean_at_the_self_test_clock(tmp_path):
    text = icarus(tmp_path, [os.path.join(ROOT, "rtl", "ticsa.sv"), os.path.join(ROOT, "benches", "ticsa_model_tb.sv")])
    figures = model.model_figures(text, ("split_mv", "violations", "read_errors"))
    assert figures["violations"] == 0 and figures["read_errors"] == 0
    assert figures["split_mv"] > 100


# FULL READ DECK
class DeckCorner:
    header = "header.spice"
    netlist = "netlist.spice"

    def deck(self, title, body):
        return model.Corner.deck(self, title, body)


def test_read_deck_saves_and_writes_every_model_line():
    read = model.first_read(sequence.read_cycles())
    text = model.read_deck(DeckCorner(), read)
    control = text.split(".control", 1)[1]
    saved, written = control.split("\nrun\n")
    for name in model.model_lines(read):
        assert f"v({name})" in saved and f"v({name})" in written
    assert "write model.raw v(clk) v(vdd) idd" in written
    assert f"v(xdut.wl{read.address >> 1})" in saved
    assert "\n.tran 10p {tstop+10e-9} 0 50p\n" in text


def test_plain_names():
    waves = model.plain_names({"v(xdut.wlen)": 1, "v(xdut.xtiming.go)": 2, "v(clk)": 3})
    assert waves["wlen"] == 1 and "xtiming.go" not in waves and waves["v(clk)"] == 3


def test_first_read():
    assert model.first_read(READS) == READS[1]
    with pytest.raises(MeasureError):
        model.first_read([Cycle(10.0, 1, 1, 3, 0), Cycle(10.0, 0, 0, 0, 0)])


@pytest.mark.parametrize("cycle, period", [(3.05, 5.0), (5.0, 5.0), (5.0461, 5.048), (5.046, 5.046)])
def test_testbench_period(cycle, period):
    assert model.testbench_period_ns(cycle) == pytest.approx(period)
