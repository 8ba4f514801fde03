# Ticsa

Ticsa is a synchronous single-port SRAM macro of 32 words by 8 bits on IHP SG13G2, built at transistor level
for the scratchpad of an inference accelerator. It runs from one supply of 1.08 to 1.32 V over -40 to 125 C,
and a read is specified to give valid data within 4 ns of the rising clock edge at every corner.

Its sense amplifier is isolated from the bitlines. A PMOS isolation pair cuts the cross-coupled latch and its
NMOS tail off from the data lines as the latch fires, so the cells never see the latch, and the same
sense-enable edge has already closed the wordline, so the bitlines stop near VDD.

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
simulated extracted (capacitance only) in every macro bench. It is 5.8 um wide and 28.1 um tall
(163.2 um2). The N-wells run 0.3 um past each edge and merge with the neighbour's, so eight slices abut on
a 5.2 um pitch (146.3 um2 each). The bitlines enter at the top on the column pitch, and the controls and
supplies run across the slice on metal so that neighbours connect by abutment. `ticsa_slice_pair` places
two slices side by side and passes DRC and LVS in `signoff/ticsa_slice.toml`.

![Drawn column slice](doc/ticsa_slice.png)

The latch NMOS pair (MN1 and MN2, 4 um over 4 fingers each) is laid out in two rows of interleaved fingers,
ABBA over BAAB, with shorted dummies at the ends, so the pair is common-centroid and crossed. The PMOS latch
pair and the isolation pair are mirror images, and DL and DLB are routed as mirror images. The crossed rows
make SA and SAB point-symmetric rather than mirrored, so ground shields above and below the latch and a
ground twin of the DIN strap balance their wiring. With no mismatch the extracted slice has 0.06 mV of offset, the same as
the schematic. The extracted wire capacitance of the internal nets, from `signoff extract
signoff/ticsa_slice.toml ticsa_slice`, replaces the schematic's estimates:

| Net | Extracted | Estimate before the layout |
|---|---|---|
| DL | 6.61 fF | 5 fF |
| DLB | 6.70 fF | 5 fF |
| SA | 6.40 fF | 1 fF |
| SAB | 6.43 fF | 1 fF |

DL and DLB differ by 1.4% and SA and SAB by 0.34%. Our own script `layout/kit_rules.py` measures two of the
PDK's rules on the slice and on the abutted pair (rows `kit_rules_slice` and `kit_rules_slice_pair`). The
farthest N+ area lies 3.58 um from a substrate tie (LU.b allows 20 um), and no line is wide enough for the
wide-metal spacing rules to apply, which the script reports as such.

## Results

Every figure below is from the schematic, with every block as transistors and estimated wire loads. The
slice is not drawn yet, so no figure comes from an extracted layout, although the specification sets several
rows on extracted transistors. The table is `spec/table.md` of the `signoff run signoff/ticsa.toml` that
`.ci/run` made on a clean clone of commit 12f4f1f (verdict SIGNOFF OPEN, every open item listed in
`signoff/pending`). Worst is the worst corner or mismatch sample of the row. The supply current row was made
with an averaging window that ran 1 ns into the idle time after the last cycle. The window now ends with the
last cycle, and `signoff sim signoff/ticsa.toml current --corner tt` on commit 416216f gives 198.6 uA. The
pattern rows also count the bit-order words (0x0F, 0x33 and 0x55) and the March fragment at 5 ns, 584 bits
in all at every corner, with no wordline error and no DOUT bit moved in a write.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse over all 32 words at 100 MHz, typical | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Checkerboard and inverse over all 32 words at 100 MHz, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Checkerboard and inverse over all 32 words at 100 MHz, fixed-seed mismatch | at most 0 | 0 | bits | tt sample 1 | 0 | 0 | met on the schematic |
| Read access, clock edge to valid data | at most 4 | 2.8365 | ns | ss | 1.2648 | 2.8365 | met on the schematic |
| Read access at typical, stretch | at most 2.5 | 1.7562 | ns | tt | 1.7562 | 1.7562 | met on the schematic (stretch) |
| Bitline differential at sense enable | at least 100 | 149.55 | mV | sf | 149.55 | 206.82 | met on the schematic |
| Largest bitline fall during a read, selected or half-selected | at most 40 | 16.773 | % of VDD | ss | 12.348 | 16.773 | met on the schematic |
| Sense amplifier input offset, sigma, no trim | at most 15 | 8.1532 | mV | ff, sigma of 30 samples | 7.0721 | 8.1532 | met on the schematic |
| Sense amplifier input offset, sigma, stretch | at most 8 | 7.4849 | mV | tt, sigma of 30 samples | 7.4849 | 7.4849 | met on the schematic (stretch) |
| Average supply current, 100 MHz read-write pattern, self-test logic excluded | at most 250 | 196.18 | uA | tt | 196.18 | 196.18 | met on the schematic |
| Standby leakage, clock stopped, wordlines low, precharge on | at most 10 | 5.5195 | uA | ff | 5.5195 | 5.5195 | met on the schematic |
| Timed model against transistor access time | at most 10 |  | % |  |  |  | not measured |
| March C- controller, self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs left unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Routed self-test controller, router violations | at most 0 |  |  |  |  |  | not measured |
| Setup slack at 200 MHz, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Drawn column slice, reported and not bound | no limit |  | um2 |  |  |  | not measured (stretch) |
| Bitcell alone with its bitline load writes both values | at least 1 | 1 |  | sf | 1 | 1 | met on the schematic |
| Control pulses of reads, writes and idle cycles at the 5 ns clock, each recovered before the next edge | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |

The table below sets simulated figures against the plan's budgets. Each names its run.

| Quantity | Plan's budget | Simulated | Run |
|---|---|---|---|
| Bitline capacitance, half-selected | 20 to 30 fF | 21.0 fF | `bitline_cap` at tt (a) |
| Bitline capacitance, selected | 35 to 50 fF | 48.8 fF | `bitline_cap` at tt (a) |
| Cell read current | 25 uA at sf, 60 to 90 uA at fs | 53.7 uA at tt, 33.3 uA at sf, 68.2 uA at fs | `bitcell_read` (a) |
| Split at SAE | 150 mV or more at sf | 200.2 mV at tt, 149.5 mV at sf | `read` (b) |
| Droop | 30% of VDD or less | 16.6% at tt, 16.2% at fs, 16.8% at ss | `read` (b) |
| Access, CLK to DOUT 50% | 1.0 ns at tt, 1.6 ns at ss and sf | 1.76 ns at tt, 2.84 ns at ss, 2.20 ns at sf | `read` (b) |
| Supply current at 100 MHz | 150 uA | 198.6 uA | `current` at tt, commit 416216f |
| Standby leakage | 5 uA at ff | 5.52 uA | `leakage` at ff (b) |
| Offset sigma, 30 samples | 11 mV | 7.5 mV at tt, 8.2 mV at ff | `offset` (b) |

(a) `signoff sim signoff/ticsa.toml BENCH --corner CORNER` on commit 12f4f1f, because no row uses these
benches. (b) The CI run named above.

Access is slower than the plan's budget because the control chain from CLK to SAE (register, SET and
wordline settling, split window, dummy wordline, then ISO and SAE) is longer than the plan allowed. It
still meets the 4.0 ns row at every corner and the 2.5 ns stretch row at tt. Supply current is over the
budget but inside the 250 uA row, and the split at sf is 0.5 mV under the plan's 150 mV target and well
over the 100 mV row.

## Simulation cost

The pattern deck holds 2,807 MOS devices (2,727 in the macro, the rest in the bench's buffers and DOUT
loads), counted through the netlist hierarchy. In the CI run named above, the pattern run at tt (147 cycles,
1.43 us) took 109,764 transient iterations, about 747 per cycle, and 1,975 s of analysis time, about 33 CPU
minutes (ngspice's rusage in its log). The plan estimated 40 minutes. The cost is set mostly by the 50 ps
largest step rather than by switching, so the other corners cost about the same (1,926 to 2,080 s).

The whole `.ci/run` took 2,101 s (35 minutes) on 8 cores, against the plan's estimate of 75 minutes and
over the 30 minutes that CI aims at. The seven pattern runs (five corners and two mismatch samples) run
side by side and set that time. The pattern bench's run limit is 90 minutes.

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

`signoff` is the project's sign-off tool and must be on the PATH. Its last line is the verdict, and only
SIGNOFF PASS is signed off. Everything that is not met or not built yet is listed with its reason in
`signoff/pending`, which CI prints.

## Files

| Path | Content |
|---|---|
| `xschem/` | Leaf cells. `gen_column_cells.py` and `gen_timing.py` write the column cells and the timing block from their size tables, and the bitcell, predecoder and wordline driver schematics are written by hand |
| `spice/` | Array (written by `gen_array.py`), column slice and macro netlists, and the two-slice schematic for the abutment check |
| `layout/` | Magic scripts of the slice and of two abutted slices, the kit-rule measurement and the plot script |
| `benches/` | ngspice decks, the access sequences and stimulus they use (`sequence.py`, which writes the `*_stimulus.spice` files), the measurements (`measure.py`), and the crossings runner (`crossings.py` with its corners in `crossings.toml`) |
| `signoff/` | Sign-off configurations of the macro (kind models) and of the drawn slice (kind analog), the locked limits and the pending list |
| `doc/` | Design review table, design failures, the crossings record and the slice picture |
| `tests/` | Unit tests of the measurements, the kit-rule script, the crossings report and the generators, and the planted faults (`tests/faults/`) |
