#!/usr/bin/env bash
# The router's bounds by count against two planted faults
#
# tests/faults/router_join_kept.patch keeps a joined terminal group in the
# list of groups still to join, and tests/faults/router_step_subtracted.patch
# subtracts a search step's cost instead of adding it. Each is planted in a
# copy whose osa cells must stop with an error and build no views of
# osa_fa_mirror_1. The join fault must stop at the bound on joins. The
# subtraction must stop at the overflow check of the release profile, and,
# built with that check off for the crate, at the bound on node expansions
# of one search, which is what stopped neither fault before the bounds.
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work=$(mktemp -d /tmp/osa_bound.XXXXXX)
trap 'rm -rf "$work"' EXIT
cd "$root" || exit 1
source "$here/common.sh"

# Run the planted osa of COPY on the mirror into OUT, with its error output
# in OUT/err; succeeds when osa cells failed and built no views of the cell
stopped() {
    local binary=$1 out=$2
    mkdir -p "$out"
    "$binary" cells --out "$out" osa_fa_mirror_1 >"$out/log" 2>"$out/err"
    local status=$?
    echo "osa cells exited with $status:"
    head -c 600 "$out/err"
    echo
    [ "$status" -ne 0 ] && [ ! -e "$out/gds/osa_fa_mirror_1.gds" ] && [ ! -e "$out/lef/osa_fa_mirror_1.lef" ]
}

echo "bound: a joined group kept as unjoined"
if copy_patched tests/faults/router_join_kept.patch "$work/join" && build_copy "$work/join" "$work/join/osa"; then
    stopped "$work/join/osa" "$work/join_out" \
        && grep -q "refused after [0-9]* ms: osa_fa_mirror_1: net [A-Za-z0-9_]*: [0-9]* joins made for [0-9]* terminals and [0-9]* still unjoined: (" "$work/join_out/err" \
        && [ -s "$work/join_out/debug/osa_fa_mirror_1.gds" ]
    result $? "the join fault stops at the bound on joins, names the cell, net and terminals, and writes the last round"
else
    result 1 "the join fault's copy is built"
fi

echo "bound: a search step's cost subtracted"
if copy_patched tests/faults/router_step_subtracted.patch "$work/step" && build_copy "$work/step" "$work/step/osa"; then
    stopped "$work/step/osa" "$work/step_out" \
        && grep -q "panicked at src/layout/router.rs" "$work/step_out/err" \
        && grep -q "^attempt to subtract with overflow" "$work/step_out/err"
    result $? "the subtraction stops at the release profile's overflow check"
    if build_copy "$work/step" "$work/step/osa_wrapping" --config 'profile.release.package.osadderstudy.overflow-checks=false'; then
        stopped "$work/step/osa_wrapping" "$work/wrap_out" \
            && grep -q "refused after [0-9]* ms: osa_fa_mirror_1: net [A-Za-z0-9_]*: a search passed its bound of [0-9]* node expansions at (" "$work/wrap_out/err"
        result $? "with overflow checks off, the subtraction stops at the bound on node expansions and names the cell and net"
    else
        result 1 "the subtraction's copy builds with overflow checks off"
    fi
else
    result 1 "the subtraction's copy is built"
fi

finish
