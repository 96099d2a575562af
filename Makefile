# newel-sram build
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists test sim-typ corners trim-search trim-logic trim-flow datasheet column-lvs model-check clean

CORNER ?= tt
CONFIG := signoff/newel_sram.toml
RTL := rtl/newel_sram_model.sv rtl/trim_search.sv

all: netlists

# Unit tests and the whole build
test: netlists
	python3 -m pytest -q tests

# The macro bench at typical
sim-typ: netlists
	signoff sim $(CONFIG) macro --corner tt

# Every row at every corner, with mismatch
corners: netlists
	signoff run $(CONFIG)

# Trim search on the model of one corner, from that corner's own block runs
trim-search: netlists
	signoff sim $(CONFIG) trim_search --corner $(CORNER)

# Self-checking bench of the trim search around the model
trim-logic:
	@mkdir -p build/trim
	iverilog -g2012 -Wall -o build/trim/trim_search_tb.vvp $(RTL) tb/trim_search_tb.sv
	vvp -n build/trim/trim_search_tb.vvp +cases=tests/cases

# The trim search through the stock OpenROAD flow
trim-flow:
	bash flow/run.sh

netlists: $(NETLISTS)

# Netlist one leaf cell; xschem needs its user folder even under an empty HOME
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# README results and datasheet plots from the last whole sign-off run, made first if there is none
datasheet: netlists
	@test -f build/signoff/newel_sram/report.json || $(MAKE) corners
	python3 -m newel.datasheet --run build/signoff/newel_sram

# These need the drawn column, which is listed in signoff/pending
column-lvs model-check:
	@echo "$@: the drawn column does not exist yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
