import math
import os
import re
import subprocess
import sys
from pathlib import Path
from time import monotonic, sleep

import numpy

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import sequence  # noqa: E402
from measure import MeasureError, crossings, level_at, signal  # noqa: E402

NGSPICE_MINUTES = 20
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
                        r"unable to open|is not a valid .* line|undefined parameter|too (few|many) parameters", re.I | re.M)

# Bitline loads of the macro netlist that the extracted cells leave out, read from the array
ARRAY_NETLIST = ROOT / "spice" / "ticsa_array.spice"
NEIGHBOUR_COUPLING = re.compile(r"^CN(\d+) BLB(\d+) BL(\d+) (\S+)f$", re.M)
EDGE_WIRE = re.compile(r"^CE(B?)(\d+) BL\1\2 VSS (\S+)f$", re.M)

# CONTROL LINES
# The control segments and the lines that the sense deck replays come from the first read of the full read.
REPLAY_LEAD_NS = 1.0
REPLAY_SPAN_NS = 5.0
# The replay runs on until every line of the macro has recovered, and this much longer, before the charge probe.
REPLAY_SETTLE_NS = 0.5
REPLAYED = ("pcb0", "pcb1", "s0", "s1", "iso", "sae")

# RECOVERY AND CLOCK PHASES
# Lines that return to a rail after every access, the chain's inner nodes among them, and lines that the
# precharge or the sense amplifier returns to VDD. A line has recovered within a tenth of VDD of its rest level.
TIMING = "xdut.xtiming"
RAIL_LINES = tuple(f"{TIMING}.{name}" for name in ("go", "tap2", "tap4", "tap7", "tap9", "tap11", "tap13", "rel", "tap15", "arm",
                                                   "dwlx")) + tuple(f"xdut.{name}" for name in ("acc", "wlen", "iso", "sae", "wde"))
HIGH_LINES = ((f"{TIMING}.rbl",) + tuple(f"xdut.{side}{column}" for column in range(16) for side in ("bl", "blb"))
              + tuple(f"xdut.xslice{bit}.{name}" for bit in range(sequence.BITS) for name in ("dl", "dlb"))
              + tuple(f"xdut.{name}{bit}" for bit in range(sequence.BITS) for name in ("sa", "sab")))
RECOVERED_SHARE = 0.10
ONE_SHOT = f"{TIMING}.go"
ARMED = f"{TIMING}.xoneshot.clkd5"
SET_SHARE = 0.90

# SENSE DECK
PROBE_CURRENT_A = 10e-6
PROBE_NS = 1.0

# REGISTERS
REGISTERS = ("sg13g2_dfrbpq_1", "sg13g2_dfrbp_1")
REGISTER_CASES = [(cell, kind, value) for cell in REGISTERS for kind in ("setup", "hold") for value in (1, 0)]
REGISTER_EDGES_NS = (1.0, 4.0)
REGISTER_STOP_NS = 7.0
SEARCH_RANGE_NS = (-0.5, 1.5)
SEARCH_STEPS = 6
LATE_SHARE = 0.10

# MODEL RUN
TESTBENCH_PERIOD_NS = 5.0


class BenchError(Exception):
    pass


def equal_loads(found, count, name):
    if len(found) != count:
        raise BenchError(f"{len(found)} {name} in the array netlist, expected {count}")
    try:
        values = {float(value) for value in found}
    except ValueError as error:
        raise BenchError(f"{name}: not a number: {error}") from None
    if len(values) != 1:
        raise BenchError(f"{name} differ: {sorted(values)}")
    return values.pop()


def array_loads_ff(text):
    """Neighbour coupling and edge-row wire of the array's bitlines, each equal on every line."""
    coupling = NEIGHBOUR_COUPLING.findall(text)
    for index, complement, bitline, _ in coupling:
        if not int(index) == int(complement) == int(bitline) - 1:
            raise BenchError(f"coupling CN{index} joins BLB{complement} to BL{bitline}, not to the next column")
    coupling_ff = equal_loads([value for *_, value in coupling], 15, "neighbour couplings")
    edge_ff = equal_loads([value for *_, value in EDGE_WIRE.findall(text)], 32, "edge-row wire loads")
    return coupling_ff, edge_ff


# MEASUREMENTS
def rise_time(time, values, threshold, start, stop, name):
    found = crossings(time, values, threshold, start, stop, rising=True)
    if not found:
        raise MeasureError(f"{name} does not rise between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return found[0]


def first_read(cycles):
    for cycle in cycles:
        if cycle.enable and not cycle.write:
            return cycle
    raise MeasureError("no read cycle")


def control_segments(waves, cycles, first=False):
    """Times of CLK, WLEN, the wordline's rise and fall, and SAE in the read with the latest SAE, or in the first
    read."""
    time = signal(waves, "time")
    vdd, edges, stops = measure.cycle_windows(time, waves, cycles)
    half = vdd / 2
    worst = None
    for cycle, start, stop in zip(cycles, edges, stops):
        if not cycle.enable or cycle.write or (first and worst):
            continue
        row = cycle.address >> 1
        clock = measure.clock_mid(time, waves, half, start)
        enable = rise_time(time, signal(waves, "wlen"), half, clock, stop, "WLEN")
        wordline = rise_time(time, signal(waves, f"wl{row}"), half, enable, stop, f"WL{row}")
        closed = crossings(time, signal(waves, f"wl{row}"), half, wordline, stop, rising=False)
        if not closed:
            raise MeasureError(f"WL{row} does not fall within its read")
        fire = rise_time(time, signal(waves, "sae"), half, wordline, stop, "SAE")
        if worst is None or fire - clock > worst["fire"] - worst["clock"]:
            worst = {"clock": clock, "enable": enable, "wordline": wordline, "closed": closed[0], "fire": fire}
    if worst is None:
        raise MeasureError("no read cycle")
    return worst


def recovery(waves, cycles, rail_lines, high_lines, share=RECOVERED_SHARE):
    """Longest time from the clock edge of an access until every line is back, for good, within share * VDD of its
    rest level: the rail it sat at before the edge, or VDD."""
    time = signal(waves, "time")
    vdd, edges, stops = measure.cycle_windows(time, waves, cycles)
    band = share * vdd
    latest = None
    for cycle, start, stop in zip(cycles, edges, stops):
        if not cycle.enable:
            continue
        if stop > time[-1]:
            raise MeasureError("the run ends inside an access")
        clock = measure.clock_mid(time, waves, vdd / 2, start)
        before = start - measure.SAMPLE_BEFORE_EDGE_NS * 1e-9
        for name in rail_lines + high_lines:
            values = signal(waves, name)
            if name in high_lines:
                rest = vdd
            else:
                rest = vdd if level_at(time, values, before) > vdd / 2 else 0.0
            away = numpy.nonzero((time > clock) & (time < stop) & (numpy.abs(values - rest) > band))[0]
            if not len(away):
                continue
            last = away[-1]
            if last + 1 == len(time) or time[last + 1] >= stop:
                raise MeasureError(f"{name} has not recovered by the next clock edge")
            edge = rest + band if values[last] > rest else rest - band
            back = time[last] + (edge - values[last]) / (values[last + 1] - values[last]) * (time[last + 1] - time[last])
            latest = back - clock if latest is None else max(latest, back - clock)
    if latest is None:
        raise MeasureError("no access moved any line")
    return latest


def clock_phases(waves, cycles, one_shot=ONE_SHOT, armed=ARMED, share=SET_SHARE):
    """Least high phase, from the rising clock to the one-shot set to share * VDD, and least low phase, from the
    falling clock to the set window open again (the delayed inverse of the clock back at share * VDD)."""
    time = signal(waves, "time")
    vdd, edges, stops = measure.cycle_windows(time, waves, cycles)
    clock = signal(waves, "clk")
    high = low = None
    for cycle, start, stop in zip(cycles, edges, stops):
        if not cycle.enable:
            continue
        rise = measure.clock_mid(time, waves, vdd / 2, start)
        falls = crossings(time, clock, vdd / 2, rise, stop, rising=False)
        if not falls:
            raise MeasureError("the clock does not fall within a cycle")
        set_at = rise_time(time, signal(waves, one_shot), share * vdd, rise, stop, "the one-shot")
        armed_at = rise_time(time, signal(waves, armed), share * vdd, falls[0], stop, "the set window")
        high = max(high or 0.0, set_at - rise)
        low = max(low or 0.0, armed_at - falls[0])
    if high is None:
        raise MeasureError("no access to take the clock phases from")
    return high, low


def sense_segments(time, sense_enable, true_node, complement_node, dout, vdd, start):
    """SAE to the falling sense node, and that node to DOUT, all at VDD/2."""
    half = vdd / 2
    fire = rise_time(time, sense_enable, half, start, time[-1], "SAE")
    falls = [crossings(time, node, half, fire, time[-1], rising=False) for node in (true_node, complement_node)]
    falls = [found[0] for found in falls if found]
    if not falls:
        raise MeasureError("neither sense node falls after SAE")
    resolved = min(falls)
    moved = crossings(time, dout, half, resolved, time[-1])
    if not moved:
        raise MeasureError("DOUT does not cross after the sense node resolves")
    return fire, resolved - fire, moved[0] - resolved


def open_time(time, pulse_current, full_current, stop):
    """Charge that a cell draws over one wordline pulse, over its current with the wordline held high."""
    if full_current <= 0:
        raise MeasureError(f"cell current {full_current:g} A")
    inside = time <= stop
    charge = float(numpy.sum((pulse_current[inside][1:] + pulse_current[inside][:-1]) / 2 * numpy.diff(time[inside])))
    if charge <= 0:
        raise MeasureError("the cell drew no charge over the wordline pulse")
    return charge / full_current


def probe_capacitance(charge, level_before, level_after):
    drop = level_before - level_after
    if drop <= 0:
        raise MeasureError(f"the probed line did not fall ({level_before:.4g} V to {level_after:.4g} V)")
    return charge / drop


def narrow(low, high, passes_lower, passes_upper, lower, upper):
    """One step of a three-way search for the least passing value in (low, high]."""
    if passes_lower:
        return low, lower
    if passes_upper:
        return lower, upper
    return upper, high


def probe_points(low, high):
    third = (high - low) / 3
    return low + third, low + 2 * third


def capture(time, clock, output, vdd, edge, expected, reference=None):
    """Clock-to-output delay of a capture, or None where the output ends wrong or more than LATE_SHARE late."""
    half = vdd / 2
    if (level_at(time, output, time[-1]) > half) != bool(expected):
        return None
    clock_mid = crossings(time, clock, half, edge - 0.5e-9, edge + 0.5e-9, rising=True)
    if not clock_mid:
        raise MeasureError(f"no clock edge near {edge * 1e9:.3f} ns")
    moved = crossings(time, output, half, clock_mid[0], time[-1])
    if not moved:
        return None
    delay = moved[0] - clock_mid[0]
    if reference is not None and delay > reference * (1 + LATE_SHARE):
        return None
    return delay


def cycle_energies(waves, cycles, leakage_a):
    """Supply energy of every enabled cycle, less leakage over it, averaged over reads and over writes, in pJ."""
    time = signal(waves, "time")
    vdd, edges, stops = measure.cycle_windows(time, waves, cycles)
    current = signal(waves, "i(idd)")
    power = -current * signal(waves, "vdd")
    found = {"read": [], "write": []}
    for cycle, start, stop in zip(cycles, edges, stops):
        if not cycle.enable or stop > time[-1]:
            continue
        inside = (time > start) & (time < stop)
        points = numpy.concatenate(([start], time[inside], [stop]))
        levels = numpy.concatenate(([level_at(time, power, start)], power[inside], [level_at(time, power, stop)]))
        energy = float(numpy.sum((levels[1:] + levels[:-1]) / 2 * numpy.diff(points)))
        found["write" if cycle.write else "read"].append(energy - leakage_a * vdd * (stop - start))
    for kind, values in found.items():
        if not values:
            raise MeasureError(f"no {kind} cycle to take energy from")
    return {kind: sum(values) / len(values) * 1e12 for kind, values in found.items()}


def standby_current(waves, span=1e-9):
    time = signal(waves, "time")
    current = -signal(waves, "i(idd)")
    window = time >= time[-1] - span
    if window.sum() < 2:
        raise MeasureError("too few points for the standby current")
    level = float(numpy.mean(current[window]))
    if level <= 0:
        raise MeasureError(f"standby current {level:g} A is not a leakage")
    return level


MODEL_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)


def model_figures(text, names=("access_ns", "dout_hold_ns", "read_errors", "violations", "energy_pj")):
    found = {name: value for name, value in MODEL_LINE.findall(text)}
    figures = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"the model run printed no {name}")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise MeasureError(f"the model run printed {name} = {found[name]!r}")
    return figures


def agreement(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise MeasureError(f"transistor access {transistor_ns:g} ns")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


# PARAMETER FILE
PARAMETERS = (
    ("T_CONTROL_NS", "t_control_ns"), ("T_WORDLINE_NS", "t_wordline_ns"), ("T_WINDOW_NS", "t_window_ns"),
    ("T_OPEN_NS", "t_open_ns"), ("T_SENSE_NS", "t_sense_ns"), ("T_OUTPUT_NS", "t_output_ns"), ("I_CELL_UA", "i_cell_ua"),
    ("C_BITLINE_FF", "c_bitline_ff"), ("READ_ENERGY_PJ", "read_energy_pj"), ("WRITE_ENERGY_PJ", "write_energy_pj"),
    ("LEAKAGE_UA", "leakage_ua"), ("SETUP_NS", "setup_ns"), ("HOLD_NS", "hold_ns"), ("V_REFERENCE_MV", "v_reference_mv"),
    ("MIN_CYCLE_NS", "min_cycle_ns"), ("MIN_HIGH_NS", "min_high_ns"), ("MIN_LOW_NS", "min_low_ns"), ("VDD_V", "vdd_v"),
)


def parameter_text(figures, corner):
    lines = [f"// Ticsa model parameters at {corner}, written by benches/model.py."]
    for macro_name, key in PARAMETERS:
        lines.append(f"localparam real {macro_name} = {figures[key]:.6g};")
    return "\n".join(lines) + "\n"


# RUNNING
class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = os.environ["SIGNOFF_TEMP"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"signoff environment incomplete: {error}")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu_s = {}

    def deck(self, title, body):
        return "\n".join([title, f".include {self.header}", f".include {self.netlist}", body, ".end", ""])

    def spiceinit(self):
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            if not (osdi / name).is_file():
                raise BenchError(f"{osdi / name} is missing")
            lines.append(f"osdi {osdi / name}")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def start(self, name, text):
        (self.folder / f"{name}.sp").write_text(text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        log = open(self.folder / f"{name}.log", "w")
        try:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, env=environment,
                                       stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"cannot start ngspice: {error}")
        finally:
            log.close()
        return name, process

    def finish(self, job):
        # reaped here rather than by Popen.wait, for the CPU time of each deck
        name, process = job
        deadline = monotonic() + NGSPICE_MINUTES * 60
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if monotonic() > deadline:
                process.kill()
                process.wait()
                raise BenchError(f"{name} ran past {NGSPICE_MINUTES} minutes")
            sleep(0.2)
        code = process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_s[name] = self.cpu_s.get(name, 0.0) + usage.ru_utime + usage.ru_stime
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        bad = ERROR_LINE.search(text)
        if code != 0 or bad:
            raise BenchError(f"{name} failed (exit {code}): {bad[0].strip() if bad else 'see its log'}")
        return text

    def simulate(self, name, text):
        self.finish(self.start(name, text))
        return measure.read_raw(str(self.folder / f"{name}.raw"))


# DECKS
def cell_states(contents, columns, rows, prefix):
    lines = []
    for address, word in sorted(contents.items()):
        row = address >> 1
        for bit in range(sequence.BITS):
            column = 2 * bit + (address & 1)
            if row in rows and column in columns:
                high, low = ("{vdd}", "0") if (word >> bit) & 1 else ("0", "{vdd}")
                name = prefix(row, column)
                lines.append(f".ic v({name}.q)={high} v({name}.qb)={low}")
    return lines


def replay(time, values, start, stop, step=10e-12, tolerance=1e-3):
    # a PWL copy of a waveform, with the points that a straight line already gives left out
    points = numpy.arange(start, stop + step / 2, step)
    levels = numpy.interp(points, time, values)
    kept = [0]
    for index in range(1, len(points) - 1):
        span = points[index + 1] - points[kept[-1]]
        line = levels[kept[-1]] + (levels[index + 1] - levels[kept[-1]]) * (points[index] - points[kept[-1]]) / span
        if abs(line - levels[index]) > tolerance:
            kept.append(index)
    kept.append(len(points) - 1)
    return [(points[index] - start, levels[index]) for index in kept]


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.5f}n {level:.5f}" for time, level in points) + ")"


def sense_deck(corner, waves, read, clock, span=REPLAY_SPAN_NS):
    """Two extracted slices, each with a column pair of cells, its output latch and DOUT load, reading opposite
    values under the control lines replayed from the full read. A charge probe on the first slice's
    discharging line follows the read, and a lone cell gives the read current."""
    time = signal(waves, "time")
    start = clock - REPLAY_LEAD_NS * 1e-9
    stop = start + span * 1e-9
    selected = read.address & 1
    row = read.address >> 1
    wordline = f"wl{row}"
    lines = ["vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "* REPLAYED CONTROL LINES"]
    probe_off = span + 0.5
    probe_on = probe_off + 0.5
    for name in REPLAYED + (wordline,):
        points = replay(time, signal(waves, name), start, stop)
        if name == f"pcb{selected}":
            # precharge off again for the probe
            points = points + [(probe_off * 1e-9, points[-1][1]), ((probe_off + 0.05) * 1e-9, corner.vdd)]
        lines.append(f"v{name} {name} 0 {pwl(points)}")

    contents = sequence.read_start()
    stored = contents[read.address] & 1
    coupling, edge = array_loads_ff(ARRAY_NETLIST.read_text())
    for slice_index, flipped in enumerate((0, 1)):
        prefix = f"k{slice_index}"
        lines.append(f"* SLICE {slice_index}, COLUMN PAIR AND OUTPUT")
        for other in range(16):
            gate = wordline if other == row else "0"
            for column in (0, 1):
                lines.append(f"x{prefix}r{other}c{column} {prefix}bl{column} {prefix}blb{column} {gate} vdd 0 ticsa_bitcell")
        # The cells carry their own wire. The neighbours outside the pair are taken as quiet lines.
        lines += [f"c{prefix}n {prefix}blb0 {prefix}bl1 {coupling}f",
                  f"c{prefix}n0 {prefix}bl0 0 {coupling}f", f"c{prefix}n1 {prefix}blb1 0 {coupling}f"]
        for column in (0, 1):
            lines.append(f"c{prefix}e{column} {prefix}bl{column} 0 {edge}f")
            lines.append(f"c{prefix}eb{column} {prefix}blb{column} 0 {edge}f")
        lines += [
            f"x{prefix}slice {prefix}bl0 {prefix}blb0 {prefix}bl1 {prefix}blb1 pcb0 pcb1 s0 s1 iso sae 0 0 "
            f"{prefix}sa {prefix}sab vdd 0 ticsa_slice",
            f"x{prefix}out {prefix}sa {prefix}sab sae {prefix}dout vdd 0 ticsa_outlatch",
            f"x{prefix}load {prefix}y {prefix}dout vbench 0 sg13g2_inv_1",
            f"x{prefix}wire {prefix}dout 0 cparasitic c=10f",
        ]
        words = {address: word ^ (0xFF if flipped else 0) for address, word in contents.items()}
        lines += cell_states(words, {0, 1}, set(range(16)), lambda r, c, p=prefix: f"x{p}r{r}c{c}")
        # DOUT starts opposite to the value read
        expected = stored ^ flipped
        level, other = ("0", "{vdd}") if expected else ("{vdd}", "0")
        lines.append(f".ic v(x{prefix}out.q)={level} v(x{prefix}out.qb)={other} v({prefix}sa)={{vdd}} v({prefix}sab)={{vdd}}")

    # a stored 0 pulls BL, a stored 1 pulls BLB
    probed = f"k0{'blb' if stored else 'bl'}{selected}"
    current = PROBE_CURRENT_A
    saved = ["vdd", "sae", wordline] + [f"k{index}{name}" for index in (0, 1) for name in ("sa", "sab", "dout")]
    lines += [
        "* CHARGE PROBE",
        f"iprobe {probed} 0 pwl(0 0 {probe_on}n 0 {probe_on + 0.01}n {current} {probe_on + PROBE_NS}n {current}"
        f" {probe_on + PROBE_NS + 0.01}n 0)",
        "* CELL CURRENT, wordline and bitline held at VDD",
        "vcbl cbl 0 {vdd}", "vcblb cblb 0 {vdd}", "vcwl cwl 0 {vdd}",
        "xcell cbl cblb cwl vdd 0 ticsa_bitcell",
        ".ic v(xcell.q)=0 v(xcell.qb)={vdd}",
        "* CELL CHARGE over the replayed wordline pulse",
        "vpbl pbl 0 {vdd}", "vpblb pblb 0 {vdd}",
        f"xpulse pbl pblb {wordline} vdd 0 ticsa_bitcell",
        ".ic v(xpulse.q)=0 v(xpulse.qb)={vdd}",
        ".option method=gear klu",
        f".tran 5p {probe_on + PROBE_NS + 0.5}n 0 10p",
        ".control",
        "set filetype=ascii",
        "save " + " ".join(f"v({name})" for name in saved) + f" v(k0bl{selected}) v(k0blb{selected}) v({probed}) i(vcbl) i(vpbl)",
        "run",
        "let icell = -i(vcbl)",
        "let ipulse = -i(vpbl)",
        f"let probed = v({probed})",
        f"let bltrue = v(k0bl{selected})",
        f"let blcomp = v(k0blb{selected})",
        "write sense.raw " + " ".join(saved) + " bltrue blcomp probed icell ipulse",
        ".endc",
    ]
    return (corner.deck("* Ticsa sense path: extracted slices reading both values, output latches", "\n".join(lines)),
            {"probe_on": probe_on * 1e-9, "probe_end": (probe_on + PROBE_NS + 0.3) * 1e-9,
             "lead": REPLAY_LEAD_NS * 1e-9, "replay_end": span * 1e-9, "wordline": wordline,
             "reference": "bltrue" if stored else "blcomp"})


def reference_fall(time, wordline, reference, vdd, fire):
    """Fall of the reference line, the one the cell does not pull, from its level as the wordline rises to its
    lowest before SAE."""
    opened = rise_time(time, wordline, vdd / 2, time[0], fire, "the wordline")
    lowest = measure.window_min(time, reference, opened, fire)
    return level_at(time, reference, opened) - lowest


def worst_sense(waves, vdd, start):
    """Sense and output segments of the slice with the later DOUT."""
    time = signal(waves, "time")
    worst = None
    for index in (0, 1):
        fire, resolve, output = sense_segments(time, signal(waves, "sae"), signal(waves, f"k{index}sa"),
                                               signal(waves, f"k{index}sab"), signal(waves, f"k{index}dout"), vdd, start)
        if worst is None or resolve + output > worst[1] + worst[2]:
            worst = (fire, resolve, output)
    return worst


def register_deck(corner, offsets):
    """Every register case at its own data offset (setup before, hold after the second edge), on one clock."""
    first, second = REGISTER_EDGES_NS
    edge = sequence.EDGE_NS
    clock = [(0, "0"), (first, "0"), (first + edge, "{vdd}"), (first + 1.5, "{vdd}"), (first + 1.5 + edge, "0"),
             (second, "0"), (second + edge, "{vdd}"), (second + 1.5, "{vdd}"), (second + 1.5 + edge, "0")]
    lines = ["vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}",
             "vclk_in clk_in 0 pwl(" + " ".join(f"{t:.4f}n {v}" for t, v in clock) + ")",
             "xbclk clk clk_in vbench 0 sg13g2_buf_1"]
    outputs = []
    for index, ((cell, kind, value), offset) in enumerate(zip(REGISTER_CASES * 2, offsets)):
        old, new = ("0", "{vdd}") if value else ("{vdd}", "0")
        if kind == "setup":
            change = second - offset
            points = [(0, old), (change, old), (change + edge, new)]
        else:
            middle = (first + second) / 2
            change = second + offset
            points = [(0, old), (middle, old), (middle + edge, new), (change, new), (change + edge, old)]
        # the 50% point of the source ramp sits at the change time
        points = [(t - edge / 2 if t else t, v) for t, v in points]
        lines.append(f"vd{index} d{index}_in 0 pwl(" + " ".join(f"{t:.5f}n {v}" for t, v in points) + ")")
        lines.append(f"xbd{index} d{index} d{index}_in vbench 0 sg13g2_buf_1")
        if cell == "sg13g2_dfrbp_1":
            lines += [f"xr{index} q{index} qn{index} clk d{index} vdd vdd 0 {cell}",
                      f"xs{index} sel{index} q{index} vdd 0 sg13g2_inv_8",
                      f"xsn{index} seln{index} qn{index} vdd 0 sg13g2_inv_8",
                      f"xws{index} sel{index} 0 cparasitic c=9.2f", f"xwsn{index} seln{index} 0 cparasitic c=9.2f"]
        else:
            lines.append(f"xr{index} q{index} clk d{index} vdd vdd 0 {cell}")
        outputs.append(index)
    # the address registers' outputs drive predecoders, two registers each
    dfrbpq = [index for index in outputs if REGISTER_CASES[index % len(REGISTER_CASES)][0] == "sg13g2_dfrbpq_1"]
    for pair in range(0, len(dfrbpq), 2):
        a, b = dfrbpq[pair], dfrbpq[pair + 1]
        lines.append(f"xpd{a} q{a} q{b} p{a}0 p{a}1 p{a}2 p{a}3 vdd 0 ticsa_predecoder")
        lines += [f"xwp{a}{k} p{a}{k} 0 cparasitic c=12.8f" for k in range(4)]
    names = " ".join(f"v(d{index}) v(q{index})" for index in outputs)
    lines += [".option method=gear klu", f".tran 5p {REGISTER_STOP_NS}n 0 10p", ".control", "set filetype=ascii",
              f"save v(vdd) v(clk) {names}", "run",
              *(f"let d{index} = v(d{index})" for index in outputs), *(f"let q{index} = v(q{index})" for index in outputs),
              "write registers.raw vdd clk " + " ".join(f"d{index} q{index}" for index in outputs), ".endc"]
    return corner.deck("* Ticsa input registers: setup and hold probes", "\n".join(lines))


def register_results(waves, offsets, references=None):
    time = signal(waves, "time")
    vdd = measure.supply(waves)
    clock = signal(waves, "clk")
    second = REGISTER_EDGES_NS[1] * 1e-9
    clock_mid = crossings(time, clock, vdd / 2, second - 0.5e-9, second + 0.5e-9, rising=True)
    if not clock_mid:
        raise MeasureError("no second clock edge")
    results = []
    for index, offset in enumerate(offsets):
        cell, kind, value = REGISTER_CASES[index % len(REGISTER_CASES)]
        reference = references[index % len(REGISTER_CASES)] if references else None
        data = signal(waves, f"d{index}")
        delay = capture(time, clock, signal(waves, f"q{index}"), vdd, second, value, reference)
        # the data pin's own change nearest the edge, since the bench buffer delays it
        if kind == "setup":
            moved = crossings(time, data, vdd / 2, 0, clock_mid[0] + 2e-9)
            margin = clock_mid[0] - moved[-1] if moved else None
        else:
            moved = crossings(time, data, vdd / 2, clock_mid[0] - 2e-9, time[-1])
            margin = moved[-1] - clock_mid[0] if moved else None
        results.append((delay, margin))
    return results


def register_search(corner):
    """Setup and hold at the pins, the worst over the cases, by a three-way search for each case between the ends
    of SEARCH_RANGE_NS. The first deck holds the reference captures, with data at the upper end, beside the
    lower probes of the first step. Where every case passes there, the upper probes of that step cannot move the
    result and are left out."""
    low, high = SEARCH_RANGE_NS
    count = len(REGISTER_CASES)
    lower = probe_points(low, high)[0]
    offsets = [high] * count + [lower] * count
    waves = corner.simulate("registers", register_deck(corner, offsets))
    first = register_results(waves, offsets)
    references = []
    for index in range(count):
        delay, margin = first[index]
        if delay is None or margin is None:
            raise MeasureError(f"register case {REGISTER_CASES[index]} fails with data {high} ns from the edge")
        references.append(delay)
    checked = register_results(waves, offsets, references)
    bounds = [[low, high, first[index][1]] for index in range(count)]
    steps = SEARCH_STEPS
    if all(checked[count + index][0] is not None for index in range(count)):
        for index, bound in enumerate(bounds):
            bound[1], bound[2] = lower, checked[count + index][1]
        steps -= 1

    for step in range(steps):
        points = [probe_points(bound[0], bound[1]) for bound in bounds]
        offsets = [pair[0] for pair in points] + [pair[1] for pair in points]
        waves = corner.simulate("registers", register_deck(corner, offsets))
        results = register_results(waves, offsets, references)
        for index, bound in enumerate(bounds):
            lower, upper = points[index]
            passes_lower = results[index][0] is not None
            passes_upper = results[count + index][0] is not None
            bound[0], bound[1] = narrow(bound[0], bound[1], passes_lower, passes_upper, lower, upper)
            if passes_lower:
                bound[2] = results[index][1]
            elif passes_upper:
                bound[2] = results[count + index][1]
    worst = {}
    for (cell, kind, value), bound in zip(REGISTER_CASES, bounds):
        # a case that never failed passes at the lower end itself
        if bound[0] == low:
            raise MeasureError(f"register case {cell} {kind} {value} still passes with data at {low} ns")
        if bound[2] is None:
            raise MeasureError(f"no data edge found for register case {cell} {kind} {value}")
        worst[kind] = max(worst.get(kind, -1e9), bound[2])
    return worst["setup"] * 1e9, worst["hold"] * 1e9, max(references) * 1e9


def model_lines(read):
    """Macro nodes that this bench takes from the full read besides its supply current."""
    control = tuple(f"xdut.{name}" for name in ("wlen", "acc", f"wl{read.address >> 1}") + REPLAYED)
    return tuple(dict.fromkeys(control + RAIL_LINES + HIGH_LINES + (ONE_SHOT, ARMED)))


def read_deck(corner, read):
    """benches/read.sp run 10 ns longer, also saving the supply current and the nodes of model_lines into model.raw."""
    text = (ROOT / "benches/read.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    names = [f"v({name})" for name in model_lines(read)]
    saved = "\n+ ".join(" ".join(names[index:index + 8]) for index in range(0, len(names), 8))
    if body.count("\nrun\n") != 1 or body.count("\n.endc") != 1:
        raise BenchError("benches/read.sp no longer has the one run and .endc that this bench extends")
    if body.count("\n.tran 10p {tstop} ") != 1:
        raise BenchError("benches/read.sp no longer has the one .tran line that this bench extends")
    # ten more idle nanoseconds, so the supply current has settled to the standby leakage at the end
    body = body.replace("\n.tran 10p {tstop} ", "\n.tran 10p {tstop+10e-9} ")
    body = body.replace("\nrun\n", f"\nsave i(vdd) {saved}\nrun\n")
    body = body.replace("\n.endc", f"\nlet idd = i(vdd)\nwrite model.raw v(clk) v(vdd) idd {saved}\n.endc")
    body = body.rsplit(".end", 1)[0]
    return corner.deck(title, body)


def plain_names(waves, prefix="v(xdut."):
    """The macro's top-level lines also under their bare names, as the measurements take them."""
    named = dict(waves)
    for name, values in waves.items():
        if name.startswith(prefix) and "." not in name[len(prefix):]:
            named.setdefault(name[len(prefix):-1], values)
    return named


def transistor_read(corner):
    done = subprocess.run([sys.executable, str(HERE / "measure.py"), "read", str(corner.folder / "read.raw")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"read measure failed: {done.stderr.strip()}")
    figures = {name: float(value) for name, value in MODEL_LINE.findall(done.stdout)}
    for name in ("access_ns", "split_mv"):
        if name not in figures:
            raise BenchError(f"read measure printed no {name}")
    return figures


def testbench_period_ns(min_cycle_ns):
    """The self-test clock, or the model's shortest cycle where that is longer, on a 2 ps grid so that both phases
    fall on whole picoseconds."""
    return max(TESTBENCH_PERIOD_NS, math.ceil(min_cycle_ns * 500 - 1e-6) / 500)


def run_model(corner, figures):
    (corner.folder / "ticsa_corner.svh").write_text(parameter_text(figures, corner.name))
    binary = corner.folder / "model.vvp"
    period = testbench_period_ns(figures["min_cycle_ns"])
    compile_line = ["iverilog", "-g2012", "-DTICSA_CORNER", "-I", str(corner.folder), f"-Pticsa_model_tb.PERIOD_NS={period}",
                    "-o", str(binary), str(ROOT / "rtl/ticsa.sv"), str(ROOT / "benches/ticsa_model_tb.sv")]
    for command in (compile_line, ["vvp", "-n", str(binary)]):
        try:
            done = subprocess.run(command, cwd=corner.folder, capture_output=True, text=True, timeout=120)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{command[0]} failed: {error}")
        (corner.folder / f"{command[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"{command[0]} exited {done.returncode}: {(done.stdout + done.stderr).strip()[-300:]}")
    model = model_figures(done.stdout, ("access_ns", "dout_hold_ns", "split_mv", "read_errors", "violations", "energy_pj"))
    if model["read_errors"] or model["violations"]:
        raise BenchError(f"the model run had {model['read_errors']:g} read errors and {model['violations']:g} violations")
    return model


def main():
    corner = Corner()
    corner.spiceinit()
    cycles = sequence.read_cycles()
    read = first_read(cycles)

    full_read = corner.start("read", read_deck(corner, read))
    try:
        return characterise(corner, full_read, cycles, read)
    finally:
        if full_read[1].poll() is None:
            full_read[1].kill()
            full_read[1].wait()
        (corner.folder / "cpu.txt").write_text("".join(f"{name} {seconds:.1f} s\n" for name, seconds in corner.cpu_s.items()))


def characterise(corner, full_read, cycles, read):
    # the registers run beside the full read, and the sense deck replays the full read's control lines
    figures = {}
    figures["setup_ns"], figures["hold_ns"], figures["clock_to_q_ns"] = register_search(corner)

    corner.finish(full_read)
    transistor = transistor_read(corner)
    waves = plain_names(measure.read_raw(str(corner.folder / "model.raw")))
    edges = control_segments(waves, cycles, first=True)
    figures["t_control_ns"] = (edges["enable"] - edges["clock"]) * 1e9
    figures["t_wordline_ns"] = (edges["wordline"] - edges["enable"]) * 1e9
    figures["t_window_ns"] = (edges["fire"] - edges["wordline"]) * 1e9
    figures["wordline_pulse_ns"] = (edges["closed"] - edges["wordline"]) * 1e9
    figures["recovery_ns"] = recovery(waves, cycles, RAIL_LINES, HIGH_LINES) * 1e9
    # The next access's inputs are registered at its own edge, so their setup runs beside the recovery.
    figures["min_cycle_ns"] = figures["recovery_ns"]
    high, low = clock_phases(waves, cycles)
    figures["min_high_ns"], figures["min_low_ns"] = high * 1e9, low * 1e9
    leakage = standby_current(waves)
    energies = cycle_energies(waves, cycles, leakage)
    figures["read_energy_pj"] = energies["read"]
    figures["write_energy_pj"] = energies["write"]
    figures["leakage_ua"] = leakage * 1e6
    figures["vdd_v"] = corner.vdd

    span = max(REPLAY_SPAN_NS, REPLAY_LEAD_NS + figures["recovery_ns"] + REPLAY_SETTLE_NS)
    text, marks = sense_deck(corner, waves, read, edges["clock"], span)
    sense = corner.simulate("sense", text)
    time = signal(sense, "time")
    vdd = measure.supply(sense)
    fire, t_sense, t_output = worst_sense(sense, vdd, marks["lead"])
    figures["t_sense_ns"] = t_sense * 1e9
    figures["t_output_ns"] = t_output * 1e9
    before = level_at(time, signal(sense, "probed"), marks["probe_on"])
    after = level_at(time, signal(sense, "probed"), marks["probe_end"])
    figures["c_bitline_ff"] = probe_capacitance(PROBE_CURRENT_A * PROBE_NS * 1e-9, before, after) * 1e15
    full_current = level_at(time, signal(sense, "i(icell)"), 0.4e-9)
    figures["i_cell_ua"] = full_current * 1e6
    figures["t_open_ns"] = open_time(time, signal(sense, "i(ipulse)"), full_current, marks["replay_end"]) * 1e9
    split = level_at(time, signal(sense, "bltrue"), fire) - level_at(time, signal(sense, "blcomp"), fire)
    figures["slice_split_mv"] = abs(split) * 1e3
    figures["v_reference_mv"] = reference_fall(time, signal(sense, marks["wordline"]), signal(sense, marks["reference"]),
                                               vdd, fire) * 1e3
    figures["dout_hold_ns"] = figures["t_control_ns"] + figures["t_wordline_ns"] + figures["t_window_ns"]

    model = run_model(corner, figures)
    results = {
        "access_error_pct": agreement(model["access_ns"], transistor["access_ns"]),
        "split_error_pct": agreement(model["split_mv"], transistor["split_mv"]),
        "access_ns": model["access_ns"],
        "transistor_access_ns": transistor["access_ns"],
        "split_mv": model["split_mv"],
        "transistor_split_mv": transistor["split_mv"],
        "model_dout_hold_ns": model["dout_hold_ns"],
        "model_energy_pj": model["energy_pj"],
    }
    for key in ("t_control_ns", "t_wordline_ns", "t_window_ns", "t_open_ns", "t_sense_ns", "t_output_ns", "i_cell_ua",
                "c_bitline_ff", "v_reference_mv", "wordline_pulse_ns", "slice_split_mv", "read_energy_pj", "write_energy_pj",
                "leakage_ua", "setup_ns", "hold_ns", "clock_to_q_ns", "dout_hold_ns", "recovery_ns", "min_cycle_ns",
                "min_high_ns", "min_low_ns"):
        results[key] = figures[key]
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


# SHORT CYCLE
def short_cycle(raw):
    """Errors of the random reads and writes at the shortest cycle, from the run of benches/short_cycle.sp."""
    make_cycles, make_contents, dout = sequence.SEQUENCES["short_cycle"]
    # the deck writes the wordlines under their bare names
    waves = {re.sub(r"^v\((wl\d+)\)$", r"\1", name): values for name, values in measure.read_raw(raw).items()}
    figures = measure.check_pattern(waves, make_cycles(), make_contents(), dout)
    figures["period_ns"] = make_cycles()[0].period_ns
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["short_cycle"]:
            sys.exit(short_cycle(sys.argv[2] if len(sys.argv) > 2 else str(Path(os.environ.get("SIGNOFF_DIR", ".")) / "short_cycle.raw")))
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
