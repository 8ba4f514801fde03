Design failures
===============

Each failure met while building the macro, with its cause and the fix.

Half-selected bitline droop at the limit
   With one precharge enable for both columns of a slice, the read bench on the first integrated netlists
   (``signoff sim`` before the first commit) gave 38.7% droop at tt, 39.0% at ss and 38.9% at fs against the
   40% limit, while the selected split was 184 to 205 mV. The half-selected line carries only the array column
   and its precharge (about 20 fF), the selected line also the data line and the latch node through the open
   isolation pair, so the half-selected line falls about 2.4 times as far as the split. The split window
   cannot shrink, because sf was already down to 153 mV. Each column now has its own precharge enable (ACC and
   its column select), so the half-selected column stays clamped while the wordline is open. In the CI run of
   commit 12f4f1f droop is 16.6% at tt and 16.8% at ss, the worst corner.

Wordline driver too slow at ss
   In a decoder bench run while the first cut was designed (not kept in the project), the first wordline
   driver (NAND3 NMOS 0.6 um, inverter 0.6/1.2 um) took 233 ps from WLEN to the wordline at ss. It was widened
   to NAND3 NMOS 1.5 um and inverter 1.5/3.0 um (162 ps), and the dummy wordline in the timing block copies
   the new sizes.

Output latch too slow at ss
   In a slice bench run while the first cut was designed (not kept in the project), a NAND-gated SR latch gave
   0.46 ns from SAE to DOUT at ss, over its 0.4 ns share of the access. The latch is now an AOI form, with a
   stack on the buffered sense node and SAE that pulls DOUT down directly on a read of 0.

Runt on ISO at tt
   In the timing block's own bench during the first cut (not kept in the project), the first version armed ISO
   from a chain tap, which raced the slow rise of the dummy wordline and put a runt pulse on ISO. ISO is now
   armed by a small latch that is set while the dummy wordline is high, so ISO can rise only after the dummy
   row has gone up and come back down.

Whole-macro runs too slow for CI
   The first read bench took 374 s for five cycles, because a 10 ps transient step also capped the largest
   step and the Sparse solver was used. The benches now use KLU and a 50 ps largest step. On the same netlists
   the read then took 114 s, with access 3% and split and droop under 1% away from a 10 ps run.

One-shot not set in a mismatch sample
   In the second fixed-seed mismatch sample of the first pattern run at tt, no access ever started. The set
   pulse of the one-shot (CLK and CLK delayed through three inverters) pulled the latch input only to 0.45 V
   for about 90 ps, and the latch output rose to 0.29 V and fell back. The set pulse now runs through five
   inverters (about 0.3 ns at tt) and the AOI pull-down stack is 1 um wide, so the latch input reaches ground
   well inside the pulse. The timing bench (row timing_mismatch) now runs the block with its macro loads
   through every change of mode at the 5 ns clock, in 10 mismatch samples at every corner.

Input change on a clock edge in the pattern bench
   The stimulus writer changed every input half the new cycle's period before its edge. After the 5 ns March
   cycles the final 10 ns idle cycle moved CE exactly on the edge of the last read, whose register then took
   CE low, and the pattern bench counted a wordline error. Inputs now change at the falling edge of the cycle
   before, and a unit test checks that no input moves within 2.3 ns of a rising edge.

One-shot set pulse lost with a 200 ps step
   With a 200 ps largest transient step the one-shot was never set, because the simulator stepped over the
   short set pulse. The benches keep a 50 ps largest step (20 ps in the timing bench), and the wider set pulse
   above adds margin.

Supply current averaged into idle time
   The current bench averaged the supply current up to the end of the run, which lay 1 ns into the idle
   time after the last cycle, so the figure was low by about 1% (196.2 uA in the CI run of commit 12f4f1f).
   The window now ends with the last cycle (198.6 uA, ``signoff sim`` at tt on commit 416216f).

Slice DRC at the taps
   The first drawn slice broke pSD.d1 and Cnt.g1, because the N-taps sat 0.32 um from PMOS diffusion while the
   generator's pSD reaches 0.30 um past it, and pSD.j, because the P-tap's pSD, which Magic grows 0.03 um past
   the drawn area, came 0.28 um from NMOS gates. Taps now keep 0.36 um from p-diffusion and 0.40 um from
   n-diffusion.

Metal notches at via landings
   Landings of 0.22 um on 0.20 um tracks left 0.01 um notches (M1.b, M2.b), and vertical landings stuck out of
   0.2 um lines and rails. Tracks are now 0.22 um wide and landings are laid along the lines.

Via spacing seen only in the abutted pair
   DRC of two slices side by side found V1.b between the ground via stack at the right edge (x = 4.90 um) and the
   neighbour's edge via, 0.1 um apart. The strap stacks moved to the centre of the slice.

Pair without pin shapes
   LVS of the abutted pair failed with "the port BL0_A has no label on a drawn shape of the top cell", because
   the labels sat over the subcells' metal only. A small patch of the pin's own metal is now painted under
   each label. Magic's ``findlabel`` also fails under ``-dnull`` ("Box tool must be present"), so the slice
   script writes its pin positions to ``ticsa_slice.pins`` and the pair script reads them.

Data-line imbalance in the first drawn slice
   The write-driver inverters were not mirrored, so DL and DLB differed by 4.2% in extracted capacitance.
   Mirrored inverters and twin Metal2 stubs bring the difference to 1.4%.

Systematic offset of the extracted slice
   With no mismatch (``--samples 0``) the extracted slice gave 2.87 mV of offset against 0.06 mV on the
   schematic. The latch moves about 20 mV for each fF of imbalance between SA and SAB, and their wiring
   differed. Removing the sense-node wiring capacitors from a run's netlist gave -0.06 mV, which pinned the
   cause. One ground shield under the latch gave 4.98 mV. A second shield above it and a ground twin of the
   DIN strap on Metal4 bring it to 0.06 mV (SA and SAB now differ by 0.34%; the 0.06 mV rerun on commit
   c9fa77c with ``signoff sim signoff/ticsa_slice.toml offset --corner tt --samples 0``).

ISO reopened while the tails still conducted
   SAE's 2/6 um driver was sized for about 65 fF, but SAE carries eight 4 um tails and the output latches,
   about 200 fF, so it fell in about 350 ps against ISO's 160 ps, and ISO fell 150 to 180 ps before SAE at
   every corner (timing bench with the real latch load). SAE's driver is now 6/12 um and ISO's reset waits for
   an inverter on SAE that switches near 0.3 V, so ISO falls 142 to 406 ps after SAE (read bench, five
   corners, ``signoff sim`` on commit c539607).

Odd column selected after the precharge enable
   s0 and s1 came from two inv_2 in series, so s1 settled about 0.17 ns after ACC. On an even to odd change
   the odd column's precharge turned off 112 ps after the wordline rose and 121 ps after WDE at sf. The A0
   register is now a sg13g2_dfrbp_1 and s0 and s1 are driven side by side from Q and Q_N by inv_8, so the
   precharge is off 61 to 160 ps before the wordline (read bench, five corners, commit c539607).

Planted circuit faults that crashed instead of missing a row
   The first two attempts at a read-bench fault moved the window load onto the stack node or cut it from 4 to
   2 fF. The dummy wordline then never fired, every read was wrong and the bench failed to run, which is no
   catch. A third, the ISO reset input tied off, still met the order row at sf because the larger SAE driver
   keeps the order on its own. The fault kept takes WDE from the SET tap instead of ISO, which misses
   ``read_orders`` at sf with WDE 236 ps ahead of the precharge enable while the reads still work.

Split under the row at a crossing once the slice was extracted
   With the slice extracted, the read bench gave 128.5 mV of split at sf and 97.1 mV at ff, 1.08 V, 125 C,
   under the 100 mV row (``signoff sim`` on commit 8efa8d9). The data line and sense node carry 6.6 and
   6.4 fF against 5 and 1 fF estimated, and the window was one bitcell stack discharging 4 fF followed by
   plain gates, which run fast at ff while the cell is weak at 1.08 V and 125 C. The window is now a replica
   bitline loaded like the selected column and discharged by four read stacks (split 169.9 mV at sf and
   157.2 mV at the crossing, commit a8d879a).

Replica split growing with VDD
   The first replica, five stacks and a balanced sense gate, gave 254.6 mV at fs, 1.32 V, -40 C against
   166.8 mV at sf, because a balanced gate trips at a fixed share of VDD. A high-trip gate (0.3/1.5 um) and
   four stacks give 246.5 mV at that crossing and 169.9 mV at sf (read bench; the crossings' second set and
   the CI run, both of commit d869fd0).

One-shot set by its own operating point
   In one of ten mismatch samples of the timing bench at ss, the operating point left the one-shot latch
   balanced at 0.5 V. It set on its own at 7.4 ns and cleared at the 10 ns edge, which was lost. The timing
   bench and every whole-macro deck now start the one-shot reset by .ic, as they start the cells. Start-up
   from 0 V with no .ic is the power-up bench's job.

Pattern runs under mismatch stop on the time step
   In the .ci/run of commit d869fd0, both fixed-seed mismatch samples of the pattern bench at tt stopped with
   "timestep too small" at the internal node of the bench's clock buffer, sample 1 at 1.33 us and sample 2 at
   0.34 us, while the five nominal corners ran to the end with no error. The previous run, with the schematic
   slice and the old window, finished both samples. Sample 2 rerun alone from the CI run's deck with
   itl4=100, with rshunt=1e12 and with maxord=2 stopped at exactly the same time and node. Saving every node
   over the last 1.3 ns of that run showed the stop on the step on which SAE rises from 0.29 to 0.59 V and
   the eight sense amplifiers and output latches fire, with a split of about 180 mV on every column. Newton then failed at that time point 1,414 times while the
   step was cut to 6e-23 s. The clock buffer's internal node, which ngspice names, sits within 2 uV of 0 V, where
   the convergence test allows only about 1 uV, so it is only where the test gave up; why Newton fails on that
   step with gear at the default reltol was not found. From the same decks, both samples ran to the end with 0
   errors in 584 bits with reltol=5e-4 (2,810 and 2,824 s of analysis) and with method=trap (2,104 and 2,097 s); a run of
   sample 2 with reltol=1e-4 passed the stop but took 1,562 s to reach 420 ns. The trapezoidal method moved
   the pattern's worst access against gear by up to 1.5% at the five corners (ff), and on the read bench it
   reads the split high, so the pattern bench first kept gear and took reltol=5e-4. It has since moved to
   trap, because its rows count errors only and gear at 5e-4 cost 1.6 times as much (see Simulation cost in
   the README).

Split-window slips that stop the read instead of missing the split row
   A planted fault in ``ticsa_timing_split`` was sought that takes the read bench's split at sf under the
   100 mV row while the reads still work. Each slip below was run with ``signoff sim signoff/ticsa.toml read
   --corner sf --samples 0`` on a patched copy on 2026-12-25 (169.9 mV without a slip).

   .. list-table::
      :header-rows: 1

      * - Slip
        - Split at sf
      * - one replica access device drawn 2 um in place of 0.20 um
        - 151.8 mV
      * - one held-off access device gated by the replica wordline tap4
        - 124.5 mV
      * - the selected mux pair of the replica drawn off, as the half-selected pair
        - 102.5 mV
      * - two held-off access devices gated by tap4
        - no figure, SAE never rose in the first read
      * - eight read stacks in place of four
        - no figure, SAE never rose in the first read
      * - the read stacks gated by the SET tap tap2 in place of tap4
        - no figure, SAE never rose in the first read

   In the runs without a figure, bit 0 of word 31 read wrong and the waveform holds no SAE edge in that
   read. A window short enough to take the split under about 100 mV at sf also shortens the WLEN pulse, and
   ISO and SAE are armed through the dummy wordline that WLEN drives. We take the arm latch to have stayed
   clear on the shorter pulse, but the dummy wordline and the latch were not probed. Such a fault stops the
   bench, which is no catch, so the planted fault that moves the split lies outside the split window (see
   below).

Cell slips that raise the split
   A slip in the bitcell was tried next, because the replica's read stacks are devices of their own and do not
   follow the cell. With both access devices drawn at 0.20 um length in place of 0.13 um the split at sf rose
   to 174.2 mV, and with them drawn 0.15 um wide in place of 0.20 um it rose to 179.1 mV (169.9 mV without a
   slip), ``signoff sim signoff/ticsa.toml read --corner sf --samples 0`` on patched copies of commit 213277e,
   2026-12-25. Why a weaker cell gives a larger split was not probed. The planted fault is now a tenfold
   bitline wire coefficient in the array (2.5 fF/um in place of 0.25), which the replica's own 14.4 fF does
   not follow. The same run gave a split of 57.0 mV at sf with every read right, so the bitline split row is
   missed cleanly. The model bench reads the array's wire load, and on the same copy its bitline capacitance
   rose from 53.7 to 184.3 fF and the model's split fell to 59.2 mV, under its 100 mV check, so the bench
   stopped on the model's read errors.

Self-test cases failing on the model's hold check
   With the real model in place every case of the self-test bench failed (32 in Icarus and Verilator), and the
   clean run too. The controller's outputs change exactly on the clock edge in RTL, and the model, whose pin
   hold is 0.122 ns at ss, made each access unknown. The bench first passed the controller's outputs to the model
   through 0.2 ns, and now through 0.13 ns, just past the macro's pin hold, the earliest launch that the
   flow's hold constraint allows. With either delay the bench counted no failure, and the planted compare
   fault 34.

Planted fault in a timing child cell not rebuilt
   In the .ci/run of commit 6872428 the planted write-enable fault was not caught: read_orders stayed at 0
   at every corner. The patch changes the child cell ``ticsa_timing_isosae``, but the netlist of
   ``ticsa_timing``, which holds its children, was made only from the top schematic, and the patched copy
   kept the built netlist, so the read bench ran the unpatched block. The Makefile now rebuilds the timing
   netlist when a child schematic or symbol changes.

Pattern runs set the CI time
   Each pattern run held a core for 41 minutes in a quiet CI run and for 63 minutes with nine other runs on
   the machine, and seven of them set the length of CI. At tt the run took 106,000 Newton iterations, and the
   evaluation of the kit's MOS models took 93% of the analysis time. The 50 ps largest step set nearly every
   time point, also in the idle part of each 10 ns cycle (3,186 points in the first 150 ns). We ran the first
   150 ns of the tt deck with other steps and methods, and the first 42 ns of it with gear and a 10 ps step as
   the reference for the wordline edges, on 2026-12-25:

   .. list-table::
      :header-rows: 1

      * - Setting
        - Iterations in 150 ns
        - Rejected points
        - Wordline edges against the reference
      * - trap, 50 ps (before)
        - 10,675
        - 9
        - 10 to 24 ps late
      * - trap, 100 ps
        - 8,831
        - 147
        - 33 to 71 ps late
      * - trap, 200 ps (now)
        - 7,538
        - 221
        - 61 to 88 ps late
      * - gear, 50 ps
        - 11,036
        - 176
        - 8 to 23 ps late
      * - gear, 100 ps
        - 10,183
        - 423
        - 3 to 26 ps late
      * - gear, 200 ps
        - 9,613
        - 459
        - 9 to 26 ps late

   Over the first 52 ns, trap with 200 ps took 2,516 iterations, with 500 ps 2,305, and with reltol 2e-3,
   reltol 5e-3 or trtol 20 beside the 200 ps step 2,053 to 2,227, but the looser tolerances put the wordline
   edges 270 to 320 ps late. Note that with no largest step ngspice takes the print step (10 ps) as the
   largest, so such runs were slower than any above. The pattern deck now takes trap with a 200 ps largest
   step (and reltol=5e-4, below), because its rows count errors and the access that it prints is held to no
   limit. Whole runs at ff and ss at the default reltol (``signoff sim signoff/ticsa.toml pattern --corner ff|ss
   --samples 0``, 2026-12-25) took 65,405 and 71,494 iterations and read 0 errors in 512 bits each. The worst
   access that the deck prints moved from 1.319 to 1.371 ns at ff and from 2.835 to 3.010 ns at ss (trap at
   50 ps before), 4% and 6% late, as the table leads one to expect. At reltol=5e-4 it read 1.307 ns at ff,
   2.960 ns at ss and 1.820 ns at tt (1.773 ns before), in the CI run given in the README. Access is judged by
   the read bench, with gear and 50 ps.

Pattern and fragment runs stopped on the time step again
   The first whole .ci/run with the 200 ps step (2026-12-25, 69 minutes) stopped two runs with "timestep too
   small" at the internal node of the bench's clock buffer, as the gear runs had stopped before: the first
   mismatch sample of the pattern at tt at 1.285 us, in the closing idle cycle, and the fragment at fs at
   57.6 ns, as SAE fired in its first read. The other twelve pattern and fragment runs finished with 0
   errors. The fs fragment deck, run again from that run's folder, stopped at the same time point with
   gmin=1e-10, with abstol=1e-10, with vntol=1e-5 and without noopiter, and ran to the end with gear
   (12,418 iterations), with reltol=7e-4 (11,677) and with reltol=5e-4 (12,647). Both decks now take
   reltol=5e-4, which over the first 52 ns of the pattern costs 20% more iterations than the default
   (3,020 against 2,516). In the next whole .ci/run every pattern run finished with 0 errors at about the
   same cost as before (278 against 269 CPU minutes), but the fragment's second mismatch sample stopped the
   same way at 82.8 ns, as SAE fired in the first read at the 5 ns clock. Gear at reltol=5e-4, which had
   finished the pattern deck with the fragment in it at every corner and in both samples before trap came
   in, stopped the fragment's first sample at 37.8 ns, again as SAE fired in its first read (``signoff sim
   signoff/ticsa.toml fragment``, 2026-12-25). The fragment deck keeps trap at reltol=5e-4, whose five
   corners and first sample read 0 errors, and ``fragment_mismatch`` is listed as open with its second sample.
   Why Newton fails at such a point at every step size was not found. The fragment's own deck reaches its
   first reads from the .ic state within 30 ns, where the pattern deck reaches them after 32 writes, and the
   read deck runs gear at the default reltol, but neither difference was followed up.

Shortest cycle over the self-test clock at ss, 1.08 V, 125 C
   The model bench first took the shortest cycle as the latest recovery of any line in the full read plus the
   pin setup of the next access. At ss, 1.08 V, 125 C the sense nodes were back within 10% of VDD 4.936 ns
   after the edge, and with the 0.110 ns setup the cycle came to 5.046 ns, longer than the self-test's
   5 ns, so the model flagged the 200 MHz clock there. The next access's inputs are registered at its own
   edge, so their setup runs beside the recovery and does not add to it, and the shortest cycle is now the
   recovery alone (4.936 ns at that crossing, 4.364 ns at ss, 2.988 ns at tt). Back-to-back random reads and
   writes at 4.936 ns on transistors at that crossing are in the README.

Model leakage after the read deck was shortened
   The read deck lost its closing idle cycle, and the model bench takes its leakage from the supply current at
   the end of its copy of that deck. Ending 11 ns after the last read, the current was still settling, and
   the leakage at tt rose from 0.166 to 0.222 uA. The model's copy now runs 10 ns longer, 21 ns after the
   last read and 16 ns after the last clock edge, where the old deck ended 11 ns after an idle clock edge, and
   gives 0.127 uA at tt (``signoff sim signoff/ticsa.toml model --corner tt``, 2026-12-25).

Sense deck replay ended before the lines recovered
   The model's sense deck replays the control lines of the full read for 4 ns after the edge. At ss the lines
   recover only 4.36 ns after it, and at ss, 1.08 V, 125 C the replay ended with ISO still high, so the
   selected bitline read 38 fF and the split equation 285 mV. The replay now runs until the recovery plus
   0.5 ns, and the bitline reads 55.7 fF there (55.3 to 55.5 fF at ss).

Self-test bench left the model's violations unchecked
   Once the bench read the model's violation count, every clean case showed two violations at the first
   clock edge (an unknown address and an unknown CE or WE), because the controller's outputs were still x
   there. The bench now resets the controller at 1 ns, before that edge, and fails any clean case whose count
   is not 0.

Fragment's second mismatch sample stopped on the time step
   Run again from the CI run's deck of a468634, the sample stopped at the same 82.8 ns also with the Sparse
   solver in place of KLU and with a 1 aF shunt on every node (``cshunt=1e-18``). It ran to the end with a
   10 aF shunt (12,805 iterations), with 1 aF at the default reltol (11,254), and, with no option changed,
   once the bench's input buffers were moved behind the macro in the netlist, which changes only the order
   of the equations. A stop that follows the order of the equations is a numerical one, so we did not look
   further into the circuit. The fragment deck now takes ``cshunt=1e-17``. Against the node capacitances of
   the macro (0.5 fF and more) that is under 2%. At tt its nominal run and both samples read 0 errors in 72
   bits, with a worst access of 1.758, 1.766 and 1.758 ns, against 1.764 ns for the first sample without
   the shunt (``signoff sim signoff/ticsa.toml fragment --corner tt --samples 2``, 2026-12-25), so the row
   ``fragment_mismatch`` is no longer listed as open.

CI time still over its aim
   Whole CI runs take 66 to 74 minutes and about 520 CPU minutes against the 45 minutes and 300 CPU minutes
   aimed at. After the levers in the design notes (Simulation cost), we tried the convergence tolerances on
   the first 52 ns of the pattern deck at tt (2026-12-25). A current tolerance of 1e-10 A gave 3,018 Newton
   iterations and a voltage tolerance of 10 uV 2,972, against 3,020 with the defaults, so neither saves
   time. The default reltol, 12% cheaper on the fragment's second sample, is not taken, because the
   time-step stops above come and go with any change to the deck and a stop fails the row. Nine tenths of
   each run's time is the kit's MOS model, evaluated about 25 ms an iteration for the whole macro, so the CPU
   time falls only with fewer iterations or fewer simulated devices. ``ci_time`` stays in
   ``signoff/pending``.

Read bench's write flipped no cell
   The read bench writes the opposite value into a word of the same columns just before the measured read,
   as review case R1 asks. Both written words already held the values written to them, so no cell flipped,
   the write drove its data lines against nothing, and the write's own timing could not be measured. The
   bench now starts those words with the other value (``read_initial`` in ``benches/sequence.py``), so every
   write flips eight cells, while the reads find the same contents as before. At tt the access, split and
   droop stayed within their printed precision, and the model's write energy rose from 2.491 to 2.599 pJ,
   because it now counts eight cell flips (``signoff sim signoff/ticsa.toml read|model --corner tt``,
   2026-12-25).

Offset bench gentler than the macro
   The offset bench drove ISO and SAE from sources with 100 ps edges and left the sense nodes unloaded, where
   SAE rises in 160 to 245 ps in the macro and the output latch sits on SA and SAB. The bench now takes ISO
   and SAE from the timing block with its macro loads (the other seven bits lumped into devices seven times
   as wide), fired once per run, and replays them in every step of its search, with the output latch and its
   DOUT load on the sense nodes. Keeping the timing block in every step gives the same offset to the printed
   digit at tt and in samples 1 to 4, and costs 36 to 41 s a run against 12.5 s. The sigma at tt moved from
   5.997 to 5.900 mV over 30 samples, and the offset with no mismatch from 0.06 to 1.11 mV (``signoff sim
   signoff/ticsa.toml offset --corner tt``, 2026-12-25). The shift of the mean is likely the latch's held
   state loading SA and SAB unevenly, which was not isolated. SAE still rises 17 to 21% faster than in the
   macro, because the lumped load is lighter than eight latches. The slice's own configuration now carries the
   timing block and the output latch from their schematics for this bench.

Precharge late against the wordline under a slow clock edge
   With the clock edge slowed by a resistor after the bench's buffer, the precharge of a newly selected column
   turns off later against the wordline. The column select comes through the A[0] register and the wordline
   through the one-shot, and we take the register's delay to grow more with the edge, which was not measured
   apart. At ff, 1.08 V, 125 C the margin is 84 ps with the buffer's own 0.40 ns edge,
   45 ps at 1.10 ns, and -24 ps at 1.63 ns, where ``read_orders`` counts 2 errors. At ss it reaches 0 at about
   2.07 ns, and access, split and droop hold at every edge tried up to 2.3 ns (``signoff sim
   signoff/ticsa.toml read --corner ss|ff --at rclk=...``, 2026-12-25). The datasheet gives 1.0 ns as the
   largest CLK transition, and the ``clock_edge_*`` rows hold the read at 1.1 to 1.2 ns.

Timing bench figures after the change of column
   The timing bench now drives the column select through a registered A[0] and the macro's select drivers
   and mux loads. At tt the least margins moved by at most 1 ps (precharge before WDE 60.48 to 61.29 ps, ISO
   before SAE 121.33 to 121.11 ps, recovery 2.5434 to 2.539 ns), and a run costs 13% more. Against a 10 ps
   step the 20 ps step reads the orders within 3.7 ps.

Offset printed after a failed edge pass
   In the first whole CI run with the offset bench under the timing block's edges, the edge pass of five of
   the 30 samples at ss found no operating point (gmin and source stepping failed, every node NaN), and
   the deck still printed an offset for them (0.06 mV), because its check of SAE read a vector that the
   failed pass never made, and ngspice skips an ``if`` whose condition cannot be evaluated. The deck now
   starts with one failure and clears it only once the pass has brought SAE up, and skips the search
   otherwise. The operating point is found with the latch of the other seven bits set by .ic and with KLU
   and noopiter as in the macro decks: sample 14, which printed 0.06 mV, reads 0.996 mV, and all 30 samples
   at ss give an offset, with a sigma of 5.73 mV (``signoff sim signoff/ticsa.toml offset --corner ss``,
   2026-12-25). The .ic alone still left sample 5 without an operating point.

Slice configuration failed with schematic cells in its offset bench
   The offset bench under the timing block's edges brought the timing block and the output latch into the
   slice's own configuration, which is of kind analog, and signoff fails a row met there on cells that have
   no layout. The slice's configuration keeps the earlier deck, with ideal ISO and SAE edges on the
   extracted slice alone (``benches/offset_slice.sp``), and the macro's configuration holds the offset rows
   under the macro's own edges and latch.

Drawn cell's rule slips
   The first cuts of the drawn cell failed the kit's DRC on four rules, each mended in the script: the
   N-well's lower edge was a fixed number and missed NW.c once the PMOS row moved, so it now follows the
   row; the cross-couple poly pad was narrower than the pull-up gate above it (Gat.c) and was widened; a pad
   enclosed its contact by 0.06 um against 0.07 (Cnt.d); and the array's supply buses ended flush with their
   Via2 (V2.c1) and were extended by 0.15 um. The hold deck first printed ``held = 1.25``, because an
   ngspice expression of the form ``a - b > c`` is not a 0 or 1; it now sets the flag in ``if`` blocks, and a
   failed supply measure leaves a value that fails the row.

Array supply rails not joined
   In the first tiling each pair of rows had its own VDD rail and each shared bitline edge its own VSS line,
   and no metal joined them, so LVS of the array found 8 VDD nets. Two Metal2 buses left of column 0 now
   join every rail, and in the junction they meet the slices' VDD and VSS rails.

Wordline wire over its budget
   The cell alone carries 0.922 fF of wordline wire and the tiled array 0.776 fF a cell on its outer rows,
   against 0.6 fF planned. About half is the poly and the Metal3 strap over the substrate and beside the VSS
   line. With the strap at 0.41 um the cell alone read 1.30 fF, at 0.8 um (taken) 0.922 fF, and with the
   strap on Metal4 the tiled row read 11.65 fF against 12.15 fF. The row ``array_wordline_wire`` is listed
   as open. The macro simulates every cell as extracted alone, so its wordlines carry 14.75 fF of wire
   against the 9.15 fF estimate before.

Edge row at the bitline-contact edge
   With odd rows flipped, both ends of the array were bitline-contact edges, and an edge row there needed
   about 0.55 um to keep N+ from the slice's N-well and to tie the substrate. Flipping the even rows instead
   puts the VDD rail and well at both ends. The bottom edge row is then 0.17 um tall, the least that keeps
   row 0's VDD rail 0.18 um (M1.b) from the slice's PCB0 line: a build at 0.16 um gave one M1.b error. The
   flip moved the strong wordline-to-wordline coupling (1.63 fF) to the other row pairs.

Well-tie measurement slow and unsafe
   The first LU.a measurement grew each P+ area with KLayout's Minkowski sum and took 37 s on the array,
   then 81 s, and a later version of its own convex sum looped on a rounded shape that was not strictly
   convex and ran out of memory. The script now grows boxes exactly and other shapes through their strictly
   convex hull (2 s on the array, within 0.02% of KLayout's area), grows ties in 0.5 um steps, below the
   0.62 um well spacing, so that a growth cannot jump into the next well, and counts a tie only in its own
   well. Its tests caught the jump and a call to a method that KLayout does not have.

Planted circuit fault on a load that went
   The fault that moved a model figure typed the array's bitline wire estimate tenfold, and those estimates
   went with the drawn cell, so its patch could no longer apply. Typing the replica's bitline wire as a tenth
   (1.025 fF) took the split at sf only from 157.2 to 114.8 mV, which the 100 mV row still passes. The fault
   now types the neighbour coupling of the array netlist in aF (983 in place of 0.983 fF): the split at sf
   falls to 7.7 mV (``signoff sim signoff/ticsa.toml read --corner sf`` on a patched copy, 2026-12-26).

Split lower on the extracted array
   With every cell extracted, the selected bitline reads 42.9 fF against 49.2 fF with the estimated wire, and
   the half-selected one 19.2 against 23.3 fF (``bitline_cap`` at tt). The replica's wire follows the
   column's as extracted (16 cells and the neighbour coupling, 10.25 fF in place of 14.4 fF), so the window
   shortens with the column, while the part of the read that does not scale with the bitline stays, and the
   wordline now rises into 14.75 fF of wire against 9.15 fF. The split at SAE
   fell from 208.7 to 190.4 mV at tt and from 169.9 to 157.2 mV at sf, and the access moved from 1.769 to
   1.755 ns at tt. The model bench reads the same: open time 0.251 to 0.221 ns and bitline 53.6 to 49.0 fF at
   tt (``signoff sim signoff/ticsa.toml read|model``, 2026-12-26). The replica is now 45.5 fF against the
   column's 42.9 fF at tt, where it was 49.7 against 49.2 fF, and we kept it so, because matching it exactly
   would take the split at sf under the 150 mV planned.

CI time, fourth attempt
   On 2026-12-26 we tried three more levers. The default reltol with a 10 aF shunt on every node, as the
   fragment takes, stopped the pattern's first mismatch sample at tt on the time step at 735.5 ns (trouble
   with the bench's clock buffer, as before), after 84,680 iterations, so it is not taken. Transparent huge
   pages for ngspice's heap (``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``) gave 2 to 5% with two runs on the
   machine and nothing with six. A profile of a read run showed that its operating point costs 180 ms an
   iteration against 22 ms in the transient, because ngspice searches the whole matrix for each .ic node in
   every iteration of it, and the decks held 545 nodes. Holding only Q of each cell (289 nodes) cut that
   operating point from 38.5 to 25.6 s, and every figure of the read at ss, 1.08 V, 125 C came out the same;
   the decks now do so. Replacing the cells' .ic by .nodeset lost a stored bit, because gmin stepping runs
   after the nodesets are released. ``ci_time`` stays open.

Read deck stopped on the time step under mismatch
   In the whole .ci/run of 7ade4e5 the read of mismatch sample 6 at ff, 1.08 V, 125 C stopped at 18.8 ns with
   "timestep too small" at the internal node of the bench's clock buffer, so five mismatch rows at that
   crossing had no value and the macro's configuration failed. Every pattern run and every other read ran
   to its end. From that run's deck the same point passed with a 10 aF shunt on every node, with reltol=5e-4
   and with a 10 ohm clock resistor in place of 1 ohm, which again marks a numerical stop. The read deck now
   takes the fragment deck's 10 aF shunt. The sample then reads a split of 136.5 mV, and at tt the access moves
   from 1.7551 to 1.7569 ns, the split from 190.35 to 190.51 mV and the least order margin (precharge before
   WDE) from 58.5 to 59.2 ps (the CI run's tt deck with and without the shunt, 2026-12-26).
