# Ticsa 32 x 8 SRAM macro

Ticsa is a synchronous single-port SRAM of 32 words by 8 bits on IHP SG13G2, for the scratchpad of an
inference accelerator. It runs from one supply of 1.08 to 1.32 V over -40 to 125 C, takes its inputs on the
rising clock edge, and gives the read word at DOUT within 2.9 ns at the slowest corner. The sense amplifier
is cut off from the bitlines by a PMOS isolation pair as it fires, and the wordline is already closed when
it does, so the cells never see the latch and the bitlines stop near VDD.

Each figure below says where it comes from: **extracted** (the drawn column slice extracted by Magic,
capacitance only, inside the macro whose other cells are schematics with estimated wire loads),
**schematic** (every cell from its schematic with estimated wire loads), or **model** (the timed
SystemVerilog model `rtl/ticsa.sv`). Each names the run that made it. The specification sets the supply
current and the standby leakage on the schematic; they were simulated with the extracted slice in place
of its schematic.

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
| CE | in | Access enable, sampled on the rising edge; 0 gives an idle cycle with no wordline |
| WE | in | 1 for a write, 0 for a read, sampled on the rising edge |
| A[4:0] | in | Word address, sampled on the rising edge |
| DIN[7:0] | in | Write data, sampled on the rising edge |
| DOUT[7:0] | out | Read data, held until the next read; a write or an idle cycle leaves it unchanged |
| VDD, VSS | supply | One supply for array and periphery |

CE, WE, A and DIN each drive the D input of one kit register. CLK drives the 15 register clock pins and the
one-shot of the timing block. DOUT is the output of a latch driver, and every figure below was simulated
with a kit inverter (sg13g2_inv_1) and 10 fF of wire on each DOUT pin.

The CLK pin's capacitance is the charge drawn through the pin on a rising edge over VDD, in idle cycles
(pins bench, `signoff sim signoff/ticsa.toml pins --samples 0` on commit 213277e, 2026-12-25). The edge
times are 10% to 90%, the slowest of the reads of the read bench (`signoff sim signoff/ticsa.toml read
--corner C --samples 0` on commit 3a14f60, 2026-12-25, extracted). Every figure of this datasheet assumes the clock edge
that a kit buffer (sg13g2_buf_1) gives into this pin, and SAE's edge is what the timing block gives into
the eight sense amplifiers and output latches. A slower clock edge adds to the access time.

| Figure | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| CLK pin capacitance, rising edge | 60.3 | 58.6 | 62.4 | 61.0 | 60.4 | fF |
| CLK pin capacitance, falling edge | 59.2 | 57.3 | 60.6 | 59.4 | 58.8 | fF |
| CLK edge at the pin, 10% to 90% | 406 | 572 | 311 | 431 | 401 | ps |
| SAE edge, 10% to 90% | 190 | 245 | 160 | 203 | 197 | ps |

## Operating range

| Quantity | Least | Greatest | Unit |
|---|---|---|---|
| VDD | 1.08 | 1.32 | V |
| Temperature | -40 | 125 | C |
| Clock period | 5 | | ns |
| Clock high or low time | 2.5 | | ns |

Each access is timed by the macro itself from the rising edge, and the falling edge starts nothing. No bench
ran a clock phase shorter than the 2.5 ns of the 5 ns clock, so that is the least high or low time given. The 5 ns period is the one that the timing
bench (ten mismatch samples at every corner) and the March fragment of the pattern bench run at. With CLK
stopped high or low, every wordline is low and the precharge is on.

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

A read that starts on an edge keeps the old DOUT word until the output latch opens (tDH after the edge,
when SAE rises), and gives the new word within the access time tACC. The controller that reads the macro
takes DOUT on the next rising edge.

All times are from the rising CLK edge at the pin, at VDD/2. Access is the read bench on the whole macro
(extracted, worst of its reads, CI run of commit 6872428). Setup, hold, DOUT hold and clock-to-Q are
measured by the model bench on transistor block runs (the input registers with their macro loads, and the
control path), `signoff sim signoff/ticsa.toml model --corner C` on 2026-12-25.

| Symbol | Figure | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|---|
| tACC | access, CLK to DOUT | 1.769 | 2.857 | 1.295 | 2.229 | 1.586 | ns |
| tDH | DOUT hold, CLK to SAE | 1.547 | 2.488 | 1.139 | 1.940 | 1.400 | ns |
| tS | setup of CE, WE, A, DIN | 0.062 | 0.102 | 0.056 | 0.090 | 0.068 | ns |
| tH | hold of CE, WE, A, DIN | 0.044 | 0.122 | 0.022 | 0.092 | 0.017 | ns |
| | register clock-to-Q | 0.337 | 0.566 | 0.226 | 0.423 | 0.282 | ns |
| tCYC | clock period | 5 | 5 | 5 | 5 | 5 | ns, least |
| | shortest cycle, model bench | 2.988 | 4.364 | 2.411 | 3.443 | 2.884 | ns |
| | least high and low phase, model bench | 0.260, 0.433 | 0.420, 0.611 | 0.183, 0.371 | 0.318, 0.486 | 0.221, 0.427 | ns |

Setup is the latest data change before the edge, and hold the earliest after it, that still gives the
right register output with its clock-to-Q no more than 10% late. Note that both are positive, so inputs
must not change at the clock edge itself. The shortest cycle is the latest time after an edge until every
control line, bitline, data line and sense node is back within 10% of VDD of its rest level, and the timed
model flags a shorter one. At ss, 1.08 V, 125 C it is 4.936 ns, and back-to-back random accesses at that
cycle read and wrote correctly on transistors. The least period is the one the timing and fragment benches run,
and every control signal has recovered at least 1.42 ns before the next 5 ns edge at ss (timing bench, the
worst of ten mismatch samples, CI run of commit a468634).

## Power

Energies are the macro's supply energy over one read or one write cycle, less leakage, from the full
transistor read of the model bench (extracted, CI run of commit a468634). The leakage at each corner is the
supply current 16 ns after the last clock edge at the end of that read.

| Figure | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|
| Read energy (pJ) | 2.874 | 2.239 | 3.880 | 2.254 | 3.695 | extracted |
| Write energy (pJ) | 2.491 | 1.960 | 3.311 | 1.952 | 3.207 | extracted |
| Leakage, clock stopped (uA) | 0.127 | 0.054 | 6.047 | 0.064 | 1.371 | extracted |
| Current at 100 MHz, reads and writes in turn (uA) | 218.8 | | | | | extracted, current bench, CI run of commit 6872428 |
| Current at 100 MHz, reads and writes in turn (uA) | 223.7 | 194.5 | 278.4 | 194.8 | 262.8 | model |
| Current at 200 MHz, reads and writes in turn (uA) | 447.2 | 388.9 | 550.8 | 389.5 | 524.2 | model |

The current bench alternates writes and reads at 100 MHz, every cycle an access. The specification's row of
250 uA binds there at tt, 1.2 V and 27 C, where the bench gives 218.8 uA and the model 223.7 uA. The model's
figures are the mean of the read and write energies times the clock rate over VDD, plus the leakage. No
transistor bench runs back-to-back accesses at 200 MHz for long enough to average, so that column is the
model's alone. An idle cycle (CE low) draws only the clock and the one-shot, which the model does not count.

Standby leakage, with the clock stopped low, every wordline low and the precharge on, against temperature
(extracted, the two `signoff sim` runs of `make leakage-sweep`, made on commit b087dd6 on 2026-12-25). The row of the specification binds at ff,
1.32 V, 125 C, at most 10 uA.

| Temperature (C) | tt, 1.20 V (uA) | ff, 1.32 V (uA) |
|---|---|---|
| -40 | 0.0089 | 0.063 |
| 0 | 0.015 | 0.114 |
| 27 | 0.045 | 0.242 |
| 85 | 0.257 | 1.64 |
| 125 | 1.05 | 5.80 |

![Standby leakage against temperature](leakage.png)

## Area

Only the column slice is drawn. It is 5.8 um by 28.1 um (163.2 um2, the slice area row of the CI run of
commit 6872428), and eight slices abut on a 5.2 um pitch. The array, decoders and timing block are not
drawn, so the macro has no area yet.

![Drawn column slice](ticsa_slice.png)

The March C- self-test controller (`rtl/ticsa_bist.sv`, described in `selftest.md`) is routed by the stock
OpenROAD flow on sg13g2_stdcell at 200 MHz: 265 cells (46 registers) on 4,369 um2 of cells in a core of
10,876 um2 (flow run of `signoff sim signoff/ticsa.toml flow --corner tt` on the tree of commit 3a14f60,
2026-12-25, whose timing is in the results below):

![Routed self-test controller](ticsa_bist.png)

## Timed model

`rtl/ticsa.sv` is a behavioural model of the macro for the chip's logic simulations (module `ticsa`, ports
`CLK`, `CE`, `WE`, `A[4:0]`, `DIN[7:0]`, `DOUT[7:0]`). It runs in Icarus and Verilator. Its parameters are
figures of the circuit, and it computes the access as the sum of the read path's segments and the split at
SAE as the cell current over the wordline's open time into the selected bitline, less the droop of the
reference bitline over the same time:

    tACC  = T_CONTROL + T_WORDLINE + T_WINDOW + T_SENSE + T_OUTPUT
    tDH   = T_CONTROL + T_WORDLINE + T_WINDOW
    split = I_CELL * T_OPEN / C_BITLINE - V_REFERENCE

To use a corner's figures, put the parameter file `ticsa_corner.svh` that the model bench writes into its
run folder (`build/signoff/ticsa/spec/model/CORNER/`) on the include path and define `TICSA_CORNER`, for
example `iverilog -g2012 -DTICSA_CORNER -I build/signoff/ticsa/spec/model/ss ...`. Without it the model
takes the ss figures written in its source.

In a read, DOUT keeps the old word until tDH, is unknown until tACC and then takes the new word. A write or an
idle cycle leaves DOUT alone. An input that moves inside its setup or hold window, a CE, WE or address that
is not 0 or 1 (x or z), DIN not 0 or 1 in a cycle that may write, or a split under 100 mV makes DOUT (for a
read) or the addressed word (for a write, every word when the address is unknown) unknown. So do a cycle
shorter than MIN_CYCLE, a high or low phase shorter than MIN_HIGH or MIN_LOW, and an unknown clock, for the
access that the edge starts and a read still in flight. Each such event is printed with its time and cause
and counted in the integer `violations`. The real `energy_pj` sums the read and write energies of every access and the leakage
over time.

The model bench simulates the blocks at each corner through the sign-off netlists, writes the parameter file,
runs the model through a write and a read, and compares its access and split with a full transistor read of
the macro in the same run. The table gives its figures from the CI run of commit a468634, with the
extracted slice. The model's access is within 0.69% and its split within 2.93% of the transistor
read at every corner, against the 10% that the specification allows for access and that we hold the split to.

| Parameter | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| T_CONTROL, CLK to WLEN | 0.690 | 1.095 | 0.523 | 0.856 | 0.626 | ns |
| T_WORDLINE, WLEN to wordline | 0.116 | 0.196 | 0.083 | 0.154 | 0.102 | ns |
| T_WINDOW, wordline to SAE | 0.741 | 1.197 | 0.533 | 0.930 | 0.673 | ns |
| T_SENSE, SAE to sense node | 0.060 | 0.111 | 0.033 | 0.096 | 0.035 | ns |
| T_OUTPUT, sense node to DOUT | 0.169 | 0.272 | 0.125 | 0.209 | 0.156 | ns |
| T_OPEN, wordline open time | 0.251 | 0.440 | 0.164 | 0.327 | 0.224 | ns |
| I_CELL, cell read current | 53.7 | 29.0 | 74.0 | 33.3 | 68.2 | uA |
| C_BITLINE, selected bitline | 53.6 | 55.5 | 52.0 | 53.7 | 53.7 | fF |
| V_REFERENCE, reference line fall | 46.2 | 41.1 | 44.9 | 38.0 | 51.4 | mV |
| MIN_CYCLE, shortest cycle | 2.988 | 4.364 | 2.411 | 3.443 | 2.884 | ns |
| MIN_HIGH, least high phase | 0.260 | 0.420 | 0.183 | 0.318 | 0.221 | ns |
| MIN_LOW, least low phase | 0.433 | 0.611 | 0.371 | 0.486 | 0.427 | ns |
| Model access | 1.777 | 2.871 | 1.298 | 2.244 | 1.591 | ns |
| Transistor access | 1.769 | 2.857 | 1.295 | 2.229 | 1.586 | ns |
| Model against transistor access | 0.43 | 0.48 | 0.24 | 0.69 | 0.34 | % |
| Split, model equation | 205.2 | 189.0 | 188.3 | 164.9 | 233.1 | mV |
| Split, transistor read | 208.7 | 192.3 | 193.0 | 169.9 | 229.9 | mV |
| Model against transistor split | 1.67 | 1.71 | 2.43 | 2.93 | 1.39 | % |

The split equation now takes off the reference line's droop over the same open time (38 to 51 mV), which
the first model left out, so that it read 19 to 24% above the transistor read.

## Results

The rows of the specification are judged by `signoff run signoff/ticsa.toml` in CI. Every figure below
comes from the `.ci/run` of commit a468634 (2026-12-25), in which every row was met but the
fragment's second mismatch sample, which stopped on the time step and is listed as open. The offset bench runs the extracted slice alone.

| Row of the specification | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Checkerboard and inverse at 100 MHz, typical | 0 bits | 0 of 512 | tt | extracted |
| Checkerboard and inverse at 100 MHz, every corner | 0 bits | 0 of 512 each | every corner | extracted |
| Checkerboard and inverse at 100 MHz, fixed-seed mismatch | 0 bits | 0 of 512 each | tt, two samples | extracted |
| Bit-order words and March fragment at 5 ns, every corner and fixed-seed mismatch | 0 bits | 0 of 72 each | every corner and tt sample 1; sample 2 stopped, open | extracted |
| Read access | at most 4.0 ns | 2.857 ns | ss | extracted |
| Read access, stretch | at most 2.5 ns | 1.769 ns | tt | extracted |
| Bitline differential at SAE | at least 100 mV | 169.9 mV | sf | extracted |
| Bitline droop in a read | at most 40% of VDD | 20.9% | fs | extracted |
| Offset sigma, 30 samples | at most 15 mV | 6.29 mV | ff, sigma of 30 samples | extracted slice alone |
| Offset sigma, stretch | at most 8 mV | 6.00 mV | tt | extracted slice alone |
| Supply current at 100 MHz | at most 250 uA | 218.8 uA | tt | extracted |
| Standby leakage | at most 10 uA | 5.80 uA | ff, 1.32 V, 125 C | extracted |
| Model against transistor access | at most 10% | 0.69% | sf | model and extracted |
| Model against transistor split | at most 10% | 2.93% | sf | model and extracted |
| March C- bench around the model, failing cases | 0 | 0 of 19 cases in Icarus and 17 in Verilator | | model |
| Unknown controller outputs after reset | 0 | 0 bits | | RTL |
| Routed controller, router violations | 0 | 0 | slow and fast | routed |
| Setup slack at 200 MHz, 5% derate | at least 0 ns | 0.378 ns | slow and fast | routed |
| Hold slack, 5% derate | at least 0 ns | 0.046 ns | slow and fast | routed |
| Drawn column slice area | reported | 163.2 um2 | | layout |

A read at tt, extracted (the read of word 30 right after a write of the opposite value into word 28 of the
same columns, read bench in the CI run of commit c9fa77c). WL15 is the addressed wordline, BL0 and BLB0 the
bitlines of column 0, DL and DLB its data lines, and SA and SAB the sense nodes of slice 0:

![Read at tt](read_tt.png)

Access and split at SAE at every corner (blue, extracted, CI run of commit c9fa77c) and at the crossings of
the supply, temperature and passive ranges (orange, extracted, the second set of the crossings record,
commit d869fd0). The dashed lines are the 4.0 ns and 100 mV rows:

![Access and split at every corner and crossing](access_split.png)

Input offset of the sense amplifier, 30 mismatch samples at each of tt, ss and ff on the extracted slice
(offset bench of `signoff/ticsa_slice.toml` in the CI run of commit c9fa77c):

![Offset distribution](offset.png)

The plots are drawn by `doc/plots.py` from the run folders named above (`make plots`) and by
`layout/plot_slice.py` from the slice's GDS (`make plot`).
