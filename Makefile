# dense-pulse: cells, views and sign-off
SHELL := /bin/bash
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CELLS := dp_msnor4f_1 dp_msnor4f_2 dp_msnand4_1 dp_m2nand4_1 dp_pe4di_1 dp_tspcdff_1
JOBS ?= $(shell nproc)
family = $(word 2,$(subst _, ,$(1)))

GDS := $(foreach c,$(CELLS),build/gds/$(c).gds)
LEF := $(foreach c,$(CELLS),build/lef/$(c).lef)

.PHONY: all setup test check pytest signoff template sizing layout lef lef-commit extract \
	characterise liberty verilog views-commit clean FORCE

all: layout lef liberty verilog

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# committed tables must equal what their generators write now
template: setup
	$(PYTHON) tech/make_template.py --check

sizing: setup
	$(PYTHON) -m dense_pulse.sizing --check

build/gds/%.gds: FORCE | setup
	@mkdir -p build/gds
	$(PYTHON) cells/$(call family,$*)/layout.py $* $@

layout: $(GDS)

build/lef/%.lef: build/gds/%.gds
	@mkdir -p build/lef
	$(PYTHON) -m dense_pulse.lef $< $@

build/lef/dense_pulse.lef: $(LEF)
	$(PYTHON) -m dense_pulse.lef --merge $@ $(LEF)

lef: $(LEF) build/lef/dense_pulse.lef

# copies rebuilt LEF views over the committed ones after a layout change
lef-commit: lef
	$(foreach c,$(CELLS),cp build/lef/$(c).lef cells/$(call family,$(c))/$(c).lef;)
	cp build/lef/dense_pulse.lef lib/dense_pulse.lef

# the netlists that signoff simulates, which the characteriser must use too
extract: lef
	signoff extract signoff/dense_pulse.toml $(CELLS)

characterise: extract
	$(PYTHON) -m dense_pulse.characterise $(CELLS) --jobs $(JOBS)

liberty: characterise
	$(PYTHON) -m dense_pulse.liberty $(CELLS)

# from the committed tt Liberty, so a rebuilt model depends only on committed files
verilog: setup
	$(PYTHON) -m dense_pulse.verilog $(CELLS)

# copies rebuilt Liberty and Verilog over the committed views after a recharacterisation
views-commit: liberty
	cp build/lib/*.lib lib/
	$(PYTHON) -m dense_pulse.verilog $(CELLS)
	$(foreach c,$(CELLS),cp build/verilog/$(c).v cells/$(call family,$(c))/$(c).v;)

check: template sizing

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/dense_pulse.toml

test: check all pytest signoff
	@echo "signoff/pending, the rows not met yet:"
	@cat signoff/pending

clean:
	rm -rf build
