# ----------------------------------------------------------------------------
# Makefile    BRAND build, typical results and tests
# ----------------------------------------------------------------------------
SHELL   := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
# BRAND targets one kit, so a PDK set in the shell or on the command line is
# overridden rather than taken
override PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS   := brand_cell_a brand_cell_b brand_bias brand_term_in brand_term_out \
	brand60_cell_a brand60_cell_b brand60_term_in brand60_term_out
NETLISTS := $(CELLS:%=build/xschem/%.spice)
# Blocks that layout/brand_layout.py draws, their GDS and LEF
DRAWN   := brand_cell_a brand_cell_b brand_bias brand_term_in brand_term_out
GDS     := $(DRAWN:%=build/gds/%.gds)
LEF     := $(DRAWN:%=build/lef/%.lef)
# Project files that configurations include are no configurations themselves
INCLUDED := signoff/corners.toml signoff/library.toml signoff/benches.toml \
	signoff/brand60_library.toml signoff/brand60_benches.toml
CONFIGS := $(filter-out %.limits.toml $(INCLUDED),$(wildcard signoff/*.toml))
# Benches of make at tt, the longest first
BENCHES := wake function model sparam noise power supply trim cell_y21 power_down power_up pd_entry enable isolation
BENCHES60 := wake function sparam noise power
CORES   := $(shell nproc)
CORNERS := tt slow_cold slow_hot fast_cold fast_hot
CROSSINGS := fast_hot_low slow_cold_high slowdev_fastpass_hot slowdev_fastpass_cold \
	fastdev_slowpass_cold fastdev_slowpass_hot slowmos_fasthbt_cold fastmos_slowhbt_hot
CROSSING_BENCHES := sparam noise trim cell_y21 function power_down power_up pd_entry enable isolation
CROSSING_BENCHES60 := sparam noise power function
MISMATCH_SEEDS := 200
RECORD_CORES := 3
comma := ,
space := $(subst ,, )

.PHONY: all setup netlists layout model values extracted typical typical60 wake wake-high test pytest signoff trim-corners \
	cell-y21 crossings crossings60 \
	mismatch touchstone trim-s21 cell60 noise-sweep model-records iip3-circuit plots clean

all: setup typical

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

# Netlists, blocks and the model are built side by side
setup:
	@$(MAKE) --no-print-directory -j $(CORES) netlists layout model
	@$(MAKE) --no-print-directory values extracted

netlists: $(NETLISTS)

layout: $(GDS) $(LEF)

model: build/brand_cell.osdi

build/brand_cell.osdi: veriloga/brand_cell.va
	@mkdir -p build
	openvaf $< -o $@

# One KLayout run a block writes its GDS and LEF, so that a failing block names itself
# KLayout can end with exit 0 after a script error, so both files are checked,
# and the old ones are removed first so that neither can pass for a new one
# The kit's PCell library writes and deletes a module under TMPDIR as KLayout
# starts, so blocks drawn side by side each get a TMPDIR of their own
build/gds/%.gds build/lef/%.lef: layout/brand_layout.py
	@mkdir -p build/gds build/lef build/tmp/$*
	@rm -f build/gds/$*.gds build/lef/$*.lef
	BRAND_CELLS=$* TMPDIR=$(CURDIR)/build/tmp/$* KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz -r $<
	@for file in build/gds/$*.gds build/lef/$*.lef; do test -s $$file || { echo "$$file: not written"; exit 1; }; done

# top_is_subckt only takes effect from --tcl, not from the rcfile
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

values:
	$(PYTHON) -m brand.synth --check

# The bias block's capacitance-only extraction with its MOS fingers combined,
# which the amplifier configurations simulate. Magic's own netlist is taken
# with the configuration's entry emptied, in folders of its own.
extracted: build/extracted/brand_bias_fingers.spice

build/extracted/brand_bias_fingers.spice: build/gds/brand_bias.gds build/xschem/brand_bias.spice brand/fingers.py
	@mkdir -p build/magic
	signoff extract signoff/brand.toml brand_bias -D bias_extracted= --to build/magic --out build/magic/log \
		> build/magic/extract.log 2>&1 || { cat build/magic/extract.log; exit 1; }
	$(PYTHON) -m brand.fingers build/magic/brand_bias.spice $@

# ----------------------------------------------------------------------------
# Typical results, every bench side by side
# ----------------------------------------------------------------------------

typical: setup
	@signoff sim signoff/brand.toml $(BENCHES) --corner tt --samples 0 -j $(CORES) --out build/typical \
		| grep -v '^Not a sign-off'

# The 60 GHz variant is simulated on its schematics, so its netlists suffice.
# Its S21 and NF rows are missed (signoff/pending), and signoff sim then exits
# non-zero, so the target fails only where a bench printed no figures.
typical60: netlists
	@signoff sim signoff/brand60.toml $(BENCHES60) --corner tt --samples 0 -j $(CORES) --out build/typical60 \
		> build/typical60.log || true
	@grep -v '^Not a sign-off' build/typical60.log
	@for bench in $(BENCHES60); do grep -q "^$$bench tt:" build/typical60.log || { echo "$$bench tt: no figures"; exit 1; }; done

# Wake-up after EN rises at tt and the two temperature extremes
WAKE_CORNERS := tt slow_cold fast_hot
wake: setup
	@signoff sim signoff/brand.toml wake --corner $(subst $(space),$(comma),$(WAKE_CORNERS)) --samples 0 \
		-j $(CORES) --out build/wake | grep -v '^Not a sign-off'

# The same with the reference on a 3.3 V domain and a settled power-down
# before each wake-up
wake-high: setup
	@mkdir -p doc/results
	@signoff sim signoff/brand.toml wake --corner $(subst $(space),$(comma),$(WAKE_CORNERS)) --at ref_high=1 \
		--samples 0 -j $(CORES) --out build/wake_high > build/wake_high.log
	@{ echo "# Generated by make wake-high (signoff sim signoff/brand.toml wake --at ref_high=1, tt, slow_cold and fast_hot, extracted core)"; \
	for corner in $(WAKE_CORNERS); do \
		grep "^wake $$corner ref_high=1.0:" build/wake_high.log || { echo "wake $$corner: no figures"; exit 1; }; \
	done; grep '^Not a sign-off' build/wake_high.log; } > build/wake_high.txt || { cat build/wake_high.txt; exit 1; }
	@cp build/wake_high.txt doc/results/wake_high.txt && cat doc/results/wake_high.txt

# ----------------------------------------------------------------------------
# Recorded runs outside CI
# ----------------------------------------------------------------------------

# Each record is written under build/ first and copied into doc/results only
# when the whole target has passed, so that a failed run leaves the committed
# record as it was

# |Y21| at 26 GHz against current and the pad sizing figures, every corner
cell-y21: setup
	@mkdir -p doc/results
	@signoff sim signoff/brand.toml cell_y21 --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 \
		> build/cell_y21.log
	@{ echo "# Generated by make cell-y21 (signoff sim cell_y21, every corner)"; \
	for corner in $(CORNERS); do \
		grep "^cell_y21 $$corner:" build/cell_y21.log || { echo "cell_y21 $$corner: no figures"; exit 1; }; \
	done; grep '^Not a sign-off' build/cell_y21.log; } > build/cell_y21.txt || { cat build/cell_y21.txt; exit 1; }
	@cp build/cell_y21.txt doc/results/cell_y21.txt && cat doc/results/cell_y21.txt

# 60 GHz cell admittances over unit count and density, every corner
cell60: setup
	@mkdir -p doc/results
	@signoff sim signoff/records/brand60_cell.toml brand60_cell --corner $(subst $(space),$(comma),$(CORNERS)) \
		--samples 0 -j $(RECORD_CORES) --out build/cell60 > build/cell60.log
	@{ echo "# Generated by make cell60 (signoff sim signoff/records/brand60_cell.toml brand60_cell, every corner)"; \
	echo "# units, unit current at 27 C (PTAT), total current, |Y21|, own input loss (collector shorted),"; \
	echo "# input capacitance (collector on 25 ohm), output capacitance (base on 25 ohm), own output conductance"; \
	for corner in $(CORNERS); do \
		grep -q "^brand60_cell $$corner:" build/cell60.log || { echo "brand60_cell $$corner: no figures"; exit 1; }; \
		echo "## $$corner"; grep '^sweep' build/cell60/spec/brand60_cell/$$corner/run.log; \
	done; grep '^Not a sign-off' build/cell60.log | sed 's/^/# /'; } > build/brand60_cell.txt || { cat build/brand60_cell.txt; exit 1; }
	@cp build/brand60_cell.txt doc/results/brand60_cell.txt && cat doc/results/brand60_cell.txt

# The shortest bench of each block at every crossing of the ranges
crossings: setup
	@mkdir -p doc/results
	@signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSINGS)) -j $(CORES) \
		--samples 0 --out build/crossings > build/crossings.log
	@{ echo "# Generated by make crossings (signoff sim signoff/crossings.toml, every bench at every crossing)"; \
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
		grep "^$$bench $$corner:" build/crossings.log || { echo "$$bench $$corner: no figures"; exit 1; }; \
	done; done; \
	echo "# The power-down bench's row figures, which its line above leaves out, from its run logs"; \
	for corner in $(CROSSINGS); do \
		figures=$$(grep -hE '^pd_(current|iref_on|float_current|iref_high)_ua = ' build/crossings/spec/power_down/$$corner/run.log \
			| awk '{printf "%s%s=%s", sep, $$1, $$3; sep=", "}'); \
		test -n "$$figures" || { echo "power_down $$corner: no row figures"; exit 1; }; \
		echo "power_down $$corner rows: $$figures"; \
	done; grep '^Not a sign-off' build/crossings.log; } > build/crossings.txt || { cat build/crossings.txt; exit 1; }
	@cp build/crossings.txt doc/results/crossings.txt && cat doc/results/crossings.txt
	@$(MAKE) --no-print-directory crossings60

# The same for the 60 GHz variant, with its own record. signoff sim exits
# non-zero where a row is missed, as the variant's S21, NF and transient gain
# rows are at several crossings (signoff/pending), so the record is written
# with the rows' verdicts, and the target fails where a bench printed no
# figures or a row was not measured.
crossings60: netlists
	@mkdir -p doc/results
	@signoff sim signoff/brand60_crossings.toml $(CROSSING_BENCHES60) --corner $(subst $(space),$(comma),$(CROSSINGS)) \
		-j $(CORES) --samples 0 --out build/brand60_crossings > build/brand60_crossings.log || true
	@{ echo "# Generated by make crossings (signoff sim signoff/brand60_crossings.toml, every bench at every crossing)"; \
	for bench in $(CROSSING_BENCHES60); do for corner in $(CROSSINGS); do \
		grep "^$$bench $$corner:" build/brand60_crossings.log || { echo "$$bench $$corner: no figures"; exit 1; }; \
	done; done; grep '^row ' build/brand60_crossings.log; \
	grep '^Not a sign-off' build/brand60_crossings.log; } > build/brand60_crossings.txt || { cat build/brand60_crossings.txt; exit 1; }
	@! grep '^row [^,]*, not measured' build/brand60_crossings.log
	@cp build/brand60_crossings.txt doc/results/brand60_crossings.txt && cat doc/results/brand60_crossings.txt

# S21 and NF over mismatch, and the reference's common share of S21
MISMATCH_RUN = signoff sim $(1) $(2) --corner $(3) --samples $(4) $(5) > build/mismatch/sim.log \
	&& grep '^Not a sign-off' build/mismatch/sim.log | sed 's/^/\# /' \
	&& $(PYTHON) -m brand.mismatch build/signoff/$(basename $(notdir $(1))).sim.$(2)/spec/$(2) $(3) $(6) $(4) $(7)
REFERENCE = signoff/records/mismatch_reference.toml

mismatch: setup
	@mkdir -p doc/results build/mismatch
	@{ echo "# Generated by make mismatch (signoff sim, fixed seeds 1 to N, extracted core)"; \
	for corner in tt slow_hot; do \
		$(call MISMATCH_RUN,signoff/brand.toml,sparam,$$corner,$(MISMATCH_SEEDS),,s21_min_db,min=8) || exit 1; \
		$(call MISMATCH_RUN,signoff/brand.toml,noise,$$corner,$(MISMATCH_SEEDS),,nf_26g_db,max=7) || exit 1; \
	done; \
	signoff sim signoff/brand.toml sparam --corner tt --samples 0 --out build/mismatch/core > /dev/null || exit 1; \
	awk '/^\.subckt brand_bias /,/^\.ends/' build/mismatch/core/spec/sparam/tt/cells.spice > build/mismatch/brand_bias_on.spice; \
	grep -qi npn13g2 build/mismatch/brand_bias_on.spice || { echo "no extracted bias block"; exit 1; }; \
	sed '/npn13[gG]2/s/$$/ mm_ok=0/' build/mismatch/brand_bias_on.spice > build/mismatch/brand_bias_off.spice; \
	echo "# Reference mismatch on, then off (mm_ok=0 on the bias block's npn13G2)"; \
	for state in on off; do \
		$(call MISMATCH_RUN,$(REFERENCE),sparam,tt,50,-D bias_netlist=build/mismatch/brand_bias_$$state.spice,s21_min_db,min=8) || exit 1; \
	done; \
	} > build/mismatch.txt || { cat build/mismatch.txt; exit 1; }
	@cp build/mismatch.txt doc/results/mismatch.txt && cat doc/results/mismatch.txt

trim-corners: setup
	@for corner in $(CORNERS); do \
		signoff sim signoff/brand.toml trim --corner $$corner --samples 0 | grep '^trim' || exit 1; \
	done

# Touchstone files of the extracted core at every corner, for system simulation
touchstone: setup
	@mkdir -p build/touchstone
	@rm -f build/touchstone/brand_*.s2p
	@signoff sim signoff/brand.toml sparam --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 \
		-j $(RECORD_CORES) --out build/touchstone/run > build/touchstone/sim.log
	@for corner in $(CORNERS); do \
		file=build/touchstone/run/spec/sparam/$$corner/brand.s2p; \
		$(PYTHON) -m brand.sparams $$file > /dev/null || { echo "touchstone: $$file missing or unreadable"; exit 1; }; \
		{ echo "! BRAND extracted core at $$corner, trim code 2, from make touchstone"; cat $$file; } \
			> build/touchstone/brand_$$corner.s2p; \
		echo "build/touchstone/brand_$$corner.s2p"; \
	done

# S-parameters and supply current over the trim codes at tt
trim-s21: setup
	@mkdir -p doc/results
	@signoff sim signoff/records/trim_s21.toml sparam_trim --corner tt --samples 0 --at code=0,1,2,3 \
		-j $(RECORD_CORES) --out build/trim_s21 > build/trim_s21.log
	@{ echo "# Generated by make trim-s21 (signoff sim signoff/records/trim_s21.toml sparam_trim --corner tt --at code=0,1,2,3, extracted core)"; \
	$(PYTHON) -m brand.records trim build/trim_s21/spec/sparam_trim; \
	grep '^Not a sign-off' build/trim_s21.log | sed 's/^/\# /'; } > build/trim_s21.txt
	@cp build/trim_s21.txt doc/results/trim_s21.txt && cat doc/results/trim_s21.txt

# Noise figure from 18 to 36 GHz at every corner
noise-sweep: setup
	@mkdir -p doc/results
	@signoff sim signoff/records/noise_sweep.toml noise_sweep --corner $(subst $(space),$(comma),$(CORNERS)) \
		--samples 0 -j $(RECORD_CORES) --out build/noise_sweep > build/noise_sweep.log
	@{ echo "# Generated by make noise-sweep (signoff sim signoff/records/noise_sweep.toml noise_sweep, every corner, extracted core)"; \
	echo "# Noise figure in dB, source at 290 K"; \
	$(PYTHON) -m brand.records nf build/noise_sweep/spec/noise_sweep; \
	grep '^Not a sign-off' build/noise_sweep.log | sed 's/^/\# /'; } > build/noise_sweep.txt
	@cp build/noise_sweep.txt doc/results/nf_sweep.txt && cat doc/results/nf_sweep.txt

# Model amplifier: 1 dB compression and IIP3 from 22 to 29 GHz, every corner
# fast_hot is left out: its compression run stops with a time step too small
# at -8 dBm, where the fitted cubic makes the base charge's slope negative.
MODEL_CORES := 5
MODEL_RECORD_CORNERS := tt slow_cold slow_hot fast_cold
model-records: setup
	@mkdir -p doc/results
	@signoff sim signoff/records/model_records.toml model_records \
		--corner $(subst $(space),$(comma),$(MODEL_RECORD_CORNERS)) \
		--samples 0 -j $(MODEL_CORES) --out build/model_records > build/model_records.log
	@{ echo "# Generated by make model-records (signoff sim signoff/records/model_records.toml model_records, model fitted to the extracted cells)"; \
	echo "# Model amplifier, tones from 50 ohm into 50 ohm, IIP3 from two tones 1 GHz apart at -30 dBm each"; \
	echo "# fast_hot not recorded: its compression run stops at -8 dBm, where the cubic base charge turns negative"; \
	$(PYTHON) -m brand.records model build/model_records/spec/model_records $(MODEL_RECORD_CORNERS); \
	grep '^Not a sign-off' build/model_records.log | sed 's/^/\# /'; } > build/model_records.txt
	@cp build/model_records.txt doc/results/model_records.txt && cat doc/results/model_records.txt

# Two-tone test of the extracted amplifier beside the model's IIP3, every corner
iip3-circuit: setup
	@mkdir -p doc/results
	@signoff sim signoff/records/twotone_circuit.toml twotone_circuit --corner $(subst $(space),$(comma),$(CORNERS)) \
		--at tone_dbm=-30,-25 --samples 0 -j $(MODEL_CORES) --out build/iip3_circuit > build/iip3_circuit.log
	@signoff sim signoff/brand.toml model --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 \
		-j $(MODEL_CORES) --out build/iip3_model > build/iip3_model.log
	@{ echo "# Generated by make iip3-circuit (signoff sim signoff/records/twotone_circuit.toml twotone_circuit and signoff sim signoff/brand.toml model, every corner, extracted core)"; \
	echo "# Tones at 25.5 and 26.5 GHz from 50 ohm into 50 ohm, IIP3 in dBm at -30 dBm a tone, slopes to -25 dBm"; \
	echo "# Circuit IIP3 from two successive windows of 4 ns after 4 ns of settling, settled where they agree within 0.2 dB"; \
	$(PYTHON) -m brand.twotone record build/iip3_circuit/spec/twotone_circuit build/iip3_model/spec/model; \
	grep '^Not a sign-off' build/iip3_circuit.log | sed 's/^/\# /'; } > build/iip3_circuit.txt
	@cp build/iip3_circuit.txt doc/results/iip3_circuit.txt && cat doc/results/iip3_circuit.txt

# Datasheet plots from the last signoff runs and the records above
plots:
	$(PYTHON) -m brand.plots
	$(PYTHON) -m brand.plots --variant brand60

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# Every configuration at once, each in its own log, printed in turn
signoff: setup
	@mkdir -p build/logs; pids=(); \
	for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	status=0; index=0; for config in $(CONFIGS); do \
		wait $${pids[$$index]} || status=1; index=$$((index + 1)); \
		cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
