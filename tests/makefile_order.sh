#!/usr/bin/env bash
# Order of the steps that make signoff and make study print on a fresh copy
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work=$(mktemp -d /tmp/osa_makefile_order.XXXXXX)
trap 'rm -rf "$work"' EXIT
cd "$root" || exit 1
source "$here/common.sh"

# Print the number of the first line of FILE that matches PATTERN, or 0
first() {
    grep -n -m 1 -E -e "$2" "$1" | cut -d: -f1 | grep . || echo 0
}

# Print every step that the dry run of TARGET in FOLDER lacks or prints after
# signoff run; fails when there is one
misplaced() {
    local folder=$1 target=$2 log="$work/$2.log" run step line found=1
    shift 2
    (cd "$folder" && make -n "$target") >"$log" 2>&1 || { echo "make -n $target failed: $(tail -n 1 "$log")"; return 0; }
    run=$(first "$log" '^signoff run signoff/osa.toml')
    [ "$run" -gt 0 ] || { echo "no signoff run"; return 0; }
    for step in "$@"; do
        line=$(first "$log" "$step")
        if [ "$line" -eq 0 ] || [ "$line" -gt "$run" ]; then
            echo "'$step' at line $line, signoff run at line $run"
            found=0
        fi
    done
    return $found
}

# Check the order of the dry run of TARGET
order() {
    local target=$1 problems
    shift
    echo "makefile_order: make -n $target"
    problems=$(misplaced "$work/clone" "$target" "$@")
    [ $? -ne 0 ]
    result $? "make -n $target prints every step before signoff run${problems:+: $problems}"
}

# A copy of the tracked files, as a fresh clone of this tree holds them
echo "makefile_order: copying the tracked files to $work/clone"
git -C "$root" ls-files -z | rsync -a --from0 --files-from=- "$root/" "$work/clone/" || { result 1 "cannot copy the project"; finish; }

extract='^signoff extract signoff/osa.toml'
char='^target/release/osa char'
block='-f .*/flow/Makefile DESIGN_CONFIG=.*/block/config.mk'
order signoff "$extract" "$char" "$block"
order study "$extract" "$char" "$block"

# The tables come after the sign-off in make study
line=$(first "$work/study.log" 'target/release/osa tables')
[ "$line" -gt "$(first "$work/study.log" '^signoff run signoff/osa.toml')" ]
result $? "make -n study writes the tables after signoff run (line $line)"

# The set-up that ended in FAIL: signoff on the cells alone
echo "makefile_order: make -n signoff in a copy with tests/faults/signoff_cells_only.patch"
cp -r "$work/clone" "$work/planted"
if (cd "$work/planted" && patch -p1 --batch --forward -i "$root/tests/faults/signoff_cells_only.patch" >/dev/null); then
    problems=$(misplaced "$work/planted" signoff "$extract" "$char" "$block")
    [ $? -eq 0 ] && grep -q "DESIGN_CONFIG" <<<"$problems"
    result $? "the planted Makefile is caught: $(tr '\n' ' ' <<<"$problems")"
else
    result 1 "tests/faults/signoff_cells_only.patch does not apply"
fi

# A dry run builds nothing
[ ! -e "$work/clone/build" ] && [ ! -e "$work/clone/target" ] && [ ! -e "$work/planted/build" ]
result $? "make -n leaves no build or target folder in the copies"

finish
