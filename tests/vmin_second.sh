#!/usr/bin/env bash
# Second simulation of the vmin figure of osa_fa_mirror_1
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work="$root/build/tests/vmin_second"
rm -rf "$work" && mkdir -p "$work" || { echo "FAIL: cannot make $work"; echo "0 passed, 1 failed"; exit 1; }
cd "$root" || exit 1
source "$here/common.sh"

netlist="$root/build/extracted/osa_fa_mirror_1.spice"
deck="$here/cases/mirror_chain_second.sp"
corner=tt_025C_0v50

# Run the deck at SUPPLY_MV in FOLDER; prints the first ngspice error and fails on one
simulate() {
    local folder=$1 supply_mv=$2 status
    mkdir -p "$folder"
    python3 "$here/cases/corner.py" init >"$folder/.spiceinit" || return 1
    python3 "$here/cases/corner.py" header "$corner" >"$folder/header.sp" || return 1
    awk -v mv="$supply_mv" 'BEGIN { printf ".param supply=%g\n", mv / 1000 }' >"$folder/supply.sp"
    ln -sf "$netlist" "$folder/cell.spice"
    cp "$deck" "$folder/deck.sp"
    (cd "$folder" && HOME="$folder" ngspice -b deck.sp >run.log 2>&1)
    status=$?
    ngspice_error "$folder/run.log" && return 1
    [ $status -eq 0 ] || { echo "ngspice exit code $status"; return 1; }
}

# Print every output level against its 10% band; exits 0 when all are
# inside, 1 when one is outside and 2 when a measure is missing
levels() {
    local log=$1 supply_mv=$2
    awk -v supply="$supply_mv" '
        BEGIN {
            supply /= 1000
            split("rise_s0 rise_s1 rise_s2 rise_s3 rise_cout3 fall_s0 fall_s1 fall_s2 fall_s3 fall_cout3", names, " ")
            split("0 0 0 0 1 1 1 1 1 0", rails, " ")
        }
        $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { level[$1] = $3 }
        END {
            for (i = 1; i <= 10; i++) {
                if (!(names[i] in level)) { print "  no measure " names[i]; missing = 1; continue }
                off = level[names[i]] - rails[i] * supply
                inside = (off < 0 ? -off : off) <= 0.1 * supply
                printf "  %-10s %8.2f mV, rail %3d mV, %s\n", names[i], level[names[i]] * 1000, rails[i] * supply * 1000, inside ? "inside 10%" : "OUTSIDE 10%"
                if (!inside) outside = 1
            }
            exit missing ? 2 : outside ? 1 : 0
        }' "$log"
}

# Inputs
for file in "$netlist" "$deck" "$here/cases/corner.py"; do
    [ -f "$file" ] || { result 1 "$file is missing (make extract writes the netlist)"; finish; }
done

# Figure from the sign-off run
signoff_run vmin "$corner" || { result 1 "$run_error"; finish; }
mirror_mv=$(log_figure mirror_mv "$run_log")
if [ $? -ne 0 ] || [ "$mirror_mv" = none ]; then
    result 1 "the sign-off run of vmin printed no mirror_mv: $mirror_mv"
    finish
fi
echo "  mirror_mv = $mirror_mv"
if [ "$mirror_mv" -le 150 ]; then
    result 1 "mirror_mv is $mirror_mv mV, the end of the sweep, so there is no failing step to check"
    finish
fi
below=$((mirror_mv - 25))
echo "vmin_second: $(basename "$deck") with a window of $(python3 "$here/cases/corner.py" value "$corner" settle_window_ns) ns"

# Settled at mirror_mv
echo "vmin_second: chain at $mirror_mv mV"
if error=$(simulate "$work/at" "$mirror_mv"); then
    levels "$work/at/run.log" "$mirror_mv"
    status=$?
    [ $status -eq 0 ]
    result $? "every output is within 10% of its rail after both edges at mirror_mv = $mirror_mv mV"
else
    result 1 "the run at $mirror_mv mV failed: $error"
fi

# Not settled one step below
echo "vmin_second: chain at $below mV"
if error=$(simulate "$work/below" "$below"); then
    levels "$work/below/run.log" "$below"
    status=$?
    [ $status -eq 1 ]
    result $? "an output is outside 10% of its rail at mirror_mv - 25 = $below mV"
else
    result 1 "the run at $below mV failed: $error"
fi

# Refuse missing and garbled inputs
echo "vmin_second: bad inputs"
netlist="$work/nosuch.spice"
error=$(simulate "$work/nosuch" "$mirror_mv")
[ $? -ne 0 ] && [ -n "$error" ]
result $? "a missing netlist is reported: $error"
sed '/^rise_s2 /d' "$work/at/run.log" >"$work/cut.log"
levels "$work/cut.log" "$mirror_mv" | grep "no measure"
[ "${PIPESTATUS[0]}" -eq 2 ]
result $? "a log without rise_s2 is refused"

finish
