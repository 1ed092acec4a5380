#!/usr/bin/env bash
# XOR of Magic's GDS against the generator's GDS
#
# Usage: tests/mag_xor.sh CELL.mag CELL.gds
# Needs magic on PATH, PDK_ROOT with the kit PDK (default sky130A) inside it, and
# PYTHON_EXE with the klayout module.
set -euo pipefail

fail() {
    echo "FAIL: $*" >&2
    exit 1
}

[ $# -eq 2 ] || fail "usage: $0 CELL.mag CELL.gds"
mag_file=$(realpath -e "$1") || fail "no Magic file $1"
gds_file=$(realpath -e "$2") || fail "no GDS file $2"
cell=$(basename "$mag_file" .mag)
here=$(dirname "$(realpath -e "$0")")

# Check the tools
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
kit=${PDK:-sky130A}
[ -d "$PDK_ROOT/$kit" ] || fail "unknown kit $kit: no folder $PDK_ROOT/$kit"
rcfile="$PDK_ROOT/$kit/libs.tech/magic/$kit.magicrc"
[ -f "$rcfile" ] || fail "no Magic startup file $rcfile"
command -v magic >/dev/null || fail "magic is not on PATH"
[ -n "${PYTHON_EXE:-}" ] || fail "PYTHON_EXE is not set"
"$PYTHON_EXE" -c "import klayout.db" || fail "$PYTHON_EXE cannot import klayout.db"

work=$(mktemp -d /tmp/mag_xor.XXXXXX)
trap 'rm -rf "$work"' EXIT
cp "$mag_file" "$work/$cell.mag"

# Write Magic's GDS
echo "magic: loading $cell.mag and writing GDS"
cat >"$work/write.tcl" <<EOF
puts "MAG_XOR: begin"
if {[catch {
    if {[tech name] ne "$kit"} { error "technology is [tech name], not $kit" }
    load $cell
    if {[cellname list self] ne "$cell"} { error "loaded [cellname list self], not $cell" }
    gds write $cell.magic.gds
    puts "MAG_XOR: done"
} message]} {
    puts "MAG_XOR: error: \$message"
}
quit -noprompt
EOF
status=0
(cd "$work" && timeout 600 magic -dnull -noconsole -rcfile "$rcfile" write.tcl </dev/null >magic.log 2>&1) || status=$?
[ "$status" -eq 0 ] || { cat "$work/magic.log"; fail "magic exited with status $status"; }

# Accept only the lines that a clean load and write print. Magic 8.3.629 reports
# "not divisible by four" for every MASKHINTS_ property, even the kit's own, and
# still applies the hint, so that line is let through.
expected=(
    "^MAG_XOR: begin\$"
    "^Cell $cell read from current working directory\$"
    "^ *Generating output for cell $cell\$"
    "^Mask-hint property number of values is not divisible by four\.  Truncated\.\$"
    "^MAG_XOR: done\$"
)
session=$(sed -n '/^MAG_XOR: begin$/,$p' "$work/magic.log")
unexpected=$(printf '%s\n' "$session" | grep -v -E "$(IFS='|'; echo "${expected[*]}")" || true)
if [ -n "$unexpected" ] || ! grep -q "^MAG_XOR: done$" <<<"$session"; then
    cat "$work/magic.log"
    fail "magic printed unexpected lines or did not finish:${unexpected:+$'\n'$unexpected}"
fi
[ -s "$work/$cell.magic.gds" ] || fail "magic wrote no GDS"

# Compare the two files
echo "klayout: comparing Magic's GDS with $(basename "$gds_file")"
"$PYTHON_EXE" "$here/mag_xor.py" "$cell" "$work/$cell.magic.gds" "$gds_file"
