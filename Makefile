# ember-margin jobs
SHELL := /bin/bash

# one deck a core, each ngspice run on one thread
MAKEFLAGS += -j$(shell nproc)
export PDK := ihp-sg13g2
TCLSH ?= tclsh
EMBER := $(TCLSH) bin/ember

CORNERS := tt ss ff sf fs
BITCELLS := sram6t sram8t
SOURCES := bin/ember $(wildcard tcl/ember/*.tcl tcl/ember/ageing/*.tcl) decks/bitcell.sp

.PHONY: all deps bitcells report report-sample test signoff pending clean checks check-reference check-playback check-second-simulation cet-map check-cet-map

all: report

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

BITCELL_SAMPLES := $(foreach set,$(SETS),$(foreach corner,$(CORNERS),$(foreach cell,$(BITCELLS),build/bitcell/$(corner)/$(cell)/$(set)/samples.tsv)))

bitcells: build/bitcell/samples.tsv build/bitcell/decks.tsv

# merged tables, written under a temporary name and renamed when complete
build/bitcell/samples.tsv: $(BITCELL_SAMPLES)
	@echo "merge $(words $^) sample tables into $@"
	@set -e; { head -n 1 $<; for file in $^; do tail -n +2 $$file; done; } > $@.partial; mv $@.partial $@

build/bitcell/decks.tsv: $(BITCELL_SAMPLES)
	@echo "merge $(words $^) deck tables into $@"
	@set -e; { head -n 1 $(dir $<)deck.tsv; for file in $^; do tail -n +2 $$(dirname $$file)/deck.tsv; done; } > $@.partial; mv $@.partial $@

# results tables per cell and the report under build/; report-sample
# refreshes the committed sample in reports/
REPORT_INPUTS := -in build/bitcell/samples.tsv -decks build/bitcell/decks.tsv

report: build/bitcell/samples.tsv build/bitcell/decks.tsv
	$(EMBER) report $(REPORT_INPUTS) -out build/reports/bitcells.md

report-sample: build/bitcell/samples.tsv build/bitcell/decks.tsv
	$(EMBER) report $(REPORT_INPUTS) -out reports/bitcells.md

# own checks of the shift path, each in its own folder under build/check
checks: check-reference check-playback check-second-simulation

check-reference:
	$(EMBER) reference

check-playback:
	$(EMBER) playback

check-second-simulation:
	$(EMBER) delvto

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
TEST_SLOW := calibration.test occupancy.test bitcell.test playback.test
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

signoff: bitcells
	@command -v signoff >/dev/null || { echo "signoff is not installed" >&2; exit 1; }
	signoff run signoff/bitcells.toml

pending:
	$(EMBER) pending signoff/pending

clean:
	rm -rf build
