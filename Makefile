# osadderstudy: build, extraction, characterisation, sign-off and tests

SHELL := bash
.SHELLFLAGS := -o pipefail -c
CARGO ?= cargo
OSA := target/release/osa

# The rules run target/release/osa, so cargo is held to this tree's target
# folder whatever CARGO_TARGET_DIR holds in the environment or on the command line
override export CARGO_TARGET_DIR := $(CURDIR)/target

SIGNOFF ?= signoff
CONFIG := signoff/osa.toml
TABLES ?= doc/results.md
STUDY_LOG ?= build/study/signoff.log
TEST_JOBS ?= 4

# Cells with a schematic are the drawn ones
DRAWN := $(basename $(notdir $(wildcard cdl/*.cdl)))
CORNERS := $(patsubst lib/osa__%.lib,%,$(wildcard lib/osa__*.lib))

GDS := $(DRAWN:%=build/gds/%.gds)
VIEWS := $(GDS) $(DRAWN:%=build/mag/%.mag) $(DRAWN:%=build/lef/%.lef) build/lef/osa_site.lef
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/lib/osa__%.lib)
MODELS := $(DRAWN:%=build/verilog/%.v)

FLOW_HOME ?= /opt/orfs/flow
FLOW_MAKE ?= make
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/flow/results/sky130hd/osa_block/base
BLOCK_CORES ?= 4
ROUTED := $(BLOCK)/6_final.odb $(BLOCK)/6_final.gds
BLOCK_INPUTS := $(wildcard block/*.v block/*.mk block/*.sdc block/*.tcl block/platform/*.mk) \
	$(wildcard lef/*.lef) $(wildcard lib/*.lib) $(GDS)

# lvtn.9 against kit hvtp on the placements of the last sign-off run and on the
# routed block, which signoff's own drc does not check
PLACEMENTS := build/signoff/osa/drc/placed.gds build/signoff/osa/abutment/placed.gds $(BLOCK)/6_final.gds

# Test scripts, the longest first; a script outside tests/ is named here
TESTS := vmin_rule char_second kit_leakage compare_miss met1_spacing router_bound lvtn9 own_binary vmin_second \
	char_hand router_first_shape compare_slew compare_liberty views lef_access block_odb lvtn9_placements \
	compare_energy compare_leakage signoff_runs makefile_order study_fail dense_mirror
SCRIPT_met1_spacing := tests/faults/met1_spacing.sh
SCRIPT_lvtn9_placements := drc/lvtn9.sh $(PLACEMENTS)
TEST_LOGS := build/tests/logs

.PHONY: all cells lef extract char lib block signoff study test lvtn9 clean
.DELETE_ON_ERROR:

all: cells

$(OSA): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	$(CARGO) build --release --locked

# Layout views of every drawn cell
$(VIEWS) &: $(OSA)
	$(OSA) cells --out build

cells: $(VIEWS)

# Refresh the committed LEF from a fresh build
lef: cells
	cp -p build/lef/*.lef lef/

$(EXTRACTED) &: $(GDS)
	$(SIGNOFF) extract $(CONFIG) $(DRAWN)

extract: $(EXTRACTED)

# Liberty at every corner of the limits, and the Verilog delays from it
$(LIBERTY) &: $(OSA) $(EXTRACTED) signoff/osa.limits.toml
	$(OSA) char

$(MODELS) &: $(OSA) $(LIBERTY) $(wildcard verilog/*.v)
	$(OSA) verilog

char: $(LIBERTY) $(MODELS)

# Refresh the committed Liberty and Verilog; the copies keep their times, so
# that the Verilog models are not made again from the committed ones
lib: char
	cp -p $(LIBERTY) lib/
	cp -p $(MODELS) verilog/

# Route the 4-bit block with OpenROAD-flow-scripts from a clean folder, on the
# overlay of block/platform with the flow's sky130hd files linked beside it.
# The flow is not called through $(MAKE), so that make -n does not start it.
$(ROUTED) &: $(BLOCK_INPUTS)
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)/platform
	ln -s $(FLOW_HOME)/platforms/sky130hd/* $(BLOCK)/platform/
	ln -sf $(CURDIR)/block/platform/config.mk $(BLOCK)/platform/config.mk
	cd $(BLOCK) && MAKEFLAGS= TMPDIR=/tmp $(FLOW_MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK)/flow NUM_CORES=$(BLOCK_CORES)
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK)/

block: $(ROUTED)

# The whole sign-off, on everything that it reads
signoff: $(VIEWS) $(LIBERTY) $(MODELS) $(ROUTED)
	$(SIGNOFF) run $(CONFIG)

# Cells, extraction, characterisation beside the block flow, the whole
# sign-off and the study's tables. The tables are written after a failed
# sign-off too, and the sign-off's status is kept.
study: $(VIEWS) $(EXTRACTED)
	@echo "study: osa char beside the block flow"
	$(MAKE) --no-print-directory -j 2 $(LIBERTY) $(MODELS) $(ROUTED)
	@echo "study: $(SIGNOFF) run $(CONFIG), every check"
	@mkdir -p $(dir $(STUDY_LOG))
	@$(SIGNOFF) run $(CONFIG) 2>&1 | tee $(STUDY_LOG); status=$${PIPESTATUS[0]}; \
	echo "study: $(OSA) tables --out $(TABLES)"; \
	if $(OSA) tables --out $(TABLES); then echo "study: tables in $(TABLES)"; else echo "study: no tables"; status=1; fi; \
	tail -n 1 $(STUDY_LOG); \
	exit $$status

lvtn9:
	drc/lvtn9.sh $(PLACEMENTS)

# Tests on the bench runs of the last sign-off, TEST_JOBS scripts at a time.
# Each script's output is kept in build/tests/logs and printed when it ends.
test: $(EXTRACTED) $(ROUTED)
	$(CARGO) test --release --locked
	@rm -rf $(TEST_LOGS)
	$(MAKE) --no-print-directory --output-sync=target -k -j $(TEST_JOBS) $(TESTS:%=test-%); \
	status=$$?; tests/summary.sh $(TEST_LOGS) $(TESTS); exit $$status

test-%:
	@mkdir -p $(TEST_LOGS)
	@echo "test $*: $(or $(SCRIPT_$*),tests/$*.sh)"
	@start=$$SECONDS; $(or $(SCRIPT_$*),tests/$*.sh) >$(TEST_LOGS)/$*.log 2>&1; status=$$?; \
	cat $(TEST_LOGS)/$*.log; echo "$$status $$((SECONDS - start))" >$(TEST_LOGS)/$*.status; exit $$status

clean:
	rm -rf build
