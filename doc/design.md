# Ticsa design notes

These notes describe how the macro works and how it is verified, for the designers who change it. The
integrator's view is the datasheet, and the full sign-off table is the results page.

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

| Order | Checked by |
|---|---|
| Registered CE, WE, DIN and A stable before ACC rises, and the column select before the precharge enables follow ACC | pin setup and hold of the model bench; timing bench, with a change of column |
| The selected column's precharge off before any wordline rises and before WDE | read bench (`read_orders` and its mismatch, crossing and slow-clock rows); timing bench |
| Every wordline low before ISO and SAE rise | read bench |
| ISO up before SAE (WDE is gated by ISO) | read bench; timing bench |
| SAE off before ISO falls | read bench; timing bench |
| The data lines back near VDD before ISO falls | read bench |
| Written cell flipped before its wordline falls | read bench (`write_margin` rows) |
| The sense nodes back near VDD and the chain recovered before the next rising edge, also at the 5 ns clock | timing bench (`timing_mismatch`); model bench (shortest cycle) |

The control signals as equations of the chain's taps are given in the datasheet (Control signals).

## Column slice

The column slice is drawn in Magic by `layout/ticsa_slice.tcl` from the PDK's device generators and is
simulated extracted (capacitance only) in every macro bench. The N-wells run 0.3 um past each edge and merge
with the neighbour's, so eight slices abut on a 5.2 um pitch. The bitlines enter at the top on the column
pitch, and the controls and supplies run across the slice on metal so that neighbours connect by abutment.
`ticsa_slice_pair` places two slices side by side and passes DRC and LVS in `signoff/ticsa_slice.toml`.

![Drawn column slice](ticsa_slice.png)

The latch NMOS pair (MN1 and MN2, 4 um over 4 fingers each) is laid out in two rows of interleaved fingers,
ABBA over BAAB, with shorted dummies at the ends, so the pair is common-centroid and crossed. The PMOS latch
pair and the isolation pair are mirror images, and DL and DLB are routed as mirror images. The crossed rows
make SA and SAB point-symmetric rather than mirrored, so ground shields above and below the latch and a
ground twin of the DIN strap balance their wiring.

| Figure | Value | Source | Run |
|---|---|---|---|
| Slice outline | 5.8 um by 28.1 um, 163.2 um2 | layout | slice area row, CI c9fa77c |
| Slice on the abutment pitch | 5.2 um by 28.1 um, 146.3 um2 | layout | |
| Offset with no mismatch, tt | 0.06 mV extracted, 0.06 mV schematic | extracted, schematic | `signoff sim signoff/ticsa_slice.toml offset --corner tt --samples 0`, c9fa77c |
| DL, DLB wire | 6.61, 6.70 fF (estimate 5 fF) | extracted | `signoff extract signoff/ticsa_slice.toml ticsa_slice`, c9fa77c |
| SA, SAB wire | 6.40, 6.43 fF (estimate 1 fF) | extracted | same |
| Farthest N+ from a substrate tie (LU.b allows 20 um) | 3.58 um, slice and pair | layout, `layout/kit_rules.py` | rows kit_rules_slice and kit_rules_slice_pair, CI c9fa77c |

The wide-metal rules that `layout/kit_rules.py` also measures find nothing to judge. Wide Metal1 is drawn,
but no neighbour lies within 0.88 um of it over a run above 1 um, and no line on Metal2 or above is wide
enough for its rule. The script prints that and counts 0 violations.

## Timed model

The model's equations and its use are in the datasheet (Timed model). It is characterised by the command
bench `model` (`benches/model.py`) at each corner, through signoff's header and netlist.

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

| Figure | tt | ss | ff | sf | fs | Run |
|---|---|---|---|---|---|---|
| Model against transistor access (%) | 0.406 | 0.478 | 0.190 | 0.753 | 0.263 | model bench, CI 0397b5c |
| Model against transistor split (%) | 2.66 | 2.55 | 2.43 | 3.91 | 1.76 | model bench, CI 0397b5c |
| Model access (ns) | 1.764 | 2.840 | 1.299 | 2.237 | 1.583 | model bench, CI 0397b5c |
| Transistor access (ns) | 1.757 | 2.826 | 1.297 | 2.220 | 1.579 | model bench, CI 0397b5c |
| Model split (mV) | 185.4 | 173.3 | 174.8 | 151.1 | 212.4 | model bench, CI 0397b5c |
| Transistor split (mV) | 190.5 | 177.8 | 179.1 | 157.2 | 208.8 | model bench, CI 0397b5c |
| CLK to WLEN (ns) | 0.691 | 1.097 | 0.524 | 0.856 | 0.627 | model bench, CI 0397b5c |
| WLEN to wordline (ns) | 0.122 | 0.202 | 0.089 | 0.160 | 0.106 | model bench, CI 0397b5c |
| Wordline to SAE (ns) | 0.722 | 1.153 | 0.527 | 0.914 | 0.656 | model bench, CI 0397b5c |
| SAE to sense node (ns) | 0.060 | 0.113 | 0.034 | 0.095 | 0.036 | model bench, CI 0397b5c |
| Sense node to DOUT (ns) | 0.170 | 0.274 | 0.125 | 0.211 | 0.157 | model bench, CI 0397b5c |
| DOUT hold (ns) | 1.534 | 2.452 | 1.140 | 1.931 | 1.390 | model bench, CI 0397b5c |
| Cell read current (uA) | 53.7 | 29.0 | 74.0 | 33.3 | 68.2 | model bench, CI 0397b5c |
| Selected bitline (fF) | 48.6 | 49.1 | 48.6 | 48.8 | 48.7 | model bench, CI 0397b5c |
| Reference fall (mV) | 59.3 | 54.6 | 57.0 | 49.4 | 66.4 | model bench, CI 0397b5c |
| Wordline pulse at VDD/2 (ns) | 0.279 | 0.475 | 0.186 | 0.369 | 0.243 | model bench, CI 0397b5c |
| Open time (ns) | 0.222 | 0.385 | 0.152 | 0.293 | 0.199 | model bench, CI 0397b5c |
| Split, sense deck (mV) | 188.9 | 176.5 | 178.2 | 155.6 | 213.9 | model bench, CI 0397b5c |
| Read energy (pJ) | 2.857 | 2.219 | 3.886 | 2.248 | 3.676 | model bench, CI 0397b5c |
| Write energy (pJ) | 2.533 | 1.981 | 3.391 | 1.997 | 3.247 | model bench, CI 0397b5c |
| Leakage (uA) | 0.128 | 0.054 | 6.045 | 0.064 | 1.370 | model bench, CI 0397b5c |
| Pin setup (ns) | 0.062 | 0.102 | 0.056 | 0.090 | 0.068 | model bench, CI 0397b5c |
| Pin hold (ns) | 0.044 | 0.122 | 0.022 | 0.092 | 0.017 | model bench, CI 0397b5c |
| Register clock-to-Q (ns) | 0.337 | 0.566 | 0.225 | 0.423 | 0.282 | model bench, CI 0397b5c |
| Shortest cycle (ns) | 2.969 | 4.329 | 2.407 | 3.428 | 2.875 | model bench, CI 0397b5c |
| Least high phase (ns) | 0.260 | 0.420 | 0.183 | 0.318 | 0.221 | model bench, CI 0397b5c |
| Least low phase (ns) | 0.431 | 0.613 | 0.372 | 0.488 | 0.429 | model bench, CI 0397b5c |
| Shortest cycle at ss, 1.08 V, 125 C (ns) | | 4.936 | | | | `signoff sim signoff/ticsa.toml model --corner ss --at temp=125` |

At that crossing, 40 back-to-back random reads and writes (seed 17) at 4.936 ns read 0 errors in 136 bits,
with no wrong wordline, no DOUT move in a write and a worst access of 2.887 ns (`signoff sim
signoff/ticsa.toml short_cycle --corner ss --at vdd=1.08 --at temp=125`, 12 minutes, outside CI).

## Extracted slice against the schematic

Access, split and droop come from the read bench, offset sigma from 30 samples of the offset bench, and
pattern errors from the pattern bench. The schematic figures are of the netlists before the slice was drawn,
the review repairs and the replica window, so the two rows of a corner differ by more than the extraction.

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

| Source | Runs |
|---|---|
| extracted, corners | CI runs of c9fa77c and a468634 (same figures) |
| schematic, corners | `signoff sim signoff/ticsa.toml read offset` on 5fadd8f; pattern from the CI run of 12f4f1f |
| crossings | the crossings record, sets of d869fd0 (extracted) and 2175a53 (schematic); pattern by `signoff sim ... pattern --corner C --at ...` on c9fa77c |

The drawn slice keeps the latch sizes of the schematic (MN1 and MN2 4 um by 0.25 um in 4 fingers each), yet
its offset sigma is 1.1 to 1.9 mV lower at every corner and crossing. Which part of the extraction lowers it
(the sense nodes' 6.4 fF against 1 fF, or the drawn diffusion areas) was not measured.

The sense nodes and data lines of the read slice rise above VDD when ISO rises, to 1.419 V at ff (99 mV over
its 1.32 V supply, vmax_v of the read bench). The kit's lv MOS parameters give a largest drain-source voltage
of 1.5 V (SG13G2 device library, lv MOS parameter header), and the SG13G2 process specification rates the lv
devices for VGS up to 1.65 V at 125 C (sections 2.1 and 2.2), so the peak stays 81 mV under the lower of the
two.

## Drawn bitcell and array

The bitcell is painted in Magic (`layout/ticsa_bitcell.tcl`) with the schematic's sizes, under the kit's
logic rules, 2.6 um wide and 2.495 um tall. BL and BLB run on Metal2 at 0.79 and 1.81 um, where the slice's
pins sit, so a column meets its slice by abutment. The access gates are split poly, tapped at both vertical
edges and strapped by Metal3, which leaves the middle of the cell to a P-tie strapped to the pull-down
sources. VDD runs on Metal1 over an N-tie along the top edge, and VSS on Metal3 along the bitline-contact
edge. Rows mirror about both edges, so each pair of rows shares its VDD rail and well and each pair of
neighbouring pairs its bitline contacts and VSS line. Every cell carries its own ties, so the cell alone
passes DRC, both latch-up rules included, and LVS.

The array (`layout/ticsa_array.tcl`) flips the even rows, so both of its ends are VDD edges. The bottom
edge row is 0.17 um tall and closes that rail and well against the slices' precharge well, and the top edge
row closes the well. `ticsa_junction` draws two slices under their four columns with both edge rows, so DRC
and LVS see the junction itself. The kit-rule script measures both latch-up distances on the array and the
junction.

Every macro bench simulates each of the 256 cells as the cell extracted alone (capacitance only), and
`spice/gen_array.py` adds the coupling between neighbouring columns (0.983 fF a bitline) and the bitline wire
of the edge rows (0.001 fF) from the extraction of the drawn array. The replica bitline, its data line and
sense node, and the dummy wordline are plain capacitors equal to the extracted wire, because signoff writes
extracted wire as plain capacitors that do not follow the capacitance corner. The datasheet gives the loads.

The lighter bitline lowers the split, because the replica window shortens with the column while the rest of
the read does not. We kept the replica at 45.5 fF against the column's 42.9 fF at tt, where it was 49.7
against 49.2 fF, to hold the split at sf over 150 mV.

| Corner | Cells | Access (ns) | Split at SAE (mV) | Droop (% of VDD) | Run |
|---|---|---|---|---|---|
| tt | schematic, estimated wire | 1.769 | 208.7 | 20.18 | CI ea3239c |
| tt | extracted | 1.757 | 190.5 | 19.31 | CI 0397b5c |
| ss | schematic, estimated wire | 2.857 | 192.3 | 20.40 | CI ea3239c |
| ss | extracted | 2.826 | 177.8 | 20.31 | CI 0397b5c |
| ff | schematic, estimated wire | 1.295 | 193.0 | 16.87 | CI ea3239c |
| ff | extracted | 1.297 | 179.1 | 16.30 | CI 0397b5c |
| sf | schematic, estimated wire | 2.229 | 169.9 | 17.60 | CI ea3239c |
| sf | extracted | 2.220 | 157.2 | 16.89 | CI 0397b5c |
| fs | schematic, estimated wire | 1.586 | 229.9 | 20.86 | CI ea3239c |
| fs | extracted | 1.579 | 208.8 | 20.29 | CI 0397b5c |

## Plan budgets against simulation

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

## Solver settings

The pattern deck takes trap with a 200 ps largest step at reltol=5e-4, the fragment deck trap with 50 ps at
reltol=5e-4 and a 10 aF shunt on every node, and every other deck gear with 50 ps (the timing bench 20 ps).
The pattern and fragment rows count errors only. On the read bench two other settings were tried at every
corner against gear at 50 ps, with a 10 ps run as the reference. Figures are access (ns), split (mV) and CPU
seconds of one `signoff sim signoff/ticsa.toml read --corner C` run on the netlists of 5fadd8f.

| Setting | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| gear, 50 ps (present) | 1.756, 200.2, 140 s | 2.837, 184.2, 103 s | 1.265, 151.6, 125 s | 2.199, 149.6, 131 s | 1.573, 206.8, 108 s |
| trap, 50 ps | 1.750, 198.7, 127 s | 2.794, 186.7, 102 s | 1.299, 179.1, 114 s | 2.172, 158.7, 127 s | 1.577, 235.3, 98 s |
| gear, 200 ps | 1.746, 193.7, 131 s | 2.856, 184.5, 108 s | 1.269, 154.3, 86 s | 2.207, 158.1, 99 s | 1.559, 209.9, 84 s |
| gear, 10 ps (reference) | | | | 2.148, 155.4, 312 s | 1.531, 213.5, 285 s |

The trapezoidal method moved access by up to 2.7% (ff) and the split by up to 18% (ff), so the read bench
keeps gear with a 50 ps largest step. Against the 10 ps reference, that setting reads access 2 to 3% long
and the split 4 to 6 mV short, so its figures err on the safe side.

## Simulation cost

Every run is CPU-bound, and the kit's MOS model takes over 90% of its analysis time. With all eight cores
busy a Newton iteration of the whole macro takes about 35 ms, against about 23 ms with the machine quiet.
Each lever below was measured on one bench at one corner before a whole run. The design failures give the
figures before and after.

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
| Current tolerance 1e-10 A, voltage tolerance 10 uV | pattern | 3,020 iterations in 52 ns at tt | 3,018 and 2,972 | not taken, no saving |
| Default reltol, with a 1 aF shunt on every node | fragment | 12,805 iterations, second sample at tt (reltol 5e-4, 10 aF) | 11,254 (12% fewer) | not taken, because time-step stops come and go with any change of the deck |
| Default reltol, with a 10 aF shunt on every node | pattern | first mismatch sample at tt at reltol 5e-4 | stopped on the time step at 735.5 ns | not taken |
| Transparent huge pages for ngspice's heap | read | 135 to 142 s with two runs on the machine | 2 to 5% less; no change with six runs | not taken |
| One .ic node a cell in place of two (289 nodes in place of 545) | read, current, leakage, pattern, fragment, pins | 38.5 s for the operating point of the read at ss, 1.08 V, 125 C | 25.6 s | every figure equal |

### Bit order and March fragment moved out of the pattern deck

The bit-order words and the March fragment at the 5 ns clock (135 of the pattern's 1,415 ns) now run in a
bench of their own, `fragment`, with a row at every corner and one in the two mismatch samples. Its 5 ns
cycles, whose recovery margin is the least of the macro, keep a 50 ps step , because
the 200 ps step of the pattern deck with trap puts the control edges 60 to 90 ps late. The fragment run at tt took 11,389
iterations and 9.2 minutes with the machine loaded (`signoff sim signoff/ticsa.toml fragment --corner tt
--samples 0`, 2026-12-25), about what the same cycles cost inside the pattern deck at 50 ps, so the move
shortens the longest run by about a tenth but saves no CPU time. Its first edge now comes at 6 ns, and it
read 0 errors in 72 bits with a worst access of 1.766 ns.

### Timing bench at a 20 ps step

The timing bench took a 10 ps largest step and runs 50 times in CI. With 20 ps the orders moved by at most
3.5 ps and the recovery margin by at most 15 ps, in about half the CPU time (`signoff sim
signoff/ticsa.toml timing --corner tt|ss|ff --samples 0` against the same decks at 10 ps, 2026-12-25):

| Corner | Recovery margin, 10 and 20 ps | ISO before SAE | Precharge before WDE |
|---|---|---|---|
| tt | 2.5549, 2.5434 ns | 122.30, 121.33 ps | 63.48, 60.48 ps |
| ss | 1.4630, 1.4539 ns | 212.79, 212.50 ps | 119.86, 118.01 ps |
| ff | 2.9810, 2.9655 ns | 84.29, 82.80 ps | 42.04, 38.55 ps |

The least margin, precharge before WDE at ff, is ten times the move, so the bench now takes 20 ps.

## Records

### Netlists of the redrawn schematics

The leaf cells had been typed out by two Python writers as devices joined only by net labels. They are now
wired schematics, and the timing block is a top over seven child cells (`ticsa_timing_*`). On 2026-12-25
each cell's netlist from `make` was compared with the one built from commit b087dd6 in a second clone:

```sh
netgen -batch lvs "before/ticsa_X.spice ticsa_X" "build/xschem/ticsa_X.spice ticsa_X" \
    $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl ticsa_X.out
```

Netgen reported "Circuits match uniquely" with no property errors for all nine cells, the timing block
flattened over its children. The kit's setup merges parallel devices and ignores ng, so the flattened
device lines were also compared as sorted lists of model, w, l, ng and m, which are equal in every cell
(152 MOS and 4 cparasitic capacitors in the timing block). The other eight cells keep their instance and
net names, so their sorted device lines are equal as text too.

The benches give the same nominal figures before and after (the nominal run of `signoff sim` at each
corner):

| Figure | Before (b087dd6) | After |
|---|---|---|
| timing: errors, recovery margin, ISO before SAE, SAE off before ISO, precharge before WDE | 0, 2.5549 ns, 122.3 ps, 228.61 ps, 63.483 ps | 0, 2.5549 ns, 122.3 ps, 228.61 ps, 63.483 ps |
| read at tt: access, split, droop, order errors | 1.7694 ns, 208.72 mV, 20.18%, 0 | 1.7694 ns, 208.72 mV, 20.18%, 0 |
| read at sf: access, split, droop, order errors | 2.229 ns, 169.9 mV (CI run of c9fa77c, same circuits, droop and orders not quoted) | 2.2287 ns, 169.90 mV, 17.60%, 0 |

The fixed-seed mismatch samples did move. The timing bench's ten samples at tt gave a recovery margin of
2.510 to 2.579 ns before and 2.537 to 2.601 ns after, with no timing error in either set. With equal
netlists and equal nominal figures, we take this to come from the order in which the draws fall on the
devices, which the hierarchy changed. That was not checked further.

The planted write-enable fault now patches `ticsa_timing_isosae`. On a patched copy the read bench at tt
gave order_errors = 2, with WDE 225 ps ahead of the precharge enable.

The chain taps of the timing block (ch2 to ch15) were renamed tap2 to tap15, and the devices of the
replica bitline were given whole-word names (MPequalize, MNaccess0 and so on). Netgen compares the top
`ticsa_timing`, over its children, with the netlist before the rename as "Circuits match uniquely", and each
renamed child as the same netlist with only its pin names changed.
