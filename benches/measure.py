import argparse
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sequence  # noqa: E402

SAMPLE_BEFORE_EDGE_NS = 0.05

# Below the lowest sg13_lv threshold at every corner, so a device counts as on from this far off its rail.
THRESHOLD_V = 0.3


class MeasureError(Exception):
    pass


# RAW FILE
def read_raw(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")

    count = points = None
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise MeasureError(f"{path}: variable count missing")
            for offset in range(1, count + 1):
                fields = lines[index + offset].split()
                if len(fields) < 2 or fields[0] != str(offset - 1):
                    raise MeasureError(f"{path}: bad variable line {lines[index + offset]!r}")
                names.append(fields[1].lower())
            index += count
        elif line.startswith("Values:"):
            break
        index += 1
    else:
        raise MeasureError(f"{path}: no Values section")
    if not names or not points:
        raise MeasureError(f"{path}: header incomplete")

    values = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            values.append(float(fields[-1]))
        except ValueError:
            raise MeasureError(f"{path}: unparsed value line {line!r}")
    if len(values) != points * len(names):
        raise MeasureError(f"{path}: {len(values)} values, expected {points * len(names)}")
    table = numpy.array(values).reshape(points, len(names))
    return {name: table[:, column] for column, name in enumerate(names)}


def signal(waves, name):
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise MeasureError(f"signal {name} missing")


def macro_node(waves, name):
    # as saved inside the macro, or under a bare name
    for key in (f"v(xdut.{name})", name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise MeasureError(f"signal {name} missing")


def level_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} outside the run")
    return float(numpy.interp(when, time, values))


def crossings(time, values, threshold, start, stop, rising=None):
    # times where values cross threshold within [start, stop)
    above = values > threshold
    found = []
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        going_up = bool(above[index + 1])
        if rising is not None and going_up != rising:
            continue
        span = values[index + 1] - values[index]
        when = time[index] + (threshold - values[index]) / span * (time[index + 1] - time[index])
        if start <= when < stop:
            found.append(when)
    return found


def rise_time(time, values, vdd, start, stop):
    # 10% to 90% of the first rising edge after start
    low = crossings(time, values, 0.1 * vdd, start, stop, rising=True)
    if not low:
        raise MeasureError("no rising edge in the window")
    high = crossings(time, values, 0.9 * vdd, low[0], stop, rising=True)
    if not high:
        raise MeasureError("the edge never reaches 90%")
    return high[0] - low[0]


def window_values(time, values, start, stop):
    # samples inside [start, stop) and the interpolated levels at both ends
    inside = list(values[(time >= start) & (time < stop)])
    inside.append(level_at(time, values, start))
    if time[-1] >= stop:
        inside.append(level_at(time, values, stop))
    return inside


def window_max(time, values, start, stop):
    return max(window_values(time, values, start, stop))


def window_min(time, values, start, stop):
    return min(window_values(time, values, start, stop))


def clock_edges(time, clock, vdd, count):
    edges = crossings(time, clock, vdd / 2, time[0], time[-1], rising=True)
    if len(edges) != count:
        raise MeasureError(f"{len(edges)} rising clock edges, expected {count}")
    return edges


def supply(waves):
    vdd = signal(waves, "vdd")
    level = float(numpy.median(vdd))
    if not 0.5 < level < 2.0:
        raise MeasureError(f"supply {level:g} V is not a plausible VDD")
    return level


# PATTERN
def cycle_windows(time, waves, cycles):
    vdd = supply(waves)
    edges = clock_edges(time, signal(waves, "clk"), vdd, len(cycles))
    stops = edges[1:] + [edges[-1] + cycles[-1].period_ns * 1e-9]
    return vdd, edges, stops


def clock_mid(time, waves, half, edge):
    # the 50% point of the clock edge that starts a cycle
    return crossings(time, signal(waves, "clk"), half, edge - 1e-9, edge + 1e-12, rising=True)[-1]


def last_crossing(time, douts, bits, half, start, stop):
    latest = None
    for bit in range(len(douts)):
        if (bits >> bit) & 1:
            found = crossings(time, douts[bit], half, start, stop)
            if not found:
                return None
            latest = max(latest if latest is not None else found[-1], found[-1])
    return latest


def wordline(waves, row):
    # as saved inside the macro, or renamed by the deck
    for name in (f"v(xdut.wl{row})", f"wl{row}", f"v(wl{row})"):
        if name in waves:
            return waves[name]
    raise MeasureError(f"wordline {row} missing")


def check_pattern(waves, cycles, memory, dout_start):
    """Errors of a whole-macro run: wrong read bits, wrong wordlines and DOUT bits moved in writes."""
    time = signal(waves, "time")
    vdd, edges, stops = cycle_windows(time, waves, cycles)
    half = vdd / 2
    douts = [signal(waves, f"dout{bit}") for bit in range(sequence.BITS)]
    wordlines = [wordline(waves, row) for row in range(16)]
    memory = dict(memory)

    data_errors = wordline_errors = moves = bits = 0
    held = dout_start
    access = []
    for cycle, start, stop in zip(cycles, edges, stops):
        row = cycle.address >> 1 if cycle.enable else None
        for index, line in enumerate(wordlines):
            if (window_max(time, line, start, stop) > half) != (index == row):
                wordline_errors += 1
        if not cycle.enable:
            continue

        if cycle.write:
            memory[cycle.address] = cycle.data
            for bit, dout in enumerate(douts):
                if (held >> bit) & 1:
                    moves += window_min(time, dout, start, stop) < half
                else:
                    moves += window_max(time, dout, start, stop) > half
            continue

        expected = memory[cycle.address]
        sample = stop - SAMPLE_BEFORE_EDGE_NS * 1e-9
        for bit, dout in enumerate(douts):
            bits += 1
            data_errors += (level_at(time, dout, sample) > half) != bool((expected >> bit) & 1)
        if expected != held:
            latest = last_crossing(time, douts, expected ^ held, half, start, stop)
            if latest is not None:
                access.append(latest - clock_mid(time, waves, half, start))
        held = expected

    figures = {
        "errors": data_errors + wordline_errors + moves,
        "data_errors": data_errors,
        "wordline_errors": wordline_errors,
        "dout_moves": moves,
        "bits_checked": bits,
        "reads_timed": len(access),
    }
    if access:
        figures["access_ns"] = max(access) * 1e9
    return figures


# READ
def macro_columns(address):
    return [2 * bit + (address & 1) for bit in range(sequence.BITS)]


def read_figures(waves, cycles, memory, dout_start):
    """Access, split at SAE and bitline droop of every read cycle; every read must change DOUT."""
    time = signal(waves, "time")
    vdd, edges, stops = cycle_windows(time, waves, cycles)
    half = vdd / 2
    douts = [signal(waves, f"dout{bit}") for bit in range(sequence.BITS)]
    lines = [signal(waves, f"{side}{column}") for column in range(16) for side in ("bl", "blb")]
    latches = [(macro_node(waves, f"sa{bit}"), macro_node(waves, f"sab{bit}")) for bit in range(sequence.BITS)]
    sense = signal(waves, "sae")
    memory = dict(memory)

    clock = signal(waves, "clk")
    held = dout_start
    access, splits, latch_splits, droops, clock_slews, sense_slews = [], [], [], [], [], []
    for cycle, start, stop in zip(cycles, edges, stops):
        if not cycle.enable:
            continue
        if cycle.write:
            memory[cycle.address] = cycle.data
            continue

        expected = memory[cycle.address]
        sample = stop - SAMPLE_BEFORE_EDGE_NS * 1e-9
        for bit, dout in enumerate(douts):
            if (level_at(time, dout, sample) > half) != bool((expected >> bit) & 1):
                raise MeasureError(f"the read of word {cycle.address} returned bit {bit} wrong")
        if expected ^ held != 0xFF:
            raise MeasureError(f"the read of word {cycle.address} does not change every DOUT bit")
        latest = last_crossing(time, douts, 0xFF, half, start, stop)
        if latest is None:
            raise MeasureError(f"a DOUT bit never crossed in the read of word {cycle.address}")
        access.append(latest - clock_mid(time, waves, half, start))
        held = expected

        fire = crossings(time, sense, half, start, stop, rising=True)
        if len(fire) != 1:
            raise MeasureError(f"{len(fire)} SAE edges in the read of word {cycle.address}")
        # The latch is read as its tail starts to conduct, because by SAE's midpoint it has begun to regenerate.
        tail_on = first_crossing(time, sense, THRESHOLD_V, start, fire[0] + 1e-12, True, "sae")
        clock_slews.append(rise_time(time, clock, vdd, start - 0.5e-9, stop))
        sense_slews.append(rise_time(time, sense, vdd, start, stop))
        for bit, column in enumerate(macro_columns(cycle.address)):
            # a stored 1 keeps BL, DL and SA high and pulls BLB, DLB and SAB down
            sign = 1 if (expected >> bit) & 1 else -1
            true_line = level_at(time, lines[2 * column], fire[0])
            complement = level_at(time, lines[2 * column + 1], fire[0])
            splits.append(sign * (true_line - complement))
            true_node, complement_node = latches[bit]
            latch_splits.append(sign * (level_at(time, true_node, tail_on) - level_at(time, complement_node, tail_on)))
        for line in lines:
            droops.append((vdd - window_min(time, line, start, stop)) / vdd)

    if not access:
        raise MeasureError("no read cycle")
    return {
        "access_ns": max(access) * 1e9,
        "split_mv": min(splits) * 1e3,
        "latch_split_mv": min(latch_splits) * 1e3,
        "droop_pct": max(droops) * 100,
        "clk_slew_ps": max(clock_slews) * 1e12,
        "sae_slew_ps": max(sense_slews) * 1e12,
    }


# TIMING BLOCK
CONTROLS = ("acc", "wlen", "iso", "sae", "wde")


def expected_pulses(cycle):
    if not cycle.enable:
        return set()
    return {"acc", "wlen", "iso", "wde"} if cycle.write else {"acc", "wlen", "iso", "sae"}


def check_timing(waves, cycles):
    """Errors of the self-timed control: a missing, extra or unrecovered control pulse in any cycle."""
    time = signal(waves, "time")
    vdd, edges, stops = cycle_windows(time, waves, cycles)
    half = vdd / 2
    controls = {name: signal(waves, name) for name in CONTROLS}

    errors = 0
    margins = []
    for cycle, start, stop in zip(cycles, edges, stops):
        wanted = expected_pulses(cycle)
        for name, values in controls.items():
            rises = len(crossings(time, values, half, start, stop, rising=True))
            errors += rises != (1 if name in wanted else 0)
            # every control is low again before the next edge
            errors += level_at(time, values, stop - SAMPLE_BEFORE_EDGE_NS * 1e-9) > half
            falls = crossings(time, values, half, start, stop, rising=False)
            if name in wanted and falls:
                margins.append(stop - falls[-1])
    figures = {"timing_errors": errors}
    if margins:
        figures["recovery_margin_ns"] = min(margins) * 1e9
    return figures


# ORDERS OF THE CONTROL EDGES
def first_crossing(time, values, threshold, start, stop, rising, name):
    found = crossings(time, values, threshold, start, stop, rising=rising)
    if not found:
        raise MeasureError(f"{name} never {'rises above' if rising else 'falls below'} {threshold:.3g} V")
    return found[0]


def control_orders(waves, cycles, precharge_of):
    """Margins of the orders that the sense amplifier and write driver rely on, each positive when it holds.

    precharge_of(cycle) names the precharge enable of the selected column.
    """
    time = signal(waves, "time")
    vdd, edges, stops = cycle_windows(time, waves, cycles)
    on_high, off_low = THRESHOLD_V, vdd - THRESHOLD_V
    iso, sae, wde = (signal(waves, name) for name in ("iso", "sae", "wde"))

    margins = {"iso_before_sae": [], "sae_off_before_iso": [], "precharge_before_wde": []}
    for cycle, start, stop in zip(cycles, edges, stops):
        if not cycle.enable:
            continue
        if cycle.write:
            enable = signal(waves, precharge_of(cycle))
            off = first_crossing(time, enable, off_low, start, stop, True, precharge_of(cycle))
            driven = first_crossing(time, wde, on_high, start, stop, True, "wde")
            margins["precharge_before_wde"].append(driven - off)
            continue
        isolated = first_crossing(time, iso, off_low, start, stop, True, "iso")
        fired = first_crossing(time, sae, on_high, start, stop, True, "sae")
        margins["iso_before_sae"].append(fired - isolated)
        # the isolation pair must stay off until the tail has stopped
        released = crossings(time, sae, on_high, fired, stop, rising=False)
        reopened = crossings(time, iso, off_low, isolated, stop, rising=False)
        if not released or not reopened:
            raise MeasureError("SAE or ISO does not fall within its cycle")
        margins["sae_off_before_iso"].append(reopened[0] - released[0])
    return margins


def wordline_orders(waves, cycles, precharge_of, wordline_of):
    time = signal(waves, "time")
    vdd, edges, stops = cycle_windows(time, waves, cycles)
    margins = []
    for cycle, start, stop in zip(cycles, edges, stops):
        if not cycle.enable:
            continue
        enable = signal(waves, precharge_of(cycle))
        off = first_crossing(time, enable, vdd - THRESHOLD_V, start, stop, True, precharge_of(cycle))
        opened = first_crossing(time, signal(waves, wordline_of(cycle)), THRESHOLD_V, start, stop, True,
                                wordline_of(cycle))
        margins.append(opened - off)
    return margins


def settle_margin(time, values, event, start, stop, threshold, above):
    """Time from a line's last entry into its settled side of threshold until event, negative when it is still
    outside then; None when it stays settled from start to event."""
    settled_at_event = (level_at(time, values, event) > threshold) == above
    if not settled_at_event:
        later = crossings(time, values, threshold, event, stop, rising=above)
        return event - (later[0] if later else stop)
    entries = crossings(time, values, threshold, start, event, rising=above)
    return event - entries[-1] if entries else None


def read_settle_orders(waves, cycles):
    """Every wordline low before ISO and SAE rise in a read, and every data line near VDD before ISO falls."""
    time = signal(waves, "time")
    vdd, edges, stops = cycle_windows(time, waves, cycles)
    iso, sae = signal(waves, "iso"), signal(waves, "sae")
    wordlines = [wordline(waves, row) for row in range(16)]
    data_lines = [macro_node(waves, f"xslice{bit}.{side}") for bit in range(sequence.BITS) for side in ("dl", "dlb")]

    margins = {"wordline_low_before_iso": [], "wordline_low_before_sae": [], "data_line_high_before_iso_falls": []}
    for cycle, start, stop in zip(cycles, edges, stops):
        if not cycle.enable:
            continue
        isolating = first_crossing(time, iso, THRESHOLD_V, start, stop, True, "iso")
        reopened = first_crossing(time, iso, vdd - THRESHOLD_V, isolating, stop, False, "iso")
        for line in data_lines:
            margin = settle_margin(time, line, reopened, start, stop, 0.9 * vdd, above=True)
            if margin is not None:
                margins["data_line_high_before_iso_falls"].append(margin)
        if cycle.write:
            continue

        fired = first_crossing(time, sae, THRESHOLD_V, start, stop, True, "sae")
        closed = 0
        for line in wordlines:
            for name, event in (("wordline_low_before_iso", isolating), ("wordline_low_before_sae", fired)):
                margin = settle_margin(time, line, event, start, stop, THRESHOLD_V, above=False)
                if margin is not None:
                    margins[name].append(margin)
                    closed += 1
        if not closed:
            raise MeasureError(f"no wordline opened in the read of word {cycle.address}")
    return margins


# WRITE
def write_margins(waves, cycles):
    """Time from each written cell's flip (q crossing qb) to its wordline's fall through VDD/2."""
    time = signal(waves, "time")
    vdd, edges, stops = cycle_windows(time, waves, cycles)
    margins = []
    for cycle, start, stop in zip(cycles, edges, stops):
        if not (cycle.enable and cycle.write):
            continue
        row = cycle.address >> 1
        closed = crossings(time, wordline(waves, row), vdd / 2, start, stop, rising=False)
        if not closed:
            raise MeasureError(f"wordline {row} does not fall in the write of word {cycle.address}")
        for bit, column in enumerate(macro_columns(cycle.address)):
            cell = f"xarray.xr{row}c{column}"
            difference = macro_node(waves, f"{cell}.q") - macro_node(waves, f"{cell}.qb")
            one = bool((cycle.data >> bit) & 1)
            flips = crossings(time, difference, 0.0, start, stop, rising=one)
            if not flips:
                raise MeasureError(f"cell {cell} never flips in the write of word {cycle.address}")
            if (level_at(time, difference, stop - SAMPLE_BEFORE_EDGE_NS * 1e-9) > 0) != one:
                raise MeasureError(f"cell {cell} does not hold the value written to word {cycle.address}")
            margins.append(closed[-1] - flips[-1])
    if not margins:
        raise MeasureError("no write cycle")
    return margins


def order_figures(margins):
    figures = {}
    errors = 0
    for name, values in margins.items():
        if values:
            figures[f"{name}_ps"] = min(values) * 1e12
            errors += sum(value <= 0 for value in values)
    figures["order_errors"] = errors
    return figures


def macro_precharge(cycle):
    return f"pcb{cycle.address & 1}"


def macro_wordline(cycle):
    return f"wl{cycle.address >> 1}"


# SENSE NODES
SENSE_NODES = ("sa", "sab", "dl", "dlb")


def sense_node_figures(waves, cycles):
    """Highest level on the read slice's sense and data lines, and their lowest level once SAE falls."""
    time = signal(waves, "time")
    vdd, edges, stops = cycle_windows(time, waves, cycles)
    nodes = [signal(waves, name) for name in SENSE_NODES]
    data_lines = nodes[2:]
    sense = signal(waves, "sae")

    highest = max(window_max(time, node, edges[0], stops[-1]) for node in nodes)
    lowest = None
    for cycle, start, stop in zip(cycles, edges, stops):
        if not cycle.enable or cycle.write:
            continue
        # from the first move of SAE's falling edge to the next clock edge
        release = crossings(time, sense, vdd - THRESHOLD_V, start, stop, rising=False)
        if not release:
            raise MeasureError("SAE does not fall within a read cycle")
        floor = min(window_min(time, line, release[-1], stop) for line in data_lines)
        lowest = floor if lowest is None else min(lowest, floor)
    if lowest is None:
        raise MeasureError("no read cycle")
    return {
        "vmax_v": highest,
        "overshoot_mv": (highest - vdd) * 1e3,
        "release_dip_mv": (vdd - lowest) * 1e3,
    }


# BENCHES
def read_bench(waves):
    make_cycles, make_contents, dout = sequence.SEQUENCES["read"]
    cycles = make_cycles()
    figures = read_figures(waves, cycles, make_contents(), dout)
    margins = control_orders(waves, cycles, macro_precharge)
    margins["precharge_before_wordline"] = wordline_orders(waves, cycles, macro_precharge, macro_wordline)
    margins.update(read_settle_orders(waves, cycles))
    figures.update(order_figures(margins))
    figures.update(sense_node_figures(waves, cycles))
    written, failure = write_figure(waves, cycles)
    if failure:
        print(f"measure error: {failure}; write_margin_ns is not given", file=sys.stderr)
    figures.update(written)
    return figures


def write_figure(waves, cycles):
    """The least write margin, or no figure and the reason when a write failed.

    A failed write leaves only its own figure out, so that its rows fail while the read's figures stand.
    """
    try:
        return {"write_margin_ns": min(write_margins(waves, cycles)) * 1e9}, None
    except MeasureError as error:
        return {}, str(error)


def timing_bench(waves):
    cycles = sequence.timing_cycles()
    figures = check_timing(waves, cycles)
    orders = order_figures(control_orders(waves, cycles, macro_precharge))
    figures["timing_errors"] += orders.pop("order_errors")
    figures.update(orders)
    return figures


# POWER-UP
def check_powerup(waves, cycles):
    """Wrong bits read back after power-up; only words written since power-up are read."""
    time = signal(waves, "time")
    vdd, edges, stops = cycle_windows(time, waves, cycles)
    douts = [signal(waves, f"dout{bit}") for bit in range(sequence.BITS)]
    written = {}
    errors = bits = 0
    for cycle, stop in zip(cycles, stops):
        if not cycle.enable:
            continue
        if cycle.write:
            written[cycle.address] = cycle.data
            continue
        if cycle.address not in written:
            raise MeasureError(f"word {cycle.address} is read before it is written")
        sample = stop - SAMPLE_BEFORE_EDGE_NS * 1e-9
        for bit, dout in enumerate(douts):
            bits += 1
            errors += (level_at(time, dout, sample) > vdd / 2) != bool((written[cycle.address] >> bit) & 1)
    if not bits:
        raise MeasureError("no read cycle")
    return {"errors": errors, "bits_checked": bits}


# CELL NODES
def check_cells(waves, low=0.1, high=0.9):
    vdd = supply(waves)
    nodes = [name for name in waves if name.startswith("v(xdut.xarray.") and name.endswith((".q)", ".qb)"))]
    if len(nodes) != 512:
        raise MeasureError(f"{len(nodes)} cell nodes saved, expected 512")
    middle = [name for name in nodes if low * vdd < waves[name][-1] < high * vdd]
    return middle


# COMMAND LINE
def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["pattern", "fragment", "read", "powerup", "timing", "cells"])
    parser.add_argument("raw", nargs="?")
    args = parser.parse_args(argv)
    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{args.bench}.raw")

    try:
        waves = read_raw(raw)
        if args.bench in ("pattern", "fragment"):
            make_cycles, make_contents, dout = sequence.SEQUENCES[args.bench]
            figures = check_pattern(waves, make_cycles(), make_contents(), dout)
        elif args.bench == "read":
            figures = read_bench(waves)
        elif args.bench == "powerup":
            figures = check_powerup(waves, sequence.powerup_cycles())
        elif args.bench == "timing":
            figures = timing_bench(waves)
        else:
            middle = check_cells(waves)
            if middle:
                raise MeasureError(f"{len(middle)} cell nodes between 10% and 90% of VDD, first {middle[0]}")
            figures = {"cells_mid_rail": 0}
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
