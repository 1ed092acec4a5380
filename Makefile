# osadderstudy: build, extraction, sign-off and tests

CARGO ?= cargo
OSA := target/release/osa
SIGNOFF ?= signoff
CONFIG := signoff/osa.toml

.PHONY: all cells lef extract signoff lvtn9 test clean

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
	$(SIGNOFF) extract $(CONFIG)

signoff: cells
	$(SIGNOFF) run $(CONFIG)

# lvtn.9 against kit hvtp on the placements of the last sign-off run, which
# signoff's own drc does not check
PLACEMENTS := build/signoff/osa/drc/placed.gds build/signoff/osa/abutment/placed.gds
lvtn9:
	drc/lvtn9.sh $(PLACEMENTS)

test: $(OSA)
	$(CARGO) test --release --locked
	tests/views.sh
	tests/lvtn9.sh
	tests/faults/met1_spacing.sh

clean:
	rm -rf build
