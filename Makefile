CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
STIMULI := pattern read current leakage timing
GENERATED := build/generated/ticsa_array.spice build/generated/cell_nodes.spice \
	$(STIMULI:%=build/generated/%_stimulus.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: all netlists generated regenerate unit sim test crossings clean

all: netlists generated

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $*.sch
	@test -s $@ && grep -qi '^\.subckt $* ' $@

generated: $(GENERATED)

build/generated/ticsa_array.spice: spice/gen_array.py
	@mkdir -p $(dir $@)
	$(PYTHON) spice/gen_array.py > $@

build/generated/cell_nodes.spice: benches/sequence.py
	@mkdir -p $(dir $@)
	$(PYTHON) benches/sequence.py cells > $@

build/generated/%_stimulus.spice: benches/sequence.py
	@mkdir -p $(dir $@)
	$(PYTHON) benches/sequence.py $* > $@

# copy the generated files over the committed ones after a change of a generator
regenerate: generated
	cp build/generated/ticsa_array.spice spice/
	cp build/generated/cell_nodes.spice benches/
	cp $(STIMULI:%=build/generated/%_stimulus.spice) benches/

unit:
	$(PYTHON) -m pytest -q tests

sim: all
	signoff sim signoff/ticsa.toml pattern --corner tt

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

clean:
	rm -rf build
