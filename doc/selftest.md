# March C- self-test controller

The controller (`rtl/ticsa_bist.sv`, module `ticsa_bist`) runs March C- over all 32 words of the macro from the
same clock as the macro, at 200 MHz. It drives the macro's inputs from its own registers, so they change only on
clock edges, and compares every read one edge after the macro has sampled it. The first failing read is held for
the chip to read.

| Element | Order | Operations | Words |
|---|---|---|---|
| 0 | up | w0 | 00 |
| 1 | up | r0, w1 | 00, FF |
| 2 | up | r1, w0 | FF, 00 |
| 3 | down | r0, w1 | 00, FF |
| 4 | down | r1, w0 | FF, 00 |
| 5 | up | r0 | 00 |

A test is 320 accesses with no idle cycle between them, and `done` rises on the edge that compares the last read.

## Ports

| Port | Dir | Description |
|---|---|---|
| clk | in | Clock of the controller and the macro |
| rst_n | in | Asynchronous reset, active low |
| start | in | A rising edge starts a test when none is running |
| done | out | High from the end of a test until the next start |
| fail | out | Set by the first failing read, cleared by the next start |
| fail_addr[4:0] | out | Address of the first failing read |
| fail_data[7:0] | out | Word read there |
| fail_expected[7:0] | out | Word expected there |
| ce, we, addr[4:0], din[7:0] | out | Macro inputs CE, WE, A, DIN, registered |
| dout[7:0] | in | Macro output DOUT |

## Read timing

A read issued on edge N-1 is sampled by the macro on edge N. DOUT is valid within the access time (2.9 ns at ss)
and is held until the sense enable of the next read, more than 1 ns after the next edge at ff. The controller
therefore compares DOUT on edge N+1. The operation, its expected word and its address follow the read through a
two-stage pipeline to that edge.

A DOUT bit that is unknown (x or z) when it is compared fails the read, because the compare is a case inequality
(`!==`). Synthesis treats it as an ordinary compare.

## Testbenches

`tests/ticsa_bist_tb.sv` runs the controller around the macro's model with a free-running 200 MHz clock. Faults
are written into the model's array (`dut.mem[address][bit]`) at every falling clock edge, between the macro's
writes and its next access. Every case starts from an unknown array and a reset. A case passes when the test
completes with 320 accesses and the controller reports the expected address, the expected word and the word read
with the faulty bit, and the failing read belongs to the element given in the table below. The model's
`violations` must also stay at 0 over the case, so a run that breaks the macro's pin timing fails even when the
controller passes. The controller is reset before the first clock edge, so the model never samples its pins
unknown.

| Case | Fault | Cell | First element to catch it |
|---|---|---|---|
| clean, clean_again | none | | no failure |
| stuck_at_1, stuck_at_1_top | stuck at 1 | 5 bit 2, 31 bit 1 | 1 |
| stuck_at_0, stuck_at_0_bottom | stuck at 0 | 12 bit 7, 0 bit 0 | 2 |
| rising_transition | cannot rise | 20 bit 0 | 2 |
| falling_transition, falling_transition_top | cannot fall | 9 bit 5, 31 bit 3 | 3 |
| rise_sets_upper | word 14 rising sets word 15 | bit 3 | 1 |
| rise_clears_upper | word 16 rising clears word 17 | bit 1 | 4 |
| rise_clears_lower | word 23 rising clears word 22 | bit 4 | 2 |
| rise_sets_lower | word 3 rising sets word 2 | bit 6 | 3 |
| fall_sets_upper | word 26 falling sets word 27 | bit 0 | 5 |
| fall_clears_upper | word 7 falling clears word 8 | bit 2 | 2 |
| fall_sets_lower | word 11 falling sets word 10 | bit 7 | 3 |
| fall_clears_lower | word 30 falling clears word 29 | bit 5 | 4 |
| stuck_at_unknown | reads unknown (x) | 6 bit 4 | 1 |
| early_launch | macro inputs launched 0.05 ns after the edge, inside the pin hold | every word | 1 |

The coupling cases couple the same bit of neighbouring words, which sit side by side in one row. In early_launch
the model spoils every access and drives an unknown DOUT, and the case passes when the first read (address 0)
fails with an unknown word and the model has counted at least one violation. A case that misses is printed as
`MISS` with the reason and counted. The bench runs in Icarus and in Verilator, and `selftest.failures` is the sum
of both counts. Verilator has no unknown values, so there the array starts at zero and the two cases with
unknown data run in Icarus only.

`tests/ticsa_bist_reset_tb.sv` runs the controller alone in Icarus with DOUT unknown. It checks every output bit
for x or z once just after reset is asserted and before any clock edge, for four cycles in reset and for ten
cycles after it, and `selftest.unknown_outputs` counts the bits found unknown at any check.

`benches/selftest.py` builds and runs both benches and prints the figures. It uses `rtl/ticsa.sv` as the macro
model, or the file named by `TICSA_MODEL`. The bench expects of the model:

- the array as `logic [7:0] mem [0:31]` inside the instance `dut`, written by the bench between accesses;
- a read that samples `mem` at the rising edge and a write that lands by the falling edge;
- DOUT held from the last read until at least 1 ns after the edge, and the new word within the access time.

The controller's outputs change exactly on the clock edge in RTL, which the model's pin hold check (0.122 ns at
ss) rejects, so every case failed with the model's hold violations. The bench now passes them to the model
through 0.13 ns, just past the macro's pin hold, which is the earliest launch that the flow's hold constraint
allows.

## Flow

`flow/run_flow.py` runs the stock OpenROAD flow scripts for ihp-sg13g2 on the controller in `build/flow`, with the
slow and fast standard-cell Liberty, and then times the routed design at both corners in one session
(`flow/check.tcl`). It fails when check_setup reports an unconstrained endpoint or an unclocked register.
`make flow-plot` redraws `doc/ticsa_bist.png` from the GDS.

The port budgets in `flow/ticsa_bist.sdc` count from the mean clock arrival at the controller's registers, because
the macro's registers sit on the same clock. The macro's figures were measured on transistors. The slow Liberty
corner stands for the slow process at 1.08 V and the fast one for the fast process at 1.32 V, each from -40 to
125 C, so DOUT's latest change is the slowest access over the first range and its earliest the DOUT hold at the
fastest point of the second. The slowest access in the corner crossings record (`doc/crossings.rst`, extracted
set) is 2.885 ns at ss, 1.08 V and 125 C, against 2.857 ns at the ss corner (-40 C). The fastest there is the ff
corner (1.32 V, -40 C, 1.295 ns, against 1.318 ns at 125 C), and DOUT hold is taken at that corner. The record
has no crossing of the fast process with best-case passives. DOUT hold and the pin setup and hold come from the
model bench (`signoff sim signoff/ticsa.toml model --corner ss`, `--corner ff` and `--corner ss --at temp=125`,
2026-12-25). Setup and hold take the worst of those runs: setup at ss, 1.08 V, 125 C (0.110 ns, against 0.102 ns
at -40 C) and hold at ss, -40 C (0.122 ns, against 0.081 ns at 125 C). A unit test checks that DOUT's
input delay is not below the slowest access of the crossings record and that its hold is not after the least
DOUT hold of the model figures.

| Ports | Max | Min | Source |
|---|---|---|---|
| dout (input) | 2.885 ns | 1.139 ns | access at ss, 1.08 V, 125 C, DOUT hold (output latch closed until SAE) at ff |
| ce, we, addr, din (output) | 0.110 ns | -0.122 ns | pin setup at ss, 1.08 V, 125 C, and hold at ss, -40 C |
| start, rst_n (input) | 1.0 ns | 0 | a fifth of the period |
| done, fail, fail_addr, fail_data, fail_expected (output) | 1.0 ns | 0 | a fifth of the period |

With these constraints `signoff sim signoff/ticsa.toml flow --corner tt` gave no routing violation, 0.378 ns of
setup slack and 0.046 ns of hold slack, the worse of the slow and fast corners (2026-12-25). With the 2.857 ns
access taken before, the same flow gave 0.270 ns and 0.046 ns. The slack rose with the later DOUT because the
timing repair after global routing, whose estimate then put the path from DOUT to `fail_addr` 0.012 ns short,
upsized one gate on it.

![Routed controller](ticsa_bist.png)
