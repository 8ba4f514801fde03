#!/usr/bin/env python3

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
CPARA = "sg13g2_pr/cap_cpara.sym"

# Pin offsets of the kit symbols, in D G S B order
PIN_OFFSETS = {
    "n": [(20, -30), (-20, 0), (20, 30), (20, 0)],
    "p": [(20, 30), (-20, 0), (20, -30), (20, 0)],
}


def mos(kind, name, drain, gate, source, width, length=0.13, fingers=1, reason=""):
    bulk = "VSS" if kind == "n" else "VDD"
    return dict(kind=kind, name=name, nets=(drain, gate, source, bulk),
                w=width, l=length, ng=fingers, reason=reason)


CELLS = {
    "ticsa_precharge": dict(
        ports=[("BL", "io"), ("BLB", "io"), ("PCB", "i"), ("VDD", "io")],
        devices=[
            mos("p", "MP1", "BL", "PCB", "VDD", 1.2, fingers=2,
                reason="0 V to 90% of a 40 fF line in 0.35 ns at ss"),
            mos("p", "MP2", "BLB", "PCB", "VDD", 1.2, fingers=2,
                reason="same as MP1"),
            mos("p", "MP3", "BL", "PCB", "BLB", 0.6,
                reason="equalizer, half a pull-up"),
        ],
    ),
    "ticsa_colmux": dict(
        ports=[("BL0", "io"), ("BLB0", "io"), ("BL1", "io"), ("BLB1", "io"),
               ("DL", "io"), ("DLB", "io"), ("S0", "i"), ("S1", "i"),
               ("VDD", "io"), ("VSS", "io")],
        devices=[
            mos("n", "MN0", "BL0", "S0", "DL", 1.0,
                reason="carries the write low in series with the driver"),
            mos("p", "MP0", "BL0", "S1", "DL", 2.0,
                reason="passes the split near VDD and the restore"),
            mos("n", "MN1", "BLB0", "S0", "DLB", 1.0, reason="as MN0"),
            mos("p", "MP1", "BLB0", "S1", "DLB", 2.0, reason="as MP0"),
            mos("n", "MN2", "BL1", "S1", "DL", 1.0, reason="as MN0"),
            mos("p", "MP2", "BL1", "S0", "DL", 2.0, reason="as MP0"),
            mos("n", "MN3", "BLB1", "S1", "DLB", 1.0, reason="as MN0"),
            mos("p", "MP3", "BLB1", "S0", "DLB", 2.0, reason="as MP0"),
        ],
    ),
    "ticsa_senseamp": dict(
        ports=[("DL", "io"), ("DLB", "io"), ("ISO", "i"), ("SAE", "i"),
               ("SA", "o"), ("SAB", "o"), ("VDD", "io"), ("VSS", "io")],
        devices=[
            mos("p", "MI1", "SA", "ISO", "DL", 2.0, fingers=2,
                reason="wide, so SA tracks DL before ISO rises"),
            mos("p", "MI2", "SAB", "ISO", "DLB", 2.0, fingers=2, reason="as MI1"),
            mos("n", "MN1", "SA", "SAB", "TAIL", 4.0, length=0.25, fingers=4,
                reason="1 um2 gives 3.9 mV Vt sigma, short L for speed"),
            mos("n", "MN2", "SAB", "SA", "TAIL", 4.0, length=0.25, fingers=4,
                reason="as MN1"),
            mos("p", "MP1", "SA", "SAB", "VDD", 1.5, length=0.3,
                reason="0.45 um2, PMOS mismatch is weighted down by gm"),
            mos("p", "MP2", "SAB", "SA", "VDD", 1.5, length=0.3,
                reason="as MP1"),
            mos("n", "MT", "TAIL", "SAE", "VSS", 4.0, fingers=4,
                reason="latch node to 10% VDD in 0.1 ns at tt"),
        ],
    ),
    "ticsa_writedriver": dict(
        ports=[("DIN", "i"), ("WDE", "i"), ("DL", "io"), ("DLB", "io"),
               ("VDD", "io"), ("VSS", "io")],
        devices=[
            mos("n", "MN1", "DINB", "DIN", "VSS", 2.0, fingers=2,
                reason="sinks the write current of DLB"),
            mos("p", "MP1", "DINB", "DIN", "VDD", 1.0,
                reason="DL is precharged, so the pull-up only sets levels"),
            mos("n", "MN2", "DTRUE", "DINB", "VSS", 2.0, fingers=2,
                reason="sinks the write current of DL"),
            mos("p", "MP2", "DTRUE", "DINB", "VDD", 1.0, reason="as MP1"),
            mos("n", "MW1", "DL", "WDE", "DTRUE", 2.0, fingers=2,
                reason="selected bitline to 10% VDD in 0.33 ns at sf"),
            mos("n", "MW2", "DLB", "WDE", "DINB", 2.0, fingers=2,
                reason="as MW1"),
        ],
    ),
    "ticsa_outlatch": dict(
        ports=[("SA", "i"), ("SAB", "i"), ("SAE", "i"), ("DOUT", "o"),
               ("VDD", "io"), ("VSS", "io")],
        devices=[
            mos("n", "MN1", "SAN", "SA", "VSS", 0.5,
                reason="small load on the latch node"),
            mos("p", "MP1", "SAN", "SA", "VDD", 1.0, reason="as MN1"),
            mos("n", "MN2", "SABN", "SAB", "VSS", 0.5, reason="as MN1"),
            mos("p", "MP2", "SABN", "SAB", "VDD", 1.0, reason="as MN1"),
            mos("n", "MN3", "QB", "SABN", "SETX", 1.5,
                reason="set stack, sets only while SAE is high"),
            mos("n", "MN4", "SETX", "SAE", "VSS", 1.5, reason="as MN3"),
            mos("n", "MN5", "QB", "Q", "VSS", 0.5, reason="hold, half the set stack"),
            mos("p", "MP3", "SETY", "SABN", "VDD", 1.5, reason="AOI pull-up, off while setting"),
            mos("p", "MP4", "SETY", "SAE", "VDD", 1.5, reason="as MP3"),
            mos("p", "MP5", "QB", "Q", "SETY", 1.5, reason="as MP3"),
            mos("n", "MN6", "Q", "SAN", "RSTX", 1.5,
                reason="reset stack, resets only while SAE is high"),
            mos("n", "MN7", "RSTX", "SAE", "VSS", 1.5, reason="as MN6"),
            mos("n", "MN8", "Q", "QB", "VSS", 0.5, reason="as MN5"),
            mos("p", "MP6", "RSTY", "SAN", "VDD", 1.5, reason="as MP3"),
            mos("p", "MP7", "RSTY", "SAE", "VDD", 1.5, reason="as MP3"),
            mos("p", "MP8", "Q", "QB", "RSTY", 1.5, reason="as MP3"),
            mos("n", "MN9", "DOUT", "QB", "VSS", 1.5,
                reason="drives sg13g2_inv_1 plus 10 fF"),
            mos("n", "MN10", "DOUT", "SAN", "OUTX", 2.0, fingers=2,
                reason="reset bypass, DOUT falls two stages after SA"),
            mos("n", "MN11", "OUTX", "SAE", "VSS", 2.0, fingers=2, reason="as MN10"),
            mos("p", "MP9", "OUTY", "SAN", "VDD", 3.0, fingers=2,
                reason="cuts the pull-up while the bypass pulls down"),
            mos("p", "MP10", "OUTY", "SAE", "VDD", 3.0, fingers=2, reason="as MP9"),
            mos("p", "MP11", "DOUT", "QB", "OUTY", 3.0, fingers=2,
                reason="drives sg13g2_inv_1 plus 10 fF"),
        ],
    ),
}


def label(x, y, net, index):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{index} sig_type=std_logic lab={net}}}\n"


def schematic(cell):
    lines = [HEADER, "T {Generated by gen_column_cells.py, which holds the sizes} -200 -80 0 0 0.2 0.2 {}\n"]
    pin_symbol = {"i": "ipin.sym", "o": "opin.sym", "io": "iopin.sym"}
    for number, (port, direction) in enumerate(cell["ports"]):
        lines.append(f"C {{{pin_symbol[direction]}}} -200 {number * 40} 0 0 "
                     f"{{name=p{number + 1} lab={port}}}\n")

    count = 0
    for column, device in enumerate(cell["devices"]):
        x, y = column % 6 * 320, column // 6 * 240
        symbol = NMOS if device["kind"] == "n" else PMOS
        model = "sg13_lv_nmos" if device["kind"] == "n" else "sg13_lv_pmos"
        lines.append(
            f"C {{{symbol}}} {x} {y} 0 0 {{name={device['name']} l={device['l']}u "
            f"w={device['w']}u ng={device['ng']} m=1 model={model} spiceprefix=X}}\n")
        for (dx, dy), net in zip(PIN_OFFSETS[device["kind"]], device["nets"]):
            count += 1
            lines.append(label(x + dx, y + dy, net, count))
        if device["reason"]:
            lines.append(f"T {{{device['reason']}}} {x - 20} {y + 50} 0 0 0.15 0.15 {{}}\n")
    return "".join(lines)


def symbol(cell):
    ports = cell["ports"]
    height = 20 * len(ports) + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2}\nG {}\n",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
             "V {}\nS {}\nE {}\n",
             f"B 4 -60 -20 60 {height - 20} {{}}\n"]
    for number, (port, direction) in enumerate(ports):
        y = number * 20
        kind = {"i": "in", "o": "out", "io": "inout"}[direction]
        lines.append(f"L 4 -80 {y} -60 {y} {{}}\n")
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={port} dir={kind}}}\n")
        lines.append(f"T {{{port}}} -55 {y - 6} 0 0 0.15 0.15 {{}}\n")
    lines.append(f"T {{@symname}} -55 {height - 15} 0 0 0.2 0.2 {{}}\n")
    lines.append("T {@name} -55 -40 0 0 0.2 0.2 {}\n")
    return "".join(lines)


def main():
    folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    folder.mkdir(exist_ok=True)
    for name, cell in CELLS.items():
        (folder / f"{name}.sch").write_text(schematic(cell))
        (folder / f"{name}.sym").write_text(symbol(cell))


if __name__ == "__main__":
    main()
