Corner crossings
================

We ran the shortest bench of each block at the crossings of the specification's ranges twice. The first
set was made on the schematic, with estimated wire loads and the first window, before the slice was drawn.
It showed the split at ff, 1.08 V, 125 C falling to 123.3 mV, and with the slice extracted that case read
97.1 mV, under the 100 mV row, which led to the replica-bitline window. The second set was made with the
slice extracted, the review repairs and the replica window. Both sets below were written by
``benches/crossings.py report`` from their runs and are placed here one after the other.

The second set repeats every bench of the first at every crossing. Its timing runs (10 samples at each
crossing) were made later, by ``benches/crossings.py run --bench timing`` in a checkout of the same
commit, and cost 72 CPU minutes.
Three reads of the second set (ss_hot, ff_low and sf_hot) ran out of time while CI held the machine and
were run again alone. In the second set every crossing meets every row it was held to. The least split is
157.2 mV at ff, 1.08 V, 125 C, 12.7 mV under the least corner (169.9 mV at sf), against 26.3 mV under
before, so the replica window tracks the cell and the bitline far more closely there. The least timing
recovery before the next 5 ns edge is 0.811 ns at ss, 1.08 V, 125 C, against 1.283 ns on the old timing
block. The timing block changed between the sets (the replica window, SAE sized for its real load, ISO's
fall held until SAE is low); which of these takes the 0.47 ns was not measured.

The pattern bench, which ``make crossings`` does not run, was run once on the extracted slice at the two
worst crossings by ``signoff sim signoff/ticsa.toml pattern --corner ss --at temp=125 --samples 0`` and
``--corner ff --at vdd=1.08``, on a checkout of commit c9fa77c on 2026-12-25, with its time-outs doubled
(``patience = 2`` added to that checkout only) after a first try at low priority beside CI ran past the
90-minute time-out. Both read back every one of 584 bits with no wordline error and no DOUT bit moved in a
write; the worst access over 36 reads was 2.875 ns at ss_hot and 1.763 ns at ff_low.

Extracted slice, replica window, commit d869fd0
-----------------------------------------------

The ordinary corners pair slow with cold and fast with hot. Here the shortest bench of each block
is run once at the crossings that the specification's ranges also allow, on the netlists that
``signoff/ticsa.toml`` names at that commit. The supply and temperature crossings are the locked
corners moved with ``--at``, and the passive crossings are the corners of ``benches/crossings.toml``.
``make crossings`` made every figure below on commit d869fd0, finishing 2026-12-24 21:22 UTC.
Each crossing is held to the rows of the ordinary corners: a split at SAE of at least 100 mV,
access within 4 ns, no bitline falling by more than 40% of VDD, an offset sigma of at most 15 mV,
a written cell and no timing error. Standby leakage binds only at ff, 1.32 V and 125 C, so it is
judged at ff_rcworst alone. A run that failed is shown as failed, never as a figure.

========== ======= ====================== ========================
Crossing   Process Supply and temperature Resistors and capacitors
========== ======= ====================== ========================
ss_hot     ss      1.08 V, 125 C          as the corner
ff_low     ff      1.08 V, 125 C          as the corner
sf_hot     sf      1.08 V, 125 C          as the corner
fs_cold    fs      1.32 V, -40 C          as the corner
ss_rcbest  ss      1.08 V, -40 C          bcs
ff_rcworst ff      1.32 V, 125 C          wcs
========== ======= ====================== ========================

Findings
~~~~~~~~

- The smallest split at SAE is 157.2 mV at ff_low (ff, 1.08 V, 125 C).
- The split at ff_low (157.2 mV with a cell current of 44.5 uA) is under the least of the ordinary corners (169.9 mV at sf), so the split window does not track the cell there as closely as across the corners.
- The split at sf_hot (159.8 mV with a cell current of 31.7 uA) is under the least of the ordinary corners (169.9 mV at sf), so the split window does not track the cell there as closely as across the corners.
- The cell read current spans 29.0 to 74.0 uA over the ordinary corners.
- The least margin of the split over 100 mV plus three offset sigmas of the same crossing is 38.9 mV at ff_low (sigma 6.11 mV).
- The least timing recovery before the next clock edge is 0.811 ns at ss_hot (ss, 1.08 V, 125 C).
- leakage at ss_rcbest: ``signoff sim`` left standby_leakage unjudged (ileak_ua is 0.0014846 against at most 10 uA).
- Every bench ran at every crossing and kept its rows.

Read
~~~~

================== ========== =========== ================
Crossing or corner Split (mV) Access (ns) Droop (% of VDD)
================== ========== =========== ================
ss_hot             186        2.885       19.61
ff_low             157.2      1.778       16.5
sf_hot             159.8      2.248       16.35
fs_cold            246.5      1.405       22.34
ss_rcbest          189.5      2.807       20.17
ff_rcworst         201.6      1.318       17.38
tt                 208.7      1.769       20.18
ss                 192.3      2.857       20.39
ff                 193        1.295       16.88
sf                 169.9      2.229       17.6
fs                 229.9      1.586       20.86
================== ========== =========== ================

Cell read current
~~~~~~~~~~~~~~~~~

================== =================
Crossing or corner Cell current (uA)
================== =================
ss_hot             27.87
ff_low             44.54
sf_hot             31.69
fs_cold            81.98
ss_rcbest          29.03
ff_rcworst         74
tt                 53.72
ss                 29.03
ff                 74
sf                 33.32
fs                 68.2
================== =================

Bitcell write
~~~~~~~~~~~~~

========== ======= ===============
Crossing   Written Write time (ns)
========== ======= ===============
ss_hot     1       0.167
ff_low     1       0.06665
sf_hot     1       0.1225
fs_cold    1       0.05024
ss_rcbest  1       0.1284
ff_rcworst 1       0.0537
========== ======= ===============

Standby leakage
~~~~~~~~~~~~~~~

========== ============
Crossing   Leakage (uA)
========== ============
ss_hot     0.1452
ff_low     4.971
sf_hot     1.494
fs_cold    0.02054
ss_rcbest  0.001485
ff_rcworst 5.801
========== ============

Self-timed control at the 5 ns clock, 10 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

========== ====== ===================
Crossing   Errors Least recovery (ns)
========== ====== ===================
ss_hot     0      0.8105
ff_low     0      2.248
sf_hot     0      1.671
fs_cold    0      3.121
ss_rcbest  0      1.407
ff_rcworst 0      2.939
========== ====== ===================

Sense amplifier offset, 30 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

========== ================= ========== =============
Crossing   Offset sigma (mV) Least (mV) Greatest (mV)
========== ================= ========== =============
ss_hot     6.07              -11.19     10.96
ff_low     6.11              -11.43     11.78
sf_hot     6.01              -11.19     11.19
fs_cold    5.99              -11.31     10.72
ss_rcbest  5.91              -11.31     9.902
ff_rcworst 6.32              -12.95     12.6
========== ================= ========== =============

Simulation cost
~~~~~~~~~~~~~~~

CPU time is that of ``signoff sim`` and every ngspice run under it, one thread each, on this
machine, from the wait4 call that reaps it. A mismatch bench counts each sample as a run, and
an offset sample is a search of ten transients.

============= ===================== ============= ==============
Bench         Crossings and corners CPU s per run CPU min in all
============= ===================== ============= ==============
read          11                    153           28.1
bitcell_read  11                    1             0.3
bitcell_write 6                     1             0.1
leakage       6                     71            7.1
timing        6                     72            72.2
offset        6                     4             11.7
============= ===================== ============= ==============

The whole crossings run took 119 CPU minutes.

Schematic, first window, commit 2175a53
---------------------------------------

The ordinary corners pair slow with cold and fast with hot. Here the shortest bench of each block
is run once at the crossings that the specification's ranges also allow, on the schematic with
estimated wire loads. The supply and temperature crossings are the locked corners moved with
``--at``, and the passive crossings are the corners of ``benches/crossings.toml``.
``make crossings`` made every figure below on commit 2175a53, finishing 2026-12-24 16:11 UTC.
Each crossing is held to the rows of the ordinary corners: a split at SAE of at least 100 mV,
access within 4 ns, no bitline falling by more than 40% of VDD, an offset sigma of at most 15 mV,
a written cell and no timing error. Standby leakage binds only at ff, 1.32 V and 125 C, so it is
judged at ff_rcworst alone. A run that failed is shown as failed, never as a figure.

========== ======= ====================== ========================
Crossing   Process Supply and temperature Resistors and capacitors
========== ======= ====================== ========================
ss_hot     ss      1.08 V, 125 C          as the corner
ff_low     ff      1.08 V, 125 C          as the corner
sf_hot     sf      1.08 V, 125 C          as the corner
fs_cold    fs      1.32 V, -40 C          as the corner
ss_rcbest  ss      1.08 V, -40 C          bcs
ff_rcworst ff      1.32 V, 125 C          wcs
========== ======= ====================== ========================

Findings
~~~~~~~~

- The smallest split at SAE is 123.3 mV at ff_low (ff, 1.08 V, 125 C).
- The split at ff_low (123.3 mV with a cell current of 44.5 uA) is under the least of the ordinary corners (149.6 mV at sf), so the split window does not track the cell there as closely as across the corners.
- The split at sf_hot (143.0 mV with a cell current of 31.7 uA) is under the least of the ordinary corners (149.6 mV at sf), so the split window does not track the cell there as closely as across the corners.
- The cell read current spans 29.0 to 74.0 uA over the ordinary corners.
- The least margin of the split over 100 mV plus three offset sigmas of the same crossing is 0.2 mV at ff_low (sigma 7.72 mV).
- The least timing recovery before the next clock edge is 1.283 ns at ss_hot (ss, 1.08 V, 125 C).
- leakage at ss_rcbest: ``signoff sim`` left standby_leakage unjudged (ileak_ua is 0.0014492 against at most 10 uA).
- Every bench ran at every crossing and kept its rows.

Read
~~~~

================== ========== =========== ================
Crossing or corner Split (mV) Access (ns) Droop (% of VDD)
================== ========== =========== ================
ss_hot             171.8      2.844       15.61
ff_low             123.3      1.75        11.26
sf_hot             143        2.208       12.4
fs_cold            237.3      1.4         18.23
ss_rcbest          181.2      2.782       16.97
ff_rcworst         170.7      1.3         12.75
tt                 200.2      1.756       16.64
ss                 184.2      2.837       16.77
ff                 151.6      1.265       12.35
sf                 149.6      2.199       13.22
fs                 206.8      1.573       16.21
================== ========== =========== ================

Cell read current
~~~~~~~~~~~~~~~~~

================== =================
Crossing or corner Cell current (uA)
================== =================
ss_hot             27.87
ff_low             44.54
sf_hot             31.69
fs_cold            81.98
ss_rcbest          29.03
ff_rcworst         74
tt                 53.72
ss                 29.03
ff                 74
sf                 33.32
fs                 68.2
================== =================

Bitcell write
~~~~~~~~~~~~~

========== ======= ===============
Crossing   Written Write time (ns)
========== ======= ===============
ss_hot     1       0.167
ff_low     1       0.06665
sf_hot     1       0.1225
fs_cold    1       0.05024
ss_rcbest  1       0.1284
ff_rcworst 1       0.0537
========== ======= ===============

Standby leakage
~~~~~~~~~~~~~~~

========== ============
Crossing   Leakage (uA)
========== ============
ss_hot     0.1378
ff_low     4.733
sf_hot     1.42
fs_cold    0.01912
ss_rcbest  0.001449
ff_rcworst 5.519
========== ============

Self-timed control at the 5 ns clock, 10 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

========== ====== ===================
Crossing   Errors Least recovery (ns)
========== ====== ===================
ss_hot     0      1.283
ff_low     0      2.548
sf_hot     0      2.042
fs_cold    0      3.358
ss_rcbest  0      1.896
ff_rcworst 0      3.147
========== ====== ===================

Sense amplifier offset, 30 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

========== ================= ========== =============
Crossing   Offset sigma (mV) Least (mV) Greatest (mV)
========== ================= ========== =============
ss_hot     7.2               -14.12     13.18
ff_low     7.72              -15.29     14.71
sf_hot     7.5               -14.71     14.12
fs_cold    7.48              -14.36     13.77
ss_rcbest  7.04              -13.3      12.48
ff_rcworst 8.16              -16.11     15.64
========== ================= ========== =============

Simulation cost
~~~~~~~~~~~~~~~

CPU time is that of ``signoff sim`` and every ngspice run under it, one thread each, on this
machine, from the wait4 call that reaps it. A mismatch bench counts each sample as a run, and
an offset sample is a search of ten transients.

============= ===================== ============= ==============
Bench         Crossings and corners CPU s per run CPU min in all
============= ===================== ============= ==============
read          11                    123           22.6
bitcell_read  11                    2             0.3
bitcell_write 6                     2             0.2
leakage       6                     64            6.4
timing        6                     27            26.9
offset        6                     2             6.3
============= ===================== ============= ==============

The whole crossings run took 63 CPU minutes.
