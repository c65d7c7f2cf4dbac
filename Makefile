# dense-pulse: cells, views and sign-off
SHELL := /bin/bash
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CELLS := dp_msnor4f_1
FAMILY_dp_msnor4f_1 := msnor4f

GDS := $(foreach c,$(CELLS),build/gds/$(c).gds)
LEF := $(foreach c,$(CELLS),build/lef/$(c).lef)

.PHONY: all setup test pytest signoff template sizing layout lef lef-commit clean

all: layout lef

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

template: setup
	$(PYTHON) tech/make_template.py --check

sizing: setup
	$(PYTHON) -m dense_pulse.sizing --check

build/gds/%.gds: setup FORCE
	@mkdir -p build/gds
	$(PYTHON) cells/$(FAMILY_$*)/layout.py $* $@

layout: $(GDS)

build/lef/%.lef: build/gds/%.gds
	@mkdir -p build/lef
	$(PYTHON) -m dense_pulse.lef $< $@

lef: $(LEF)

# copies the rebuilt LEF over the committed views after a layout change
lef-commit: lef
	$(foreach c,$(CELLS),cp build/lef/$(c).lef cells/$(FAMILY_$(c))/$(c).lef;)

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/dense_pulse.toml

test: all pytest signoff
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

FORCE:
