PYTHON ?= python3.11
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

FILLS = ifl_fill_1 ifl_fill_2 ifl_fill_4 ifl_fill_8
CELLS = ifl_sdfq_1 ifl_tap_1 $(FILLS)
STICK_CELLS = ifl_sdfq_1
CHAR_CELLS = ifl_sdfq_1
CORNERS = tt_025C_1v80 ss_100C_1v60
LIBS = $(CORNERS:%=build/lib/imprintflops__%.lib)
TYPICAL_LIB = build/lib/imprintflops__tt_025C_1v80.lib

VENV = .venv/bin
IMPRINTFLOPS = $(VENV)/imprintflops

SOURCES = $(wildcard imprintflops/*.py imprintflops/views/*.py)

.PHONY: all schematics check draw finish extract char compare kit neighbours access block views signoff test clean
.DELETE_ON_ERROR:

all: finish $(CELLS:%=build/cdl/%.cdl) $(LIBS) $(CELLS:%=build/verilog/%.v) block

include cells/hdl21.mk

# MAIN VENV

.venv/.done: pyproject.toml
	rm -rf .venv
	$(PYTHON) -m venv .venv
	$(VENV)/pip install --disable-pip-version-check -e '.[test]'
	touch $@

# SCHEMATICS AND STICK CHECK

schematics: $(CELLS:%=build/schematic/%.spice)

build/check/%.ok: build/schematic/%.spice cells/*/%.stick.toml $(wildcard cells/*/sizing.toml) .venv/.done $(SOURCES)
	@mkdir -p $(@D)
	$(IMPRINTFLOPS) check $*
	touch $@

check: $(STICK_CELLS:%=build/check/%.ok)

# DRAWING

build/mag/ifl_tap_1.mag $(FILLS:%=build/mag/%.mag): build/mag/%.mag: build/schematic/%.spice .venv/.done $(SOURCES)
	$(IMPRINTFLOPS) draw $*

build/mag/%.mag: build/check/%.ok
	$(IMPRINTFLOPS) draw $*

draw: $(CELLS:%=build/mag/%.mag)

# MAGIC

build/gds/%.gds build/lef/%.lef: build/mag/%.mag imprintflops/magic/finish.tcl
	CELL=$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) imprintflops/magic/finish.tcl > build/mag/$*.finish.log 2>&1 \
		|| (cat build/mag/$*.finish.log; exit 1)
	test -s build/gds/$*.gds && test -s build/lef/$*.lef

finish: $(CELLS:%=build/gds/%.gds) build/lef/site.lef

build/lef/site.lef: imprintflops/template.py .venv/.done
	@mkdir -p $(@D)
	$(VENV)/python -c "from imprintflops import template; print(template.site_lef(), end='')" > $@

# EXTRACTION AND CHARACTERISATION
# Characterisation reads only the netlist that signoff extract writes.

build/extracted/%.spice: build/mag/%.mag build/schematic/%.spice signoff/imprintflops.toml
	signoff extract signoff/imprintflops.toml $*

extract: $(CHAR_CELLS:%=build/extracted/%.spice)

$(foreach cell,$(CHAR_CELLS),$(CORNERS:%=build/char/%/$(cell).json)) &: $(CHAR_CELLS:%=build/extracted/%.spice) $(SOURCES) signoff/imprintflops.limits.toml
	$(foreach cell,$(CHAR_CELLS),$(IMPRINTFLOPS) char $(cell) &&) true

char: $(foreach cell,$(CHAR_CELLS),$(CORNERS:%=build/char/%/$(cell).json))

# COMPARISON WITH SKY130HS
# Run by hand after make char, make kit and the libraries. doc/comparison.rst is committed.
# It builds nothing, because every source file is a prerequisite of the
# characterisation and a rebuilt Liberty would characterise again.

compare: .venv/.done
	$(IMPRINTFLOPS) compare

# The kit's flop, characterised by our characteriser for the comparison. Run
# by hand before make compare. It takes minutes, so it builds nothing either.
KIT_CELL = sky130_fd_sc_hs__sdfxtp_1
KIT_NETLIST = build/kit/$(KIT_CELL).spice

kit: .venv/.done
	$(IMPRINTFLOPS) kitnetlist $(KIT_NETLIST)
	$(IMPRINTFLOPS) char ifl_sdfq_1 --netlist $(KIT_NETLIST) --subcircuit $(KIT_CELL) --results build/kit/char

# SIZING NEIGHBOURS
# The drawn search, imprintflops size sdfq, runs by hand and commits cells/sdfq/sizing.toml.

neighbours: build/extracted/ifl_sdfq_1.spice build/schematic/ifl_sdfq_1.spice .venv/.done
	$(VENV)/python -m pytest -q -s -rxX -m neighbours tests/test_neighbours.py

# PIN ACCESS

build/access/%.ok: build/lef/%.lef build/lef/site.lef .venv/.done $(SOURCES) imprintflops/openroad/access.tcl
	@mkdir -p $(@D)
	$(IMPRINTFLOPS) access $*
	touch $@

access: $(CELLS:%=build/access/%.ok)

# BLOCK
# The flow writes only under build/block. KLayout and Yosys would otherwise
# make folders of their own in the home folder.
BLOCK_FLOPS = 32
BLOCK_WORK = $(CURDIR)/build/block
BLOCK_RESULTS = $(BLOCK_WORK)/results/sky130hs/scan_chain/base

# The netlist is written on every run, so that BLOCK_FLOPS given on the
# command line holds.
block: finish $(TYPICAL_LIB) .venv/.done
	rm -rf $(BLOCK_WORK)/logs $(BLOCK_WORK)/objects $(BLOCK_WORK)/reports $(BLOCK_WORK)/results
	$(VENV)/python block/netlist.py $(BLOCK_FLOPS) $(BLOCK_WORK)/ifl_scan_chain.v
	KLAYOUT_HOME=$(BLOCK_WORK)/klayout XDG_STATE_HOME=$(BLOCK_WORK)/state $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(BLOCK_WORK) SYNTH_NETLIST_FILES=$(BLOCK_WORK)/ifl_scan_chain.v \
		> $(BLOCK_WORK)/flow.log 2>&1 \
		|| (tail -40 $(BLOCK_WORK)/flow.log; exit 1)
	awk '/^Log .*Elapsed/ {table = ""} {table = table $$0 "\n"} END {printf "%s", table}' $(BLOCK_WORK)/flow.log
	$(IMPRINTFLOPS) block $(BLOCK_RESULTS)/6_final.odb

# VIEWS

build/cdl/%.cdl: build/schematic/%.spice .venv/.done
	@mkdir -p $(@D)
	$(VENV)/python -m imprintflops.views.cdl $< $@

# Each corner's library takes the results of that corner's folder
.SECONDEXPANSION:
$(LIBS): build/lib/imprintflops__%.lib: $$(addprefix build/char/$$*/,$$(addsuffix .json,$(CHAR_CELLS))) \
		$(CELLS:%=build/lef/%.lef) signoff/imprintflops.limits.toml .venv/.done $(SOURCES)
	$(VENV)/python -m imprintflops.views.liberty $* $@ $(CELLS)

build/verilog/%.v: $(TYPICAL_LIB) .venv/.done $(SOURCES)
	$(VENV)/python -m imprintflops.views.verilog $< $* $@

views: finish $(CELLS:%=build/cdl/%.cdl) $(LIBS) $(CELLS:%=build/verilog/%.v)
	mkdir -p views/mag views/lef views/cdl views/lib views/verilog
	cp $(CELLS:%=build/mag/%.mag) views/mag/
	cp $(CELLS:%=build/lef/%.lef) build/lef/site.lef views/lef/
	cp $(CELLS:%=build/cdl/%.cdl) views/cdl/
	cp $(LIBS) views/lib/
	cp $(CELLS:%=build/verilog/%.v) views/verilog/

# SIGN-OFF AND TESTS

signoff: finish $(CELLS:%=build/cdl/%.cdl) $(LIBS) $(CELLS:%=build/verilog/%.v)
	signoff run signoff/imprintflops.toml

# A cell that does not build yet is judged missing by signoff, whose pending
# list names it, so the build goes on past it. A failed characterisation, a
# cell short of pin access or a block that fails lets signoff run too, so that
# one run shows all, and fails make test at the end.
test: .venv/.done .venv-hdl21/.done
	@start=$$(date +%s); $(VENV)/python -m pytest -q -m "not built and not neighbours"; status=$$?; \
		echo "== pytest took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) -k finish $(CELLS:%=build/cdl/%.cdl) || echo "make test: not every cell built; see signoff/pending"; \
		echo "== build took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) extract char $(LIBS) $(CELLS:%=build/verilog/%.v); char=$$?; \
		echo "== characterisation took $$(( $$(date +%s) - start )) s"; \
		start=$$(date +%s); $(MAKE) neighbours; neighbours=$$?; \
		echo "== sizing neighbours took $$(( $$(date +%s) - start )) s"; \
		start=$$(date +%s); $(MAKE) -k access; access=$$?; \
		echo "== pin access took $$(( $$(date +%s) - start )) s"; \
		start=$$(date +%s); $(MAKE) block; block=$$?; \
		echo "== block took $$(( $$(date +%s) - start )) s"; \
		start=$$(date +%s); $(VENV)/python -m pytest -q -m built; built=$$?; \
		echo "== pytest of the build took $$(( $$(date +%s) - start )) s"; \
		start=$$(date +%s); signoff run signoff/imprintflops.toml; status=$$?; \
		echo "== signoff run took $$(( $$(date +%s) - start )) s"; \
		if [ $$char -ne 0 ]; then echo "make test: characterisation failed (above)"; exit 1; fi; \
		if [ $$built -ne 0 ]; then echo "make test: pytest of the build failed (above)"; exit 1; fi; \
		if [ $$neighbours -ne 0 ]; then echo "make test: a sizing neighbour wins (above)"; exit 1; fi; \
		if [ $$access -ne 0 ]; then echo "make test: pin access failed (above)"; exit 1; fi; \
		if [ $$block -ne 0 ]; then echo "make test: the block failed (above)"; exit 1; fi; exit $$status

clean:
	rm -rf build
