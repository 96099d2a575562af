# newel-sram build
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists layout extract test sim-typ corners profile trim-search trim-carry trim-logic trim-flow datasheet column-lvs model-check clean

CORNER ?= tt
CONFIG := signoff/newel_sram.toml
RTL := rtl/newel_sram_model.sv rtl/trim_search.sv

all: netlists layout extract

# Unit tests and the whole build
test: netlists layout extract
	python3 -m pytest -q tests

# The macro bench at typical
sim-typ: netlists layout extract
	signoff sim $(CONFIG) macro --corner tt

# Every row at every corner, with mismatch
corners: netlists layout extract
	signoff run $(CONFIG)

# Supply current of each block on its own supply at typical, at the kept code or at CODE=N
profile: netlists layout extract
	PROFILE_CODE=$(CODE) signoff sim $(CONFIG) profile --corner tt

# Trim search on the model of one corner, from that corner's own block runs
trim-search: netlists layout extract
	signoff sim $(CONFIG) trim_search --corner $(CORNER)

# Trim each process corner on its model at 1.62 V and 25 C, carry the code to 1.98 V, 0 C and 70 C with block
# runs there, and record every condition, failures too, in doc/trim_carry.rst
trim-carry: netlists layout extract
	@rm -rf build/trim_carry && mkdir -p build/trim_carry
	@git describe --always --dirty > build/trim_carry/commit.txt
	@pids=""; for corner in tt ss ff sf fs; do \
	    echo "trim-carry: corner $$corner (log in build/trim_carry/$$corner.log)"; \
	    signoff sim $(CONFIG) trim_carry --corner $$corner --out build/trim_carry/$$corner > build/trim_carry/$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	python3 -m newel.trim_carry --record build/trim_carry --out doc/trim_carry.rst || status=1; \
	exit $$status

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

# The datasheet's characteristics and curves and the README's results from the last whole sign-off run, made first if there is none
datasheet: layout
	@test -f build/signoff/newel_sram/report.json || $(MAKE) corners
	python3 -m newel.datasheet --run build/signoff/newel_sram
	for cell in column replica; do \
	    klayout -zz -r layout/picture.py -rd gds=build/layout/$$cell.gds -rd png=doc/figures/$${cell}_layout.png || exit 1; \
	done

# Draw the column and the replica from the layout script
layout:
	@mkdir -p build/layout
	@rm -f build/layout/column.gds build/layout/replica.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/core.tcl </dev/null
	@for cell in column replica; do \
	    test -s build/layout/$$cell.gds || { echo "layout: Magic wrote no build/layout/$$cell.gds"; exit 1; }; \
	done

# Extract the drawn cells through signoff, then ground their smallest coupling capacitors for the macro's benches
extract: netlists layout
	signoff extract signoff/column.toml column
	signoff extract signoff/replica.toml replica
	@mkdir -p build/reduced
	python3 -m newel.extraction build/extracted/column.spice build/reduced/column.spice
	python3 -m newel.extraction build/extracted/replica.spice build/reduced/replica.spice

# Sign off the drawn column (DRC, LVS, extraction, read row); fail on anything but a pass
column-lvs: netlists layout
	@signoff run signoff/column.toml | tee build/layout/column-signoff.log
	@verdict="$$(tail -n 1 build/layout/column-signoff.log)"; echo "column-lvs: $$verdict"; \
	case "$$verdict" in "SIGNOFF PASS"*) ;; *) exit 1 ;; esac

# The model's read access against the extracted column's, each die's from its own block runs and die run, from the
# last whole sign-off run (made first if there is none); fails unless that run met the model agreement row
model-check:
	@test -f build/signoff/newel_sram/report.json || $(MAKE) corners
	python3 -m newel.model_check --run build/signoff/newel_sram

clean:
	rm -rf build
