#!/usr/bin/env bash
# Tests of the own lvtn.9 check
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work=$(mktemp -d /tmp/osa_lvtn9.XXXXXX)
trap 'rm -rf "$work"' EXIT
cd "$root" || exit 1
source "$here/common.sh"

# Run the check with its reports and output kept in the scratch folder
check() {
    LVTN9_REPORTS="$work/reports" "$root/drc/lvtn9.sh" "$@" >"$work/check.log" 2>&1
}

# Pairs on both sides of 0.38 um
echo "lvtn9: writing the pairs around 0.38 um"
mkdir -p "$work/pairs"
"$PYTHON_EXE" "$here/cases/lvtn9_pairs.py" "$work/pairs" >"$work/pairs.txt" || { echo "FAIL: cannot write the pairs"; echo "0 passed, 1 failed"; exit 1; }
while read -r name verdict reason; do
    if check "$work/pairs/$name.gds"; then got=pass; else got=fail; fi
    [ "$got" = "$verdict" ] && grep -q -- "$reason" "$work/check.log"
    result $? "$name: expected $verdict ($reason), got $got"
done <"$work/pairs.txt"

# Missing, empty, garbled and cut-short inputs
check "$work/nosuch.gds"
[ $? -ne 0 ] && grep -q "no file" "$work/check.log"
result $? "a missing GDS is refused"
: >"$work/empty.gds"
check "$work/empty.gds"
[ $? -ne 0 ]
result $? "an empty GDS is refused"
printf 'not a layout\n' >"$work/garbled.gds"
check "$work/garbled.gds"
[ $? -ne 0 ]
result $? "a garbled GDS is refused"
head -c 300 "$work/pairs/side_0375.gds" >"$work/cut.gds"
check "$work/cut.gds"
[ $? -ne 0 ]
result $? "a GDS cut short is refused"
check
[ $? -ne 0 ]
result $? "a call with no placement is refused"

# osa_fa_mirror_1 between taps, as built and with lvtn to the edge
echo "lvtn9: building the clean and the faulted cells"
if "$root/target/release/osa" cells --out "$work/clean" >/dev/null && plant tests/faults/lvtn_to_edge.patch "$work/faulted"; then
    for build in clean faulted; do
        "$PYTHON_EXE" "$here/place_beside_tap.py" "$work/$build/gds/osa_fa_mirror_1.gds" "$work/$build/placed.gds"
        result $? "osa_fa_mirror_1 ($build) is placed between taps"
    done
    check "$work/clean/placed.gds"
    result $? "osa_fa_mirror_1 as built passes beside taps"
    check "$work/faulted/placed.gds"
    [ $? -ne 0 ] && grep -q " 4 lvtn.9 errors" "$work/check.log"
    result $? "osa_fa_mirror_1 with lvtn to the edge fails beside taps, at the 4 corners"
else
    result 1 "the clean and the faulted cells build"
fi

finish
