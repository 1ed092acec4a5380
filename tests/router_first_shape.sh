#!/usr/bin/env bash
# The router's final spacing check against a planted fault
#
# tests/faults/router_first_shape.patch makes the check skip the first shape
# of a layer's list, as the mutant skip(first - 1) does in a release build.
# The router unit test of that position must fail on the planted copy, and
# every other router test must still pass there, so that the failure is the
# planted fault's and not the copy's.
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work=$(mktemp -d /tmp/osa_router.XXXXXX)
trap 'rm -rf "$work"' EXIT
cd "$root" || exit 1
source "$here/common.sh"

# Build into this tree's target, as make does
export CARGO_TARGET_DIR=$root/target

target=layout::router::tests::the_final_check_compares_the_first_shape_with_the_third

# The test passes on the project as it is
echo "router: the unit test on the project"
cargo test --release --locked --lib -- "$target" >"$work/clean.log" 2>&1
[ $? -eq 0 ] && grep -q "^test $target \.\.\. ok$" "$work/clean.log"
result $? "the first-and-third test passes on the project"

# The test fails on the planted copy, and it alone
echo "router: the router's unit tests on the planted copy"
if copy_patched tests/faults/router_first_shape.patch "$work/planted"; then
    test_copy "$work/planted" layout::router::tests:: "$work/planted.log"
    status=$?
    grep -E "^test .* \.\.\. |^test result" "$work/planted.log"
    [ "$status" -ne 0 ] && grep -q "^test $target \.\.\. FAILED$" "$work/planted.log" \
        && grep -q "^test result: FAILED\. [1-9][0-9]* passed; 1 failed;" "$work/planted.log"
    result $? "the planted fault fails the first-and-third test and no other router test"
else
    result 1 "the planted copy is made"
fi

finish
