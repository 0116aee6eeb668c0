# ----------------------------------------------------------------------------
# Makefile    BRAND build, typical results and tests
# ----------------------------------------------------------------------------
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
PDK     ?= ihp-sg13g2
export PDK_ROOT PDK

CELLS   := brand_cell_a brand_cell_b brand_bias brand_term_in brand_term_out
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise power function trim cell_y21
CORNERS := tt slow_cold slow_hot fast_cold fast_hot

.PHONY: all setup netlists values typical test pytest signoff trim-corners clean

all: setup typical

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

setup: netlists values

netlists: $(NETLISTS)

# top_is_subckt only takes effect from --tcl, not from the rcfile
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

values:
	$(PYTHON) -m brand.synth --check

# ----------------------------------------------------------------------------
# Typical results, one bench at a time
# ----------------------------------------------------------------------------

typical: setup
	@for bench in $(BENCHES); do \
		signoff sim signoff/brand.toml $$bench --corner tt --samples 0 | grep -v '^Not a sign-off' || exit 1; \
	done

# Trim codes at every corner, recorded in doc/results
trim-corners: setup
	@for corner in $(CORNERS); do \
		signoff sim signoff/brand.toml trim --corner $$corner --samples 0 | grep '^trim' || exit 1; \
	done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
