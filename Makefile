# astrocolumn: netlists, logic, simulations and sign-off
SHELL := /bin/bash
export TMPDIR ?= /tmp
XSCHEM_FLAGS := -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'
BLOCKS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(BLOCKS)))
VENV := .venv
PYTHON := $(VENV)/bin/python
ACTIVATE := source $(VENV)/bin/activate

.PHONY: all netlist logic synth sim signoff test venv clean

all: netlist logic synth layout array

# schematics
netlist: $(NETLISTS)

# a level netlist holds its children, so every schematic is a prerequisite
build/netlist/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem $(XSCHEM_FLAGS) -o ../build/netlist -N $*.spice $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# python for measurement and tests
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

-include logic.mk
-include layout.mk
-include crossings.mk
-include flow.mk
-include model.mk
-include array_logic.mk
-include array.mk

# the column at the typical corner: CDS codes of the eightfold run
sim: all venv
	$(ACTIVATE) && signoff sim signoff/column.toml column_x8 --corner tt --samples 0

signoff: all venv
	$(ACTIVATE) && signoff run signoff/column.toml

test: all venv logic-test array-logic-bench
	$(ACTIVATE) && python -m pytest -q tests

clean:
	rm -rf build
