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
In a read, WLEN closes the wordline after a split window made of stages that copy the cell's access and
pull-down stack, and the same edge, passed through a dummy wordline, raises ISO and then SAE. The output
latch is open only while SAE is high. In a write, ISO rises with ACC and WDE one stage later, and the
wordline closes at a later tap. Precharge returns at END, and SAE and then ISO fall at RELEASE.

The following orders must hold at every corner and mismatch sample:

- registered CE, WE, DIN and A are stable before ACC rises, and the column select before the precharge
  enables follow ACC
- the selected column's precharge is off before any wordline rises, and every wordline is low before it
  turns back on
- ISO is up before WDE and before SAE
- the output latch has captured before SAE falls, and the data lines are near VDD before ISO falls
- the sense nodes are back near VDD and the chain has recovered before the next rising edge, also with the
  5 ns clock of the self-test

## Results

Figures are from the schematic (every block as transistors with estimated wire loads), from `signoff sim`
runs named in each row. The slice is not drawn yet, so no figure comes from an extracted layout.

RESULTS_TABLE

Simulated against the plan's budgets, at tt unless named (runs as above):

| Quantity | Plan's budget | Simulated | Run |
|---|---|---|---|
| Bitline capacitance, half-selected | 20 to 30 fF | 21.0 fF | `bitline_cap` at tt |
| Bitline capacitance, selected | 35 to 50 fF | 48.8 fF | `bitline_cap` at tt |
| Cell read current | 25 uA at sf, 60 to 90 uA at fs | 53.7 uA at tt, 33.3 uA at sf, 68.2 uA at fs | `bitcell_read` at tt, sf, fs |
| Split at SAE | 150 mV or more at sf | 184.6 mV at tt, 154.0 mV at sf | `read` at tt, sf |
| Droop | 30% of VDD or less | 15.2% at tt, 15.9% at fs | `read` at tt, fs |
| Access, CLK to DOUT 50% | 1.0 ns at tt, 1.6 ns at ss | 1.82 ns at tt, 3.04 ns at ss | `read` at tt, ss |
| Supply current at 100 MHz | 150 uA | 197 uA | `current` at tt |
| Standby leakage | 5 uA at ff | 5.5 uA | `leakage` at ff |
| Offset sigma | 11 mV | 7.5 mV at tt, 8.2 mV at ff (30 samples each) | `offset` at tt, ff |

Each run above is `signoff sim signoff/ticsa.toml BENCH --corner CORNER` on commit COMMIT_SIM. Access is
slower than the plan's budget because the chain from CLK to SAE takes 1.44 ns at tt (clock-to-Q 0.20, SET
and wordline settling 0.41, split window 0.24, dummy wordline 0.17, ISO and SAE 0.42), against 0.8 ns in
the plan. It still meets the 4.0 ns row at every corner and the 2.5 ns stretch row at tt. Supply current
is over the budget but inside the 250 uA row.

## Simulation cost

The pattern deck holds 2,807 MOS devices (2,727 in the macro, the rest in the bench's buffers and DOUT
loads), counted through the netlist hierarchy. One pattern run at tt (147 cycles, 1.43 us) took 109,724
transient iterations, about 746 per cycle, and 2,385 s of analysis time, about 40 CPU minutes (ngspice's
rusage, `signoff sim signoff/ticsa.toml pattern --corner tt` on commit COMMIT_SIM, with six other runs on
the same machine). That is the plan's estimate of 40 minutes at tt. The cost is set mostly by the 50 ps
largest step, not by switching, so the other corners cost about the same (the ss, sf, fs and ff runs
finished within 10 minutes of each other).

CI_TIME

## Using it

The macro netlist is `spice/ticsa.spice` (subcircuit `ticsa`), with `spice/ticsa_array.spice` and
`spice/ticsa_slice.spice`. Leaf cells are xschem schematics in `xschem/`, netlisted by `make`.

| Command | What it does |
|---|---|
| `make sim` | Builds the netlists and runs the pattern bench on the whole macro at typical |
| `make test` | What CI runs: netlists, unit tests, then `signoff run` on each configuration in `signoff/` |

`signoff` is the project's sign-off tool and must be on the PATH. Its last line is the verdict, and only
SIGNOFF PASS is signed off. Everything that is not met or not built yet is listed with its reason in
`signoff/pending`, which CI prints.

## Files

| Path | Content |
|---|---|
| `xschem/` | Leaf cells. `gen_column_cells.py` and `gen_timing.py` write the column cells and the timing block from their size tables, and the bitcell, predecoder and wordline driver are drawn by hand |
| `spice/` | Array (written by `gen_array.py`), column slice and macro netlists |
| `benches/` | ngspice decks, the access sequences and stimulus they use (`sequence.py`, which writes the `*_stimulus.spice` files), and the measurements (`measure.py`) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and design failures |
| `tests/` | Unit tests of the measurements and the generators |
