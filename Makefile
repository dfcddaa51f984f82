XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/pemgmc_*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(XSCHEM_CELLS))

.PHONY: all netlists rtl typical test clean layout layout_png

TYPICAL_BENCHES := top trim thd noise idd psrr stab startup

all: typical

netlists: $(NETLISTS)

# the decoder compiled for the d_cosim instance in spice/pemgmc_top.spice
rtl: build/rtl/pemgmc_test_decoder.vvp

build/rtl/pemgmc_test_decoder.vvp: rtl/pemgmc_test_decoder.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s pemgmc_test_decoder -o $@ $<

# the whole macro at the typical corner, without mismatch
typical: netlists rtl layout
	signoff sim signoff/pemgmc.toml $(TYPICAL_BENCHES) --corner tt --samples 0 --out build/typical

# the top of each leaf is written as a real .subckt so that decks can include it directly
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@test -s $@

# every drawn block's layout and abstract view, drawn afresh on every call because each takes seconds
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/pemgmc_*.tcl)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl || exit 1; \
	    test -s build/layout/$$cell.gds && test -s build/layout/$$cell.lef || exit 1; \
	done

# a picture of each drawn block
layout_png: layout
	@for cell in $(LAYOUT_CELLS); do \
	    $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# mismatch spread of the trim bench at the yield row's point
# the simulation's verdict is ignored so that the table is printed when the yield misses,
# and a sample that printed no figures still fails the table
.PHONY: spread
spread: netlists
	-signoff sim signoff/pemgmc.toml trim --corner tt --samples 200 --at vdd=1.62 --at temp=27 --out build/spread
	tclsh scripts/spread.tcl build/spread/spec/trim

# each block's shortest bench at the crossings of the specification's ranges, outside ci
CROSSING_BENCHES := ota dac buffer test_buffer test_mux stab top trim
CROSSING_CORNERS := ss_1v62_0c ff_1v62_70c ss_low_passives ff_high_passives

.PHONY: crossings
crossings: $(patsubst %,build/crossings/%.txt,$(CROSSING_CORNERS))

build/crossings/%.txt: netlists layout
	@mkdir -p build/crossings
	signoff sim crossings/pemgmc_crossings.toml $(CROSSING_BENCHES) --corner $* --samples 0 \
	  --out build/crossings/$* > $@.part; mv $@.part $@

clean:
	rm -rf build

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# unit tests of the measurement code, then the whole sign-off on each configuration
test: netlists rtl layout
	tclsh tests/run.tcl
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# records outside ci: the buffer's saturation margins read device probes, so they run on schematics
RECORD_CORNERS := tt ss_cold ff_hot
.PHONY: records
records: netlists layout
	@for corner in $(RECORD_CORNERS); do \
	    signoff sim records/pemgmc_records.toml margins --corner $$corner --samples 0 --schematic \
	      --out build/records/margins_$$corner || exit 1; \
	    signoff sim records/pemgmc_records.toml settling --corner $$corner --samples 0 \
	      --out build/records/settling_$$corner || exit 1; \
	done

# the decoder through the stock flow, kept in build/flow for inspection
.PHONY: flow
flow:
	@mkdir -p build/flow
	SIGNOFF_DIR=build/flow tclsh flow/flow.tcl

# long records through the model, written into doc/model_records.rst, outside ci
.PHONY: model_thd model_step model_search plots
model_thd: netlists layout
	tclsh scripts/model_records.tcl thd

model_step:
	tclsh scripts/model_records.tcl step

model_search:
	tclsh scripts/model_records.tcl search

# the datasheet's curves, from a whole sign-off run's records and the model's thd record
PLOT_RECORDS := build/signoff/pemgmc/spec
plots: netlists layout
	tclsh scripts/plots.tcl $(PLOT_RECORDS)
