# Ticsa 32 x 8 SRAM macro

Ticsa is a synchronous single-port SRAM of 32 words by 8 bits on IHP SG13G2, for the scratchpad of an
inference accelerator. It runs from one supply of 1.08 to 1.32 V over -40 to 125 C, takes its inputs on the
rising clock edge, and gives the read word at DOUT within 2.9 ns at the slowest corner. The sense amplifier
is cut off from the bitlines by a PMOS isolation pair as it fires, and the wordline is already closed when
it does, so the cells never see the latch and the bitlines stop near VDD.

Every figure names its source: **extracted** (the drawn column slice and the drawn bitcell, extracted by
Magic with capacitance only, inside the macro whose other cells are schematics with estimated wire loads),
**schematic**, **model** (the
timed SystemVerilog model `rtl/ticsa.sv`), **routed** or **layout**. The run that made it is given beside
it: CI with the commit of a whole `.ci/run`, or the `signoff sim` command of a single run.

## Block diagram

```
 CLK CE WE A[4:0] DIN[7:0]
  |   |  |    |       |
  |  +--------------------------+
  |  | input registers          |  sg13g2_dfrbpq_1 x 14, sg13g2_dfrbp_1 x 1
  |  +--------------------------+
  |    | CER WER   | A[4:1]  | A[0]          | DIN
  v    v           v         v               |
 +----------+  +----------+ +--------+       |
 | timing   |  | 2 x 2:4  | | column |       |
 | one-shot |  | predecode| | select |       |
 | chain    |  +----------+ +--------+       |
 | replica  |       |        S0 S1 |         |
 | dummy WL |  +----------+  PCB0 PCB1       |
 +----------+  | 16 row   |     |            |
  ACC WLEN --->| drivers  |     |            |
  ISO SAE WDE  +----------+     |            |
     |              | WL[15:0]  |            |
     |         +-------------------------+   |
     |         | 16 x 16 6T array        |   |
     |         | bit b: columns 2b, 2b+1 |   |
     |         +-------------------------+   |
     |              | BL/BLB x 16            |
     |         +-------------------------+   |
     +-------->| 8 column slices:        |<--+
               | precharge x 2, 2:1 mux, |
               | isolated sense amp,     |
               | write driver            |
               +-------------------------+
                    | SA/SAB x 8
               +-------------------------+
               | 8 output latches        |---> DOUT[7:0]
               +-------------------------+
```

A[0] selects the column of each pair and A[4:1] the row, so bit b of an even word sits in column 2b and bit
b of an odd word in column 2b+1.

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK | in | Clock; the rising edge starts an access, the falling edge starts nothing |
| CE | in | Access enable, sampled on the rising edge |
| WE | in | 1 for a write, 0 for a read, sampled on the rising edge |
| A[4:0] | in | Word address, sampled on the rising edge |
| DIN[7:0] | in | Write data, sampled on the rising edge |
| DOUT[7:0] | out | Read data |
| VDD, VSS | supply | One supply for array and periphery |

CE, WE, A and DIN each drive the D input of one kit register, and CLK drives the 15 register clock pins and
the one-shot of the timing block. DOUT is the output of a latch driver. Every figure was simulated with each
input driven by a kit buffer (sg13g2_buf_1) and each DOUT loaded by a kit inverter (sg13g2_inv_1) and 10 fF
of wire.

| Figure | tt | ss | ff | sf | fs | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| CLK capacitance, rising edge | 60.3 | 58.6 | 62.4 | 61.0 | 60.4 | fF | schematic | `signoff sim signoff/ticsa.toml pins --samples 0`, 213277e |
| CLK capacitance, falling edge | 59.2 | 57.3 | 60.6 | 59.4 | 58.8 | fF | schematic | same |
| CLK edge at the pin, 10% to 90% | 406 | 572 | 311 | 431 | 401 | ps | extracted | read bench, CI 0397b5c |
| SAE edge, 10% to 90% | 190 | 243 | 160 | 200 | 197 | ps | extracted | read bench, CI 0397b5c |

The CLK capacitance is the charge drawn through the pin on an edge over VDD, in idle cycles.

## Operation

| CE | WE | Cycle | Wordline | Precharge of the selected column | DOUT |
|---|---|---|---|---|---|
| 0 | any | idle | none | stays on | holds the last word read |
| 1 | 0 | read | addressed row, from WL until the replica bitline trips | off from SET to END | old word until tDH, unknown until tACC, then the word read |
| 1 | 1 | write | addressed row, from WL until WEND | off from SET to END | holds the last word read |
| CLK stopped high or low | | standby | none | on | holds the last word read |

The half-selected column of each pair keeps its precharge on through every access, so its cells cannot pull
it down while the wordline is open.

## Operating range and corners

| Quantity | Least | Greatest | Unit |
|---|---|---|---|
| VDD | 1.08 | 1.32 | V |
| Temperature | -40 | 125 | C |
| Clock period | 5 | | ns |
| Clock high or low time | 2.5 | | ns |
| CLK transition at the pin, 10% to 90% | | 1.0 | ns |

The least period and phase are those that the timing bench (ten mismatch samples at every corner) and the
fragment bench run. The shortest cycle that the circuit needs is given under Timing.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors | Covers |
|---|---|---|---|---|---|
| tt | typical | 1.20 | 27 | typical | the typical rows |
| ss | slow | 1.08 | -40 | worst | slowest access |
| ff | fast | 1.32 | 125 | best | leakage, least precharge margin |
| sf | slow NMOS, fast PMOS | 1.08 | -40 | typical | weakest cell against the pull-up, least split |
| fs | fast NMOS, slow PMOS | 1.32 | 125 | typical | strongest cell against the chain, deepest droop |
| ss, 1.08 V, 125 C | slow | 1.08 | 125 | worst | slowest access and least recovery of the crossings |
| ff, 1.08 V, 125 C | fast | 1.08 | 125 | best | least split of the crossings, with 10 mismatch samples |

Each row binds at the five corners unless the specification sets it at one. The two crossings of the supply and temperature ranges are run in CI
where they are the worst case of a row. The other crossings, with the passives swapped against the
transistors, are in the crossings record (`doc/crossings.rst`).

## Timing

```
                      tS     tH
                   |<--->|<--->|
 CE, WE, A, DIN  ==X====VALID==X================================
                          ______________                 _______
 CLK             ________/              \_______________/
                         |<------ tDH ------>|
                         |<------------ tACC ---------->|
 DOUT            ============ OLD ===========XXXXXXXXXXXX== NEW ==
```

All times are from the rising CLK edge at the pin, at VDD/2. The controller that reads the macro takes DOUT
on the next rising edge.

| Symbol | Figure | tt | ss | ff | sf | fs | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| tACC | access, CLK to DOUT | 1.757 | 2.826 | 1.297 | 2.220 | 1.579 | ns | extracted | read bench, CI 0397b5c |
| tDH | DOUT hold, CLK to SAE | 1.534 | 2.452 | 1.140 | 1.931 | 1.390 | ns | extracted | model bench, CI 0397b5c |
| tS | setup of CE, WE, A, DIN | 0.062 | 0.102 | 0.056 | 0.090 | 0.068 | ns | schematic | model bench, CI 0397b5c |
| tH | hold of CE, WE, A, DIN | 0.044 | 0.122 | 0.022 | 0.092 | 0.017 | ns | schematic | model bench, CI 0397b5c |
| | register clock-to-Q | 0.337 | 0.566 | 0.225 | 0.423 | 0.282 | ns | schematic | model bench, CI 0397b5c |
| tCYC | clock period | 5 | 5 | 5 | 5 | 5 | ns, least | extracted | timing and fragment benches, CI a468634 |
| | shortest cycle | 2.969 | 4.329 | 2.407 | 3.428 | 2.875 | ns | extracted | model bench, CI 0397b5c |
| | least high phase | 0.260 | 0.420 | 0.183 | 0.318 | 0.221 | ns | extracted | model bench, CI 0397b5c |
| | least low phase | 0.431 | 0.613 | 0.372 | 0.488 | 0.429 | ns | extracted | model bench, CI 0397b5c |
| | least recovery before the next 5 ns edge | | 1.42 | | | | ns | schematic | timing bench, worst of 10 samples, CI 0397b5c |

Setup is the latest data change before the edge, and hold the earliest after it, that still gives the right
register output with its clock-to-Q no more than 10% late. Both are positive, so inputs must not change at
the clock edge itself. The shortest cycle is the latest time after an edge until every control line,
bitline, data line and sense node is back within 10% of VDD of its rest level, and the timed model flags a
shorter one. At ss, 1.08 V, 125 C it is 4.936 ns, and 40 back-to-back random accesses at that cycle read and
wrote correctly on the macro (`signoff sim signoff/ticsa.toml short_cycle --corner ss --at vdd=1.08 --at
temp=125`).

### CLK transition

A slower clock edge lengthens the access a little, but its limit is an order. The precharge of a newly
selected column turns off later against the wordline as the edge slows, and at ff, 1.08 V, 125 C the read
counts order errors from about 1.35 ns on. The largest transition given is therefore 1.0 ns. The edge was
slowed by a resistor between the bench's clock buffer and CLK (extracted, `signoff sim signoff/ticsa.toml
read --corner C --at rclk=R`, and `fragment` at the same settings for the short pattern).

| Corner | CLK transition (ns) | Access (ns) | Split at SAE (mV) | Precharge before the wordline (ps) | Read orders |
|---|---|---|---|---|---|
| ss | 0.572 | 2.857 | 192.3 | 135 | met |
| ss | 1.076 | 2.968 | 193.1 | 100 | met |
| ss | 1.994 | 3.142 | 193.2 | 8 | met |
| ss | 2.304 | 3.198 | 192.7 | -24 | 2 errors |
| ss, 125 C | 0.593 | 2.885 | 186.0 | 160 | met |
| ss, 125 C | 1.959 | 3.027 | 185.7 | 73 | met |
| ff, 1.08 V | 0.397 | 1.778 | 157.2 | 84 | met |
| ff, 1.08 V | 1.096 | 1.808 | 159.0 | 45 | met |
| ff, 1.08 V | 1.625 | 1.808 | 160.3 | -24 | 2 errors |

With the same 6 kohm, whose edge is 1.10 ns at ff, 1.08 V and about 1.2 ns at ss, the fragment (bit-order
words at 100 MHz, then a March C- fragment at the 5 ns clock) read 0 errors in 80 bits at ss, at ss, 125 C
and at ff, 1.08 V, with a worst access of 2.964, 2.935 and 1.811 ns (`signoff sim signoff/ticsa.toml
fragment --corner C --at rclk=6000`).

## Control signals

A one-shot (GO) is set by the rising clock edge and reset by the chain's last tap, and each control signal
is a tap of the inverter chain combined with the registered CE and WE (CER, WER). The taps in order are SET,
WL, TRIP (the replica bitline has fallen to its sense gate's trip), WEND, END and RELEASE. A0R is the
registered A[0].

| Signal | Equation | Rises | Falls |
|---|---|---|---|
| ACC | SET and END and CER | SET | END |
| PCB0, PCB1 (precharge off, column 0 and 1) | ACC and not A0R, ACC and A0R | ACC | ACC |
| WLEN | WL and WEND and CER and (WER or TRIP) | WL | read: TRIP; write: WEND |
| WL[r] | WLEN and row r addressed by A[4:1] | WLEN | WLEN |
| DWL (dummy wordline) | WLEN and CER and not WER | WLEN | WLEN |
| ARM | set while DWL is high, cleared with GO | DWL | GO |
| ISO | (SET and CER and WER, or ARM and not DWL) and not (RELEASE and not SAE) | write: SET; read: DWL falls | one stage after RELEASE, once SAE is low |
| SAE | ISO and not WER and not RELEASE | ISO | RELEASE |
| WDE | ISO and WER and END | ISO | END |
| Output latch | open while SAE | SAE | SAE |

The control edges of a write to word 1 right after a read of column 0, then a read of word 1, at tt and the
5 ns clock (timing block with its macro loads, schematic, `make edges-run`):

![Control edges of a write and a read at tt](edges_tt.png)

## Power

| Figure | tt | ss | ff | sf | fs | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Read energy | 2.857 | 2.219 | 3.886 | 2.248 | 3.676 | pJ | extracted | model bench, CI 0397b5c |
| Write energy | 2.533 | 1.981 | 3.391 | 1.997 | 3.247 | pJ | extracted | model bench, CI 0397b5c |
| Leakage, clock stopped low | 0.128 | 0.054 | 6.045 | 0.064 | 1.370 | uA | extracted | model bench, CI 0397b5c |
| Standby leakage at 1.32 V, 125 C, clock stopped low and high |  |  | 5.80, 5.74 |  |  | uA | extracted | leakage bench, CI 0397b5c |
| Current at 100 MHz, reads and writes in turn | 215.6 | | | | | uA | extracted | current bench, CI 0397b5c |
| Current at 100 MHz, reads and writes in turn | 224.7 | 194.5 | 281.7 | 196.6 | 263.6 | uA | model | model parameters, CI 0397b5c |
| Current at 200 MHz, reads and writes in turn | 449.3 | 388.9 | 557.3 | 393.1 | 525.8 | uA | model | model parameters, CI 0397b5c |

Energies are the macro's supply energy over one read or one write cycle, less leakage. The leakage here is
the supply current 16 ns after the last edge of that read. The model's currents are the mean of the read and
write energies times the clock rate over VDD, plus the leakage. An idle cycle (CE low) draws only the clock
and the one-shot, which the model does not count.

Standby leakage with the clock stopped low, every wordline low and the precharge on, extracted (`make
leakage-sweep`, b087dd6). The specification's row binds at ff, 1.32 V, 125 C, at most 10 uA.

| Temperature (C) | tt, 1.20 V (uA) | ff, 1.32 V (uA) |
|---|---|---|
| -40 | 0.0089 | 0.063 |
| 0 | 0.015 | 0.114 |
| 27 | 0.045 | 0.242 |
| 85 | 0.257 | 1.64 |
| 125 | 1.05 | 5.80 |

![Standby leakage against temperature](leakage.png)

## Area

| Block | Size | Source | Run |
|---|---|---|---|
| Bitcell | 2.6 um by 2.495 um pitch (6.49 um2 a bit) | layout | `layout/ticsa_bitcell.tcl` |
| Array, 16 x 16 with edge rows and supply buses | 43.1 um by 40.7 um (1,754 um2, 6.85 um2 a bit) | layout | bitcell configuration, CI 0397b5c |
| Column slice | 5.8 um by 28.1 um (163.2 um2), 5.2 um pitch when abutted | layout | slice area row, CI a468634 |
| Array on eight slices | 43.1 um by 68.6 um (2,957 um2, 11.6 um2 a bit) | layout | junction outline, CI 0397b5c |
| Self-test controller | 265 cells (46 registers), 4,369 um2 of cells in a core of 10,876 um2 | routed | flow bench, 3a14f60 |
| Decoders, row drivers, timing block, registers, output latches | not drawn | | |

The bottom edge row (0.17 um) closes the array's lowest VDD rail and well against the slices' precharge
well and carries BL and BLB on Metal2 into the slices' pins, and the top edge row (0.39 um) closes the top
well. Two Metal2 buses left of column 0 join the rails of the row pairs.

![Drawn bitcell: BL and BLB on Metal2, wordline strap on Metal3, VDD on Metal1 at the top](ticsa_bitcell.png)

![Array corner on its slices: two slices, the bottom edge row and the first three rows](ticsa_array_corner.png)

![Drawn column slice](ticsa_slice.png)

## Array loads

Every macro bench simulates the 256 cells as the cell extracted alone. The array netlist adds what that
extraction cannot see, the coupling between neighbouring columns and the bitline wire of the edge rows, from
an extraction of the drawn array. The cell alone counts its half-shared edge shapes in full, so the macro's
bitlines and wordlines carry somewhat more wire than the drawn array.

| Load | Estimate before | Cell alone, x 16 | Drawn array | Source | Run |
|---|---|---|---|---|---|
| Bitline wire | 14.4 fF | 9.29 fF | 7.44 to 7.79 fF, neighbour coupling included | extracted | bitcell configuration, CI 0397b5c |
| Coupling to the next column's line | none | not seen | 0.983 fF | extracted | same |
| BL to BLB in a column | none | 1.97 fF | 1.86 fF | extracted | same |
| Wordline wire | 9.15 fF | 14.75 fF | 12.15 to 12.42 fF | extracted | same |
| Selected bitline, all loads at tt | 49.2 fF | 42.9 fF | | extracted | `signoff sim signoff/ticsa.toml bitline_cap --corner tt`, 4bae7bb |
| Half-selected bitline, all loads at tt | 23.3 fF | 19.2 fF | | extracted | same |

The wordline wire is over the 0.6 fF a cell planned (0.776 fF on the outer rows of the drawn array), and the
row `array_wordline_wire` is listed as open.

![Routed self-test controller](ticsa_bist.png)

## Timed model

`rtl/ticsa.sv` is a behavioural model of the macro for the chip's logic simulations (module `ticsa`, ports
`CLK`, `CE`, `WE`, `A[4:0]`, `DIN[7:0]`, `DOUT[7:0]`). It runs in Icarus and Verilator. Its parameters are
figures of the circuit:

    tACC  = T_CONTROL + T_WORDLINE + T_WINDOW + T_SENSE + T_OUTPUT
    tDH   = T_CONTROL + T_WORDLINE + T_WINDOW
    split = I_CELL * T_OPEN / C_BITLINE - V_REFERENCE

To use a corner's figures, put the parameter file `ticsa_corner.svh` that the model bench writes into its
run folder (`build/signoff/ticsa/spec/model/CORNER/`) on the include path and define `TICSA_CORNER`, for
example `iverilog -g2012 -DTICSA_CORNER -I build/signoff/ticsa/spec/model/ss ...`. Without it the model
takes the ss figures written in its source.

In a read, DOUT keeps the old word until tDH, is unknown until tACC and then takes the new word. A write or
an idle cycle leaves DOUT alone. The following make DOUT (for a read) or the addressed word (for a write,
every word when the address is unknown) unknown:

- an input that moves inside its setup or hold window
- CE, WE or the address not 0 or 1, or DIN not 0 or 1 in a cycle that may write
- a split under 100 mV
- a cycle shorter than MIN_CYCLE, a high or low phase shorter than MIN_HIGH or MIN_LOW, or an unknown clock,
  for the access that the edge starts and a read still in flight

Each such event is printed with its time and cause and counted in the integer `violations`. The real
`energy_pj` sums the read and write energies of every access and the leakage over time.

| Parameter | tt | ss | ff | sf | fs | Unit | Run |
|---|---|---|---|---|---|---|---|
| T_CONTROL, CLK to WLEN | 0.691 | 1.097 | 0.524 | 0.856 | 0.627 | ns | model bench, CI 0397b5c |
| T_WORDLINE, WLEN to wordline | 0.122 | 0.202 | 0.089 | 0.160 | 0.106 | ns | model bench, CI 0397b5c |
| T_WINDOW, wordline to SAE | 0.722 | 1.153 | 0.527 | 0.914 | 0.656 | ns | model bench, CI 0397b5c |
| T_SENSE, SAE to sense node | 0.060 | 0.113 | 0.034 | 0.095 | 0.036 | ns | model bench, CI 0397b5c |
| T_OUTPUT, sense node to DOUT | 0.170 | 0.274 | 0.125 | 0.211 | 0.157 | ns | model bench, CI 0397b5c |
| T_OPEN, wordline open time | 0.222 | 0.385 | 0.152 | 0.293 | 0.199 | ns | model bench, CI 0397b5c |
| I_CELL, cell read current | 53.7 | 29.0 | 74.0 | 33.3 | 68.2 | uA | model bench, CI 0397b5c |
| C_BITLINE, selected bitline | 48.6 | 49.1 | 48.6 | 48.8 | 48.7 | fF | model bench, CI 0397b5c |
| V_REFERENCE, reference line fall | 59.3 | 54.6 | 57.0 | 49.4 | 66.4 | mV | model bench, CI 0397b5c |
| MIN_CYCLE, shortest cycle | 2.969 | 4.329 | 2.407 | 3.428 | 2.875 | ns | model bench, CI 0397b5c |
| MIN_HIGH, least high phase | 0.260 | 0.420 | 0.183 | 0.318 | 0.221 | ns | model bench, CI 0397b5c |
| MIN_LOW, least low phase | 0.431 | 0.613 | 0.372 | 0.488 | 0.429 | ns | model bench, CI 0397b5c |
| Model access | 1.764 | 2.840 | 1.299 | 2.237 | 1.583 | ns | model bench, CI 0397b5c |
| Transistor access | 1.757 | 2.826 | 1.297 | 2.220 | 1.579 | ns | model bench, CI 0397b5c |
| Model against transistor access | 0.41 | 0.48 | 0.19 | 0.75 | 0.26 | % | model bench, CI 0397b5c |
| Split, model equation | 185.4 | 173.3 | 174.8 | 151.1 | 212.4 | mV | model bench, CI 0397b5c |
| Split, transistor read | 190.5 | 177.8 | 179.1 | 157.2 | 208.8 | mV | model bench, CI 0397b5c |
| Model against transistor split | 2.66 | 2.55 | 2.43 | 3.91 | 1.76 | % | model bench, CI 0397b5c |

## Results

Every row of the specification is met on the macro with the extracted slice and cells, and the full table of the
sign-off, row by row, is in `results.md`. The main figures:

| Figure | Limit | Worst | Where | Source | Run |
|---|---|---|---|---|---|
| Read access | at most 4.0 ns | 2.826 ns | ss | extracted | CI 0397b5c |
| Read access, stretch | at most 2.5 ns | 1.757 ns | tt | extracted | CI 0397b5c |
| Bitline differential at SAE | at least 100 mV | 157.2 mV | sf | extracted | CI 0397b5c |
| Bitline differential, 10 mismatch samples | at least 100 mV | 126.8 mV | ff, 1.08 V, 125 C | extracted | CI 0397b5c |
| Bitline droop in a read | at most 40% of VDD | 20.3% | ss | extracted | CI 0397b5c |
| Offset sigma, 30 samples | at most 15 mV | 6.34 mV | ff | extracted slice and cells, timing block's edges | CI 0397b5c |
| Checkerboard and inverse at 100 MHz | 0 errors | 0 of 512 bits | every corner, 2 samples | extracted | CI 0397b5c |
| Supply current at 100 MHz | at most 250 uA | 215.6 uA | tt | extracted | CI 0397b5c |
| Standby leakage | at most 10 uA | 5.80 uA | ff, clock stopped low or high | extracted | CI 0397b5c |
| Timed model against transistor access | at most 10% | 0.75% | sf | model | CI 0397b5c |
| Sense nodes' own differential at SAE | at least 100 mV | 120.7 mV | ff, 1.08 V, 125 C sample | extracted | CI 0397b5c |
| Written cell flipped before its wordline falls | more than 0 ns | 0.252 ns | sf sample | extracted | CI 0397b5c |

A read at tt, extracted (the read of word 30 right after a write of the opposite value into word 28 of the
same columns). WL15 is the addressed wordline, BL0 and BLB0 the bitlines of column 0, DL and DLB its data
lines, and SA and SAB the sense nodes of slice 0 (read bench, CI ea3239c):

![Read at tt](read_tt.png)

Access and split at SAE at every corner (blue, extracted, CI ea3239c) and at the crossings of the supply,
temperature and passive ranges (orange, extracted, crossings record, d869fd0). The dashed lines are the
4.0 ns and 100 mV rows:

![Access and split at every corner and crossing](access_split.png)

Input offset of the sense amplifier, 30 mismatch samples at each of tt, ss and ff on the extracted slice
(offset bench of the slice's configuration, CI c9fa77c):

![Offset distribution](offset.png)

The plots are drawn by `doc/plots.py` (`make plots`) and `layout/plot_layout.py` (`make plot`).
