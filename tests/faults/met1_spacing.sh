#!/usr/bin/env bash
# Own check of the planted met1 spacing fault
#
# signoff's faults check cannot count this fault while undrawn cells leave
# errors in its drc run, so this script stands in: it plants the patch in a
# copy, builds every drawn cell there, and holds the faulted met1 to m1.2
# against the clean build.
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$(dirname "$here")")
work=$(mktemp -d /tmp/osa_fault.XXXXXX)
trap 'rm -rf "$work"' EXIT
cd "$root" || exit 1
source "$root/tests/common.sh"

fail() {
    echo "FAIL: $*"
    echo "0 passed, 1 failed"
    exit 1
}

# Build the clean cells, and the cells of a copy with the patch planted
echo "fault: building the clean and the faulted cells"
"$root/target/release/osa" cells --out "$work/clean" >/dev/null || fail "the clean build failed"
plant tests/faults/router_met1_spacing.patch "$work/faulted" || fail "the faulted build failed"

# Count met1 pairs under m1.2 in each cell
cat >"$work/space.py" <<'PY'
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.top_cell()
metal = db.Region(cell.begin_shapes_rec(layout.layer(68, 20)))
metal.merge()
print(metal.space_check(140).count())
PY

# The count itself: pairs 0.14 um apart are legal, 0.135 um apart are not,
# and a missing file is an error
cat >"$work/pair.py" <<'PY'
import sys
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("pair")
metal = layout.layer(68, 20)
cell.shapes(metal).insert(db.Box(0, 0, 500, 140))
cell.shapes(metal).insert(db.Box(0, 140 + int(sys.argv[1]), 500, 280 + int(sys.argv[1])))
layout.write(sys.argv[2])
PY
"$PYTHON_EXE" "$work/pair.py" 140 "$work/at_rule.gds" && "$PYTHON_EXE" "$work/pair.py" 135 "$work/under_rule.gds" || fail "cannot write the test pairs"
at_rule=$("$PYTHON_EXE" "$work/space.py" "$work/at_rule.gds")
under_rule=$("$PYTHON_EXE" "$work/space.py" "$work/under_rule.gds")
"$PYTHON_EXE" "$work/space.py" "$work/nosuch.gds" >/dev/null 2>&1 && fail "a missing GDS was counted"
[ "$at_rule" = 0 ] && [ "$under_rule" = 1 ] || fail "the count gives $at_rule at 0.14 um and $under_rule at 0.135 um"
echo "fault: the count passes 0.14 um and catches 0.135 um"

for gds in "$work"/clean/gds/*.gds; do
    name=$(basename "$gds")
    clean=$("$PYTHON_EXE" "$work/space.py" "$gds") || fail "cannot read $gds"
    faulted=$("$PYTHON_EXE" "$work/space.py" "$work/faulted/gds/$name") || fail "cannot read the faulted $name"
    echo "fault: ${name%.gds}: met1 pairs under 0.14 um: clean $clean, faulted $faulted"
    if [ "$clean" -eq 0 ] && [ "$faulted" -gt 0 ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL: ${name%.gds}: the planted fault is not seen"
    fi
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
