#!/usr/bin/env bash
# make builds and runs the tree's own osa, whatever CARGO_TARGET_DIR holds
#
# The second make cells follows an edit of the Magic timestamp and runs beside
# a planted build by build_copy, so that a stale binary, or a planted one that
# lands in the copy's target/release, shows in the views.
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work=$(mktemp -d /tmp/osa_own_binary.XXXXXX)
trap 'rm -rf "$work"' EXIT
cd "$root" || exit 1
source "$here/common.sh"

tree=$work/tree
elsewhere=$work/elsewhere
planted=$work/planted
osa=$tree/target/release/osa
patch=tests/faults/lvtn_to_edge.patch
cells=$(basename -s .cdl cdl/*.cdl)

# Run make cells in the copy, clear of the job server of a make test above
make_cells() {
    local log="$work/$1.log" start=$SECONDS status
    echo "own_binary: make cells in the copy ($1)"
    (cd "$tree" && MAKEFLAGS= MFLAGS= MAKELEVEL= make cells) >"$log" 2>&1
    status=$?
    echo "own_binary: make cells ended with status $status after $((SECONDS - start)) s"
    [ "$status" -eq 0 ] || sed 's/^/    /' <(tail -n 5 "$log")
    return "$status"
}

# Print the checksum of the copy's target/release/osa, or nothing
checksum() {
    [ -f "$osa" ] && sha256sum "$osa" | cut -d ' ' -f 1
}

# Print the builds of the crate under CARGO_TARGET_DIR; fails when there is one
strays() {
    find "$elsewhere" -name 'osa*' -printf '%P ' | grep . && return 1
    return 0
}

# Print the views that make cells did not write
missing_views() {
    local cell view
    for cell in $cells; do
        for view in gds/$cell.gds mag/$cell.mag lef/$cell.lef; do
            [ -s "$tree/build/$view" ] || echo -n "build/$view "
        done
    done
    [ -s "$tree/build/lef/osa_site.lef" ] || echo -n "build/lef/osa_site.lef "
}

# Print the Magic views whose timestamp is not STAMP, with the one they carry
other_stamps() {
    local stamp=$1 cell found
    for cell in $cells; do
        found=$(sed -n 's/^timestamp //p' "$tree/build/mag/$cell.mag" 2>/dev/null)
        [ "$found" = "$stamp" ] || echo -n "$cell.mag has '${found:-no timestamp}' "
    done
}

# Tools
for tool in make cargo git rsync patch flock sha256sum; do
    command -v "$tool" >/dev/null || { result 1 "$tool is on the PATH"; finish; }
done

# A copy of the tracked files, and a foreign target folder for every build
echo "own_binary: copying the tracked files to $tree"
git -C "$root" ls-files -z | rsync -a --from0 --files-from=- "$root/" "$tree/" \
    || { result 1 "the tracked files are copied to $tree"; finish; }
mkdir -p "$elsewhere"
export CARGO_TARGET_DIR=$elsewhere
echo "own_binary: CARGO_TARGET_DIR=$CARGO_TARGET_DIR"

# First build from scratch
make_cells first
status=$?
[ "$status" -eq 0 ] && [ -x "$osa" ]
result $? "make cells builds and runs the copy's target/release/osa (make status $status)"
absent=$(missing_views)
[ -z "$absent" ]
result $? "make cells writes the views of $cells and the site to build/${absent:+, missing: $absent}"
found=$(other_stamps 946684800)
[ -z "$found" ]
result $? "the Magic views carry timestamp 946684800 before the edit${found:+: $found}"
found=$(strays)
result $? "nothing named osa* under CARGO_TARGET_DIR after the first build${found:+: $found}"
first_sum=$(checksum)

# Edit the Magic writer's timestamp
echo "own_binary: setting the Magic timestamp to 946684801 in src/write/mag.rs"
sed -i 's/^const TIMESTAMP: u64 = 946_684_800;$/const TIMESTAMP: u64 = 946_684_801;/' "$tree/src/write/mag.rs"
grep -q '^const TIMESTAMP: u64 = 946_684_801;$' "$tree/src/write/mag.rs" \
    || { result 1 "the timestamp edit of src/write/mag.rs took"; finish; }

# Plant a fault in a second copy and build it with the copy's build_copy while
# make cells runs
planter=""
if copy_patched "$patch" "$planted"; then
    echo "own_binary: building the planted copy with the copy's build_copy, beside make cells"
    (root=$tree && source "$tree/tests/common.sh" && build_copy "$planted" "$work/planted_osa") >"$work/planted.log" 2>&1 &
    planter=$!
else
    result 1 "$patch is planted in a copy"
fi
make_cells second
status=$?
after_make=$(checksum)
if [ -n "$planter" ]; then
    start=$SECONDS
    wait "$planter"
    planted_status=$?
    echo "own_binary: the planted build ended with status $planted_status, $((SECONDS - start)) s after make cells"
    [ "$planted_status" -eq 0 ] || sed 's/^/    /' <(tail -n 5 "$work/planted.log")
    [ "$planted_status" -eq 0 ] && [ -x "$work/planted_osa" ]
    result $? "build_copy builds the planted copy"
fi

# Second build: the edited binary, and its views
binary=rebuilt
[ "$after_make" = "$first_sum" ] && binary=unchanged
[ -z "$after_make" ] && binary=missing
[ "$status" -eq 0 ] && [ "$binary" = rebuilt ]
result $? "make cells rebuilds target/release/osa after the edit (make status $status, binary $binary)"
found=$(other_stamps 946684801)
[ -z "$found" ]
result $? "the Magic views carry the edit, timestamp 946684801${found:+: $found}"
found=$(strays)
result $? "nothing named osa* under CARGO_TARGET_DIR after the second build and the planted one${found:+: $found}"

# The planted build left the copy's binary and views alone
end_sum=$(checksum)
[ -n "$end_sum" ] && [ "$end_sum" = "$after_make" ]
result $? "target/release/osa is still the binary that make built"
echo "own_binary: writing the views again with target/release/osa"
if [ -x "$osa" ] && "$osa" cells --out "$work/again" >/dev/null; then
    difference=$(for view in gds mag lef; do diff -rq "$tree/build/$view" "$work/again/$view"; done 2>&1)
    [ -z "$difference" ]
    result $? "the views in build/ are those of the binary that make built${difference:+: $difference}"
else
    result 1 "target/release/osa writes the views again"
fi
if [ -x "$work/planted_osa" ]; then
    echo "own_binary: writing the planted views"
    if "$work/planted_osa" cells --out "$work/fault" >/dev/null; then
        diff -rq "$tree/build/gds" "$work/fault/gds" >/dev/null 2>&1
        [ $? -eq 1 ]
        result $? "the planted GDS differs from the GDS in build/, so the comparison tells them apart"
    else
        result 1 "the planted binary writes its views"
    fi
fi

finish
