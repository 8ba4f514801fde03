import os
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402
import sequence  # noqa: E402
from sequence import Cycle  # noqa: E402

VDD = 1.2
STEP = 5e-12


def ramp(time, start, level_from, level_to, width=50e-12):
    share = numpy.clip((time - start) / width, 0.0, 1.0)
    return level_from + (level_to - level_from) * share


def build_waves(cycles, contents, dout_start, access_ns, wordline_rows=None, moves=None, splits=None, sense_widths=None,
                latch_splits=None):
    """Ideal macro waveforms: DOUT of a read settles access_ns[k] after the k-th read's clock edge."""
    times, stop = sequence.edge_times(cycles)
    time = numpy.arange(0.0, stop * 1e-9 + 1e-9, STEP)
    clock = numpy.zeros_like(time)
    for start, cycle in zip(times, cycles):
        clock = numpy.maximum(clock, ramp(time, start * 1e-9, 0, VDD) - ramp(time, (start + cycle.period_ns / 2) * 1e-9, 0, VDD))
    waves = {"time": time, "v(clk)": clock, "vdd": numpy.full_like(time, VDD)}

    memory = dict(contents)
    held = dout_start
    douts = [numpy.full_like(time, VDD if (held >> bit) & 1 else 0.0) for bit in range(8)]
    lines = {f"{side}{column}": numpy.full_like(time, VDD) for column in range(16) for side in ("bl", "blb")}
    latches = {f"{side}{bit}": numpy.full_like(time, VDD) for bit in range(8) for side in ("sa", "sab")}
    wordlines = [numpy.zeros_like(time) for _ in range(16)]
    sense = numpy.zeros_like(time)
    reads = 0
    for index, (start, cycle) in enumerate(zip(times, cycles)):
        start *= 1e-9
        if not cycle.enable:
            continue
        rows = wordline_rows[index] if wordline_rows and index in wordline_rows else [cycle.address >> 1]
        for row in rows:
            wordlines[row] = numpy.maximum(wordlines[row], ramp(time, start + 0.5e-9, 0, VDD) - ramp(time, start + 0.9e-9, 0, VDD))
        if cycle.write:
            memory[cycle.address] = cycle.data
            if moves and index in moves:
                bit = moves[index]
                level = VDD if (held >> bit) & 1 else 0.0
                douts[bit] = douts[bit] + ramp(time, start + 1e-9, 0, VDD - 2 * level) - ramp(time, start + 2e-9, 0, VDD - 2 * level)
            continue
        expected = memory[cycle.address]
        fire = start + 0.8e-9
        width = (sense_widths or {}).get(index, 50e-12)
        sense = numpy.maximum(sense, ramp(time, fire, 0, VDD, width) - ramp(time, start + 2e-9, 0, VDD))
        split = (splits or {}).get(index, 0.15)
        latch_split = (latch_splits or {}).get(index, 0.14)
        for bit in range(8):
            column = 2 * bit + (cycle.address & 1)
            falling = f"blb{column}" if (expected >> bit) & 1 else f"bl{column}"
            dip = ramp(time, start + 0.5e-9, 0, split, 0.3e-9) - ramp(time, start + 1.2e-9, 0, split)
            lines[falling] = lines[falling] - dip
            node = f"sab{bit}" if (expected >> bit) & 1 else f"sa{bit}"
            latches[node] = latches[node] - ramp(time, start + 0.5e-9, 0, latch_split, 0.3e-9) + ramp(time, start + 2e-9, 0, latch_split)
            old = VDD if (held >> bit) & 1 else 0.0
            new = VDD if (expected >> bit) & 1 else 0.0
            if old != new:
                # the 50% point of the ramp lies access_ns after the clock's 50% point
                douts[bit] = douts[bit] + ramp(time, start + 25e-12 + access_ns[reads] * 1e-9 - 25e-12, 0, new - old)
        held = expected
        reads += 1

    for bit in range(8):
        waves[f"dout{bit}"] = douts[bit]
    for row in range(16):
        waves[f"wl{row}"] = wordlines[row]
    waves.update(lines)
    waves.update(latches)
    waves["sae"] = sense
    return waves


def small_sequence():
    cycles = [
        Cycle(10.0, 1, 1, 5, 0x3C),
        Cycle(10.0, 1, 0, 5, 0),
        Cycle(10.0, 0, 0, 0, 0),
        Cycle(10.0, 1, 0, 2, 0),
        Cycle(10.0, 0, 0, 0, 0),
    ]
    contents = {address: 0 for address in range(32)}
    contents[2] = 0xA5
    return cycles, contents


# PATTERN
def test_clean_pattern_has_no_errors_and_known_access():
    cycles, contents = small_sequence()
    waves = build_waves(cycles, contents, 0x00, [1.50, 1.50])
    figures = measure.check_pattern(waves, cycles, contents, 0x00)
    assert figures["errors"] == 0
    assert figures["bits_checked"] == 16
    assert figures["reads_timed"] == 2
    assert figures["access_ns"] == pytest.approx(1.50, abs=0.02)


@pytest.mark.parametrize("first, second", [(1.2, 1.7), (1.7, 1.2)])
def test_pattern_takes_the_slowest_read(first, second):
    cycles, contents = small_sequence()
    waves = build_waves(cycles, contents, 0x00, [first, second])
    figures = measure.check_pattern(waves, cycles, contents, 0x00)
    assert figures["access_ns"] == pytest.approx(1.7, abs=0.02)


def test_read_that_keeps_dout_is_not_timed():
    cycles, contents = small_sequence()
    contents[2] = 0x3C
    waves = build_waves(cycles, contents, 0x00, [1.5, 9.0])
    figures = measure.check_pattern(waves, cycles, contents, 0x00)
    assert figures["reads_timed"] == 1
    assert figures["access_ns"] == pytest.approx(1.5, abs=0.02)


def test_wrong_data_is_counted_per_bit():
    cycles, contents = small_sequence()
    waves = build_waves(cycles, contents, 0x00, [1.5, 1.5])
    wrong = dict(contents)
    wrong[2] = 0xA4  # one bit differs from what the waves hold
    figures = measure.check_pattern(waves, cycles, wrong, 0x00)
    assert figures["data_errors"] == 1
    assert figures["errors"] == 1


def test_extra_and_missing_wordlines_are_counted():
    cycles, contents = small_sequence()
    # cycle 1 opens row 3 beside row 2 of word 5, and cycle 3 opens row 7 instead of row 1
    waves = build_waves(cycles, contents, 0x00, [1.5, 1.5], wordline_rows={1: [2, 3], 3: [7]})
    figures = measure.check_pattern(waves, cycles, contents, 0x00)
    assert figures["wordline_errors"] == 3
    assert figures["errors"] == 3


def test_dout_moving_in_a_write_is_counted():
    cycles, contents = small_sequence()
    waves = build_waves(cycles, contents, 0x00, [1.5, 1.5], moves={0: 6})
    figures = measure.check_pattern(waves, cycles, contents, 0x00)
    assert figures["dout_moves"] == 1
    assert figures["errors"] == 1


def test_missing_signal_fails():
    cycles, contents = small_sequence()
    waves = build_waves(cycles, contents, 0x00, [1.5, 1.5])
    del waves["wl9"]
    with pytest.raises(measure.MeasureError):
        measure.check_pattern(waves, cycles, contents, 0x00)


def test_wordlines_saved_inside_the_macro_are_read():
    cycles, contents = small_sequence()
    waves = build_waves(cycles, contents, 0x00, [1.5, 1.5], wordline_rows={1: [2, 3]})
    inner = {(f"v(xdut.{name})" if name.startswith("wl") else name): values for name, values in waves.items()}
    assert measure.check_pattern(inner, cycles, contents, 0x00) == measure.check_pattern(waves, cycles, contents, 0x00)
    assert measure.check_pattern(inner, cycles, contents, 0x00)["wordline_errors"] == 1


def test_missing_clock_edge_fails():
    cycles, contents = small_sequence()
    waves = build_waves(cycles, contents, 0x00, [1.5, 1.5])
    with pytest.raises(measure.MeasureError):
        measure.check_pattern(waves, cycles + [Cycle(10.0, 0, 0, 0, 0)], contents, 0x00)


# READ
def read_sequence():
    cycles = [
        Cycle(10.0, 1, 1, 29, 0xFF),
        Cycle(10.0, 1, 0, 31, 0),
        Cycle(10.0, 1, 1, 28, 0x00),
        Cycle(10.0, 1, 0, 30, 0),
        Cycle(10.0, 0, 0, 0, 0),
    ]
    return cycles, sequence.read_start()


def test_read_figures_known_answer():
    cycles, contents = read_sequence()
    waves = build_waves(cycles, contents, 0xFF, [1.3, 1.3], splits={1: 0.150, 3: 0.150})
    figures = measure.read_figures(waves, cycles, contents, 0xFF)
    assert figures["access_ns"] == pytest.approx(1.3, abs=0.02)
    # SAE fires 0.8 ns after the edge, when the ramp has reached 0.3 ns of its 0.3 ns
    assert figures["split_mv"] == pytest.approx(150, abs=2)
    assert figures["latch_split_mv"] == pytest.approx(140, abs=2)
    assert figures["droop_pct"] == pytest.approx(150 / 1.2 / 10, abs=0.2)
    # 10% to 90% of a 50 ps linear ramp
    assert figures["clk_slew_ps"] == pytest.approx(40, abs=1)
    assert figures["sae_slew_ps"] == pytest.approx(40, abs=1)


@pytest.mark.parametrize("first, second", [(100e-12, 200e-12), (200e-12, 100e-12)])
def test_read_takes_the_slowest_sense_enable_edge(first, second):
    cycles, contents = read_sequence()
    waves = build_waves(cycles, contents, 0xFF, [1.3, 1.3], sense_widths={1: first, 3: second})
    figures = measure.read_figures(waves, cycles, contents, 0xFF)
    assert figures["sae_slew_ps"] == pytest.approx(160, abs=1)


def test_edge_that_stops_short_of_90_percent_fails():
    time = numpy.arange(0.0, 2e-9, STEP)
    with pytest.raises(measure.MeasureError):
        measure.rise_time(time, ramp(time, 0.5e-9, 0, 0.8 * VDD), VDD, 0.0, 2e-9)


@pytest.mark.parametrize("first, second", [(0.120, 0.200), (0.200, 0.120)])
def test_read_takes_the_smallest_split_and_largest_droop(first, second):
    cycles, contents = read_sequence()
    waves = build_waves(cycles, contents, 0xFF, [1.3, 1.6], splits={1: first, 3: second})
    figures = measure.read_figures(waves, cycles, contents, 0xFF)
    assert figures["split_mv"] == pytest.approx(120, abs=2)
    assert figures["droop_pct"] == pytest.approx(200 / 1.2 / 10, abs=0.2)
    assert figures["access_ns"] == pytest.approx(1.6, abs=0.02)


@pytest.mark.parametrize("first, second", [(0.110, 0.170), (0.170, 0.110)])
def test_read_takes_the_smallest_latch_split(first, second):
    cycles, contents = read_sequence()
    waves = build_waves(cycles, contents, 0xFF, [1.3, 1.3], latch_splits={1: first, 3: second})
    figures = measure.read_figures(waves, cycles, contents, 0xFF)
    assert figures["latch_split_mv"] == pytest.approx(110, abs=2)
    assert figures["split_mv"] == pytest.approx(150, abs=2)


def test_latch_split_is_taken_as_the_tail_turns_on():
    cycles, contents = read_sequence()
    # SAE takes 200 ps, so it passes 0.3 V at 0.85 ns and VDD/2 at 0.9 ns; the latch opens up between them
    waves = build_waves(cycles, contents, 0xFF, [1.3, 1.3], sense_widths={1: 200e-12, 3: 200e-12})
    edges, _ = sequence.edge_times(cycles)
    time = waves["time"]
    for index in (1, 3):
        begin = (edges[index] + 0.86) * 1e-9
        waves["sa3"] = waves["sa3"] - ramp(time, begin, 0, 0.3, 20e-12) + ramp(time, begin + 1e-9, 0, 0.3, 20e-12)
    figures = measure.read_figures(waves, cycles, contents, 0xFF)
    assert figures["latch_split_mv"] == pytest.approx(140, abs=2)


def test_latch_split_of_the_wrong_sign_reads_negative():
    cycles, contents = read_sequence()
    waves = build_waves(cycles, contents, 0xFF, [1.3, 1.3])
    waves["sa5"], waves["sab5"] = waves["sab5"], waves["sa5"]
    figures = measure.read_figures(waves, cycles, contents, 0xFF)
    assert figures["latch_split_mv"] == pytest.approx(-140, abs=2)


def test_read_without_a_latch_node_fails():
    cycles, contents = read_sequence()
    waves = build_waves(cycles, contents, 0xFF, [1.3, 1.3])
    del waves["sab7"]
    with pytest.raises(measure.MeasureError):
        measure.read_figures(waves, cycles, contents, 0xFF)


def test_latch_nodes_saved_inside_the_macro_are_read():
    cycles, contents = read_sequence()
    waves = build_waves(cycles, contents, 0xFF, [1.3, 1.3], latch_splits={1: 0.12})
    inner = {(f"v(xdut.{name})" if name.startswith("sa") and name != "sae" else name): values
             for name, values in waves.items()}
    assert measure.read_figures(inner, cycles, contents, 0xFF)["latch_split_mv"] == pytest.approx(120, abs=2)


def test_split_of_the_wrong_sign_reads_negative():
    cycles, contents = read_sequence()
    waves = build_waves(cycles, contents, 0xFF, [1.3, 1.3])
    # word 31 sits in the odd columns: swap the true and complement lines of column 1
    waves["bl1"], waves["blb1"] = waves["blb1"], waves["bl1"]
    figures = measure.read_figures(waves, cycles, contents, 0xFF)
    assert figures["split_mv"] == pytest.approx(-150, abs=2)


# RAW FILES
def test_raw_reader_known_file():
    waves = measure.read_raw(os.path.join(HERE, "cases", "two_vectors.ascii"))
    assert list(waves) == ["time", "v(clk)", "dout0"]
    assert waves["v(clk)"][2] == pytest.approx(0.6)
    assert waves["dout0"][-1] == pytest.approx(1.2)


@pytest.mark.parametrize("name", ["truncated.ascii", "no_values.ascii", "garbled_value.ascii", "missing.ascii"])
def test_raw_reader_rejects_bad_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(os.path.join(HERE, "cases", name))


# CELL NODES
def cell_waves(level):
    waves = {"time": numpy.array([0.0, 1e-9]), "vdd": numpy.array([VDD, VDD])}
    for row in range(16):
        for column in range(16):
            waves[f"v(xdut.xarray.xr{row}c{column}.q)"] = numpy.array([VDD, VDD])
            waves[f"v(xdut.xarray.xr{row}c{column}.qb)"] = numpy.array([0.0, 0.0])
    waves["v(xdut.xarray.xr4c9.qb)"] = numpy.array([0.0, level])
    return waves


def test_cells_at_the_rails_pass():
    assert measure.check_cells(cell_waves(0.05)) == []


def test_cell_at_mid_rail_is_found():
    assert measure.check_cells(cell_waves(0.6)) == ["v(xdut.xarray.xr4c9.qb)"]


def test_missing_cell_nodes_fail():
    waves = cell_waves(0.0)
    del waves["v(xdut.xarray.xr0c0.q)"]
    with pytest.raises(measure.MeasureError):
        measure.check_cells(waves)


# STIMULUS
def pwl_points(line):
    body = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [float(body[index].rstrip("n")) for index in range(0, len(body), 2)]


@pytest.mark.parametrize("name", ["pattern", "fragment", "read", "current", "timing", "powerup"])
def test_inputs_never_change_near_a_clock_edge(name):
    text = sequence.stimulus(name)
    make_cycles = sequence.SEQUENCES[name][0]
    edges, _ = sequence.edge_times(make_cycles(), sequence.FIRST_EDGES_NS.get(name, sequence.FIRST_EDGE_NS))
    changes = []
    for line in text.splitlines():
        if line.startswith("v") and not line.startswith("vclk_in"):
            changes += pwl_points(line)[1:]
    assert changes
    for change in changes:
        assert min(abs(change - edge) for edge in edges) >= 2.3


@pytest.mark.parametrize("name, first", [("read", 2.0), ("timing", 5.0), ("fragment", 6.0), ("pattern", 10.0), ("powerup", 10.0)])
def test_stimulus_clock_starts_at_its_first_edge(name, first):
    text = sequence.stimulus(name)
    clock = pwl_points([line for line in text.splitlines() if line.startswith("vclk_in")][0])
    # 0 V at 0, then the first rising edge
    assert clock[1] == pytest.approx(first)
    assert clock[2] == pytest.approx(first + sequence.EDGE_NS)
    cycles = sequence.SEQUENCES[name][0]()
    stop = first + sum(cycle.period_ns for cycle in cycles) + 1.0
    assert f".param tstop={stop:.4f}n" in text


def test_read_stimulus_moves_no_input_before_the_first_edge():
    text = sequence.stimulus("read")
    for line in text.splitlines():
        if line.startswith("v") and not line.startswith("vclk_in"):
            assert min(pwl_points(line)[1:], default=99.0) > sequence.FIRST_EDGES_NS["read"]


def test_pattern_is_checkerboard_and_inverse_at_100_mhz():
    cycles = sequence.pattern_cycles()
    writes = [(cycle.address, cycle.data) for cycle in cycles if cycle.enable and cycle.write]
    reads = [cycle.address for cycle in cycles if cycle.enable and not cycle.write]
    assert {cycle.period_ns for cycle in cycles} == {10.0}
    assert writes == [(address, sequence.checker_word(address, inverse)) for inverse in (False, True)
                      for address in range(32)]
    assert sorted(reads) == sorted(list(range(32)) * 2)


def test_stimulus_period_change_is_placed_at_the_falling_edge():
    # the idle cycle after a 5 ns read must not move CE at that read's own edge
    cycles = sequence.fragment_cycles()
    edges, _ = sequence.edge_times(cycles, sequence.FIRST_EDGES_NS["fragment"])
    ce = [line for line in sequence.stimulus("fragment").splitlines() if line.startswith("vce_in")][0]
    last_change = pwl_points(ce)[-2]
    assert last_change == pytest.approx(edges[-2] + 2.5)


# TIMING BLOCK
def control_waves(cycles, fall_ns, missing=None):
    """Ideal control pulses: each expected control rises 0.5 ns after the edge and falls fall_ns after it."""
    times, stop = sequence.edge_times(cycles)
    time = numpy.arange(0.0, (stop + 1.0) * 1e-9, STEP)
    clock = numpy.zeros_like(time)
    controls = {name: numpy.zeros_like(time) for name in measure.CONTROLS}
    for index, (start, cycle) in enumerate(zip(times, cycles)):
        start *= 1e-9
        clock = numpy.maximum(clock, ramp(time, start, 0, VDD) - ramp(time, start + cycle.period_ns * 0.5e-9, 0, VDD))
        for name in measure.expected_pulses(cycle):
            if missing == (index, name):
                continue
            pulse = ramp(time, start + 0.5e-9, 0, VDD) - ramp(time, start + fall_ns[index] * 1e-9, 0, VDD)
            controls[name] = numpy.maximum(controls[name], pulse)
    waves = {"time": time, "v(clk)": clock, "vdd": numpy.full_like(time, VDD)}
    waves.update(controls)
    return waves


def timing_sequence():
    return [Cycle(5.0, 1, 0, 0, 0), Cycle(5.0, 1, 1, 0, 0), Cycle(5.0, 0, 0, 0, 0), Cycle(10.0, 0, 0, 0, 0)]


def test_timing_clean_run_and_known_margin():
    cycles = timing_sequence()
    figures = measure.check_timing(control_waves(cycles, [3.0, 3.5, 0, 0]), cycles)
    assert figures["timing_errors"] == 0
    # the write's controls cross 50% at 3.525 ns and the next edge at 5.025 ns
    assert figures["recovery_margin_ns"] == pytest.approx(1.5, abs=0.02)


@pytest.mark.parametrize("falls", [[3.0, 4.2, 0, 0], [4.2, 3.0, 0, 0]])
def test_timing_takes_the_smallest_margin(falls):
    cycles = timing_sequence()
    figures = measure.check_timing(control_waves(cycles, falls), cycles)
    assert figures["recovery_margin_ns"] == pytest.approx(0.8, abs=0.02)


def test_missing_sense_enable_is_an_error():
    cycles = timing_sequence()
    figures = measure.check_timing(control_waves(cycles, [3.0, 3.5, 0, 0], missing=(0, "sae")), cycles)
    assert figures["timing_errors"] == 1


def test_unrecovered_control_is_an_error():
    cycles = timing_sequence()
    # the read's controls are still high at the write's edge: each is counted unrecovered and as a
    # missing rise in the write, where four of them are expected
    figures = measure.check_timing(control_waves(cycles, [5.5, 3.5, 0, 0]), cycles)
    assert figures["timing_errors"] >= 4


# ORDERS OF THE CONTROL EDGES
def pulse(time, rise, fall, width=50e-12):
    # 0 to VDD and back, with 50 ps linear edges starting at rise and fall
    return ramp(time, rise, 0, VDD, width) - ramp(time, fall, 0, VDD, width)


def order_waves(cycles, iso, sae, wde, enables, wordlines=None):
    """Control edges given in ns after each cycle's clock edge, as (rise, fall) pairs per cycle index."""
    times, stop = sequence.edge_times(cycles)
    time = numpy.arange(0.0, (stop + 1.0) * 1e-9, STEP)
    clock = numpy.zeros_like(time)
    for start, cycle in zip(times, cycles):
        clock = numpy.maximum(clock, pulse(time, start * 1e-9, (start + cycle.period_ns / 2) * 1e-9))
    waves = {"time": time, "v(clk)": clock, "vdd": numpy.full_like(time, VDD)}
    for name, edges in [("iso", iso), ("sae", sae), ("wde", wde)] + list(enables.items()) + list((wordlines or {}).items()):
        values = numpy.zeros_like(time)
        for index, (rise, fall) in edges.items():
            start = times[index]
            values = numpy.maximum(values, pulse(time, (start + rise) * 1e-9, (start + fall) * 1e-9))
        waves[name] = values
    return waves


def order_sequence():
    return [Cycle(5.0, 1, 0, 0, 0), Cycle(5.0, 1, 1, 0, 0xFF), Cycle(5.0, 1, 0, 0, 0), Cycle(5.0, 0, 0, 0, 0)]


def first_select(cycle):
    return "pcb0"


def test_orders_known_margins():
    cycles = order_sequence()
    # ISO rises at 1.0 ns and SAE at 1.2 ns; SAE falls at 3.0 ns and ISO at 3.3 ns
    waves = order_waves(cycles, iso={0: (1.0, 3.3), 1: (0.6, 3.3), 2: (1.0, 3.3)},
                        sae={0: (1.2, 3.0), 2: (1.2, 3.0)}, wde={1: (0.7, 3.0)},
                        enables={"pcb0": {0: (0.5, 3.0), 1: (0.5, 3.0), 2: (0.5, 3.0)}})
    figures = measure.order_figures(measure.control_orders(waves, cycles, first_select))
    # 0.3 V from either rail lies 12.5 ps into a 50 ps edge, so each margin loses 25 ps
    assert figures["iso_before_sae_ps"] == pytest.approx(200 - 25, abs=3)
    assert figures["sae_off_before_iso_ps"] == pytest.approx(300 - 25, abs=3)
    assert figures["precharge_before_wde_ps"] == pytest.approx(200 - 25, abs=3)
    assert figures["order_errors"] == 0


def test_swapped_release_is_an_order_error():
    cycles = order_sequence()
    # ISO falls 100 ps before SAE in the first read
    waves = order_waves(cycles, iso={0: (1.0, 2.9), 1: (0.6, 3.3), 2: (1.0, 3.3)},
                        sae={0: (1.2, 3.0), 2: (1.2, 3.0)}, wde={1: (0.7, 3.0)},
                        enables={"pcb0": {0: (0.5, 3.0), 1: (0.5, 3.0), 2: (0.5, 3.0)}})
    figures = measure.order_figures(measure.control_orders(waves, cycles, first_select))
    assert figures["sae_off_before_iso_ps"] == pytest.approx(-100 - 25, abs=3)
    assert figures["order_errors"] == 1


@pytest.mark.parametrize("first, second", [(3.1, 3.4), (3.4, 3.1)])
def test_orders_take_the_smallest_margin(first, second):
    cycles = order_sequence()
    waves = order_waves(cycles, iso={0: (1.0, first), 1: (0.6, 3.3), 2: (1.0, second)},
                        sae={0: (1.2, 3.0), 2: (1.2, 3.0)}, wde={1: (0.7, 3.0)},
                        enables={"pcb0": {0: (0.5, 3.0), 1: (0.5, 3.0), 2: (0.5, 3.0)}})
    figures = measure.order_figures(measure.control_orders(waves, cycles, first_select))
    assert figures["sae_off_before_iso_ps"] == pytest.approx(100 - 25, abs=3)


def test_write_driver_before_precharge_is_an_order_error():
    cycles = order_sequence()
    waves = order_waves(cycles, iso={0: (1.0, 3.3), 1: (0.6, 3.3), 2: (1.0, 3.3)},
                        sae={0: (1.2, 3.0), 2: (1.2, 3.0)}, wde={1: (0.5, 3.0)},
                        enables={"pcb0": {0: (0.5, 3.0), 1: (0.58, 3.0), 2: (0.5, 3.0)}})
    figures = measure.order_figures(measure.control_orders(waves, cycles, first_select))
    assert figures["precharge_before_wde_ps"] == pytest.approx(-80 - 25, abs=3)
    assert figures["order_errors"] == 1


def test_orders_without_sense_enable_fail():
    cycles = order_sequence()
    waves = order_waves(cycles, iso={0: (1.0, 3.3), 1: (0.6, 3.3), 2: (1.0, 3.3)},
                        sae={0: (1.2, 3.0), 2: (1.2, 3.0)}, wde={1: (0.7, 3.0)},
                        enables={"pcb0": {0: (0.5, 3.0), 1: (0.5, 3.0), 2: (0.5, 3.0)}})
    del waves["sae"]
    with pytest.raises(measure.MeasureError):
        measure.control_orders(waves, cycles, first_select)
    waves["sae"] = numpy.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        measure.control_orders(waves, cycles, first_select)


@pytest.mark.parametrize("late, early", [(0.9, 0.62), (0.62, 0.9)])
def test_wordline_after_precharge_of_the_new_column(late, early):
    # word 3 is odd and sits in row 1, word 4 is even and sits in row 2
    cycles = [Cycle(5.0, 1, 0, 3, 0), Cycle(5.0, 1, 0, 4, 0), Cycle(5.0, 0, 0, 0, 0)]
    waves = order_waves(cycles, iso={}, sae={}, wde={},
                        enables={"pcb1": {0: (0.6, 3.0)}, "pcb0": {1: (0.6, 3.0)}},
                        wordlines={"wl1": {0: (late, 2.0)}, "wl2": {1: (early, 2.0)}})
    margins = measure.wordline_orders(waves, cycles, measure.macro_precharge, measure.macro_wordline)
    # the wordline crosses 0.3 V 12.5 ps into its edge, the enable crosses 0.9 V 37.5 ps into its own
    assert min(margins) * 1e12 == pytest.approx(20 - 25, abs=3)
    assert max(margins) * 1e12 == pytest.approx(300 - 25, abs=3)
    figures = measure.order_figures({"precharge_before_wordline": margins})
    assert figures["order_errors"] == 1


# SENSE NODES
def sense_waves(cycles, peak, dips):
    times, stop = sequence.edge_times(cycles)
    time = numpy.arange(0.0, (stop + 1.0) * 1e-9, STEP)
    clock = numpy.zeros_like(time)
    for start, cycle in zip(times, cycles):
        clock = numpy.maximum(clock, pulse(time, start * 1e-9, (start + cycle.period_ns / 2) * 1e-9))
    waves = {"time": time, "v(clk)": clock, "vdd": numpy.full_like(time, VDD)}
    level = numpy.full_like(time, VDD)
    sense = numpy.zeros_like(time)
    dl = level.copy()
    for index, start in enumerate(times):
        if index not in dips:
            continue
        start *= 1e-9
        sense = numpy.maximum(sense, pulse(time, start + 1.0e-9, start + 3.0e-9))
        # a dip that starts once SAE has begun to fall, and one before it that must not count
        dl = dl - ramp(time, start + 3.05e-9, 0, dips[index]) + ramp(time, start + 3.3e-9, 0, dips[index])
        dl = dl - ramp(time, start + 0.6e-9, 0, 0.5) + ramp(time, start + 0.8e-9, 0, 0.5)
    sa = level + ramp(time, times[0] * 1e-9 + 1.1e-9, 0, peak) - ramp(time, times[0] * 1e-9 + 1.4e-9, 0, peak)
    waves.update({"sa": sa, "sab": level.copy(), "dl": dl, "dlb": level.copy(), "sae": sense})
    return waves


@pytest.mark.parametrize("first, second", [(0.08, 0.2), (0.2, 0.08)])
def test_sense_node_peak_and_release_dip(first, second):
    cycles = [Cycle(5.0, 1, 0, 0, 0), Cycle(5.0, 1, 1, 0, 0), Cycle(5.0, 1, 0, 1, 0), Cycle(5.0, 0, 0, 0, 0)]
    figures = measure.sense_node_figures(sense_waves(cycles, 0.13, {0: first, 2: second}), cycles)
    assert figures["vmax_v"] == pytest.approx(1.33, abs=0.002)
    assert figures["overshoot_mv"] == pytest.approx(130, abs=2)
    assert figures["release_dip_mv"] == pytest.approx(200, abs=2)


def test_sense_nodes_missing_data_line_fail():
    cycles = [Cycle(5.0, 1, 0, 0, 0), Cycle(5.0, 0, 0, 0, 0)]
    waves = sense_waves(cycles, 0.1, {0: 0.1})
    del waves["dlb"]
    with pytest.raises(measure.MeasureError):
        measure.sense_node_figures(waves, cycles)


# POWER-UP
def test_powerup_counts_wrong_bits():
    cycles = sequence.powerup_cycles()
    contents = {address: 0 for address in range(32)}
    waves = build_waves(cycles, contents, 0x00, [1.5, 1.5])
    # the waves read 0xA5 back from word 5 and 0x3C from word 18
    assert measure.check_powerup(waves, cycles) == {"errors": 0, "bits_checked": 16}
    wrong = list(cycles)
    wrong[1] = Cycle(10.0, 1, 1, 18, 0x3D)
    assert measure.check_powerup(waves, wrong)["errors"] == 1


def test_powerup_read_of_an_unwritten_word_fails():
    cycles = sequence.powerup_cycles()
    waves = build_waves(cycles, {address: 0 for address in range(32)}, 0x00, [1.5, 1.5])
    skipped = [Cycle(10.0, 0, 0, 0, 0)] + cycles[1:]
    with pytest.raises(measure.MeasureError):
        measure.check_powerup(waves, skipped)


# WORDLINES AND DATA LINES AROUND ISO AND SAE
def settle_waves(cycles, wordline_falls, data_line_rises, iso_falls=None, extra_wordline=None):
    """Per cycle index: ISO rises at 1.0 ns and SAE at 1.2 ns in reads; the addressed wordline rises at 0.5 ns and
    falls at wordline_falls[index]; DLB of slice 2 dips at 0.6 ns and comes back at data_line_rises[index]."""
    times, stop = sequence.edge_times(cycles)
    time = numpy.arange(0.0, (stop + 1.0) * 1e-9, STEP)
    clock = numpy.zeros_like(time)
    waves = {"time": time, "vdd": numpy.full_like(time, VDD)}
    iso, sae = numpy.zeros_like(time), numpy.zeros_like(time)
    wordlines = [numpy.zeros_like(time) for _ in range(16)]
    data_lines = {f"xslice{bit}.{side}": numpy.full_like(time, VDD) for bit in range(8) for side in ("dl", "dlb")}
    for index, (start, cycle) in enumerate(zip(times, cycles)):
        clock = numpy.maximum(clock, pulse(time, start * 1e-9, (start + cycle.period_ns / 2) * 1e-9))
        if not cycle.enable:
            continue
        at = lambda ns, start=start: (start + ns) * 1e-9
        iso = numpy.maximum(iso, pulse(time, at(0.6 if cycle.write else 1.0), at((iso_falls or {}).get(index, 3.3))))
        if not cycle.write:
            sae = numpy.maximum(sae, pulse(time, at(1.2), at(3.0)))
        row = cycle.address >> 1
        wordlines[row] = numpy.maximum(wordlines[row], pulse(time, at(0.5), at(wordline_falls[index])))
        dip = 0.5 * VDD
        data_lines["xslice2.dlb"] = (data_lines["xslice2.dlb"] - ramp(time, at(0.6), 0, dip)
                                     + ramp(time, at(data_line_rises[index]), 0, dip))
    if extra_wordline:
        row, rise, fall = extra_wordline
        wordlines[row] = numpy.maximum(wordlines[row], pulse(time, rise * 1e-9, fall * 1e-9))
    waves.update({"v(clk)": clock, "iso": iso, "sae": sae})
    waves.update({f"wl{row}": line for row, line in enumerate(wordlines)})
    waves.update({f"v(xdut.{name})": line for name, line in data_lines.items()})
    return waves


def settle_sequence():
    # a read of word 2 (row 1), a write of word 5 (row 2), a read of word 9 (row 4)
    return [Cycle(5.0, 1, 0, 2, 0), Cycle(5.0, 1, 1, 5, 0xFF), Cycle(5.0, 1, 0, 9, 0), Cycle(5.0, 0, 0, 0, 0)]


def test_settle_orders_known_margins():
    cycles = settle_sequence()
    waves = settle_waves(cycles, {0: 0.9, 1: 2.0, 2: 0.9}, {0: 2.5, 1: 2.5, 2: 2.5})
    figures = measure.order_figures(measure.read_settle_orders(waves, cycles))
    # the wordline passes 0.3 V 37.5 ps into its fall, ISO and SAE 12.5 ps into their rise
    assert figures["wordline_low_before_iso_ps"] == pytest.approx(100 - 25, abs=3)
    assert figures["wordline_low_before_sae_ps"] == pytest.approx(300 - 25, abs=3)
    # DLB passes 0.9 VDD 40 ps into its 50 ps rise from VDD/2, ISO passes VDD - 0.3 V 12.5 ps into its fall
    assert figures["data_line_high_before_iso_falls_ps"] == pytest.approx(800 - 27.5, abs=3)
    assert figures["order_errors"] == 0


@pytest.mark.parametrize("first, second", [(0.95, 0.8), (0.8, 0.95)])
def test_settle_orders_take_the_latest_wordline(first, second):
    cycles = settle_sequence()
    waves = settle_waves(cycles, {0: first, 1: 2.0, 2: second}, {0: 2.5, 1: 2.5, 2: 2.5})
    figures = measure.order_figures(measure.read_settle_orders(waves, cycles))
    assert figures["wordline_low_before_iso_ps"] == pytest.approx(50 - 25, abs=3)
    assert figures["order_errors"] == 0


@pytest.mark.parametrize("first, second", [(2.9, 2.5), (2.5, 2.9)])
def test_settle_orders_take_the_latest_data_line(first, second):
    # the write's data line comes back last in one order, a read's in the other
    cycles = settle_sequence()
    waves = settle_waves(cycles, {0: 0.9, 1: 2.0, 2: 0.9}, {0: 2.5, 1: first, 2: second})
    figures = measure.order_figures(measure.read_settle_orders(waves, cycles))
    assert figures["data_line_high_before_iso_falls_ps"] == pytest.approx(400 - 27.5, abs=3)


def test_wordline_still_open_at_iso_is_an_order_error():
    cycles = settle_sequence()
    # the second read's wordline falls 150 ps after ISO and 50 ps after SAE have started to rise
    waves = settle_waves(cycles, {0: 0.9, 1: 2.0, 2: 1.15}, {0: 2.5, 1: 2.5, 2: 2.5})
    figures = measure.order_figures(measure.read_settle_orders(waves, cycles))
    assert figures["wordline_low_before_iso_ps"] == pytest.approx(-150 - 25, abs=3)
    assert figures["wordline_low_before_sae_ps"] == pytest.approx(50 - 25, abs=3)
    assert figures["order_errors"] == 1


def test_other_wordline_high_at_sense_enable_is_an_order_error():
    cycles = settle_sequence()
    edges, _ = sequence.edge_times(cycles)
    # row 11 is not addressed, but pulses over SAE's rise in the first read
    waves = settle_waves(cycles, {0: 0.9, 1: 2.0, 2: 0.9}, {0: 2.5, 1: 2.5, 2: 2.5},
                         extra_wordline=(11, edges[0] + 1.1, edges[0] + 1.4))
    figures = measure.order_figures(measure.read_settle_orders(waves, cycles))
    # it rises after ISO, so only the order against SAE breaks
    assert figures["wordline_low_before_sae_ps"] == pytest.approx(-200 - 25, abs=3)
    assert figures["wordline_low_before_iso_ps"] == pytest.approx(100 - 25, abs=3)
    assert figures["order_errors"] == 1


def test_data_line_low_when_iso_falls_is_an_order_error():
    cycles = settle_sequence()
    # in the write, ISO falls at 2.4 ns while DLB comes back only at 2.5 ns
    waves = settle_waves(cycles, {0: 0.9, 1: 2.0, 2: 0.9}, {0: 2.5, 1: 2.5, 2: 2.5}, iso_falls={1: 2.4})
    figures = measure.order_figures(measure.read_settle_orders(waves, cycles))
    assert figures["data_line_high_before_iso_falls_ps"] == pytest.approx(-100 - 27.5, abs=3)
    assert figures["order_errors"] == 1


@pytest.mark.parametrize("name", ["wl6", "v(xdut.xslice7.dl)", "sae"])
def test_settle_orders_without_a_line_fail(name):
    cycles = settle_sequence()
    waves = settle_waves(cycles, {0: 0.9, 1: 2.0, 2: 0.9}, {0: 2.5, 1: 2.5, 2: 2.5})
    del waves[name]
    with pytest.raises(measure.MeasureError):
        measure.read_settle_orders(waves, cycles)


def test_settle_orders_without_any_wordline_fail():
    cycles = settle_sequence()
    waves = settle_waves(cycles, {0: 0.9, 1: 2.0, 2: 0.9}, {0: 2.5, 1: 2.5, 2: 2.5})
    waves["wl4"] = numpy.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        measure.read_settle_orders(waves, cycles)


# WRITE MARGIN
def write_waves(cycles, flips, closes, contents):
    """The addressed wordline rises 0.5 ns after each write's edge and falls through VDD/2 at closes[index];
    each written cell's q and qb cross at flips[index] (a list per bit, None for no flip)."""
    times, stop = sequence.edge_times(cycles)
    time = numpy.arange(0.0, (stop + 1.0) * 1e-9, STEP)
    clock = numpy.zeros_like(time)
    waves = {"time": time, "vdd": numpy.full_like(time, VDD)}
    memory = dict(contents)
    cells = {}
    for address, word in memory.items():
        row = address >> 1
        for bit, column in enumerate(measure.macro_columns(address)):
            cells[(row, column)] = numpy.full_like(time, VDD if (word >> bit) & 1 else 0.0)
    wordlines = [numpy.zeros_like(time) for _ in range(16)]
    for index, (start, cycle) in enumerate(zip(times, cycles)):
        clock = numpy.maximum(clock, pulse(time, start * 1e-9, (start + cycle.period_ns / 2) * 1e-9))
        if not cycle.enable:
            continue
        row = cycle.address >> 1
        close = closes.get(index, 2.0)
        # a 50 ps fall crosses VDD/2 25 ps after it starts
        wordlines[row] = numpy.maximum(wordlines[row], pulse(time, (start + 0.5) * 1e-9, (start + close) * 1e-9 - 25e-12))
        if not cycle.write:
            continue
        for bit, column in enumerate(measure.macro_columns(cycle.address)):
            flip = flips[index][bit]
            if flip is None:
                continue
            old = cells[(row, column)][-1]
            new = VDD if (cycle.data >> bit) & 1 else 0.0
            cells[(row, column)] = cells[(row, column)] + ramp(time, (start + flip) * 1e-9 - 25e-12, 0, new - old)
        memory[cycle.address] = cycle.data
    waves["v(clk)"] = clock
    waves.update({f"wl{row}": line for row, line in enumerate(wordlines)})
    for (row, column), q in cells.items():
        waves[f"v(xdut.xarray.xr{row}c{column}.q)"] = q
        waves[f"v(xdut.xarray.xr{row}c{column}.qb)"] = VDD - q
    return waves


def write_sequence():
    cycles = [Cycle(5.0, 1, 1, 29, 0xFF), Cycle(5.0, 1, 0, 31, 0), Cycle(5.0, 1, 1, 28, 0x00), Cycle(5.0, 0, 0, 0, 0)]
    return cycles, sequence.read_initial()


def test_write_margin_known_answer():
    cycles, contents = write_sequence()
    waves = write_waves(cycles, {0: [0.8] * 8, 2: [0.8] * 8}, {0: 1.1, 2: 1.1}, contents)
    assert min(measure.write_margins(waves, cycles)) * 1e9 == pytest.approx(0.3, abs=0.003)


@pytest.mark.parametrize("first, second", [(0.95, 0.7), (0.7, 0.95)])
def test_write_margin_takes_the_latest_flip(first, second):
    cycles, contents = write_sequence()
    # one slow cell in each write, bit 6 in the first and bit 1 in the second
    flips = {0: [0.7] * 6 + [first, 0.7], 2: [0.7, second] + [0.7] * 6}
    waves = write_waves(cycles, flips, {0: 1.1, 2: 1.2}, contents)
    margins = measure.write_margins(waves, cycles)
    assert len(margins) == 16
    expected = min(1.1 - first, 1.2 - second)
    assert min(margins) * 1e9 == pytest.approx(expected, abs=0.003)


def test_cell_that_flips_after_its_wordline_gives_a_negative_margin():
    cycles, contents = write_sequence()
    waves = write_waves(cycles, {0: [0.8] * 7 + [1.3], 2: [0.8] * 8}, {0: 1.1, 2: 1.1}, contents)
    assert min(measure.write_margins(waves, cycles)) * 1e9 == pytest.approx(-0.2, abs=0.003)


def test_cell_that_never_flips_fails():
    cycles, contents = write_sequence()
    waves = write_waves(cycles, {0: [0.8] * 8, 2: [0.8] * 3 + [None] + [0.8] * 4}, {0: 1.1, 2: 1.1}, contents)
    with pytest.raises(measure.MeasureError):
        measure.write_margins(waves, cycles)


def test_failed_write_leaves_only_its_figure_out():
    cycles, contents = write_sequence()
    waves = write_waves(cycles, {0: [0.8] * 8, 2: [0.8] * 3 + [None] + [0.8] * 4}, {0: 1.1, 2: 1.1}, contents)
    figures, failure = measure.write_figure(waves, cycles)
    assert figures == {} and "never flips" in failure
    waves = write_waves(cycles, {0: [0.8] * 8, 2: [0.8] * 8}, {0: 1.1, 2: 1.1}, contents)
    figures, failure = measure.write_figure(waves, cycles)
    assert failure is None and figures["write_margin_ns"] == pytest.approx(0.3, abs=0.003)


def test_cell_that_flips_back_fails():
    cycles, contents = write_sequence()
    waves = write_waves(cycles, {0: [0.8] * 8, 2: [0.8] * 8}, {0: 1.1, 2: 1.1}, contents)
    edges, _ = sequence.edge_times(cycles)
    # the cell of bit 2 of word 29 (row 14, column 5) returns to 0 at 1.5 ns
    name = "v(xdut.xarray.xr14c5.q)"
    time = waves["time"]
    waves[name] = waves[name] - ramp(time, (edges[0] + 1.5) * 1e-9, 0, VDD)
    waves["v(xdut.xarray.xr14c5.qb)"] = VDD - waves[name]
    with pytest.raises(measure.MeasureError):
        measure.write_margins(waves, cycles)


def test_cell_written_the_wrong_way_fails():
    cycles, contents = write_sequence()
    waves = write_waves(cycles, {0: [0.8] * 8, 2: [0.8] * 8}, {0: 1.1, 2: 1.1}, contents)
    # q and qb of column 4 swapped, so that cell of word 28 rises where a 0 is written
    waves["v(xdut.xarray.xr14c4.q)"], waves["v(xdut.xarray.xr14c4.qb)"] = (
        waves["v(xdut.xarray.xr14c4.qb)"], waves["v(xdut.xarray.xr14c4.q)"])
    with pytest.raises(measure.MeasureError):
        measure.write_margins(waves, cycles)


def test_write_margin_without_a_cell_node_fails():
    cycles, contents = write_sequence()
    waves = write_waves(cycles, {0: [0.8] * 8, 2: [0.8] * 8}, {0: 1.1, 2: 1.1}, contents)
    del waves["v(xdut.xarray.xr14c9.qb)"]
    with pytest.raises(measure.MeasureError):
        measure.write_margins(waves, cycles)


def test_read_deck_writes_flip_every_cell():
    memory = sequence.read_initial()
    for cycle in sequence.read_cycles():
        if cycle.enable and cycle.write:
            assert memory[cycle.address] ^ cycle.data == 0xFF
            memory[cycle.address] = cycle.data
    # the reads find the array as read_start gives it
    assert memory == sequence.read_start()


# TIMING BENCH WITH A CHANGE OF COLUMN
@pytest.mark.parametrize("late", ["pcb0", "pcb1"])
def test_timing_orders_follow_the_selected_column(late):
    # a read of column 0, then writes to columns 1 and 0; only the write whose own enable is late breaks
    cycles = [Cycle(5.0, 1, 0, 0, 0), Cycle(5.0, 1, 1, 1, 0xFF), Cycle(5.0, 1, 1, 0, 0x00), Cycle(5.0, 0, 0, 0, 0)]
    write = {"pcb1": 1, "pcb0": 2}[late]
    enables = {"pcb0": {0: (0.5, 3.0), 2: (0.5, 3.0)}, "pcb1": {1: (0.5, 3.0)}}
    enables[late][write] = (0.8, 3.0)
    waves = order_waves(cycles, iso={0: (1.0, 3.3), 1: (0.6, 3.3), 2: (0.6, 3.3)}, sae={0: (1.2, 3.0)},
                        wde={1: (0.7, 3.0), 2: (0.7, 3.0)}, enables=enables)
    figures = measure.order_figures(measure.control_orders(waves, cycles, measure.macro_precharge))
    assert figures["precharge_before_wde_ps"] == pytest.approx(-100 - 25, abs=3)
    assert figures["order_errors"] == 1


def test_timing_sequence_changes_column_into_reads_and_writes():
    cycles = sequence.timing_cycles()
    changes = set()
    column = cycles[0].address & 1
    for cycle in cycles[1:]:
        if cycle.enable and (cycle.address & 1) != column:
            changes.add(cycle.write)
        column = cycle.address & 1
    assert changes == {0, 1}
    a0 = [line for line in sequence.stimulus("timing").splitlines() if line.startswith("va0_in")][0]
    assert len(pwl_points(a0)) > 1


def test_timing_bench_needs_the_precharge_of_the_odd_column():
    cycles = sequence.timing_cycles()
    waves = control_waves(cycles, [3.0] * len(cycles))
    waves["pcb0"] = waves["acc"]
    with pytest.raises(measure.MeasureError, match="pcb1"):
        measure.timing_bench(waves)


# FRAGMENT
def test_fragment_reads_the_opposite_value_right_after_a_write_in_its_column():
    make_cycles, make_contents, _ = sequence.SEQUENCES["fragment"]
    cycles = make_cycles()
    memory = make_contents()
    found = []
    for before, after in zip(cycles, cycles[1:]):
        if before.enable and before.write:
            memory[before.address] = before.data
            if (after.enable and not after.write and after.period_ns == 5.0
                    and (after.address & 1) == (before.address & 1) and after.address != before.address
                    and memory[after.address] ^ before.data == 0xFF):
                found.append((before.address, after.address))
    assert found


def test_fragment_keeps_its_march_elements():
    cycles = sequence.fragment_cycles()
    fast = [(cycle.write, cycle.address, cycle.data if cycle.write else None) for cycle in cycles if cycle.period_ns == 5.0]
    march = ([(1, address, 0x00) for address in range(3)]
             + [step for address in range(3) for step in ((0, address, None), (1, address, 0xFF))]
             + [(0, address, None) for address in range(3)])
    assert [step for step in fast if step[1] < 3] == march


# LEAKAGE
def meas_windows(deck):
    windows = {}
    for line in deck.splitlines():
        fields = line.split()
        if fields[:2] == ["meas", "tran"] and "avg" in fields:
            span = dict(field.split("=") for field in fields if "=" in field)
            windows[fields[2]] = (float(span["from"].rstrip("n")), float(span["to"].rstrip("n")))
    return windows


def test_leakage_windows_lie_in_settled_clock_phases():
    with open(os.path.join(HERE, "..", "benches", "leakage.sp")) as handle:
        windows = meas_windows(handle.read())
    assert set(windows) == {"ilow", "ihigh"}
    text = sequence.stimulus("leakage")
    clock = [line for line in text.splitlines() if line.startswith("vclk_in")][0]
    body = clock[clock.index("pwl(") + 4:clock.rindex(")")].split()
    points = [(float(body[index].rstrip("n")), body[index + 1]) for index in range(0, len(body), 2)]
    stop = float(text.split(".param tstop=")[1].split("n")[0])
    for name, level in (("ilow", "0"), ("ihigh", "{vdd}")):
        start, end = windows[name]
        before = [point for point in points if point[0] <= start]
        # the last clock edge before the window starts 20 ns or more ahead of it, and none comes inside it
        assert before[-1][1] == level
        assert start - before[-2][0] >= 20.0
        assert all(time >= end for time, _ in points if time > start)
        assert end <= stop
    assert windows["ilow"][1] < windows["ihigh"][0]


def test_only_the_last_cycle_can_hold_the_clock_high():
    held = sequence.Cycle(10.0, 0, 0, 0, 0, high_ns=10.0)
    sequence.SEQUENCES["held_test"] = (lambda: [held, sequence.Cycle(10.0, 0, 0, 0, 0)], None, None)
    try:
        with pytest.raises(ValueError):
            sequence.stimulus("held_test")
        sequence.SEQUENCES["held_test"] = (lambda: [sequence.Cycle(10.0, 0, 0, 0, 0), held], None, None)
        clock = [line for line in sequence.stimulus("held_test").splitlines() if line.startswith("vclk_in")][0]
        assert clock.endswith("20.1000n {vdd})")
    finally:
        del sequence.SEQUENCES["held_test"]
