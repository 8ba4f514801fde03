CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
STIMULI := pattern fragment read current leakage timing powerup pins short_cycle
GENERATED := build/generated/ticsa_array.spice build/generated/ticsa_array_core.spice \
	build/generated/cell_nodes.spice \
	$(STIMULI:%=build/generated/%_stimulus.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all netlists generated layout plot plots cost edges-run leakage-sweep regenerate unit sim test crossings selftest flow flow-plot clean

all: netlists generated layout

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $*.sch
	@test -s $@ && grep -qi '^\.subckt $* ' $@

# the timing block's netlist holds its child cells, so it is rebuilt when one of them changes
build/xschem/ticsa_timing.spice: $(wildcard xschem/ticsa_timing_*.sch xschem/ticsa_timing_*.sym)

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/ticsa_slice.gds build/layout/ticsa_slice_pair.gds build/layout/ticsa_bitcell.gds \
	build/layout/ticsa_array_core.gds build/layout/ticsa_junction.gds

# Magic writes the slice and its device cells into its working folder
build/layout/ticsa_slice.gds: layout/ticsa_slice.tcl
	@mkdir -p $(dir $@)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ticsa_slice.tcl >magic.log 2>&1
	@test -s $@

build/layout/ticsa_slice_pair.gds: layout/ticsa_slice_pair.tcl build/layout/ticsa_slice.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ticsa_slice_pair.tcl >magic_pair.log 2>&1
	@test -s $@

build/layout/ticsa_bitcell.gds: layout/ticsa_bitcell.tcl
	@mkdir -p $(dir $@)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ticsa_bitcell.tcl >magic_bitcell.log 2>&1
	@test -s $@

build/layout/ticsa_array_edge_bottom.gds: layout/ticsa_array_edge.tcl build/layout/ticsa_bitcell.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ticsa_array_edge.tcl >magic_edge.log 2>&1
	@test -s $@ && test -s build/layout/ticsa_array_edge_top.gds

build/layout/ticsa_array_core.gds: layout/ticsa_array.tcl layout/ticsa_array_tiling.tcl build/layout/ticsa_array_edge_bottom.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ticsa_array.tcl >magic_array.log 2>&1
	@test -s $@

build/layout/ticsa_junction.gds: layout/ticsa_junction.tcl layout/ticsa_array_tiling.tcl \
	build/layout/ticsa_array_edge_bottom.gds build/layout/ticsa_slice_pair.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ticsa_junction.tcl >magic_junction.log 2>&1
	@test -s $@

# the picture is committed, so this target is run by hand after a layout change
plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ticsa_slice.gds doc/ticsa_slice.png 560 2600
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ticsa_bitcell.gds doc/ticsa_bitcell.png 600 620
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ticsa_junction.gds doc/ticsa_array_corner.png 900 900 --box -1.5 22.5 10.7 34.7

# the datasheet's plots are committed; RUNS is the signoff run folder of a whole CI run
RUNS ?= build/signoff
plots:
	$(PYTHON) doc/plots.py read $(RUNS)/ticsa/spec/read/tt/read.raw doc/read_tt.png
	$(PYTHON) doc/plots.py corners $(RUNS)/ticsa/spec/values.csv doc/crossings.rst doc/access_split.png
	$(PYTHON) doc/plots.py offset $(RUNS)/ticsa_slice/spec/offset doc/offset.png
	$(PYTHON) doc/plots.py leakage doc/leakage.png build/leakage_tt/spec/values.csv build/leakage_ff/spec/values.csv
	$(PYTHON) doc/plots.py edges build/edges_tt/spec/timing/tt/timing.raw doc/edges_tt.png

# runs, CPU minutes and longest run of each bench, and the wall time of each phase, after a .ci/run
cost:
	$(PYTHON) doc/cost.py $(RUNS) build/ci_start

# control edges of a write and a read at tt for the datasheet, outside CI (CI runs the timing bench's samples only)
edges-run: all
	signoff sim signoff/ticsa.toml timing --corner tt --samples 0 -j 1 --out build/edges_tt

# standby leakage against temperature for the datasheet, outside CI
leakage-sweep: all
	signoff sim signoff/ticsa.toml leakage --corner tt --at temp=-40,0,27,85,125 --out build/leakage_tt
	signoff sim signoff/ticsa.toml leakage --corner ff --at temp=-40,0,27,85,125 --out build/leakage_ff

generated: $(GENERATED)

build/generated/ticsa_array.spice: spice/gen_array.py
	@mkdir -p $(dir $@)
	$(PYTHON) spice/gen_array.py > $@

build/generated/ticsa_array_core.spice: spice/gen_array.py
	@mkdir -p $(dir $@)
	$(PYTHON) spice/gen_array.py core > $@

build/generated/cell_nodes.spice: benches/sequence.py
	@mkdir -p $(dir $@)
	$(PYTHON) benches/sequence.py cells > $@

build/generated/%_stimulus.spice: benches/sequence.py
	@mkdir -p $(dir $@)
	$(PYTHON) benches/sequence.py $* > $@

# copy the generated files over the committed ones after a change of a generator
regenerate: generated
	cp build/generated/ticsa_array.spice build/generated/ticsa_array_core.spice spice/
	cp build/generated/cell_nodes.spice benches/stimulus/
	cp $(STIMULI:%=build/generated/%_stimulus.spice) benches/stimulus/

unit:
	$(PYTHON) -m pytest -q tests

# one read of the whole macro at typical, about three minutes on one core; the plot needs matplotlib
sim: all
	signoff sim signoff/ticsa.toml read --corner tt --samples 0 -j 1 --out build/sim
	$(PYTHON) doc/plots.py quick build/sim build/sim/read_tt.png

test: all unit
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; exit $$status

# once per circuit change, outside CI: about an hour of CPU, half an hour on two cores
crossings: all
	rm -rf build/crossings
	$(PYTHON) benches/crossings.py run
	$(PYTHON) benches/crossings.py report

selftest:
	$(PYTHON) benches/selftest.py

# about four minutes on one core; the results stay under build/flow
flow:
	$(PYTHON) flow/run_flow.py

# the picture is committed, so this target is run by hand after a flow run
flow-plot:
	$(PYTHON_EXE) doc/plot_bist.py build/flow/results/ihp-sg13g2/ticsa_bist/base/6_final.gds doc/ticsa_bist.png

clean:
	rm -rf build
