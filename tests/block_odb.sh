#!/usr/bin/env bash
# Tests of the routed block database
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work="$root/build/tests/block_odb"
block_odb=${BLOCK_ODB:-$root/build/block/6_final.odb}
rm -rf "$work" && mkdir -p "$work" || { echo "FAIL: cannot make $work"; echo "0 passed, 1 failed"; exit 1; }
cd "$root" || exit 1
source "$here/common.sh"

# List the instances of a database into a file; fails on an unreadable database
facts() {
    local odb=$1 out=$2
    BLOCK_ODB=$odb openroad -no_splash -exit "$here/block_odb.tcl" >"$out.log" 2>&1 || return 1
    grep '^instance ' "$out.log" >"$out"
    local count
    count=$(sed -n 's/^instances \([0-9]*\)$/\1/p' "$out.log")
    [ -n "$count" ] && [ "$count" -eq "$(wc -l <"$out")" ]
}

# Print each osa instance whose name does not begin with its master's name;
# fails when there is one, or no osa instance at all
wrong_prefix() {
    awk '$2 ~ /^osa_/ || $3 ~ /^osa_/ { count++; if (index($2, $3 "_") != 1) { print $2 " is a " $3; wrong++ } }
         END { if (count == 0) print "no osa instance"; exit (count == 0 || wrong > 0) }' "$1"
}

# Print each osa instance whose lower hd row is not unflipped
wrong_row() {
    awk '$3 ~ /^osa_/ && $4 != "R0" { print $2 " has its lower edge on row " $4; wrong++ } END { exit wrong > 0 }' "$1"
}

# Row cells of the library, in the order of signoff/osa.toml
row_cells() {
    python3 -c '
import sys, tomllib
config = tomllib.load(open(sys.argv[1], "rb"))
apart = {cell["name"] for cell in config.get("cell", []) if cell.get("row") is False}
print("\n".join(cell for cell in config["library"]["cells"] if cell not in apart))
' signoff/osa.toml
}

# The routed block as built
echo "block_odb: reading $block_odb"
if facts "$block_odb" "$work/block"; then
    result 0 "the block database is read ($(wc -l <"$work/block") instances)"

    output=$(wrong_prefix "$work/block")
    result $? "every osa instance's name begins with its master's name${output:+ ($output)}"

    output=$(wrong_row "$work/block")
    result $? "every osa instance has an unflipped hd row under its lower edge${output:+ ($output)}"

    # A row cell that is not drawn yet may be missing while its pending row stands
    if cells=$(row_cells) && [ -n "$cells" ]; then
        missing=() undrawn=()
        for cell in $cells; do
            awk -v cell="$cell" '$3 == cell { found = 1 } END { exit !found }' "$work/block" && continue
            missing+=("$cell")
            [ -f "cdl/$cell.cdl" ] || undrawn+=("$cell")
        done
        pending=no
        grep -q '^plan:test:block_row_cells ' signoff/pending && pending=yes
        case_name="every row cell of signoff/osa.toml is in the block"
        if [ ${#missing[@]} -eq 0 ] && [ "$pending" = no ]; then
            result 0 "$case_name"
        elif [ ${#missing[@]} -eq 0 ]; then
            result 1 "$case_name, so plan:test:block_row_cells must leave signoff/pending"
        elif [ ${#missing[@]} -eq ${#undrawn[@]} ] && [ "$pending" = yes ]; then
            missed=$((missed + 1))
            echo "miss: $case_name; missing, not drawn yet: ${missing[*]}"
        else
            result 1 "$case_name; missing: ${missing[*]} (not drawn yet: ${undrawn[*]:-none}; pending row: $pending)"
        fi
    else
        result 1 "signoff/osa.toml lists its row cells"
    fi
else
    result 1 "the block database is read (see $work/block.log)"
fi

# Faulted copies
echo "block_odb: writing the faulted copies into $work"
sed 's/osa_fa_mirror_1/osa_fa_tg_1/g' lef/osa_fa_mirror_1.lef >"$work/osa_fa_tg_1.lef"
for fault in swapped renamed moved bare; do
    FAULT=$fault FAULT_DIR=$work BLOCK_ODB=$block_odb \
        openroad -no_splash -exit "$here/cases/block_odb_faults.tcl" >"$work/$fault.write.log" 2>&1
    result $? "the $fault copy is written"
done

# Read a faulted copy and run one check on it, which must fail and say so
caught() {
    local fault=$1 check=$2 says=$3
    facts "$work/$fault.odb" "$work/$fault" || { echo "cannot read $fault.odb"; return 1; }
    "$check" "$work/$fault" >"$work/$fault.out" && return 1
    grep -q -- "$says" "$work/$fault.out"
}

caught swapped wrong_prefix "osa_fa_mirror_1_bit2 is a osa_fa_tg_1"
result $? "bit 2 swapped to osa_fa_tg_1 fails the name check"
caught renamed wrong_prefix "osa_fa_mirror_1_spare is a sky130_fd_sc_hd__dfxtp_1"
result $? "a flip-flop named osa_fa_mirror_1_spare fails the name check"
caught moved wrong_row "osa_fa_mirror_1_bit0 has its lower edge on row MX"
result $? "bit 0 moved up one hd row fails the row check"
caught bare wrong_prefix "no osa instance"
result $? "a block without osa instances fails the name check"

# Missing, garbled and cut-short databases
facts "$work/nosuch.odb" "$work/nosuch"
[ $? -ne 0 ] && grep -q "does not exist" "$work/nosuch.log"
result $? "a missing database is refused"
printf 'not a database\n' >"$work/garbled.odb"
facts "$work/garbled.odb" "$work/garbled"
[ $? -ne 0 ]
result $? "a garbled database is refused"
head -c 4000 "$block_odb" >"$work/cut.odb"
facts "$work/cut.odb" "$work/cut"
[ $? -ne 0 ]
result $? "a database cut short is refused"

finish
