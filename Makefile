# osadderstudy: build, extraction, sign-off and tests

CARGO ?= cargo
OSA := target/release/osa
SIGNOFF ?= signoff
CONFIG := signoff/osa.toml

# Cells with a schematic are the drawn ones
DRAWN := $(basename $(notdir $(wildcard cdl/*.cdl)))

.PHONY: all cells lef extract char lib signoff block lvtn9 test clean

all: cells

$(OSA): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	$(CARGO) build --release --locked

# Layout views of every drawn cell into build/
cells: $(OSA)
	$(OSA) cells --out build

# Refresh the committed LEF from a fresh build
lef: cells
	cp build/lef/*.lef lef/

extract: cells
	$(SIGNOFF) extract $(CONFIG) $(DRAWN)

# Liberty at every corner of the limits into build/lib, and the Verilog
# delays from it into build/verilog
char: extract
	$(OSA) char
	$(OSA) verilog

# Refresh the committed Liberty and Verilog from a fresh characterisation
lib: char
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

signoff: cells
	$(SIGNOFF) run $(CONFIG)

# Route the 4-bit block with OpenROAD-flow-scripts from a clean folder, on the
# overlay of block/platform with the flow's sky130hd files linked beside it
FLOW_HOME ?= /opt/orfs/flow
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/flow/results/sky130hd/osa_block/base
BLOCK_CORES ?= 4
block: cells
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)/platform
	ln -s $(FLOW_HOME)/platforms/sky130hd/* $(BLOCK)/platform/
	ln -sf $(CURDIR)/block/platform/config.mk $(BLOCK)/platform/config.mk
	cd $(BLOCK) && TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK)/flow NUM_CORES=$(BLOCK_CORES)
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK)/

$(BLOCK)/6_final.odb:
	$(MAKE) block

# lvtn.9 against kit hvtp on the placements of the last sign-off run and on the
# routed block, which signoff's own drc does not check
PLACEMENTS := build/signoff/osa/drc/placed.gds build/signoff/osa/abutment/placed.gds $(BLOCK)/6_final.gds
lvtn9:
	drc/lvtn9.sh $(PLACEMENTS)

test: extract $(BLOCK)/6_final.odb
	$(CARGO) test --release --locked
	tests/views.sh
	tests/lvtn9.sh
	tests/char_second.sh
	tests/char_hand.sh
	tests/faults/met1_spacing.sh
	tests/block_odb.sh
	tests/lef_access.sh
	tests/compare_liberty.sh
	tests/compare_energy.sh
	tests/compare_leakage.sh
	tests/kit_leakage.sh
	tests/compare_slew.sh
	tests/compare_miss.sh
	tests/vmin_rule.sh
	tests/vmin_second.sh

clean:
	rm -rf build
