#!/usr/bin/env bash
# Checks of the built views that need the kit's tools
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
osa="$root/target/release/osa"
work=$(mktemp -d /tmp/osa_views.XXXXXX)
trap 'rm -rf "$work"' EXIT
source "$here/common.sh"

# Build every drawn cell into a scratch folder
"$osa" cells --out "$work" || { echo "FAIL: osa cells"; echo "0 passed, 1 failed"; exit 1; }

# Magic's GDS of each .mag equals the gds21 view on every layer
for mag in "$work"/mag/*.mag; do
    cell=$(basename "$mag" .mag)
    echo "views: $cell"
    "$here/mag_xor.sh" "$mag" "$work/gds/$cell.gds"
    result $? "$cell: Magic's GDS equals the generator's"
done

# A kit that is not on this machine is refused by name
cell=$(basename "$(ls "$work"/mag/*.mag | head -n 1)" .mag)
output=$(PDK=nokit "$here/mag_xor.sh" "$work/mag/$cell.mag" "$work/gds/$cell.gds" 2>&1)
status=$?
[ $status -ne 0 ] && grep -q "unknown kit nokit" <<<"$output"
result $? "the made-up kit nokit is refused"

finish
