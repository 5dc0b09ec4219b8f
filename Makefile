# dp12t build
# lclayout hashes transistors with a None field, whose hash follows its
# address before Python 3.12, so the venv is made with 3.13.
PYTHON_BASE ?= python3.13
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

CELLS := INV_X4 TAP FILL1 FILL2
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/dp12t_site.lef build/lef/dp12t_tracks.tcl
TECH := build/tech/dp12t_lclayout.py

ADDERS := FA_X2 FAI_X2

.PHONY: all venv views test unit proof signoff update-views clean
.DELETE_ON_ERROR:

all: views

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
build/gds/%.gds: layout/%.py layout/generate.py dp12t/template.py dp12t/finish.py tech/dp12t_lclayout.py $(VENV)/.installed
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
update-views: views
	cp $(LEF) lef/
	cp $(TECH) tech/

unit: views
	$(PYTHON) -m pytest tests -q -rxs

# mirror adder proofs on the hand CDL
proof: $(VENV)/.installed
	$(PYTHON) -m dp12t.proof cells/FA_X2.cdl FA_X2
	$(PYTHON) -m dp12t.proof cells/FAI_X2.cdl FAI_X2

signoff: views
	$(SIGNOFF) run signoff/dp12t.toml

test: views
	$(MAKE) unit
	$(MAKE) proof
	$(MAKE) signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build/gds build/lef build/tech build/lclayout build/signoff build/extracted
