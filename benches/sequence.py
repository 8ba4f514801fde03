import argparse
import random
import sys
from dataclasses import dataclass

FIRST_EDGE_NS = 10.0  # one-shot clears itself before this
EDGE_NS = 0.1
WORDS = 32
BITS = 8

# The read, timing and fragment decks hold their operating point, one-shot reset by .ic, until the inputs first move:
# no node of either moves by 1 uV before that, so their first edge comes early to save simulated time.
FIRST_EDGES_NS = {"read": 2.0, "timing": 5.0, "fragment": 6.0}

# The leakage deck averages the supply current over 60 to 80 ns with the clock stopped low, then takes one
# idle edge and averages again with the clock stopped high.
LEAKAGE_HIGH_EDGE_NS = 82.0
LEAKAGE_HIGH_SPAN_NS = 40.0


@dataclass(frozen=True)
class Cycle:
    period_ns: float
    enable: int
    write: int
    address: int
    data: int  # write data; for a read, don't care
    high_ns: float = 0.0  # clock high time, half the period when 0; a clock high to the end stays high


def checker_word(address, inverse=False):
    # a physical checkerboard under the 2:1 interleave
    bit = (address & 1) ^ ((address >> 1) & 1)
    if inverse:
        bit ^= 1
    return 0xFF if bit else 0x00


def read_order(start=29):
    return [(start + i) % WORDS for i in range(WORDS)]


def pattern_cycles():
    cycles = []

    # CHECKERBOARD AND INVERSE
    for inverse in (False, True):
        for address in range(WORDS):
            cycles.append(Cycle(10.0, 1, 1, address, checker_word(address, inverse)))
        for address in read_order():
            cycles.append(Cycle(10.0, 1, 0, address, 0))

    # one idle cycle so the last read is sampled
    cycles.append(Cycle(10.0, 0, 0, 0, 0))
    return cycles


def fragment_cycles():
    cycles = []

    # BIT ORDER
    order_words = {6: 0x0F, 13: 0x33, 24: 0x55}
    for address, data in order_words.items():
        cycles.append(Cycle(10.0, 1, 1, address, data))
    for address in order_words:
        cycles.append(Cycle(10.0, 1, 0, address, 0))

    # MARCH FRAGMENT AT THE SELF-TEST CLOCK
    # Word 3 shares the odd columns with word 1 and holds 0xFF, so the read after the write of word 1 pulls the
    # line that the write left high and needs the other one back from 0 V.
    for address in range(3):
        cycles.append(Cycle(5.0, 1, 1, address, 0x00))
        if address == 1:
            cycles.append(Cycle(5.0, 1, 0, 3, 0))
    for address in range(3):
        cycles.append(Cycle(5.0, 1, 0, address, 0))
        cycles.append(Cycle(5.0, 1, 1, address, 0xFF))
    for address in range(3):
        cycles.append(Cycle(5.0, 1, 0, address, 0))

    cycles.append(Cycle(10.0, 0, 0, 0, 0))
    return cycles


def read_cycles():
    # Word 31 (row 15, odd columns) holds 0x00 and word 30 (row 15, even columns) 0xFF. Every other cell of
    # those columns holds the opposite value by the time they are read. Words 29 and 28 (row 14) start at the
    # read values, so the writes before each read flip their cells.
    return [
        # registers take A[0] = 0, so the first write changes column
        Cycle(5.0, 0, 0, 0, 0),
        Cycle(10.0, 1, 1, 29, 0xFF),
        Cycle(10.0, 1, 0, 31, 0),
        Cycle(10.0, 1, 1, 28, 0x00),
        Cycle(10.0, 1, 0, 30, 0),
        # even to odd column in a read
        Cycle(10.0, 1, 0, 31, 0),
    ]


def current_cycles(pairs=4):
    cycles = [Cycle(10.0, 0, 0, 0, 0)]
    for index in range(pairs):
        address = (5 * index + 3) % WORDS
        cycles.append(Cycle(10.0, 1, 1, address, 0xA5 if index % 2 else 0x5A))
        cycles.append(Cycle(10.0, 1, 0, (address + 16) % WORDS, 0))
    return cycles


def timing_cycles():
    # back-to-back accesses at the self-test clock, every change of mode, with a change of column into a read
    # and into a write and the same column from a read into a write and from a write into a read
    return [
        Cycle(5.0, 1, 0, 0, 0),
        Cycle(5.0, 1, 1, 1, 0xFF),
        Cycle(5.0, 1, 0, 1, 0),
        Cycle(5.0, 1, 0, 0, 0),
        Cycle(5.0, 1, 1, 0, 0x00),
        Cycle(5.0, 1, 1, 1, 0xFF),
        Cycle(5.0, 0, 0, 1, 0),
        Cycle(10.0, 1, 0, 0, 0),
        Cycle(5.0, 0, 0, 0, 0),
    ]


def powerup_cycles():
    # two words of unequal bits in different rows and columns, written and read back
    return [
        Cycle(10.0, 1, 1, 5, 0xA5),
        Cycle(10.0, 1, 1, 18, 0x3C),
        Cycle(10.0, 1, 0, 5, 0),
        Cycle(10.0, 1, 0, 18, 0),
        Cycle(10.0, 0, 0, 0, 0),
    ]


def short_cycle_cycles(period_ns=4.936, count=40, seed=17):
    # back-to-back random reads and writes at the timed model's shortest cycle at ss, 1.08 V and 125 C
    draw = random.Random(seed)
    cycles = [Cycle(period_ns, 0, 0, 0, 0)]
    for _ in range(count):
        write = draw.randrange(2)
        cycles.append(Cycle(period_ns, 1, write, draw.randrange(WORDS), draw.randrange(256) if write else 0))
    cycles.append(Cycle(period_ns, 0, 0, 0, 0))
    return cycles


def read_start():
    # the array as the reads find it
    contents = {address: 0xFF if address & 1 else 0x00 for address in range(WORDS)}
    contents.update({31: 0x00, 30: 0xFF})
    return contents


def read_initial():
    contents = read_start()
    contents.update({29: 0x00, 28: 0xFF})
    return contents


def leakage_cycles():
    # stopped low from the falling edge at 15 ns, then stopped high from the idle edge at 82 ns
    return [Cycle(LEAKAGE_HIGH_EDGE_NS - FIRST_EDGE_NS, 0, 0, 0, 0, high_ns=5.0),
            Cycle(LEAKAGE_HIGH_SPAN_NS, 0, 0, 0, 0, high_ns=LEAKAGE_HIGH_SPAN_NS)]


def checker_start(inverse):
    return {address: checker_word(address, inverse) for address in range(WORDS)}


# sequence, contents of the array at the start, DOUT at the start
SEQUENCES = {
    "pattern": (pattern_cycles, lambda: checker_start(True), 0x00),
    # the array and DOUT as the pattern leaves them, after the inverse pass and its last read of word 28
    "fragment": (fragment_cycles, lambda: checker_start(True), checker_word(28, inverse=True)),
    "read": (read_cycles, read_initial, 0xFF),
    "current": (current_cycles, lambda: checker_start(False), 0x00),
    "leakage": (leakage_cycles, lambda: checker_start(False), 0x00),
    "pins": (lambda: [Cycle(10.0, 0, 0, 0, 0), Cycle(10.0, 0, 0, 0, 0)], lambda: checker_start(False), 0x00),
    "timing": (timing_cycles, None, None),
    "powerup": (powerup_cycles, None, None),
    "short_cycle": (short_cycle_cycles, lambda: checker_start(False), 0x00),
}


def edge_times(cycles, first=FIRST_EDGE_NS):
    times = []
    now = first
    for cycle in cycles:
        times.append(now)
        now += cycle.period_ns
    return times, now


def pins(cycle):
    levels = {"ce": cycle.enable, "we": cycle.write}
    for bit in range(5):
        levels[f"a{bit}"] = (cycle.address >> bit) & 1
    for bit in range(BITS):
        levels[f"din{bit}"] = (cycle.data >> bit) & 1
    return levels


def pwl(points):
    return " ".join(f"{time:.4f}n {level}" for time, level in points)


def initial_conditions(contents, dout):
    lines = []
    for address, word in sorted(contents.items()):
        row = address >> 1
        for bit in range(BITS):
            column = 2 * bit + (address & 1)
            # QB follows from Q in the operating point. Each .ic node adds a search of the whole matrix to
            # every iteration of the operating point, so each cell holds one node.
            level = "{vdd}" if (word >> bit) & 1 else "0"
            lines.append(f".ic v(xdut.xarray.xr{row}c{column}.q)={level}")
    for bit in range(BITS):
        high, low = ("{vdd}", "0") if (dout >> bit) & 1 else ("0", "{vdd}")
        lines.append(f".ic v(xdut.xout{bit}.q)={high} v(xdut.xout{bit}.qb)={low}")
        lines.append(f".ic v(xdut.sa{bit})={{vdd}} v(xdut.sab{bit})={{vdd}}")

    # one-shot reset, else a balanced operating point can set it on its own and swallow the first edge
    lines.append(".ic v(xdut.xtiming.go)=0")
    return lines


def stimulus(name):
    make_cycles, make_contents, dout = SEQUENCES[name]
    cycles = make_cycles()
    times, stop = edge_times(cycles, FIRST_EDGES_NS.get(name, FIRST_EDGE_NS))
    lines = [f"* generated by benches/sequence.py {name}; do not edit"]

    # CLOCK
    clock = [(0.0, "0")]
    for index, (time, cycle) in enumerate(zip(times, cycles)):
        clock += [(time, "0"), (time + EDGE_NS, "{vdd}")]
        high = cycle.high_ns or cycle.period_ns / 2
        if high < cycle.period_ns:
            clock += [(time + high, "{vdd}"), (time + high + EDGE_NS, "0")]
        elif index != len(cycles) - 1:
            raise ValueError(f"{name}: only the last cycle can hold the clock high")
    lines.append(f"vclk_in clk_in 0 pwl({pwl(clock)})")

    # INPUTS
    previous = {key: 0 for key in pins(cycles[0])}
    points = {key: [(0.0, "0")] for key in previous}
    last_period = cycles[0].period_ns
    for time, cycle in zip(times, cycles):
        # at the falling edge of the cycle before, so a change of period keeps setup and hold equal
        change = time - last_period / 2
        last_period = cycle.period_ns
        for key, level in pins(cycle).items():
            if level != previous[key]:
                old = "{vdd}" if previous[key] else "0"
                new = "{vdd}" if level else "0"
                points[key] += [(change, old), (change + EDGE_NS, new)]
                previous[key] = level
    for key, trace in points.items():
        lines.append(f"v{key}_in {key}_in 0 pwl({pwl(trace)})")

    if make_contents:
        lines += initial_conditions(make_contents(), dout)
    # one more nanosecond covers the bench buffer delay of the last edge
    lines.append(f".param tstop={stop + 1.0:.4f}n")
    return "\n".join(lines) + "\n"


def cell_nodes():
    lines = ["* generated by benches/sequence.py cells; do not edit"]
    for row in range(16):
        nodes = " ".join(f"v(xdut.xarray.xr{row}c{column}.{side})" for column in range(16) for side in ("q", "qb"))
        lines.append(f".save {nodes}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sequence", choices=sorted(SEQUENCES) + ["cells"])
    args = parser.parse_args(argv)
    sys.stdout.write(cell_nodes() if args.sequence == "cells" else stimulus(args.sequence))


if __name__ == "__main__":
    main()
