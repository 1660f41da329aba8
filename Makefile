# ember-margin jobs
SHELL := /bin/bash
comma := ,

# One deck a core, each ngspice run on one thread. nproc alone would take
# OMP_NUM_THREADS for the core count, which an HPC shell often sets to 1, so
# the count ignores it and keeps the CPU affinity (taskset) that nproc reads.
CORE_COUNT := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
MAKEFLAGS += -j$(CORE_COUNT)
export PDK := ihp-sg13g2
TCLSH ?= tclsh
EMBER := $(TCLSH) bin/ember

CORNERS := tt ss ff sf fs
BITCELLS := sram6t sram8t
# what the decks run, so that an edit of a report or the plots remakes no deck
SOURCES := bin/ember $(filter-out tcl/ember/verdicts.tcl,$(wildcard tcl/ember/*.tcl)) \
    $(wildcard tcl/ember/ageing/*.tcl) $(addprefix tcl/ember/bitcell/,bitcell.tcl snm.tcl) decks/bitcell.sp

.PHONY: all sample deps bitcells report report-sample test signoff signoff-full pending clean checks check-reference check-playback check-second-simulation cet-map check-cet-map libs liberty-sample check-mapping check-energy periphery-report periphery-report-sample

all: report libs periphery-report

# The CI sample, the one list of it: occupancy samples 1 to SAMPLE_COUNT at
# every corner, every periphery cell at the pair corners, and the corner cells
# at every other library corner. SCOPE=sample narrows every target to it, and
# signoff/bitcells.toml, periphery-tt.toml and periphery-corners.toml judge it.
# ABC refuses a library of fewer than three cell classes, so buf_8 joins the
# inverter and the two-input gate to keep every sample library mappable.
SAMPLE_COUNT := 3
SAMPLE_PAIR := tt tt_eol
SAMPLE_CORNER_CELLS := sg13g2_inv_4 sg13g2_buf_8 sg13g2_nand2_1

# The scope comes from the command line or the goal sample, never from the
# environment, so that a plain make always builds the whole product.
ifneq ($(origin SCOPE),command line)
SCOPE := $(if $(filter sample,$(MAKECMDGOALS)),sample,full)
endif
ifeq ($(filter $(SCOPE),full sample),)
$(error SCOPE is '$(SCOPE)', and must be full or sample)
endif
ifneq ($(and $(filter sample,$(MAKECMDGOALS)),$(filter full,$(SCOPE))),)
$(error the goal sample cannot run with SCOPE=full)
endif
ifneq ($(SAMPLES),)
ifeq ($(shell [ "$(SAMPLES)" -ge 1 ] 2>/dev/null && [ "$(SAMPLES)" -le 200 ] && echo whole),)
$(error SAMPLES is '$(SAMPLES)', and must be a whole number from 1 to 200)
endif
endif

sample: all

deps:
	bash tools/install_deps.sh

# bit-cell decks, one run folder each
SETS := fresh table
SET_INPUTS_fresh :=
SET_INPUTS_table := data/duty_table.tsv

define bitcell_rule
build/bitcell/$(1)/$(2)/$(3)/samples.tsv: $(SOURCES) cells/$(2).sp $(SET_INPUTS_$(3)) | deps
	$$(EMBER) bitcell -corner $(1) -cell $(2) -set $(3)
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(BITCELLS),$(foreach set,$(SETS),$(eval $(call bitcell_rule,$(corner),$(cell),$(set))))))

# Occupancy samples 1 to N, one two-age deck each: 50 at every corner, as
# the signoff benches run them, or SAMPLES at every corner.
OCCUPANCY_COUNT := 50
occupancy_count = $(or $(SAMPLES),$(if $(filter sample,$(SCOPE)),$(SAMPLE_COUNT),$(OCCUPANCY_COUNT)))
occupancy_samples = $(shell seq 1 $(call occupancy_count,$(1)))

define occupancy_rule
build/bitcell/$(1)/$(2)/occupancy/$(3)/samples.tsv: $(SOURCES) cells/$(2).sp data/duty_table.tsv data/cet_map.tcl | deps
	$$(EMBER) bitcell -corner $(1) -cell $(2) -set occupancy -sample $(3)
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(BITCELLS),$(foreach sample,$(call occupancy_samples,$(corner)),$(eval $(call occupancy_rule,$(corner),$(cell),$(sample))))))

BITCELL_SAMPLES := $(foreach set,$(SETS),$(foreach corner,$(CORNERS),$(foreach cell,$(BITCELLS),build/bitcell/$(corner)/$(cell)/$(set)/samples.tsv))) \
    $(foreach corner,$(CORNERS),$(foreach cell,$(BITCELLS),$(foreach sample,$(call occupancy_samples,$(corner)),build/bitcell/$(corner)/$(cell)/occupancy/$(sample)/samples.tsv)))

bitcells: build/bitcell/samples.tsv build/bitcell/decks.tsv

# The sample counts are kept in a file that changes only with them, so a
# smaller count remerges the tables without the samples it leaves out. Its
# recipe runs whenever the file is needed and rewrites it only on a change,
# and make then compares the unchanged time stamp as before.
OCCUPANCY_PLAN := $(foreach corner,$(CORNERS),$(corner):$(call occupancy_count,$(corner)))
build/bitcell/plan.txt: FORCE
	@mkdir -p $(@D)
	@echo '$(OCCUPANCY_PLAN)' | cmp -s - $@ || echo '$(OCCUPANCY_PLAN)' > $@

.PHONY: FORCE
FORCE:

# merged tables, written under a temporary name and renamed when complete
build/bitcell/samples.tsv: $(BITCELL_SAMPLES) build/bitcell/plan.txt
	@echo "merge $(words $(BITCELL_SAMPLES)) sample tables into $@"
	@set -e; { head -n 1 $<; for file in $(BITCELL_SAMPLES); do tail -n +2 $$file; done; } > $@.partial; mv $@.partial $@

build/bitcell/decks.tsv: $(BITCELL_SAMPLES) build/bitcell/plan.txt
	@echo "merge $(words $(BITCELL_SAMPLES)) deck tables into $@"
	@set -e; { head -n 1 $(dir $<)deck.tsv; for file in $(BITCELL_SAMPLES); do tail -n +2 $$(dirname $$file)/deck.tsv; done; } > $@.partial; mv $@.partial $@

# one plot per cell, corner and metric at the nominal supply
build/plots/done: build/bitcell/samples.tsv
	$(EMBER) plot -in build/bitcell/samples.tsv -out build/plots
	@touch $@

# results tables per cell and the report under build/; report-sample
# refreshes the committed sample in reports/ with the six plots it shows
REPORT_INPUTS := -in build/bitcell/samples.tsv -decks build/bitcell/decks.tsv
REPORT_PLOTS := $(foreach cell,$(BITCELLS),$(foreach metric,read_snm hold_snm wtp,$(cell)_tt_$(metric).png))

report: build/bitcell/samples.tsv build/bitcell/decks.tsv build/plots/done
	$(EMBER) report $(REPORT_INPUTS) -plots build/plots -out build/reports/bitcells.md

report-sample: build/bitcell/samples.tsv build/bitcell/decks.tsv build/plots/done
	@mkdir -p reports/plots
	cp $(addprefix build/plots/,$(REPORT_PLOTS)) reports/plots/
	$(EMBER) report $(REPORT_INPUTS) -plots reports/plots -out reports/bitcells.md

# Periphery Liberty: one library per cell and corner, each with its own
# run folders under build/char, then one merged library per corner
LIB_CORNERS := tt tt_eol
GRID_CELLS := sg13g2_inv_4 sg13g2_buf_8 sg13g2_nand2_1 sg13g2_nand3_1

# A cell whose tables miss signoff's bound stays out of its corner's library
# and on signoff/pending with its measured error until its grid is mended.
# The sample keeps every cell at its pair corners and the corner cells elsewhere.
LEFT_OUT_tt :=
LEFT_OUT_tt_eol :=
scope_cells = $(if $(and $(filter sample,$(SCOPE)),$(filter-out $(SAMPLE_PAIR),$(1))),$(filter $(SAMPLE_CORNER_CELLS),$(GRID_CELLS)),$(GRID_CELLS))
lib_cells = $(filter-out $(LEFT_OUT_$(1)),$(call scope_cells,$(1)))
# the modules that the characteriser runs, so that an edit of a report or a
# check does not remake every library
CHAR_SOURCES := bin/ember $(addprefix tcl/ember/,ember.tcl pkgIndex.tcl kit.tcl spice.tcl netlist.tcl \
    bitcell/bitcell.tcl ageing/shifts.tcl $(addprefix char/,cells.tcl arcs.tcl nldm.tcl liberty.tcl grid.tcl interp.tcl)) \
    decks/arc.sp decks/leakage.sp
LIBS := $(foreach corner,$(LIB_CORNERS),build/lib/$(corner)/ember_margin_$(corner).lib)

# The corner cells alone at every corner, the libraries that
# signoff/periphery-corners.toml judges. signoff refuses a library that holds
# a cell its configuration does not list, so these are merged apart.
corner_cells = $(filter $(SAMPLE_CORNER_CELLS),$(call lib_cells,$(1)))
CORNER_SAMPLE_LIBS := $(foreach corner,$(LIB_CORNERS),build/lib/$(corner)/ember_margin_$(corner)_corner_sample.lib)

# The end-of-life tables also follow the shift path and the duty table.
corner_inputs = $(if $(filter %_eol,$(1)),$(wildcard tcl/ember/ageing/*.tcl) data/duty_table.tsv)

define lib_rule
build/lib/$(1)/cells/%.lib: $(CHAR_SOURCES) $(call corner_inputs,$(1)) data/grids/%.tcl | deps
	$$(EMBER) char -cell $$* -corner $(1)

build/lib/$(1)/ember_margin_$(1).lib: $(foreach cell,$(call lib_cells,$(1)),build/lib/$(1)/cells/$(cell).lib) build/lib/$(1)/cells.txt
	$$(EMBER) merge -corner $(1) -out $$@ $$(filter %.lib,$$^)

build/lib/$(1)/ember_margin_$(1)_corner_sample.lib: $(foreach cell,$(call corner_cells,$(1)),build/lib/$(1)/cells/$(cell).lib) build/lib/$(1)/corner_cells.txt
	$$(EMBER) merge -corner $(1) -out $$@ $$(filter %.lib,$$^)

# the cell lists, rewritten only when they change, so that a move between
# the sample and the whole product, or a new corner cell, merges again
build/lib/$(1)/cells.txt: FORCE
	@mkdir -p $$(@D)
	@echo '$(call lib_cells,$(1))' | cmp -s - $$@ || echo '$(call lib_cells,$(1))' > $$@

build/lib/$(1)/corner_cells.txt: FORCE
	@mkdir -p $$(@D)
	@echo '$(call corner_cells,$(1))' | cmp -s - $$@ || echo '$(call corner_cells,$(1))' > $$@
endef
$(foreach corner,$(LIB_CORNERS),$(eval $(call lib_rule,$(corner))))

# The corner's library from the per-cell files as they stand, with no
# rebuild, for a fault that remakes one cell by hand
MERGE_TARGETS := $(addprefix merge-,$(LIB_CORNERS))
.PHONY: $(MERGE_TARGETS)
$(MERGE_TARGETS): merge-%:
	$(EMBER) merge -corner $* -out build/lib/$*/ember_margin_$*.lib $(foreach cell,$(call lib_cells,$*),build/lib/$*/cells/$(cell).lib)

# Netlists that signoff simulates: the kit's subcircuit at a fresh corner,
# and at end of life the reference, written apart from the characteriser
NETLISTS := $(foreach corner,$(LIB_CORNERS),$(foreach cell,$(call lib_cells,$(corner)),build/netlist/$(corner)/$(cell).sp))
REFERENCE_SOURCES := bin/ember tcl/ember/ember.tcl tcl/ember/kit.tcl tcl/ember/checks/reference.tcl data/duty_table.tsv

define netlist_rule
build/netlist/$(1)/%.sp: $(REFERENCE_SOURCES) | deps
	$$(EMBER) netlist -cell $$* -corner $(1)
endef
$(foreach corner,$(LIB_CORNERS),$(eval $(call netlist_rule,$(corner))))

libs: $(LIBS) $(CORNER_SAMPLE_LIBS) $(NETLISTS)

# end-of-life to fresh delay ratios of the periphery cells, under build/
# and as the committed sample in reports/
RATIO_LIBS := -fresh build/lib/tt/ember_margin_tt.lib -aged build/lib/tt_eol/ember_margin_tt_eol.lib

periphery-report: build/lib/tt/ember_margin_tt.lib build/lib/tt_eol/ember_margin_tt_eol.lib
	$(EMBER) ratios $(RATIO_LIBS) -out build/reports/periphery.md

periphery-report-sample: build/lib/tt/ember_margin_tt.lib build/lib/tt_eol/ember_margin_tt_eol.lib
	$(EMBER) ratios $(RATIO_LIBS) -out reports/periphery.md

# the committed one-cell samples that signoff compares with a fresh build
liberty-sample: build/lib/tt/cells/sg13g2_inv_4.lib build/lib/tt_eol/cells/sg13g2_inv_4.lib
	@mkdir -p liberty
	cp build/lib/tt/cells/sg13g2_inv_4.lib liberty/ember_margin_tt_sg13g2_inv_4.lib
	cp build/lib/tt_eol/cells/sg13g2_inv_4.lib liberty/ember_margin_tt_eol_sg13g2_inv_4.lib

# index grids of the periphery cells by the 3% midpoint rule, refined outside CI
GRID_TARGETS := $(addprefix grid-,$(GRID_CELLS))
.PHONY: grids $(GRID_TARGETS)

grids: $(GRID_TARGETS)

$(GRID_TARGETS): grid-%: | deps
	$(TCLSH) tools/refine_grid.tcl $*

# own checks of the shift path, each in its own folder under build/check
checks: check-reference check-playback check-second-simulation check-mapping check-energy

check-reference:
	$(EMBER) reference

check-playback:
	$(EMBER) playback

check-second-simulation:
	$(EMBER) delvto

# inv_4 energy and leakage of the written libraries against a second
# simulation of the netlists that signoff runs
check-energy: $(LIBS) $(NETLISTS)
	$(EMBER) energy -corners $(subst $(eval) ,$(comma),$(LIB_CORNERS))

# Yosys maps the predecoder with every written library and OpenSTA times it
check-mapping: $(LIBS) $(CORNER_SAMPLE_LIBS)
	$(EMBER) mapping $(LIBS) $(CORNER_SAMPLE_LIBS)

# CET map of the occupancy method, refitted outside CI; check-cet-map
# refits it under build/ and fails unless the committed file comes back
cet-map: | deps
	$(TCLSH) tools/fit_cet_map.tcl

check-cet-map: | deps
	@mkdir -p build/check
	$(TCLSH) tools/fit_cet_map.tcl -out build/check/cet_map.tcl
	cmp build/check/cet_map.tcl data/cet_map.tcl

# one interpreter a test file, run side by side, then one summary
# The slowest files start first.
TEST_SLOW := calibration.test occupancy.test bitcell.test playback.test char_centre.test char_template.test kill.test
TEST_FILES := $(TEST_SLOW) $(filter-out $(TEST_SLOW),$(notdir $(wildcard tests/*.test)))
TEST_RESULTS := build/tests/results

test: | deps
	@rm -rf $(TEST_RESULTS)
	@mkdir -p $(TEST_RESULTS)
	@$(MAKE) --no-print-directory -k $(addprefix $(TEST_RESULTS)/,$(TEST_FILES:.test=.record)) || true
	$(TCLSH) tests/all.tcl -collect $(TEST_RESULTS) $(TEST_FILES)

$(TEST_RESULTS)/%.record: tests/%.test
	@echo "test $*.test"
	@$(TCLSH) tests/all.tcl -record $@ $*.test > $(TEST_RESULTS)/$*.out 2>&1 || true

# signoff on the CI sample, and on the whole product with the report of
# that run in reports/signoff.md
SIGNOFF_SAMPLE := bitcells periphery-tt periphery-corners
SIGNOFF_FULL := bitcells-full periphery-full

# A report.json of an earlier run is removed before each run, and verdicts
# refuses any report older than the stamp, so a run that signoff could not
# finish never reaches the report with an old verdict.
signoff:
	@command -v signoff >/dev/null || { echo "signoff is not installed" >&2; exit 1; }
	$(MAKE) --no-print-directory SCOPE=sample bitcells libs
	@status=0; for name in $(SIGNOFF_SAMPLE); do signoff run signoff/$$name.toml || status=1; done; exit $$status

signoff-full:
	@command -v signoff >/dev/null || { echo "signoff is not installed" >&2; exit 1; }
	@mkdir -p build/signoff && touch build/signoff/full.stamp
	$(MAKE) --no-print-directory SCOPE=full all checks
	@status=0; for name in $(SIGNOFF_FULL); do rm -f build/signoff/$$name/report.json; \
	    signoff run signoff/$$name.toml || status=1; done; \
	    $(EMBER) verdicts -out reports/signoff.md -since build/signoff/full.stamp $(SIGNOFF_FULL) || status=1; \
	    exit $$status

pending:
	$(EMBER) pending signoff/pending

clean:
	rm -rf build
