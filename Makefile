# osadderstudy: build, extraction, sign-off and tests

CARGO ?= cargo
OSA := target/release/osa
SIGNOFF ?= signoff
CONFIG := signoff/osa.toml

# Cells with a schematic are the drawn ones
DRAWN := $(basename $(notdir $(wildcard cdl/*.cdl)))

.PHONY: all cells lef extract char lib signoff lvtn9 test clean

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

# lvtn.9 against kit hvtp on the placements of the last sign-off run, which
# signoff's own drc does not check
PLACEMENTS := build/signoff/osa/drc/placed.gds build/signoff/osa/abutment/placed.gds
lvtn9:
	drc/lvtn9.sh $(PLACEMENTS)

test: extract
	$(CARGO) test --release --locked
	tests/views.sh
	tests/lvtn9.sh
	tests/char_second.sh
	tests/char_hand.sh
	tests/faults/met1_spacing.sh

clean:
	rm -rf build
