# Ticsa

Ticsa is a synchronous single-port SRAM macro of 32 words by 8 bits on IHP SG13G2, built at transistor level
for the scratchpad of an inference accelerator. It runs from one supply of 1.08 to 1.32 V over -40 to 125 C,
and a read is specified to give valid data within 4 ns of the rising clock edge at every corner.

Its sense amplifier is isolated from the bitlines. A PMOS isolation pair cuts the cross-coupled latch and its
NMOS tail off from the data lines as the latch fires, so the cells never see the latch, and the same
sense-enable edge has already closed the wordline, so the bitlines stop near VDD.

The macro's user documents are the datasheet (`doc/datasheet.md`: pins, timing, power, the timed model and
the results) and the note on the March C- self-test controller and its flow (`doc/selftest.md`). This page
covers the design and its verification.

## Block diagram

```
 CLK CE WE A[4:0] DIN[7:0]
  |   |  |    |       |
  |  +--------------------------+
  |  | input registers          |  sg13g2_dfrbpq_1 x 15
  |  +--------------------------+
  |    | CER WER   | A[4:1]  | A[0]          | DIN
  v    v           v         v               |
 +----------+  +----------+ +--------+       |
 | timing   |  | 2 x 2:4  | | column |       |
 | one-shot |  | predecode| | select |       |
 | chain    |  +----------+ +--------+       |
 | dummy WL |       |        S0 S1 |         |
 +----------+  +----------+  PCB0 PCB1       |
  ACC WLEN --->| 16 row   |     |            |
  ISO SAE WDE  | drivers  |     |            |
     |         +----------+     |            |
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

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | in | Clock, the rising edge starts an access |
| CE | in | Access enable, sampled on the rising edge; 0 gives an idle cycle |
| WE | in | 1 for a write, 0 for a read, sampled on the rising edge |
| A[4:0] | in | Word address, sampled on the rising edge (A[0] selects the column of each pair, A[4:1] the row) |
| DIN[7:0] | in | Write data, sampled on the rising edge |
| DOUT[7:0] | out | Read data, held until the next read; a write leaves it unchanged |
| VDD, VSS | supply | One supply for array and periphery |

## Operation

Every access is timed from the rising clock edge by a one-shot and an inverter chain in `ticsa_timing`, so
the falling edge starts nothing. ACC rises after the registers have settled, and only the selected column
of each pair stops precharging. The half-selected column stays clamped to VDD while the wordline is open.
The column selects s0 and s1 are driven side by side from the two outputs of the A[0] register, so both
have settled before ACC.

In a read, WLEN closes the wordline when a replica bitline inside the timing block has fallen to the trip
of its sense gate. The replica is loaded like a selected column (12 access devices held off, the precharge,
mux, write and isolation devices, and the bitline, data-line and sense-node wire as extracted) and is
discharged by four copies of the cell's read stack, so the split at the real bitline is about a quarter of
the replica's swing over process, supply, temperature and the capacitance corner. The same WLEN edge,
passed through a dummy wordline, raises ISO and then SAE. The output latch is open only while SAE is high.
In a write, ISO rises with ACC and WDE one stage later, and the wordline closes at a later tap. Precharge
returns at END, SAE falls at RELEASE, and ISO falls only once SAE is below the tail's threshold.

The following orders must hold at every corner and mismatch sample:

- registered CE, WE, DIN and A are stable before ACC rises, and the column select before the precharge
  enables follow ACC
- the selected column's precharge is off before any wordline rises, and every wordline is low before it
  turns back on
- ISO is up before WDE and before SAE
- the output latch has captured before SAE falls, and the data lines are near VDD before ISO falls
- the sense nodes are back near VDD and the chain has recovered before the next rising edge, also with the
  5 ns clock of the self-test

## Column slice

The column slice is drawn in Magic by `layout/ticsa_slice.tcl` from the PDK's device generators and is
simulated extracted (capacitance only) in every macro bench. It is 5.8 um wide and 28.1 um tall (163.2 um2,
the slice area row of the CI run of c9fa77c). The N-wells run 0.3 um past each edge and merge with the
neighbour's, so eight slices abut on a 5.2 um pitch (146.3 um2 each). The bitlines enter at the top on the
column pitch, and the controls and supplies run across the slice on metal so that neighbours connect by
abutment. `ticsa_slice_pair` places two slices side by side and passes DRC and LVS in
`signoff/ticsa_slice.toml`.

![Drawn column slice](doc/ticsa_slice.png)

The latch NMOS pair (MN1 and MN2, 4 um over 4 fingers each) is laid out in two rows of interleaved fingers,
ABBA over BAAB, with shorted dummies at the ends, so the pair is common-centroid and crossed. The PMOS latch
pair and the isolation pair are mirror images, and DL and DLB are routed as mirror images. The crossed rows
make SA and SAB point-symmetric rather than mirrored, so ground shields above and below the latch and a
ground twin of the DIN strap balance their wiring. With no mismatch the extracted slice has 0.06 mV of
offset at tt, the same as the schematic (`signoff sim signoff/ticsa_slice.toml offset --corner tt --samples
0`, with and without `--schematic`, on commit c9fa77c, 2026-12-25). The extracted wire capacitance of the
internal nets replaces the schematic's estimates; the figures below are the sums of the capacitors on each
net in the output of `signoff extract signoff/ticsa_slice.toml ticsa_slice`, run on commit c9fa77c on
2026-12-25 (the slice's layout last changed in commit 7bbed83):

| Net | Extracted | Estimate before the layout |
|---|---|---|
| DL | 6.61 fF | 5 fF |
| DLB | 6.70 fF | 5 fF |
| SA | 6.40 fF | 1 fF |
| SAB | 6.43 fF | 1 fF |

DL and DLB differ by 1.4% and SA and SAB by 0.34%. Our own script `layout/kit_rules.py` measures two of the
PDK's rules on the slice and on the abutted pair (rows `kit_rules_slice` and `kit_rules_slice_pair`). In the
CI run of c9fa77c the farthest N+ area lies 3.58 um from a substrate tie (LU.b allows 20 um) on the slice
and on the pair. Wide Metal1 is drawn, but no neighbour lies within 0.88 um of it over a run above 1 um, and
no line on Metal2 or above is wide enough for its rule, so the wide-metal rules find nothing to judge; the
script prints that and counts 0 violations.

## Timed model

`rtl/ticsa.sv` is a behavioural model of the macro for the chip's logic simulations, with the ports of the
macro as vectors (`A[4:0]`, `DIN[7:0]`, `DOUT[7:0]`) and the array in `mem[0:31]`. It runs in Icarus 13 and
lints clean in Verilator 5 (`--lint-only -Wall --timing`). Every parameter is a figure of the circuit, and
the access time is the sum of the segments of the read path:

| Parameter | Segment or figure | Taken from |
|---|---|---|
| `T_CONTROL_NS` | CLK to WLEN (registers, one-shot, SET and WL taps) | full read |
| `T_WORDLINE_NS` | WLEN to the addressed wordline | full read |
| `T_WINDOW_NS` | wordline to SAE (replica bitline, dummy wordline, ISO) | full read |
| `T_SENSE_NS` | SAE to the falling sense node | sense deck |
| `T_OUTPUT_NS` | sense node to DOUT, through the output latch into the DOUT load | sense deck |
| `T_OPEN_NS` | charge a cell draws over the wordline pulse, over `I_CELL_UA` | sense deck |
| `I_CELL_UA` | cell read current, wordline high, bitline held at VDD | sense deck |
| `C_BITLINE_FF` | selected bitline with the data line and latch node, isolation open | sense deck |
| `V_REFERENCE_MV` | fall of the reference bitline from the wordline's rise to its lowest before SAE | sense deck |
| `READ_ENERGY_PJ`, `WRITE_ENERGY_PJ` | macro supply energy of a read or write cycle, less leakage | full read |
| `LEAKAGE_UA` | macro supply current at the end of the full read, clock stopped | full read |
| `SETUP_NS`, `HOLD_NS` | worst pin setup and hold of the input registers | register deck |
| `MIN_CYCLE_NS` | latest time after an edge until every control line, bitline, data line and sense node is back within 10% of VDD of its rest level | full read |
| `MIN_HIGH_NS`, `MIN_LOW_NS` | rising CLK until the one-shot has set, falling CLK until its delayed clock has recovered | full read |

All times are at VDD/2. DOUT keeps its value for `T_CONTROL_NS + T_WORDLINE_NS + T_WINDOW_NS` after the
clock edge, because the output latch opens only with SAE, then is unknown until the access time, and then
takes the word. Writes and idle cycles leave DOUT alone. The split is

    split = I_CELL_UA * T_OPEN_NS / C_BITLINE_FF - V_REFERENCE_MV

The first term is the fall of the line that the cell pulls, over the wordline's open time and not the window
to SAE, because WLEN falls at the SAE tap and SAE follows through the dummy wordline and ISO, so the bitlines
have stopped long before SAE. The reference line droops too while the wordline is open (38 to 51 mV over the corners), and
the second term takes that off.

An input that moves inside its setup or hold window, a CE, WE or address that is not 0 or 1, DIN not 0 or 1
in a cycle that may write, or a split below the 100 mV of the bitline split row makes DOUT (for a read) or
the addressed word (for a write, every word when the address is unknown) unknown. So does a cycle shorter
than `MIN_CYCLE_NS`, a high or low phase shorter than its least, and an unknown clock, which spoil the access
that the edge starts and a read still in flight. Each such event is printed with its time and cause and
counted in `violations`. A move counts only where it matters (DIN only in a cycle that may write, A and WE
only when CE may be high). `energy_pj` adds the read or write energy of each access and the leakage power
over time. Note that with a positive hold time, inputs driven at the same instant as the clock edge violate
hold, so a testbench must move them after the edge.

The parameters are read at elaboration from `ticsa_corner.svh` on the include path when `TICSA_CORNER` is
defined; the characterisation writes that file into its run folder. Without it the model takes the ss
figures given in its source.

### Characterisation

The command bench `model` (`benches/model.py`) simulates at each corner, through signoff's header and
netlist:

| Deck | Circuit | Gives |
|---|---|---|
| read | `benches/read.sp`, run 10 ns longer, with the macro supply current and every control, bit, data and sense line saved | transistor access and split (`benches/measure.py read`), control segments, the control lines for the sense deck, shortest cycle and least phases, energy and leakage |
| sense | two extracted slices with 16 cells per column and their output latches and DOUT loads, reading opposite values under the control lines replayed from the full read until they have recovered; a charge probe of 10 uA for 1 ns; two lone cells | sense and output segments of the later DOUT, bitline capacitance, reference fall, cell current, open time |
| registers | 16 kit registers on one buffered clock with their macro loads, data moved before (setup) and after (hold) the edge | setup and hold, searched in three-way steps between -0.5 and 1.5 ns |

The registers run beside the full read, so two ngspice processes run at once, and the sense deck follows the
full read. The first register deck holds the reference captures beside the lower probes of the first step.
Where every case passes there, the upper probes of that step cannot move the result and are left out. Setup is
the latest data change before the clock, and hold the earliest after it, that still gives the right Q with
clock-to-Q no more than 10% over its value with the data 1.5 ns from the edge, both at the pins after the bench
buffers. The bench then writes the parameter file, runs the model in Icarus (`benches/ticsa_model_tb.sv`, a
write and a read of both values at 200 MHz, or at the corner's shortest cycle where that is longer), and takes
the model's access and split from that run. Both are compared with the full read (rows `model_agreement` and
`model_split_agreement`).

### Figures

The figures below come from the model bench in the `.ci/run` of commit a468634 (see Results).

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Model against transistor access (%) | 0.430 | 0.478 | 0.236 | 0.686 | 0.342 |
| Model against transistor split (%) | 1.67 | 1.71 | 2.43 | 2.93 | 1.39 |
| Model access (ns) | 1.777 | 2.871 | 1.298 | 2.244 | 1.591 |
| Transistor access (ns) | 1.769 | 2.857 | 1.295 | 2.229 | 1.586 |
| Model split (mV) | 205.2 | 189.0 | 188.3 | 164.9 | 233.1 |
| Transistor split (mV) | 208.7 | 192.3 | 193.0 | 169.9 | 229.9 |
| CLK to WLEN (ns) | 0.690 | 1.095 | 0.523 | 0.856 | 0.626 |
| WLEN to wordline (ns) | 0.116 | 0.196 | 0.083 | 0.154 | 0.102 |
| Wordline to SAE (ns) | 0.741 | 1.197 | 0.533 | 0.930 | 0.673 |
| SAE to sense node (ns) | 0.060 | 0.111 | 0.033 | 0.096 | 0.035 |
| Sense node to DOUT (ns) | 0.169 | 0.272 | 0.125 | 0.209 | 0.156 |
| DOUT hold (ns) | 1.548 | 2.488 | 1.140 | 1.940 | 1.400 |
| Cell read current (uA) | 53.7 | 29.0 | 74.0 | 33.3 | 68.2 |
| Selected bitline (fF) | 53.6 | 55.5 | 52.0 | 53.7 | 53.7 |
| Reference fall (mV) | 46.2 | 41.1 | 44.9 | 38.0 | 51.4 |
| Wordline pulse at VDD/2 (ns) | 0.301 | 0.524 | 0.196 | 0.391 | 0.263 |
| Open time (ns) | 0.251 | 0.440 | 0.164 | 0.327 | 0.224 |
| Split, sense deck (mV) | 207.3 | 191.2 | 190.7 | 168.2 | 232.9 |
| Read energy (pJ) | 2.874 | 2.239 | 3.880 | 2.254 | 3.695 |
| Write energy (pJ) | 2.491 | 1.960 | 3.311 | 1.952 | 3.207 |
| Leakage (uA) | 0.127 | 0.054 | 6.047 | 0.064 | 1.371 |
| Pin setup (ns) | 0.062 | 0.102 | 0.056 | 0.090 | 0.068 |
| Pin hold (ns) | 0.044 | 0.122 | 0.022 | 0.092 | 0.017 |
| Register clock-to-Q (ns) | 0.337 | 0.566 | 0.225 | 0.423 | 0.282 |
| Shortest cycle (ns) | 2.988 | 4.364 | 2.411 | 3.443 | 2.884 |
| Least high phase (ns) | 0.260 | 0.420 | 0.183 | 0.318 | 0.221 |
| Least low phase (ns) | 0.433 | 0.611 | 0.371 | 0.486 | 0.427 |

The model's access and split lie within 0.69% and 2.93% of the full read at every corner. The
sense deck's split agrees with the full read within 1.5%. The shortest cycle at ss, 1.08 V, 125 C is
4.936 ns (`signoff sim signoff/ticsa.toml model --corner ss --at temp=125`, 2026-12-25), just
inside the self-test's 5 ns. At that crossing, 40 back-to-back random reads and writes (seed 17) at
4.936 ns read 0 errors in 136 bits with no wrong wordline and no DOUT move in a write, and a worst access of
2.887 ns (`signoff sim signoff/ticsa.toml short_cycle --corner ss --at vdd=1.08 --at temp=125`, 12 minutes,
outside CI).

## Self-test controller

`rtl/ticsa_bist.sv` runs March C- over all 32 words from the macro's clock at 200 MHz and holds the first
failing address and word for the chip. Its self-checking testbench runs it around the timed model with
faults written into the model's array (stuck-at, transition and neighbour coupling faults, at least one for
each March element that is the first to catch it), and a reset test in Icarus checks every output for x and z.
The stock OpenROAD flow routes it on sg13g2_stdcell with the slow and fast Liberty corners, a 5% derate and
port constraints from the macro's measured access, DOUT hold and pin setup and hold. `doc/selftest.md`
describes the controller, the benches, the constraints and the routed block.

## Results

The figures below come from the `.ci/run` made on a clean clone of commit a468634 with `../shared`
beside it and an empty HOME, started 2026-12-25 16:48 UTC. It took 74.2 minutes of wall time on 8 cores.
Every row of `signoff/ticsa.toml` was met but one, `fragment_mismatch`, whose second sample stopped on the
time step (see the design failures), so the macro's configuration ended SIGNOFF FAIL on that item alone. It
is now listed in `signoff/pending`, so that it stands open. `signoff/ticsa_slice.toml`
gave SIGNOFF PASS. Each planted fault failed its row: the write-enable fault `read_orders_ff`, the tenfold
bitline wire load `bitline_split_sf` and the early compare of the controller `selftest_bench`.

The table is the run's `spec/table.md` for the macro. In that configuration the column slice is extracted
from its layout (capacitance only) and every other leaf cell is simulated from its schematic with estimated
wire loads, which is why signoff marks the rows "on the schematic". So access, split, droop and the pattern
rows are on the extracted slice, the offset rows are wholly extracted, and supply current and leakage, which
the specification sets on the schematic, also include the extracted slice. The pattern rows count 512 bits
in each run, at every corner and in both mismatch samples, and the fragment rows 72, at every corner and in
the first mismatch sample. Both benches also count a wrong wordline and a DOUT bit moved in a write as errors. The model, self-test and flow rows are described in the datasheet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse over all 32 words at 100 MHz, typical | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Checkerboard and inverse over all 32 words at 100 MHz, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Checkerboard and inverse over all 32 words at 100 MHz, fixed-seed mismatch | at most 0 | 0 | bits | tt sample 1 | 0 | 0 | met on the schematic |
| Read access, clock edge to valid data | at most 4 | 2.8573 | ns | ss | 1.295 | 2.8573 | met on the schematic |
| Read access at typical, stretch | at most 2.5 | 1.7694 | ns | tt | 1.7694 | 1.7694 | met on the schematic (stretch) |
| Bitline differential at sense enable | at least 100 | 169.9 | mV | sf | 169.9 | 229.87 | met on the schematic |
| Largest bitline fall during a read, selected or half-selected | at most 40 | 20.865 | % of VDD | fs | 16.875 | 20.865 | met on the schematic |
| Sense amplifier input offset, sigma, no trim | at most 15 | 6.2934 | mV | ff, sigma of 30 samples | 5.8732 | 6.2934 | met |
| Sense amplifier input offset, sigma, stretch | at most 8 | 5.9975 | mV | tt, sigma of 30 samples | 5.9975 | 5.9975 | met (stretch) |
| Average supply current, 100 MHz read-write pattern, self-test logic excluded | at most 250 | 218.84 | uA | tt | 218.84 | 218.84 | met on the schematic |
| Standby leakage, clock stopped, wordlines low, precharge on | at most 10 | 5.8016 | uA | ff | 5.8016 | 5.8016 | met on the schematic |
| Timed model against transistor access time | at most 10 | 0.68605 | % | sf | 0.23553 | 0.68605 | met on the schematic |
| March C- controller, self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs left unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed self-test controller, router violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack at 200 MHz, slow and fast corners, 5% derate | at least 0 | 0.3781 | ns | tt | 0.3781 | 0.3781 | met |
| Hold slack, slow and fast corners, 5% derate | at least 0 | 0.0462 | ns | tt | 0.0462 | 0.0462 | met |
| Drawn column slice, reported and not bound | no limit | 163.21 | um2 | the bounding box of ticsa_slice | 163.21 | 163.21 | measured (stretch) |
| Timed model's bitline split at SAE against the transistor read | at most 10 | 2.9269 | % | sf | 1.3886 | 2.9269 | met on the schematic |
| Bit-order words at 100 MHz, then a March C- fragment at the 5 ns self-test clock, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bit-order words and the March C- fragment, fixed-seed mismatch | at most 0 |  | bits |  |  |  | not measured |
| Bitcell alone with its bitline load writes both values | at least 1 | 1 |  | sf | 1 | 1 | met on the schematic |
| Control pulses of reads, writes and idle cycles at the 5 ns clock, each recovered before the next edge | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Supplies ramped from 0 V with no initial condition, two words written and read back | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Precharge off before the wordline and before WDE after a change of column, ISO up before SAE, SAE off before ISO falls | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Orders of read_orders at the fast corner | at most 0 | 0 |  | ff | 0 | 0 | met on the schematic |
| Bitline differential at sense enable at sf | at least 100 | 169.9 | mV | sf | 169.9 | 169.9 | met on the schematic |
| Bitline differential at sense enable, fixed-seed mismatch | at least 100 | 137.48 | mV | sf sample 4 | 137.48 | 167.47 | met on the schematic |
| Read access, clock edge to valid data, fixed-seed mismatch | at most 4 | 2.2655 | ns | sf sample 4 | 2.2016 | 2.2655 | met on the schematic |
| Bitline differential at sense enable, fast process at 1.08 V and 125 C, fixed-seed mismatch | at least 100 | 134.33 | mV | ff vdd=1.08 sample 4 | 134.33 | 155.12 | met on the schematic |
| Read access, fast process at 1.08 V and 125 C, fixed-seed mismatch | at most 4 | 1.8034 | ns | ff vdd=1.08 sample 4 | 1.7543 | 1.8034 | met on the schematic |

The slice's own configuration, `signoff/ticsa_slice.toml`, passed in the same run (SIGNOFF PASS): DRC and
LVS of the slice and of two abutted slices, offset sigma 6.00 mV at tt, 5.95 mV at ss and 6.29 mV at ff
(30 samples each), no kit-rule violation, and the planted layout fault caught by LVS.

The table below gives each figure at every corner and at the two worst crossings, extracted and on the
schematic. Access, split and droop come from the read bench, offset sigma from 30 samples of the offset
bench, and pattern errors from the pattern bench (584 bits a run). The extracted corner figures are from the
CI run of c9fa77c, and the CI run of 6872428 gave the same access, split, droop and offset at every corner,
since its netlists are the same device for device and the read and offset decks did not change. The schematic corner figures are of commit 5fadd8f, before the slice was drawn, the
review repairs and the replica window: access, split, droop and offset from `signoff sim signoff/ticsa.toml
read offset` run on a checkout of 5fadd8f on 2026-12-25, and pattern errors from the CI run of commit
12f4f1f, whose circuit and pattern bench are those of 5fadd8f (5fadd8f changed documents, test inputs and
the current bench's averaging window). The crossing figures of the read and offset benches come from
`doc/crossings.rst`: extracted from its second set (commit d869fd0, whose circuit and read and offset decks
are those of c9fa77c, which changed only the pattern bench's solver options), and on the schematic from its
first set (commit 2175a53, after the SAE and column-select repairs but before the replica window). The
crossing pattern runs were made by `signoff sim signoff/ticsa.toml pattern --corner C --at ... --samples 0`
on a checkout of c9fa77c on 2026-12-25, with its time-outs doubled (0 errors in 584 bits at both; worst
access 2.875 ns at ss_hot and 1.763 ns at ff_low, 3,589 and 3,783 s of analysis). In the CI run of commit a468634 the read
bench gave the same access, split and droop at every corner, and the pattern read 0 errors in 512 bits and
the fragment 0 in 72 at every corner and in its first mismatch sample, while its second stopped on the
time step.

| Corner or crossing | Netlist | Access (ns) | Split at SAE (mV) | Droop (% of VDD) | Offset sigma (mV) | Pattern errors (bits) |
|---|---|---|---|---|---|---|
| tt | extracted | 1.769 | 208.7 | 20.18 | 6.00 | 0 |
| tt | schematic | 1.756 | 200.2 | 16.64 | 7.48 | 0 |
| ss | extracted | 2.857 | 192.3 | 20.40 | 5.95 | 0 |
| ss | schematic | 2.837 | 184.2 | 16.77 | 7.07 | 0 |
| ff | extracted | 1.295 | 193.0 | 16.87 | 6.29 | 0 |
| ff | schematic | 1.265 | 151.6 | 12.35 | 8.15 | 0 |
| sf | extracted | 2.229 | 169.9 | 17.60 | 5.87 | 0 |
| sf | schematic | 2.199 | 149.6 | 13.22 | 7.31 | 0 |
| fs | extracted | 1.586 | 229.9 | 20.86 | 6.23 | 0 |
| fs | schematic | 1.573 | 206.8 | 16.21 | 7.73 | 0 |
| tt, two mismatch samples | extracted | 1.755 and 1.761 (pattern) | | | | 0 and 0 |
| ss_hot: ss, 1.08 V, 125 C (slowest access, least recovery) | extracted | 2.885 | 186.0 | 19.61 | 6.07 | 0 |
| ss_hot | schematic | 2.844 | 171.8 | 15.61 | 7.20 | not run |
| ff_low: ff, 1.08 V, 125 C (least split) | extracted | 1.778 | 157.2 | 16.50 | 6.11 | 0 |
| ff_low | schematic | 1.750 | 123.3 | 11.26 | 7.72 | not run |

Against the schematic of 5fadd8f, access is 0.7 to 2.4% longer and the droop 3.5 to 5.2 points of VDD
deeper. Besides the extracted data lines and sense nodes (6.4 to 6.7 fF each against the estimates of 5 and
1 fF), the review repairs changed the control timing in between, and these runs do not part the two. The
replica window, which came in after 5fadd8f, raised the split at every corner and crossing. The drawn slice
keeps the latch sizes of 5fadd8f (MN1 and MN2 4 um by 0.25 um in 4 fingers each), yet its offset sigma is
1.1 to 1.9 mV lower at every corner and crossing. Which part of the extraction lowers it (the sense nodes'
6.4 fF against 1 fF, or the drawn diffusion areas) was not measured.

Other figures:

| Figure | Schematic | Extracted slice, c9fa77c |
|---|---|---|
| Split, 10 mismatch samples at sf | not run | 127.7 mV least |
| Split, 10 mismatch samples at ff, 1.08 V, 125 C | not run | 128.4 mV least |
| Supply current at tt | 198.6 uA (`signoff sim` at tt on commit 416216f, whose circuit and current bench are those of 5fadd8f) | 218.8 uA |
| Standby leakage at ff | 5.52 uA (CI run of 12f4f1f) | 5.80 uA |

The spread of the split over the five corners is now 169.9 to 229.9 mV (1.35 times) against 149.5 to
206.8 mV before, and over the corners and crossings 157.2 to 246.5 mV (fs_cold). Under mismatch the least
split is 127.7 mV at sf and 128.4 mV at the crossing, both within 30 mV of the 100 mV row, with the window
spread and the sense amplifier's offset together. The replica line's swing of about 0.9 V per access adds
about 20 uA of supply current, still inside the 250 uA row.

The sense nodes and data lines of the read slice rise above VDD when ISO rises. The highest level in the
read bench is 1.419 V at ff (99 mV above its 1.32 V supply) and 1.415 V at fs, extracted (vmax_v of the read
bench in the CI run of c9fa77c). The kit's lv MOS model parameters give a maximum drain-source voltage of
1.5 V (SG13G2 device library, lv MOS parameter header), and the SG13G2 process specification rates the lv
devices for VGS up to 1.65 V at 125 C (sections 2.1 and 2.2), so the peak stays 81 mV under the lower of the
two.

The crossings of the specification's ranges are recorded in `doc/crossings.rst`.

The table below sets simulated figures against the plan's budgets.

| Quantity | Plan's budget | Simulated | Run |
|---|---|---|---|
| Bitline capacitance, half-selected | 20 to 30 fF | 21.0 fF | `bitline_cap` at tt, commit 12f4f1f (schematic) |
| Bitline capacitance, selected | 35 to 50 fF | 48.8 fF schematic, 49.2 fF extracted | `bitline_cap` at tt, commits 12f4f1f and a8d879a |
| Cell read current | 25 uA at sf, 60 to 90 uA at fs | 53.7 uA at tt, 33.3 uA at sf, 68.2 uA at fs | `bitcell_read`, commit 12f4f1f |
| Split at SAE | 150 mV or more at sf | 169.9 mV at sf | `read`, CI run of c9fa77c |
| Droop | 30% of VDD or less | 20.9% at fs | `read`, CI run of c9fa77c |
| Access, CLK to DOUT 50% | 1.0 ns at tt, 1.6 ns at ss and sf | 1.77 ns at tt, 2.86 ns at ss, 2.23 ns at sf | `read`, CI run of c9fa77c |
| Supply current at 100 MHz | 150 uA | 218.8 uA | `current`, CI run of c9fa77c |
| Standby leakage | 5 uA at ff | 5.80 uA | `leakage`, CI run of c9fa77c |
| Offset sigma, 30 samples | 11 mV | 6.0 mV at tt, 6.3 mV at ff | `offset`, CI run of c9fa77c |

Access is slower than the plan's budget because the control chain from CLK to SAE (register, SET and
wordline settling, split window, dummy wordline, then ISO and SAE) is longer than the plan allowed. It
still meets the 4.0 ns row at every corner and the 2.5 ns stretch row at tt. Supply current is over the
budget but inside the 250 uA row.

## Simulation cost

`.ci/run` prints the table below at its end (`doc/cost.py`, also `make cost`), from signoff's run folders. A
run's cost is the time from its command line to its last file, on one core, since every ngspice run is one
thread. The model bench runs its register decks beside its full read, so it holds two cores for part of its
time and its figure is low by that much. This table is from the `.ci/run` of commit a468634 on a clean
clone with `../shared` beside it and an empty HOME, on this machine's 8 cores, started
2026-12-25 16:48 UTC. It took 74.2 minutes of wall time and 523 CPU minutes (user time of
every process, as the shell's `times` gives it). Its one failure was the fragment's second mismatch sample,
which stopped on the time step (see the design failures) and is now listed in `signoff/pending`. From the
run's 52nd minute on, seven runs of a fragment deck with gear, tried and dropped, shared the machine, so
the benches that ran after that (timing, powerup, the read mismatch runs, the faults and the slice) read
long.

| Bench | Runs | CPU minutes | Longest run (min) |
|---|---|---|---|
| bitcell_write (ticsa) | 1 | 0.0 | 0.0 |
| current (ticsa) | 1 | 4.0 | 4.0 |
| flow (ticsa) | 1 | 2.3 | 2.3 |
| fragment (ticsa) | 7 | 47.6 | 8.5 |
| leakage (ticsa) | 1 | 1.0 | 1.0 |
| model (ticsa) | 5 | 17.6 | 3.9 |
| offset (ticsa) | 150 | 13.2 | 0.1 |
| pattern (ticsa) | 7 | 278.0 | 41.4 |
| powerup (ticsa) | 5 | 22.1 | 4.6 |
| read (ticsa) | 25 | 78.6 | 6.1 |
| selftest (ticsa) | 1 | 0.3 | 0.3 |
| timing (ticsa) | 50 | 89.2 | 2.4 |
| kit_rules (ticsa_slice) | 1 | 0.0 | 0.0 |
| kit_rules_pair (ticsa_slice) | 1 | 0.0 | 0.0 |
| offset (ticsa_slice) | 90 | 7.7 | 0.2 |
| read (fault array_bitline_wire_tenfold) | 1 | 2.6 | 2.6 |
| selftest (fault compare_one_cycle_early) | 1 | 0.2 | 0.2 |
| read (fault write_enable_on_set_tap) | 1 | 2.4 | 2.4 |
| all runs | | 566.7 | |

| Phase | Wall minutes |
|---|---|
| build and unit tests | 0.3 |
| macro rows | 70.2 |
| macro faults | 2.7 |
| slice configuration | 1.1 |
| whole run | 74.2 |

The seven pattern runs start first, because the locked rows come first, and hold seven cores for most of
the run. Every other bench shares the eighth core until they end. The pattern runs and the total CPU time
both set the length of CI, which is over the 45 minutes and 300 CPU minutes that we aimed at (listed in
`signoff/pending` as `ci_time`). The `.ci/run` of commit 6872428 took 94 minutes on this machine. The model of the kit's MOS devices takes over 90% of every run's analysis
time, and with all eight cores busy a Newton iteration of the whole macro takes about 35 ms, against about
23 ms with the machine quiet.

Each lever was measured on one bench at one corner before the whole run, on this machine on 2026-12-25,
with other runs sharing it, so the paired figures (iterations, or two decks run side by side) compare and
the wall times only roughly. The design failures give the figures before and after.

| Lever | Bench | Before | After | Figures |
|---|---|---|---|---|
| Trapezoidal with a 200 ps largest step in place of 50 ps, at reltol=5e-4 | pattern | 10,675 iterations in the first 150 ns at tt at 50 ps; a whole run at tt 63.5 minutes with nine runs on the machine | 7,538 at the default reltol (29% fewer), 20% more at 5e-4; whole runs 37 to 41 minutes in CI | errors unchanged, printed access up to 4% late |
| Bit order and March fragment in a bench of their own | pattern, fragment | 1,415 ns a pattern run | 1,291 ns, and a fragment run of 11,389 iterations at tt | no CPU saved, the longest run 10% shorter |
| Operating point straight to gmin stepping (`noopiter`) | read, current, leakage, pattern, fragment | 97.7 s, 355 iterations to the first step of the read | 66.1 s, 254 | every node equal to 10 digits |
| Read deck from 76 to 58 ns (first edge at 2 ns, closing idle cycle left out) | read | 286.8 s, 5,923 iterations at tt | 205.0 s, 4,805 (29% less) | every figure equal |
| Timing deck from 66 to 56 ns (first edge at 5 ns, closing idle cycle 5 ns) | timing | 6,722 points | 5,722 (15% fewer) | every figure equal |
| Timing bench at a 20 ps largest step in place of 10 ps | timing | 124 s at ff | about half | orders within 3.5 ps |
| Model bench without its control deck, and with one register deck fewer | model | 472 s at tt | 323 s (about a third less, of which the shorter read gives half) | segments within 0.2 ps |
| Faults aimed at one-corner rows of the read bench | faults | 5 read runs a fault | 1, and the faults take 2.7 minutes of the run | each fault still fails its row |
| Pattern runs first and alone on their cores | all | already so, the locked rows come first | | |
| Saving only the nodes that the measures read | all | already so in every deck | | |
| Looser tolerances (reltol 2e-3 or 5e-3, trtol 20) | pattern | 2,516 iterations in 52 ns | 2,053 to 2,227 | not taken, wordline edges 270 to 320 ps late |

The pattern deck takes trap with a 200 ps largest step at reltol=5e-4, the fragment deck trap with 50 ps at
reltol=5e-4, and every other deck gear with 50 ps (the timing bench 20 ps). On the read bench we tried two
settings at every corner, on the netlists of commit 5fadd8f (schematic slice), against gear with a 50 ps
largest step. A run with a 10 ps largest step at sf and fs serves as the reference. Figures are access (ns),
split (mV) and CPU seconds of one `signoff sim signoff/ticsa.toml read --corner C` run, on the faster machine.

| Setting | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| gear, 50 ps (present) | 1.756, 200.2, 140 s | 2.837, 184.2, 103 s | 1.265, 151.6, 125 s | 2.199, 149.6, 131 s | 1.573, 206.8, 108 s |
| trap, 50 ps | 1.750, 198.7, 127 s | 2.794, 186.7, 102 s | 1.299, 179.1, 114 s | 2.172, 158.7, 127 s | 1.577, 235.3, 98 s |
| gear, 200 ps | 1.746, 193.7, 131 s | 2.856, 184.5, 108 s | 1.269, 154.3, 86 s | 2.207, 158.1, 99 s | 1.559, 209.9, 84 s |
| gear, 10 ps (reference) | | | | 2.148, 155.4, 312 s | 1.531, 213.5, 285 s |

The trapezoidal method moved access by up to 2.7% (ff) and the split by up to 18% (ff), so the read bench
keeps gear with a 50 ps largest step. Against the 10 ps reference, that setting reads access 2 to 3% long
and the split 4 to 6 mV short, so its figures err on the safe side.

## Using it

The macro netlist is `spice/ticsa.spice` (subcircuit `ticsa`), with `spice/ticsa_array.spice`. The column
slice `ticsa_slice` comes from its layout, extracted by `signoff`, and `spice/ticsa_slice.spice` is its
schematic for LVS. Leaf cells are xschem schematics in `xschem/`, netlisted by `make`. The slice's layout
needs Magic, and the kit-rule script the `klayout` Python module.

| Command | What it does |
|---|---|
| `make` | Builds the netlists, the generated stimulus and the slice layout (into `build/`) |
| `make sim` | Builds everything and runs the pattern bench on the whole macro at typical |
| `make test` | What CI runs: the build, unit tests, then `signoff run` on each configuration in `signoff/` |
| `make crossings` | Runs the shortest bench of each block at the crossings of the supply, temperature and passive ranges and writes `doc/crossings.rst` (about an hour of CPU, outside CI) |
| `make plot` | Redraws `doc/ticsa_slice.png` from the slice's GDS |
| `make selftest` | Runs the self-checking testbench and the reset test of the March C- controller (`benches/selftest.py`) |
| `make flow` | Runs the OpenROAD flow of the controller into `build/flow`, and `make flow-plot` redraws `doc/ticsa_bist.png` from it |
| `make leakage-sweep` | Runs the leakage bench at tt and ff from -40 to 125 C (outside CI) |
| `make cost` | Prints the cost table below (runs, CPU minutes and longest run of each bench, wall time of each phase) from the run folders of the last `.ci/run` |
| `make plots` | Redraws the datasheet's plots from the signoff run folders under `RUNS` (default `build/signoff`) and the leakage sweep; needs matplotlib |

`signoff` is the project's sign-off tool and must be on the PATH. Its last line is the verdict, and only
SIGNOFF PASS is signed off. Everything that is not met or not built yet is listed with its reason in
`signoff/pending`, which CI prints.

## Files

| Path | Content |
|---|---|
| `xschem/` | Leaf cells, wired schematics with the reason for each size beside its device. The timing block `ticsa_timing` is a top over seven child cells (`ticsa_timing_*`: one-shot, chain front, split window, chain back, dummy wordline, access and wordline enables, isolation, sense and write enables) |
| `spice/` | Array (written by `gen_array.py`), column slice and macro netlists, and the two-slice schematic for the abutment check |
| `layout/` | Magic scripts of the slice and of two abutted slices, the kit-rule measurement and the plot script |
| `benches/` | ngspice decks, the access sequences and stimulus they use (`sequence.py`, which writes the `*_stimulus.spice` files), the measurements (`measure.py`), the model's characterisation (`model.py`) and its Icarus testbench, and the crossings runner (`crossings.py` with its corners in `crossings.toml`) |
| `signoff/` | Sign-off configurations of the macro (kind models) and of the drawn slice (kind analog), the locked limits and the pending list |
| `doc/` | Datasheet (`datasheet.md`) with its plots and their generator (`plots.py`), the cost table's generator (`cost.py`), the self-test controller and its flow (`selftest.md`), design review table, design failures, the crossings record and the slice picture |
| `rtl/` | Timed model of the macro (`ticsa.sv`) and the March C- self-test controller (`ticsa_bist.sv`) |
| `flow/` | OpenROAD flow script of the controller, its SDC, flow settings and the timing check of the routed block |
| `tests/` | Unit tests of the measurements, the model bench, the self-test figures, the kit-rule script and the crossings report, the controller's testbench and reset test, and the planted faults (`tests/faults/`) |
