Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements and the plan. Each
finding below was worked as a concrete failing case, and the plan was changed before the first schematic.
A second review of the plan added the cases C1 to C3, and the review of the per-column precharge enables
added P1 to P3. Reading the netlists and a read and a write at tt and sf, as at a design review, gave V1 to
V6 once the first cut worked. The replica-bitline window that V6 brought in was reviewed again by a reviewer
who saw only the requirements and the changed plan, which gave Q1 to Q5. A review of the landed logic (the
model, the self-test controller and its flow constraints) gave L1 to L5, and a review of the landed circuits
gave M1 to M7. The plan for the drawn bitcell and array was reviewed before it was drawn, which gave A1 to A6. Where a case is covered by a bench, the bench is named as it stands in ``signoff/ticsa.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Write driver pulsed with the previous cycle's WE, DIN and A[0] because precharge went off at CLK plus two
       gates, before the registers had switched. A write of 0xFF to word 2 followed by a read of word 0 read 0xFF.
     - serious
     - SET comes after register clock-to-Q (0.45 ns at ss) and column select. Precharge off, ISO and WDE start
       there.
     - read bench (opposite value written in the same column the cycle before); pattern bench (read passes
       start at word 29, right after word 31 was written with the opposite value)
   * - R2
     - Half-selected bitline droop at fs reached 38 to 80% of VDD, because a plain chain speeds up less than
       the cell current from sf to fs.
     - serious
     - NMOS-limited split window copying the cell stack. SAE reaches the latch through a dummy wordline, so
       the wordline is low when SAE fires. The first integrated netlists still gave 38.7 to 39.0% at tt,
       ss and fs, so each column now has its own precharge enable and the half-selected column stays
       clamped (20.9% at fs, the worst corner, in the CI run of commit a468634).
     - read bench, droop over every bitline of every slice (bitline_droop, every corner)
   * - R3
     - The selected bitline also carries the data line and a latch node (33 to 49 fF). At sf the window gave
       119 to 176 mV against a 150 mV target.
     - serious
     - Two bitline capacitances in the budget. The window is sized for 150 mV at sf.
     - read bench (bitline_split, every corner)
   * - R4
     - ISO fell with precharge while the written data line was still low, and the output latch took the
       written bit. After a read at fs the latch's low node shared charge with the selected bitline.
     - serious
     - Output latch open only while SAE is high. SAE and then ISO fall at RELEASE, after precharge has
       restored the data lines.
     - pattern bench (a DOUT bit that moves during a write is an error); read bench (bitline_droop)
   * - R5
     - A predecoder stuck on one group maps every word into four rows, and the checkerboard still reads back
       correctly.
     - serious
     - The pattern bench checks in every cycle that exactly the addressed wordline rises above VDD/2.
     - pattern bench (wordline_errors, counted in errors)
   * - R6
     - The CPU budget was 2 to 4 times low, and a pattern run at ss would exceed the 30-minute run limit.
     - serious
     - One-shot timing, a longer run limit on the pattern bench, two mismatch samples, a kit inverter as DOUT
       load, circuit faults aimed at short benches only.
     - pattern bench run time, recorded in the README
   * - R7
     - A cell ratio set at typical refuses a write at sf (pull-up to access current ratio 0.86).
     - serious
     - Pull-up current at most half the access current at sf, 1.08 V, -40 C. The pull-up is 0.15/0.20 um,
       23.5 uA against 57.5 uA of access current (ratio 0.41) in a cell bench run during the first cut and
       not kept in the project.
     - bitcell write bench at sf (row cell_write_sf): both values written, 0.122 ns from the wordline to the
       flip in the CI run of commit a468634; pattern bench at sf
   * - R8
     - Cells left at their metastable point by a failed operating point draw 15 to 20 uA each in the leakage
       bench.
     - serious
     - Every whole-macro deck sets each storage node by .ic. The leakage and current benches fail when a cell
       node lies between 10% and 90% of VDD.
     - leakage and current benches (``benches/measure.py cells``)
   * - R9
     - An access measure that finds no DOUT edge voids the whole pattern run, because half the checkerboard
       reads leave DOUT unchanged.
     - serious
     - Access is measured only on reads whose expected DOUT differs from the previous read.
     - pattern bench; unit tests in ``tests/test_measure.py``
   * - R10
     - A chain fired by both clock edges depended on the duty cycle.
     - minor
     - One-shot on the rising edge only.
     - pattern bench (40% to 60% duty is not swept)
   * - R11
     - A NAND-only predecoder gives active-low lines that open nine wordlines.
     - minor
     - Predecoded lines are NAND and inverter, active high.
     - pattern bench (wordline_errors)
   * - R12
     - ISO and SAE on the same edge let the tail conduct before the isolation pair is off.
     - minor
     - ISO leads SAE by one stage on the rise and trails it on the fall.
     - read bench (bitline_droop)
   * - R13
     - Register clock-to-Q budgeted at 0.2 ns against 0.33 to 0.45 ns in the slow Liberty.
     - minor
     - Budget 0.45 ns, and SET follows it.
     - pattern bench at ss
   * - R14
     - A 30-sample sigma spreads about 13%, so a true 12 mV sigma reads above 15 mV at times.
     - minor
     - Offset budget 11 mV.
     - offset bench (offset_sigma, 30 samples)
   * - R15
     - END at 2.5 ns plus the chain's return did not fit the 5 ns self-test clock.
     - minor
     - RELEASE and recovery within 4 ns at ss.
     - pattern bench, March fragment at 5 ns (C1)
   * - R16
     - The register clock pins alone take about 0.5 pJ per cycle.
     - minor
     - Energy budget 1.8 pJ, under the 3.0 pJ that the current row allows.
     - current bench (supply_current)
   * - C1
     - No transistor run used the 5 ns self-test clock. A write that keeps the wordline open can leave a
       half-selected bitline low for the next read, and a chain still high at the next edge loses the access.
     - serious
     - Orders now include recovery of the sense nodes and of the chain before the next access.
     - pattern bench: writes of 0 to words 0 to 2, then r0, w1 and r1 over words 0 to 2, all at 5 ns, counted
       in errors at every corner
   * - C2
     - Every checkerboard word has eight equal bits, so a reversed DIN or DOUT bit order passes.
     - serious
     - None needed in the circuit.
     - pattern bench: 0x0F, 0x33 and 0x55 written to words 6, 13 and 24 and read back, counted in errors
   * - C3
     - The self-test flow can show positive slack with DOUT unconstrained, and setup and hold at the macro's
       pins are never measured.
     - serious
     - The flow constrains its ports from the macro's measured pin setup, hold and access at the slow and
       fast corners, and fails on unconstrained paths. DOUT arrives at 2.885 ns (read access at ss, 1.08 V,
       125 C) and holds until 1.139 ns (model bench at ff), and the macro's inputs need 0.110 ns of setup (ss,
       1.08 V, 125 C) and 0.122 ns of hold (ss, -40 C), from the register deck of the model bench.
     - flow bench (``flow/check.tcl`` runs ``check_setup`` on the routed block and the script fails on any
       unconstrained endpoint; rows flow_setup_slack and flow_hold_slack); model bench (pin setup and hold)
   * - P1
     - (review of the per-column precharge) A one-shot reset by the level of the last tap can set again only
       after about twice RELEASE, 4.2 to 4.8 ns at ss, so a 5 ns clock drops accesses.
     - serious
     - None needed in the plan's circuit. The chain stages are skewed, with a slow set edge and a fast reset
       edge, so recovery is RELEASE plus a few fast stages. Every control is low 1.42 ns before the next
       5 ns edge at ss, the worst of 10 mismatch samples (timing bench, CI run of commit a468634).
     - pattern bench, March fragment at 5 ns at every corner (C1); timing bench (row timing_mismatch)
   * - P2
     - (review of the per-column precharge) Switching lasts until the chain has recovered, so a pattern run
       costs about twice the plan's CPU estimate and an ss run could exceed its run limit.
     - serious
     - The chain's fast reset edge keeps the recovery short. The pattern bench's run limit is set from a
       measured run, and the CPU figures are recorded in the README.
     - pattern bench run time at tt, recorded in the README
   * - P3
     - (review of the per-column precharge) At END, WDE and ACC fall on the same tap and the selected
       precharge turns on one AND gate later, so the order of WDE falling and precharge returning is set by
       loads alone. A late WDE fights the precharge.
     - minor
     - In the timing block's own bench WDE fell 11 ps after ACC at tt, and the precharge enable follows
       ACC through an AND gate, so WDE is already falling when the precharge turns on. A crowbar of a few
       tens of ps remains and is accepted.
     - pattern bench (every read after a write in the same column)
   * - V1
     - SAE's 2/6 um driver was sized for 65 fF against about 200 fF of tails and output latches, so ISO fell
       150 to 180 ps before SAE at every corner and the resolved latch node met a tail that still sank current.
     - serious
     - SAE driver 6/12 um. ISO's reset waits for an inverter on SAE that switches near 0.3 V.
     - timing bench with eight real output latches on SAE and a 20 ps largest step (sae_off_before_iso_ps, counted in
       ``timing_mismatch``); read bench (``read_orders``, every corner)
   * - V2
     - s1 came from s0 through a second inverter and settled 0.17 ns after ACC. On an even to odd change at sf
       the new column's precharge turned off 112 ps after the wordline rose and 121 ps after WDE.
     - serious
     - The A0 register is a sg13g2_dfrbp_1 and s0 and s1 are driven side by side from Q and Q_N by inv_8.
     - read bench, even to odd change in a write and in a read (precharge_before_wordline_ps,
       precharge_before_wde_ps in ``read_orders``, every corner); planted fault ``write_enable_on_set_tap``
   * - V3
     - Every bench started from .ic, so no run showed that the one-shot, chain, output latches and registers
       come up in a state that lets the first access work.
     - serious
     - None needed in the circuit. The macro comes up and works from a VDD ramp with no .ic.
     - power-up bench (row ``powerup``, every corner)
   * - V4
     - Access and split were never run with a weak cell and the sense amplifier's offset together.
     - serious
     - None needed in the circuit once V6 is fixed.
     - read bench in 10 fixed-seed mismatch samples at sf and at the crossing with the least split
       (``read_split_mismatch``, ``read_access_mismatch`` and their ``_crossing`` rows)
   * - V5
     - ISO's rising edge kicks the sense nodes and data lines above VDD.
     - minor
     - None. The highest level is compared with the 1.5 V drain-source maximum of the kit's lv MOS parameters.
     - read bench (vmax_v and overshoot_mv at every corner), figure in the README
   * - V6
     - With the slice extracted, the data line and sense node carry 6.6 and 6.4 fF against 5 and 1 fF
       estimated, and the split fell to 128.5 mV at sf and 97.1 mV at ff, 1.08 V, 125 C, under the 100 mV row.
       The single bitcell-stack window stage scaled with VDD and not with the bitline.
     - serious
     - The split window is set by a replica bitline in the timing block, loaded like the selected column and
       discharged by four read stacks, with a high-trip sense gate so that the split grows little with VDD.
     - read bench (``bitline_split`` at every corner, ``read_split_mismatch_crossing``); ``make crossings``
   * - V7
     - When ISO reopens after a read, the latch node at 0 V shares charge with the data line, which dips about
       230 to 340 mV.
     - minor
     - None. Precharge is on by then and restores the line within about 0.5 ns, well before the next SET.
     - read bench (release_dip_mv printed, ``bitline_droop`` over the whole cycle)
   * - Q1
     - (review of the replica window) A floating half-selected bitline droops by the split times the ratio of
       the two line capacitances, 45 to 58% of VDD in the reviewer's simulation.
     - serious
     - Already in the design. The half-selected column keeps its precharge on for the whole access (enables
       ACC and its column select, P1 to P3), with 2 x 1.2 um pull-ups.
     - read bench (``bitline_droop`` over every bitline of every slice, every corner)
   * - Q2
     - (review of the replica window) A pattern run at ss could pass the run limit once the chain's reset wave
       and idle time are counted.
     - serious
     - None needed. Every long deck gives its largest step (50 ps), and the pattern run's CPU time at every
       corner is measured and recorded in the README.
     - CI run time, pattern bench run limit
   * - Q3
     - (review of the replica window) sg13g2_dfrbpq_1 has no inverted output for driving s0 and s1 in
       parallel.
     - minor
     - The A0 register is a sg13g2_dfrbp_1 (V2).
     - netlist, read bench (``read_orders``)
   * - Q4
     - (review of the replica window) If the replica stacks stay on until the chain resets, they pull the
       replica line to 0 V and fight its precharge, and at the 5 ns clock at ss the line starts the next
       access low.
     - minor
     - The replica's pull-downs are cut two stages after the trip, and its 1.2 um precharge turns on when the
       one-shot resets. The line still swings 0.86 to 0.94 V at ss, because it falls fast near the trip, but
       it is back at VDD at every clock edge in 10 mismatch samples at ss and at ff.
     - timing bench at the 5 ns clock (``timing_mismatch``, 10 samples at every corner)
   * - Q5
     - (review of the replica window) The plan's 0.3 ns split window and 1.6 ns access budget are short of the
       simulated 0.46 to 0.78 ns window.
     - minor
     - None. Access still meets 4.0 ns with a wide margin.
     - read bench (``access_time``)

   * - L1
     - (review of the logic) The self-test controller compared DOUT with ``!=``, so an unknown DOUT bit counted
       as a match. With the macro's inputs launched 0.05 ns after the edge, inside the pin hold, all 160 reads
       of the model returned x and the controller still reported a pass.
     - serious
     - The compare is a case inequality (``!==``), so an x or z bit fails the read. The self-checking bench
       adds a macro cell held at x and a run with the inputs launched at 0.05 ns, both of which must fail,
       and fails every clean case in which the model counts a violation. Both cases run in Icarus, because
       Verilator has no unknown value.
     - ``selftest_bench``; ``tests/test_selftest.py`` (unknown data and early launch)
   * - L2
     - (review of the logic) The model took only x on CE and WE as unknown. High impedance on CE, WE or A, or on
       DIN in a cycle that may write, turned the words to x with nothing reported.
     - serious
     - Every input that is not 0 or 1 where it matters (CE and WE always, A when CE may be high, DIN when the
       cycle may write) is reported, counted in ``violations`` and spoils what it touches. A floating DIN bit
       is written as x.
     - ``tests/test_model.py`` (Icarus bench of unknown inputs, eleven of its cases fail on the old model)
   * - L3
     - (review of the logic) The model had no clock checks. At the ss figures a 3 ns period read cleanly,
       where the transistors need over 4 ns at ss, 1.08 V, 125 C. A 2 ns period dropped reads with no report,
       and an x on CLK was taken as an edge.
     - serious
     - The model bench takes the shortest cycle from the full read (the latest time until every control line,
       bitline, data line and sense node is back within 10% of VDD of its rest level) and the least high and
       low phases from the one-shot, and writes them into the parameter file. A shorter cycle or phase and an
       unknown clock are reported, counted and spoil the access. Back-to-back random reads and writes at the
       shortest cycle of ss, 1.08 V, 125 C (4.936 ns) read and wrote correctly on transistors.
     - ``model`` bench (``min_cycle_ns``, ``min_high_ns``, ``min_low_ns``); ``tests/test_model.py`` (short
       cycle, short phases, unknown clock); ``short_cycle`` bench, run once outside CI
   * - L4
     - (review of the logic) The model's split read 19 to 24% above the transistor read, because it left out
       the droop of the reference line, so its 100 mV check was optimistic by that much.
     - minor
     - The split is the cell current over the open time into the selected bitline, less the fall of the
       reference line (``V_REFERENCE_MV``, measured in the sense deck). The model bench prints its error
       against the full transistor read.
     - ``model_split_agreement`` (at most 10% at every corner)
   * - L5
     - (review of the logic) The flow took DOUT's input delay from the read access at ss and -40 C
       (2.857 ns), while its slow Liberty corner is 1.08 V and 125 C, where the access is 2.885 ns.
     - minor
     - DOUT's input delay is the slowest access over the slow corner's range (ss, 1.08 V, 125 C, 2.885 ns)
       and its hold the earliest DOUT change over the fast corner's range (ff, 1.32 V). The record of the
       crossings has no fast-process crossing with best-case passives, and the SDC says so.
     - ``flow_setup_slack``, ``flow_hold_slack``; ``tests/test_selftest.py`` (SDC against the crossings
       record)
   * - M1
     - (review of the circuits) ``read_orders`` bound only at the five corners, and at ff the precharge turned
       off only 30 ps before WDE and 52 ps before the wordline. No bench checked that every wordline is low
       before ISO and SAE rise or that the data lines are near VDD before ISO falls, and the timing bench never
       changed column.
     - minor
     - The read bench checks both orders on all 16 wordlines and every slice's data lines, in reads and
       writes. The orders are also held in the ten mismatch samples at sf and at ff, 1.08 V, 125 C, and at ss,
       1.08 V, 125 C. The timing bench's column select comes from a registered A[0] through the macro's select
       drivers and precharge gates, and its sequence changes column into a read and into a write. The
       least margins in the CI run of ea3239c stay thin at ff: precharge before WDE 30 ps (read bench) and
       31 ps under mismatch (timing bench), ISO before SAE 77 ps, every wordline low before ISO 120 ps.
     - ``read_orders``, ``read_orders_mismatch``, ``read_orders_mismatch_crossing``, ``read_orders_slow_hot``;
       ``timing_mismatch``
   * - M2
     - The bitline split overstates what the latch sees: SA minus SAB at SAE is 6 to 8 mV below it.
     - minor
     - The read bench prints the sense nodes' own differential as SAE rises (read.latch_split_mv), held to the
       bitline row's 100 mV at every corner, in both mismatch sets and at ss, 1.08 V, 125 C.
     - ``latch_split``, ``latch_split_mismatch``, ``latch_split_mismatch_crossing``, ``latch_split_slow_hot``
   * - M3
     - The 5 ns fragment never read the opposite line after a write in the same column.
     - minor
     - A read of word 3 (0xFF) follows the write of 0x00 to word 1 in the same odd columns, in the first March
       element, so every existing adjacency is kept. The fragment now checks 80 bits.
     - ``fragment_corners``, ``fragment_mismatch``
   * - M4
     - The only write bench was a stand-in cell with a 1 um driver and a fixed 0.4 ns wordline. The read
       bench's write flipped no cell, because the written words already held the values written.
     - minor
     - The read bench starts the written words with the other value, so each write flips eight cells through
       the write driver, the mux and the wordline pulse of the timing block. It prints the least time from a
       cell's flip to its wordline's fall (read.write_margin_ns).
     - ``write_margin``, ``write_margin_mismatch``, ``write_margin_mismatch_crossing``,
       ``write_margin_slow_hot``
   * - M5
     - The offset bench drove SAE in 100 ps and ISO to SAE in 100 ps, against 160 to 245 ps and 76 to 217 ps in
       the macro, with no output latch on the sense nodes.
     - minor
     - The offset bench takes ISO and SAE from the timing block with its macro loads at each corner and
       sample, and carries the output latch and its DOUT load. A first pass records the edges, and the search
       replays them, which gives the same offset to the printed digit as the timing block in every step.
     - ``offset_sigma``, ``offset_sigma_stretch``, ``slice_offset_sigma``
   * - M6
     - The datasheet gave no largest CLK transition.
     - minor
     - Read runs with the CLK edge slowed by a resistor after the bench's buffer, at ss and at the two worst
       crossings. Access, split and droop hold to 2 ns, but the precharge of a newly selected column leads the
       wordline by less as the edge slows, and at ff, 1.08 V, 125 C that order fails from about 1.35 ns. The
       datasheet gives 1.0 ns as the largest transition, and CI holds the read at 1.1 to 1.2 ns.
     - ``clock_edge_*`` rows (edge, orders, access and split at ss, ss at 125 C and ff at 1.08 V)
   * - M7
     - Leakage was measured only with the clock stopped low.
     - minor
     - The leakage bench also measures it with the clock stopped high, after an idle edge has finished, and
       takes the larger (5.80 uA low and 5.75 uA high at ff, 1.32 V, 125 C).
     - ``standby_leakage``
   * - A1
     - A cell without its own ties fails LU.a and LU.b alone, its PMOS bodies sit on an untied well in LVS,
       and in a mirrored array each row pair has its own well strip, which end taps 20.8 um away cannot tie.
     - serious
     - Every cell carries an N-tie under its VDD rail and a P-tie strapped to the pull-down sources. The kit-rule script
       measures the well-tie distance (LU.a) as well as the substrate-tie distance (LU.b).
     - DRC and LVS of ``ticsa_bitcell`` and ``ticsa_array_core``; ``kit_rules_array`` (0.555 um worst well-tie
       distance)
   * - A2
     - The array cannot abut the slice in either row orientation: a VDD rail meets PCB0 within M1.b, and a
       bitline-contact edge puts N+ into the slice's N-well. DRC of either side alone never sees the junction.
     - serious
     - Both ends of the array are VDD edges, closed by drawn edge rows (0.17 um at the slices, 0.39 um at the
       top). Two slices under their four columns are drawn as ``ticsa_junction``, and the edge rows' bitline
       wire (0.001 fF) is in the array netlist.
     - DRC and LVS of ``ticsa_junction``; ``kit_rules_junction``; fault ``edge_row_bitline_gap`` (LVS of the
       junction)
   * - A3
     - The planted fault that moved a model figure patched the estimated bitline wire, which goes, and the
       model bench read exactly those 32 capacitors.
     - serious
     - The fault types the neighbour coupling in aF, and the read's split at sf falls to 7.7 mV. The model bench
       takes the cells as extracted and adds only the neighbour coupling and edge-row wire that it reads from
       the array netlist.
     - fault ``neighbour_coupling_in_attofarads`` (``bitline_split_sf``); ``model_agreement``
   * - A4
     - The replica and dummy wordline followed the capacitance corner while extracted wire does not.
     - moderate
     - The replica bitline, data line and sense node and the dummy wordline are plain capacitors equal to the
       extracted wire (10.25, 6.6, 6.4 and 14.75 fF).
     - ``bitline_split`` at every corner, the mismatch and crossing rows
   * - A5
     - The per-cell extraction cannot see the coupling between neighbouring columns, nor the edge rows.
     - moderate
     - The array netlist adds 0.983 fF between BLB of each column and BL of the next, from the extraction of
       the drawn array. The bitcell configuration prints the per-cell sum (9.29 fF) against the tiled array's
       worst bitline (7.79 fF, coupling included), so the macro's bitlines are heavier than drawn by about 2.5 fF.
     - ``array_bitline_wire`` (``array_loads`` bench)
   * - A6
     - A Metal1 VSS rail on the bitline-contact edge would cross the BL and BLB landings.
     - minor
     - VSS runs on Metal3 along that edge.
     - DRC and LVS of ``ticsa_bitcell``
