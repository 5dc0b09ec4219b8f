# dp12t build
# lclayout hashes transistors with a None field, whose hash follows its
# address before Python 3.12, so the venv is made with 3.13.
PYTHON_BASE ?= python3.13
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

CELLS := FA_X2 FAI_X2 MUX2_X4 EINV_X4 INV_X4 TAP ANTENNA FILL1 FILL2
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/dp12t_site.lef build/lef/dp12t_tracks.tcl
TECH := build/tech/dp12t_lclayout.py
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := build/lib/dp12t_tt_1p20V_25C.lib build/lib/dp12t_ss_1p08V_125C.lib
VERILOG := $(CELLS:%=build/verilog/%.v)
CHARACTERISER := dp12t/characterise.py dp12t/measure.py dp12t/ngspice.py dp12t/switches.py dp12t/spice.py dp12t/logic.py dp12t/liberty.py dp12t/cells.py dp12t/template.py

ADDERS := FA_X2 FAI_X2
LOGIC := FA_X2 FAI_X2 MUX2_X4 EINV_X4 INV_X4
RCX := $(LOGIC:%=build/rcx/%.spice)
BLOCK := build/block/dp12t_block

.PHONY: all venv views extracted models rcx block test unit proof drive gate-level signoff bench-delays sweep update-views clean
.DELETE_ON_ERROR:

all: views models

# Python packages
$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.installed

# lclayout technology from the kit's rules
$(TECH): tech/make_tech.py dp12t/template.py $(VENV)/.installed
	@mkdir -p $(dir $@)
	$(PYTHON) tech/make_tech.py --output $@

# layouts; lclayout cells read the committed technology file
build/gds/%.gds: layout/%.py layout/generate.py dp12t/template.py dp12t/finish.py dp12t/draw.py dp12t/contacts.py tech/dp12t_lclayout.py $(VENV)/.installed
	$(PYTHON) layout/generate.py $* --output $@

# LEF abstracts from the finished GDS
build/lef/%.lef: build/gds/%.gds dp12t/lef.py dp12t/cells.py
	@mkdir -p $(dir $@)
	PYTHONPATH=. $(PYTHON) -m dp12t.lef --cell $* $< $@

build/lef/dp12t_site.lef: dp12t/lef.py dp12t/template.py $(VENV)/.installed
	@mkdir -p $(dir $@)
	PYTHONPATH=. $(PYTHON) -m dp12t.lef --site $@

build/lef/dp12t_tracks.tcl: dp12t/lef.py dp12t/template.py $(VENV)/.installed
	@mkdir -p $(dir $@)
	PYTHONPATH=. $(PYTHON) -m dp12t.lef --tracks $@

views: $(TECH) $(GDS) $(LEF)

# copy rebuilt views over the committed ones
update-views: views models
	cp $(LEF) lef/
	cp $(TECH) tech/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

unit: views models extracted rcx block
	$(PYTHON) -m pytest tests -q -rxs

# netlists that signoff simulates, for the proofs and the characteriser
$(EXTRACTED) &: $(GDS) $(CELLS:%=cells/%.cdl) signoff/dp12t.toml
	$(SIGNOFF) extract signoff/dp12t.toml $(CELLS)

extracted: $(EXTRACTED)

# Liberty at tt and ss from ngspice runs on the extracted netlists
$(LIBS) &: $(EXTRACTED) $(CELLS:%=build/lef/%.lef) $(CHARACTERISER) signoff/dp12t.limits.toml $(VENV)/.installed
	PYTHONPATH=. $(PYTHON) -m dp12t.characterise $(CELLS) --output build/lib

# Verilog models with path delays from the tt Liberty
$(VERILOG) &: build/lib/dp12t_tt_1p20V_25C.lib dp12t/verilog.py dp12t/liberty.py dp12t/logic.py dp12t/cells.py dp12t/template.py
	PYTHONPATH=. $(PYTHON) -m dp12t.verilog $(CELLS) --lib build/lib/dp12t_tt_1p20V_25C.lib --output build/verilog

models: $(LIBS) $(VERILOG)

# the project's own extraction with wire resistance, which signoff cannot make for tapless cells
build/rcx/%.spice: build/gds/%.gds cells/%.cdl dp12t/rcx.py dp12t/spice.py dp12t/switches.py dp12t/template.py
	PYTHONPATH=. $(PYTHON) -m dp12t.rcx $* --output build/rcx

rcx: $(RCX)

# the routed block of every row cell, and its GDS with the cells' own layouts
$(BLOCK).odb $(BLOCK).def $(BLOCK).v &: block/flow.tcl block/checks.tcl block/dp12t_block.v $(LEF) lib/dp12t_tt_1p20V_25C.lib dp12t/liberty.py $(VENV)/.installed
	PYTHON=$(PYTHON) openroad -exit -no_init block/flow.tcl

$(BLOCK).gds: $(BLOCK).def block/merge_gds.py dp12t/cells.py $(GDS) $(VENV)/.installed
	PYTHONPATH=. $(PYTHON) block/merge_gds.py $(BLOCK).def $@

block: $(BLOCK).odb $(BLOCK).gds

# mirror adder proofs on the hand CDL and on the extracted netlists
proof: extracted
	for cell in $(ADDERS); do \
	  $(PYTHON) -m dp12t.proof cells/$$cell.cdl $$cell && \
	  $(PYTHON) -m dp12t.proof build/extracted/$$cell.spice $$cell || exit 1; \
	done

# output stages against the drive in each cell's name
drive: $(VENV)/.installed
	PYTHONPATH=. $(PYTHON) -m dp12t.drive $(CELLS)

# FAI_X2 sizing sweep on the schematic with the wiring estimate, at tt; not part of make test
sweep: views $(VENV)/.installed
	PYTHONPATH=. $(PYTHON) -m dp12t.sweep --corner tt --output build/sweep/schematic

# block netlist and routed netlist against the behavioural model, with the committed models' path delays
gate-level: $(BLOCK).v
	sh block/gate_level.sh
	sh block/gate_level.sh --netlist $(BLOCK).v --output build/block/routed

signoff: views models block
	$(SIGNOFF) run signoff/dp12t.toml

# one printed delay of each carry bench in the last signoff run against the committed Liberty
bench-delays: $(VENV)/.installed
	PYTHONPATH=. $(PYTHON) -m dp12t.bench_delays build/signoff/dp12t \
	  --corner tt=lib/dp12t_tt_1p20V_25C.lib --corner ss=lib/dp12t_ss_1p08V_125C.lib

# Run one step of make test, print its wall time against its budget in seconds and keep the line for the summary.
STEPS := build/steps.txt
define timed
	@start=$$(date +%s); $(MAKE) --no-print-directory $(3) || { echo "step: $(1): FAILED after $$(( $$(date +%s) - start )) s"; exit 1; }; \
	  line="step: $(1): $$(( $$(date +%s) - start )) s of its $(2) s budget"; echo "$$line"; echo "$$line" >>$(STEPS)
endef

test:
	@mkdir -p build && rm -f $(STEPS)
	$(call timed,layouts and views,60,-j$(JOBS) views)
	$(call timed,extraction and characterisation,1500,models rcx)
	$(call timed,routed block,360,block)
	$(call timed,unit proof drive and gate-level tests,300,unit proof drive gate-level)
	$(call timed,signoff run,840,signoff)
	$(call timed,bench delays against the Liberty,60,bench-delays)
	@echo "step times:"
	@cat $(STEPS)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build/gds build/lef build/tech build/signoff build/extracted build/rcx build/characterise build/lib build/verilog build/block
