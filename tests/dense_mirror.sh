#!/usr/bin/env bash
# The generator's density case: the mirror adder with one finger per device
#
# tests/cases/dense_mirror.rs must build at 30 um2 or less. While it does not,
# the cargo test passes only with the row plan:test:dense_mirror in
# signoff/pending, and this script reports the case as a listed miss.
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work=$(mktemp -d /tmp/osa_dense.XXXXXX)
trap 'rm -rf "$work"' EXIT
cd "$root" || exit 1
source "$here/common.sh"

# Build into this tree's target, as make does
export CARGO_TARGET_DIR=$root/target

target=a_mirror_adder_of_single_fingers_fits_in_30_um2

echo "dense: building tests/cases/dense_mirror.rs"
cargo test --release --locked --test cells -- --nocapture --exact "$target" >"$work/test.log" 2>&1
status=$?
grep -oE "(cells|miss): .*" "$work/test.log"
if [ $status -ne 0 ] || ! grep -q "^test result: ok\. 1 passed; 0 failed" "$work/test.log"; then
    result 1 "the density case builds at 30 um2 or less, or is a listed miss"
elif grep -q "miss: .*(listed as plan:test:dense_mirror)" "$work/test.log"; then
    missed=$((missed + 1))
else
    result 0 "the density case builds at 30 um2 or less"
fi

finish
