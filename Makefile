XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/pemgmc_*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(XSCHEM_CELLS))

.PHONY: all netlists typical test clean

TYPICAL_BENCHES := top trim thd noise idd psrr stab startup

all: typical

netlists: $(NETLISTS)

# the whole macro at the typical corner, without mismatch
typical: netlists
	signoff sim signoff/pemgmc.toml $(TYPICAL_BENCHES) --corner tt --samples 0 --out build/typical

# the top of each leaf is written as a real .subckt so that decks can include it directly
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@test -s $@

clean:
	rm -rf build

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# unit tests of the measurement code, then the whole sign-off on each configuration
test: netlists
	tclsh tests/run.tcl
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
