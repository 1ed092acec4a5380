#!/usr/bin/env bash
# Tests of pin access on the cells' LEF
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work="$root/build/tests/lef_access"
flow=${FLOW_HOME:-/opt/orfs/flow}
rm -rf "$work" && mkdir -p "$work" || { echo "FAIL: cannot make $work"; echo "0 passed, 1 failed"; exit 1; }
cd "$root" || exit 1
source "$here/common.sh"

export TECH_LEF="$flow/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
export MAKE_TRACKS="$flow/platforms/sky130hd/make_tracks.tcl"
export SITE_LEF="$root/lef/osa_site.lef"

# Run pin access on the cells of one LEF; the log is left in $work/NAME.log
access() {
    local lef=$1 name=$2
    CELL_LEF=$lef openroad -no_splash -exit "$here/lef_access.tcl" >"$work/$name.log" 2>&1
}

# Print the signal pins of CELL in ORIENT that have no access point, from a
# log and the status of its run; fails when there is one or nothing to judge
lacking() {
    local log=$1 status=$2 cell=$3 orient=$4
    awk -v cell="$cell" -v orient="$orient" -v status="$status" '
        $1 == "pin" && $2 == cell && $3 == orient { pins[$4] = 1; count++ }
        $1 == "access" && $2 == cell && $3 == orient { found[$4] = $5 }
        /No access point for/ { split($7, part, "/"); if (part[1] == cell "_" orient) blocked[part[2]] = 1 }
        END {
            if (count == 0) { print "no signal pin was placed"; exit 1 }
            for (pin in pins) {
                if ((status == 0) ? (found[pin] < 1) : (pin in blocked)) { printf "%s%s", (lacks++ ? " " : "no access point on "), pin }
            }
            if (status != 0 && lacks == 0) { print "openroad stopped before pin access"; exit 1 }
            if (lacks) print ""
            exit lacks > 0
        }' "$log"
}

for file in "$TECH_LEF" "$MAKE_TRACKS" "$SITE_LEF"; do
    [ -f "$file" ] || { echo "FAIL: no file $file"; echo "0 passed, 1 failed"; exit 1; }
done

# Every cell of the library in R0 and MX
cells=0
for lef in lef/osa_*.lef; do
    [ "$lef" = lef/osa_site.lef ] && continue
    cell=$(basename "$lef" .lef)
    cells=$((cells + 1))
    echo "lef_access: $cell"
    access "$lef" "$cell"
    status=$?
    for orient in R0 MX; do
        output=$(lacking "$work/$cell.log" "$status" "$cell" "$orient")
        result $? "$cell in $orient: every signal pin has an access point${output:+ ($output)}"
    done
done
[ "$cells" -gt 0 ]
result $? "lef/ holds at least one cell LEF ($cells)"

# A made-up cell whose pin A is covered by OBS on li1 and met1
echo "lef_access: tests/cases/lef_access_blocked.lef"
access tests/cases/lef_access_blocked.lef blocked
status=$?
for orient in R0 MX; do
    output=$(lacking "$work/blocked.log" "$status" blocked_pin_1 "$orient")
    [ $? -ne 0 ] && [ "$output" = "no access point on A" ]
    result $? "blocked_pin_1 in $orient fails on pin A alone (${output:-passed})"
done

# A LEF that is not there
access "$work/nosuch.lef" nosuch
[ $? -ne 0 ] && ! grep -q '^access ' "$work/nosuch.log"
result $? "a missing LEF is refused"

finish
