# dense-pulse: cells, views and sign-off
SHELL := /bin/bash
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CELLS := dp_msnor4f_1 dp_msnor4f_2 dp_msnand4_1
family = $(word 2,$(subst _, ,$(1)))

GDS := $(foreach c,$(CELLS),build/gds/$(c).gds)
LEF := $(foreach c,$(CELLS),build/lef/$(c).lef)

.PHONY: all setup test check pytest signoff template sizing layout lef lef-commit clean FORCE

all: layout lef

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
