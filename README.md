# Ticsa

Ticsa is a synchronous single-port SRAM macro of 32 words by 8 bits on IHP SG13G2, built at transistor level
for the scratchpad of an inference accelerator. It runs from one supply of 1.08 to 1.32 V over -40 to 125 C,
and a read gives valid data within 4 ns of the rising clock edge at every corner.

The sense amplifier is isolated from the bitlines. A PMOS isolation pair cuts the cross-coupled latch and its
NMOS tail off from the data lines as the latch fires, so the cells never see the latch, and the wordline has
already closed when it fires, so the bitlines stop near VDD.

The column slices and the bitcell are drawn in Magic, and the 16 x 16 array is tiled from the cell with its
edge rows and checked against two slices. Every macro bench simulates the slices and all 256 cells as
extracted from their layouts, and the rest of the macro from its schematics.

The integrator's documents are the datasheet (`doc/datasheet.md`) and the note on the March C- self-test
controller (`doc/selftest.md`). The design notes (`doc/design.md`) cover the circuit, the drawn slice, the
timed model's characterisation and the benches. The full sign-off results are in `doc/results.md`.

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
     |         | 16 x 16 6T array, drawn |   |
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

## Layout

The bitcell is 2.6 um by 2.495 um (6.49 um2 a bit), and the 16 x 16 array with its edge rows and supply
buses 43.1 um by 40.7 um. On the eight slices the array and column circuits take 2,957 um2 (11.6 um2 a bit).
The datasheet gives the extracted loads.

![Drawn bitcell](doc/ticsa_bitcell.png)

![Array corner on two slices](doc/ticsa_array_corner.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK | in | Clock; the rising edge starts an access, the falling edge starts nothing |
| CE | in | Access enable, sampled on the rising edge; 0 gives an idle cycle |
| WE | in | 1 for a write, 0 for a read, sampled on the rising edge |
| A[4:0] | in | Word address, sampled on the rising edge; A[0] selects the column of each pair, A[4:1] the row |
| DIN[7:0] | in | Write data, sampled on the rising edge |
| DOUT[7:0] | out | Read data, held until the next read; a write or an idle cycle leaves it unchanged |
| VDD, VSS | supply | One supply for array and periphery |

## Results

The main figures, worst over the five corners. Every row of the specification and its full table are in
`doc/results.md`, generated from the same run.

| Figure | Limit | Worst | Where | Source | Run |
|---|---|---|---|---|---|
| Read access, CLK to DOUT | at most 4.0 ns | 2.826 ns | ss | extracted slice and cells in the macro | CI 0397b5c |
| Read access at typical (stretch) | at most 2.5 ns | 1.757 ns | tt | extracted slice and cells in the macro | CI 0397b5c |
| Bitline differential at SAE | at least 100 mV | 157.2 mV | sf | extracted slice and cells in the macro | CI 0397b5c |
| Bitline differential, 10 mismatch samples | at least 100 mV | 126.8 mV | ff, 1.08 V, 125 C | extracted slice and cells in the macro | CI 0397b5c |
| Bitline droop in a read | at most 40% of VDD | 20.3% | ss | extracted slice and cells in the macro | CI 0397b5c |
| Sense amplifier offset sigma, 30 samples | at most 15 mV | 6.34 mV | ff | extracted slice and cells, timing block's edges | CI 0397b5c |
| Checkerboard and inverse at 100 MHz | 0 errors | 0 of 512 bits | every corner, 2 samples | extracted slice and cells in the macro | CI 0397b5c |
| Supply current at 100 MHz | at most 250 uA | 215.6 uA | tt | extracted slice and cells in the macro | CI 0397b5c |
| Standby leakage | at most 10 uA | 5.80 uA | ff, 1.32 V, 125 C, clock stopped low or high | extracted slice and cells in the macro | CI 0397b5c |
| Timed model against transistor access | at most 10% | 0.75% | sf | model | CI 0397b5c |
| Self-test controller, setup and hold slack at 200 MHz | at least 0 ns | 0.378, 0.046 ns | slow, fast | routed | CI 0397b5c |

## Simulation cost

`.ci/run` prints this table at its end (`doc/cost.py`, also `make cost`) from signoff's run folders. A run's
cost is the time from its command line to its last file on one core, since every ngspice run is one thread.
The model bench runs two decks side by side for part of its time, so its figure is low by that much.

| Bench | Runs | CPU minutes | Longest run (min) |
|---|---|---|---|
| bitcell_write (ticsa) | 1 | 0.0 | 0.0 |
| current (ticsa) | 1 | 5.3 | 5.3 |
| flow (ticsa) | 1 | 3.1 | 3.1 |
| fragment (ticsa) | 7 | 47.5 | 7.5 |
| leakage (ticsa) | 1 | 2.2 | 2.2 |
| model (ticsa) | 5 | 22.0 | 4.6 |
| offset (ticsa) | 150 | 32.6 | 0.3 |
| pattern (ticsa) | 7 | 281.1 | 41.6 |
| powerup (ticsa) | 5 | 11.1 | 2.3 |
| read (ticsa) | 29 | 76.2 | 3.6 |
| selftest (ticsa) | 1 | 0.5 | 0.5 |
| timing (ticsa) | 50 | 59.8 | 1.4 |
| array_loads (ticsa_bitcell) | 1 | 0.0 | 0.0 |
| hold (ticsa_bitcell) | 5 | 0.1 | 0.0 |
| kit_rules_array (ticsa_bitcell) | 1 | 0.0 | 0.0 |
| kit_rules_junction (ticsa_bitcell) | 1 | 0.0 | 0.0 |
| kit_rules (ticsa_slice) | 1 | 0.0 | 0.0 |
| kit_rules_pair (ticsa_slice) | 1 | 0.0 | 0.0 |
| offset (ticsa_slice) | 90 | 6.1 | 0.1 |
| selftest (fault compare_one_cycle_early) | 1 | 0.2 | 0.2 |
| read (fault neighbour_coupling_in_attofarads) | 1 | 2.3 | 2.3 |
| read (fault write_enable_on_set_tap) | 1 | 2.2 | 2.2 |
| all runs | | 552.3 | |

| Phase | Wall minutes | Run |
|---|---|---|
| build and unit tests | 0.5 | CI 0397b5c, started 2026-12-26 03:31 UTC |
| macro rows | 68.4 | CI 0397b5c, started 2026-12-26 03:31 UTC |
| macro faults | 2.3 | CI 0397b5c, started 2026-12-26 03:31 UTC |
| bitcell configuration | 0.3 | CI 0397b5c, started 2026-12-26 03:31 UTC |
| slice configuration | 0.9 | CI 0397b5c, started 2026-12-26 03:31 UTC |
| whole run | 72.4 | CI 0397b5c, started 2026-12-26 03:31 UTC |

The run was made on a clean clone with `../shared` beside it and an empty HOME, alone on this machine's 8
cores, and took 72 minutes of wall time and 551 CPU minutes (user time of every process, from
the shell's `times`). The seven pattern runs start first and hold seven cores for about 40 minutes each, and
every run is CPU-bound, so the wall time follows the total CPU time. Both are over the 45 minutes and 300 CPU
minutes aimed at, and `ci_time` stands in `signoff/pending`. Against the last run with schematic cells
(73 minutes and 555 CPU minutes) the total is about the same: the 21 capacitors of each extracted cell make
the pattern runs 7% dearer (281 against 263 CPU minutes), and holding one .ic node a cell saves about as much
in the operating points of the other decks. The kit's MOS model takes over 90% of every run's analysis time.
In this run the macro's and the slice's configurations gave SIGNOFF PASS, and the bitcell's SIGNOFF OPEN on
its one open row, the wordline wire. The levers that we measured, with their savings, are in the design notes
(Simulation cost).

## Running and testing

| Command | What it does |
|---|---|
| `make` | Builds the netlists, the generated stimulus and the layouts (slice, bitcell, array, junction) into `build/` |
| `make sim` | Runs one read of the macro at typical (about 3 minutes on one core), prints the access, the split at SAE and the words read, and draws the read into `build/sim/read_tt.png` |
| `make test` | What CI runs: the build, the unit tests, then `signoff run` on each configuration in `signoff/` |
| `make unit` | The unit tests alone (`python3 -m pytest -q tests`) |
| `make selftest` | The self-checking testbench and reset test of the self-test controller |
| `make flow` | The OpenROAD flow of the self-test controller into `build/flow` |
| `make crossings` | The shortest bench of each block at the crossings of the supply, temperature and passive ranges, written to `doc/crossings.rst` (about an hour of CPU, outside CI) |
| `make leakage-sweep` | Standby leakage at tt and ff from -40 to 125 C (outside CI) |
| `make plots`, `make plot` | The datasheet's plots from a run folder, and the layout pictures from their GDS |
| `make cost` | The cost table above, from the run folders of the last `.ci/run` |
| `python3 doc/results.py RUNS --commit HASH --date DATE` | Writes `doc/results.md`, the full sign-off table with the source of each row and the open items, from the run folder of a whole `.ci/run` on that commit |

CI runs `.ci/run`, which installs what it needs and calls `make test`. `signoff/pending` lists, with its
reason, every figure not met and every part not built yet, and CI prints it.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: runs every bench at every corner and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with the kit's OSDI models | Every transistor bench |
| xschem | Netlists of the leaf cells |
| Magic and netgen | Layout, extraction, DRC and LVS of the column slice, the bitcell, the array and the junction |
| Python 3 with numpy, pytest and the `klayout` module | Measurements, generators, kit-rule script, unit tests |
| Icarus Verilog and Verilator | The timed model and the self-test controller's testbenches |
| Yosys and OpenROAD (the kit's stock flow) | The self-test controller's flow |
| matplotlib | The plots of `make sim` and `make plots` (`pip install matplotlib`) |

## Files

| Path | Content |
|---|---|
| `xschem/` | Leaf cells, wired schematics with the reason for each size beside its device; `ticsa_timing` is a top over seven child cells |
| `spice/` | Array netlists (written by `gen_array.py`: the macro's, with the loads that the extracted cell leaves out, and the cells alone for LVS), column slice and macro netlists, and the two-slice and junction netlists for the abutment checks |
| `layout/` | Magic scripts of the slice, two abutted slices, the bitcell, the array with its edge rows and the junction; the kit-rule and array-load scripts and the plot script |
| `benches/` | ngspice decks, the access sequences (`sequence.py`), the measurements (`measure.py`), the model's characterisation (`model.py`) and its Icarus testbench, and the crossings runner (`crossings.py`) |
| `benches/stimulus/` | Stimulus and initial states written by `sequence.py` (`make regenerate`) |
| `signoff/` | Sign-off configurations of the macro (kind models), of the drawn slice and of the drawn bitcell and array (kind analog), the locked limits and the pending list |
| `rtl/` | Timed model of the macro (`ticsa.sv`) and the March C- self-test controller (`ticsa_bist.sv`) |
| `flow/` | OpenROAD flow script of the controller, its SDC and settings |
| `doc/` | Datasheet, design notes, results page and its generator, cost table generator, self-test note, design review, design failures, crossings record, plots and their generators |
| `tests/` | Unit tests of the measurements and generators, the controller's testbench and reset test, and the planted faults (`tests/faults/`) |
