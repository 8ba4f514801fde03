"""Writes the ticsa_timing xschem schematic and symbol from the stage table below."""

import sys
from pathlib import Path

PORTS = [
    ("CLK", "in"), ("CER", "in"), ("WER", "in"),
    ("ACC", "out"), ("WLEN", "out"), ("ISO", "out"), ("SAE", "out"), ("WDE", "out"),
    ("VDD", "inout"), ("VSS", "inout"),
]

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
CAP = "sg13g2_pr/cap_cpara.sym"


def um(value):
    return f"{value:g}u"


class Stage:
    def __init__(self, name, note):
        self.name = name
        self.note = note
        self.devices = []

    def n(self, drain, gate, source, w, l=0.13):
        self.devices.append(("n", drain, gate, source, w, l))
        return self

    def p(self, drain, gate, source, w, l=0.13):
        self.devices.append(("p", drain, gate, source, w, l))
        return self

    def c(self, plus, farads):
        self.devices.append(("c", plus, None, "VSS", farads, None))
        return self


# GATE BUILDERS

def inv(name, a, y, wn, wp, note, ln=0.13, lp=0.13):
    return Stage(name, note).n(y, a, "VSS", wn, ln).p(y, a, "VDD", wp, lp)


def nand(name, inputs, y, wn, wp, note):
    """inputs run from the output side of the NMOS stack down to VSS"""
    stage = Stage(name, note)
    node = y
    for k, a in enumerate(inputs):
        below = "VSS" if k == len(inputs) - 1 else f"{name}_n{k}"
        stage.n(node, a, below, wn)
        node = below
    for a in inputs:
        stage.p(y, a, "VDD", wp)
    return stage


def chain_stage(name, a, y, slow, l, note, wfast=None):
    """slow='n' holds back the set (falling) edge, slow='p' the rising one"""
    if slow == "n":
        return inv(name, a, y, 0.15, wfast or 0.5, note, ln=l)
    return inv(name, a, y, wfast or 0.3, 0.15, note, lp=l)


def replica_column(line, wordline, stop, precharge, stacks, rows=16):
    """bitline copy, discharged by `stacks` read stacks and loaded like the selected column"""
    data, sense = f"{line}_dl", f"{line}_sa"
    cells = Stage("repcells", f"{stacks} read stacks, access 0.20/0.13 over pull-down 0.30/0.13 as in the bitcell, "
                              f"so the line falls {stacks} times as fast as the selected bitline and the split at "
                              f"the trip is the replica swing over {stacks} at every corner. The pull-downs "
                              f"take {stop}, so the discharge stops two stages after the trip")
    for k in range(stacks):
        cells.n(line, wordline, f"{line}_q{k}", 0.20).n(f"{line}_q{k}", stop, "VSS", 0.30)
    idle = Stage("repidle", f"{rows - stacks} access devices held off, the drains of the other rows")
    for k in range(rows - stacks):
        idle.n(line, "VSS", "VSS", 0.20)
    column = Stage("repcolumn", f"pull-up 1.2 um as in the precharge, on {precharge}, so it is off from SET "
                                "in every cycle and restores the line once the one-shot resets. Equalizer 0.6 um "
                                "off, selected mux pair on, 14.4 fF of bitline wire")
    column.p(line, precharge, "VDD", 1.2).p(line, "VDD", "VDD", 0.6)
    column.n(line, "VDD", data, 1.0).p(line, "VSS", data, 2.0)
    column.c(line, 14.4e-15)
    periphery = Stage("repslice", "half-selected mux pair and write pass gate off, isolation PMOS on, data line "
                                  "and sense node wire as extracted. With these and the sense gate the replica is "
                                  "49.7 fF against 49.2 fF for the selected bitline at tt")
    periphery.n("VDD", "VSS", data, 1.0).p("VDD", "VDD", data, 2.0)
    periphery.n(data, "VSS", "VSS", 2.0).p(sense, "VSS", data, 2.0)
    periphery.c(data, 6.6e-15).c(sense, 6.4e-15)
    return [cells, idle, column, periphery]


def aoi21(name, a, b, c, y, wn, wp, note):
    """y = not(a or (b and c)), c sits next to VSS"""
    stage = Stage(name, note)
    stage.n(y, a, "VSS", wn).n(y, b, f"{name}_n", wn).n(f"{name}_n", c, "VSS", wn)
    stage.p(f"{name}_p", a, "VDD", wp).p(y, b, f"{name}_p", wp).p(y, c, f"{name}_p", wp)
    return stage


def nor2(name, a, b, y, wn, wp, note):
    stage = Stage(name, note)
    stage.n(y, a, "VSS", wn).n(y, b, "VSS", wn)
    stage.p(f"{name}_p", a, "VDD", wp).p(y, b, f"{name}_p", wp)
    return stage


# STAGE TABLE

def stages(replica_stacks=4, lumped_gates=2):
    s = []

    # one-shot
    s.append(inv("clkd1", "CLK", "clkd1", 0.15, 0.3, "set-pulse delay, light load on CLK"))
    s.append(inv("clkd2", "clkd1", "clkd2", 0.15, 0.3, "L 0.25 stretches the set pulse", 0.25, 0.25))
    s.append(inv("clkd3", "clkd2", "clkd3", 0.15, 0.3, "L 0.25 stretches the set pulse", 0.25, 0.25))
    s.append(inv("clkd4", "clkd3", "clkd4", 0.15, 0.3, "L 0.25 stretches the set pulse", 0.25, 0.25))
    s.append(inv("clkd5", "clkd4", "clkd5", 0.15, 0.3, "L 0.25, pulse about 0.3 ns at tt", 0.25, 0.25))
    s.append(aoi21("setgate", "go", "CLK", "clkd5", "gob", 1.0, 0.6,
                   "AOI21 set half, 1 um stack pulls gob to ground well inside the pulse"))
    s.append(nor2("rstgate", "rel", "gob", "go", 0.4, 0.8, "NOR2 reset half, reset dominates"))

    # delay chain
    s.append(chain_stage("ch1", "go", "ch1", "n", 0.45, "slow fall L 0.45, after register clock-to-Q", wfast=0.8))
    s.append(inv("ch2", "ch1", "ch2", 0.5, 1.0, "tap SET, sharp edge for the ACC gate"))
    s.append(chain_stage("ch3", "ch2", "ch3", "n", 0.3, "slow fall L 0.3, predecode settling", wfast=0.8))
    s.append(inv("ch4", "ch3", "ch4", 0.5, 1.0, "tap WL, sharp edge for the WLEN gate"))
    s.extend(replica_column("rbl", "ch4", "ch7", "ch2", replica_stacks))
    s.append(inv("ch6", "rbl", "ch6", 0.3, 1.5,
                 "senses the replica bitline. PMOS five times the NMOS, so the trip sits high and the replica "
                 "swing grows less with VDD. Against a balanced gate the split at fs, 1.32 V, -40 C fell from "
                 "1.53 to 1.45 times that at sf"))
    s.append(inv("ch7", "ch6", "ch7", 0.6, 1.2, "tap SAE, closes WLEN in a read"))
    s.append(chain_stage("ch8", "ch7", "ch8", "p", 0.3, "slow rise L 0.3, write pulse length", wfast=0.5))
    s.append(inv("ch9", "ch8", "ch9", 0.5, 1.0, "tap WEND, closes WLEN in a write"))
    s.append(chain_stage("ch10", "ch9", "ch10", "p", 0.7, "slow rise L 0.7, wordline low and ISO up before precharge", wfast=0.5))
    s.append(inv("ch11", "ch10", "ch11", 0.5, 1.0, "tap END, drives the ACC and WDE gates"))
    s.append(chain_stage("ch12", "ch11", "ch12", "p", 0.5, "slow rise L 0.5, precharge restore", wfast=0.5))
    s.append(inv("ch13", "ch12", "ch13", 0.5, 1.0, "tap RELEASE, drops SAE"))
    s.append(inv("ch14", "ch13", "rel", 0.4, 0.8, "resets the latch until the chain has recovered to here"))
    s.append(inv("saelow", "SAE", "saelow", 1.0, 0.3,
                 "switches near 0.3 V, so it rises only once SAE is below the tail threshold"))
    s.append(nand("isorst", ["rel", "saelow"], "ch15", 0.8, 1.0,
                  "drops ISO one stage after RELEASE, and only with SAE low, so no tail sinks current "
                  "through a reopened isolation pair"))

    # access gating
    s.append(inv("weinv", "WER", "web", 0.3, 0.6, "light load on the register"))
    s.append(nand("accgate", ["ch2", "ch11", "CER"], "accb", 1.2, 1.0, "NAND3 predriver, 1.2 um stack for the 5.5 um driver"))
    s.append(inv("accdrv", "accb", "ACC", 1.5, 4.0, "48 precharge gates and 45 um, about 55 fF"))

    wl = Stage("wlgate", "WLEN gate, 1.5 um NMOS for the 4-high stack, 2 um PMOS pair for a quick read close")
    wl.n("wlenb", "ch4", "wlgate_n0", 1.5).n("wlgate_n0", "ch9", "wlgate_n1", 1.5)
    wl.n("wlgate_n1", "CER", "wlgate_n2", 1.5)
    wl.n("wlgate_n2", "WER", "VSS", 1.5).n("wlgate_n2", "ch7", "VSS", 1.5)
    wl.p("wlenb", "ch4", "VDD", 0.8).p("wlenb", "ch9", "VDD", 1.5).p("wlenb", "CER", "VDD", 0.8)
    wl.p("wlgate_p", "WER", "VDD", 2.0).p("wlenb", "ch7", "wlgate_p", 2.0)
    s.append(wl)
    s.append(inv("wldrv", "wlenb", "WLEN", 2.5, 5.0, "16 NAND3 inputs, the dummy row and 58 um, about 55 fF"))

    # dummy wordline
    dummy = Stage("dwlgate", "copy of the row NAND3 with WLEN on top, fires in reads only")
    dummy.n("dwlb", "WLEN", "dwlgate_n0", 1.5).n("dwlgate_n0", "web", "dwlgate_n1", 1.5)
    dummy.n("dwlgate_n1", "CER", "VSS", 1.5)
    dummy.p("dwlb", "WLEN", "VDD", 1.2).p("dwlb", "web", "VDD", 0.45).p("dwlb", "CER", "VDD", 0.45)
    s.append(dummy)
    s.append(inv("dwldrv", "dwlb", "dwl", 1.5, 3.0, "copy of the wordline driver"))
    load = Stage("dwlload", "one row of access gates lumped, 32 x 0.20/0.13, and the array's wordline wire")
    for k in range(lumped_gates):
        load.n("VSS", "dwl", "VSS", 6.4 / lumped_gates)
    load.c("dwl", 9.15e-15)
    s.append(load)
    s.append(inv("dwlsense", "dwl", "dwlx", 0.6, 0.6, "threshold a little below half supply, dummy row mostly low"))
    s.append(nor2("armset", "dwl", "arm", "armb", 0.3, 0.6, "arm latch, set while the dummy row is high"))
    s.append(nor2("armclear", "armb", "gob", "arm", 0.3, 0.6, "arm latch, cleared when the one-shot resets"))

    iso = Stage("isogate", "ISO gate, 1.6 um read branch for a quick ISO, write branch 4 high so ISO trails ACC")
    iso.n("isob", "ch2", "isogate_n0", 1.2).n("isogate_n0", "CER", "isogate_n1", 1.2)
    iso.n("isogate_n1", "WER", "isogate_n2", 1.2)
    iso.n("isob", "dwlx", "isogate_n3", 1.6).n("isogate_n3", "arm", "isogate_n2", 1.6)
    iso.n("isogate_n2", "ch15", "VSS", 1.6)
    iso.p("isob", "ch15", "VDD", 1.5)
    iso.p("isogate_p", "ch2", "VDD", 1.2).p("isogate_p", "CER", "VDD", 1.2).p("isogate_p", "WER", "VDD", 1.2)
    iso.p("isob", "dwlx", "isogate_p", 1.2).p("isob", "arm", "isogate_p", 1.2)
    s.append(iso)
    s.append(inv("isodrv", "isob", "ISO", 1.5, 5.0, "16 isolation PMOS of 1 um, three gate inputs and 45 um, about 45 fF"))

    s.append(nand("saegate", ["ISO", "web", "ch13"], "saeb", 2.4, 2.0,
                  "NAND3 on ISO, so SAE always follows ISO; 2.4 um stack for the 18 um driver"))
    s.append(inv("saedrv", "saeb", "SAE", 6.0, 12.0,
                 "8 latch tails of 4 um and 8 output latches of 11 um, 120 um of gate and 9 fF of wire, "
                 "about 200 fF"))

    s.append(nand("wdegate", ["ISO", "WER", "ch11"], "wdeb", 1.2, 1.0, "NAND3 on ISO, so WDE follows ISO"))
    s.append(inv("wdedrv", "wdeb", "WDE", 1.5, 4.0, "16 pass-gate NMOS of 1 um and 45 um, about 50 fF"))
    return s


# XSCHEM WRITERS

def label(x, y, net, right):
    flip = 1 if right else 0
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l_{x}_{y} sig_type=std_logic lab={net}}}\n"


def write_schematic(path, stage_list):
    out = ["v {xschem version=3.4.4 file_version=1.2}\n", "G {}\n", "K {}\n", "V {}\n", "S {}\n", "E {}\n",
           "T {Generated by gen_timing.py, which holds the stage table} -300 -160 0 0 0.3 0.3 {}\n"]
    names = {"n": 0, "p": 0, "c": 0}
    for k, (port, direction) in enumerate(PORTS):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
        out.append(f"C {{{symbol}}} -300 {k * 40} 0 0 {{name=p{k + 1} lab={port}}}\n")

    row_y = 0
    for row_start in range(0, len(stage_list), 4):
        row = stage_list[row_start:row_start + 4]
        x = 0
        for stage in row:
            out.append(f"T {{{stage.name}: {stage.note}}} {x} {row_y - 90} 0 0 0.25 0.25 {{}}\n")
            for kind, drain, gate, source, w, l in stage.devices:
                names[kind] += 1
                if kind == "c":
                    name = f"C{names[kind]}"
                    out.append(f"C {{{CAP}}} {x + 20} {row_y} 0 0 "
                               f"{{name={name} model=cparasitic C={w * 1e15:g}f spiceprefix=X}}\n")
                    out.append(label(x + 20, row_y - 30, drain, True))
                    out.append(label(x + 20, row_y + 30, source, True))
                else:
                    name = f"M{kind.upper()}{names[kind]}"
                    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
                    symbol = NMOS if kind == "n" else PMOS
                    bulk = "VSS" if kind == "n" else "VDD"
                    out.append(f"C {{{symbol}}} {x} {row_y} 0 0 "
                               f"{{name={name} l={um(l)} w={um(w)} ng=1 m=1 model={model} spiceprefix=X}}\n")
                    top, bottom = (drain, source) if kind == "n" else (source, drain)
                    out.append(label(x + 20, row_y - 30, top, True))
                    out.append(label(x - 20, row_y, gate, False))
                    out.append(label(x + 20, row_y + 30, bottom, True))
                    out.append(label(x + 20, row_y, bulk, True))
                x += 220
            x += 120
        row_y += 260
    Path(path).write_text("".join(out))


def write_symbol(path):
    inputs = [p for p, d in PORTS if d == "in"]
    outputs = [p for p, d in PORTS if d == "out"]
    height = 20 * (max(len(inputs), len(outputs)) + 2)
    out = ["v {xschem version=3.4.4 file_version=1.2}\n", "G {}\n",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n",
           "V {}\n", "S {}\n", "E {}\n",
           f"B 4 -80 -20 80 {height} {{}}\n",
           "T {@symname} -70 -40 0 0 0.3 0.3 {}\n", "T {@name} -70 -60 0 0 0.2 0.2 {}\n"]
    y_in = y_out = 0
    for port, direction in PORTS:
        if direction == "in":
            y = y_in * 20 + 10
            y_in += 1
            out.append(f"L 7 -100 {y} -80 {y} {{}}\n")
            out.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir=in}}\n")
            out.append(f"T {{{port}}} -75 {y - 6} 0 0 0.2 0.2 {{}}\n")
        elif direction == "out":
            y = y_out * 20 + 10
            y_out += 1
            out.append(f"L 7 80 {y} 100 {y} {{}}\n")
            out.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={port} dir=out}}\n")
            out.append(f"T {{{port}}} 75 {y - 6} 0 1 0.2 0.2 {{}}\n")
        else:
            x = -20 if port == "VDD" else 20
            y = -20 if port == "VDD" else height
            end = y - 20 if port == "VDD" else y + 20
            out.append(f"L 7 {x} {y} {x} {end} {{}}\n")
            out.append(f"B 5 {x - 2.5} {end - 2.5} {x + 2.5} {end + 2.5} {{name={port} dir=inout}}\n")
            out.append(f"T {{{port}}} {x + 4} {min(y, end) + 2} 0 0 0.2 0.2 {{}}\n")
    Path(path).write_text("".join(out))


def device_count(stage_list):
    return sum(1 for s in stage_list for d in s.devices if d[0] != "c")


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent)
    table = stages()
    write_schematic(folder / "ticsa_timing.sch", table)
    write_symbol(folder / "ticsa_timing.sym")
    print(f"{device_count(table)} MOS devices", file=sys.stderr)
