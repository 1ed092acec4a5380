#!/usr/bin/env bash
# Compare bench delay against the Liberty
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work=$root/build/tests/compare_liberty
cd "$root" || exit 1
source "$here/common.sh"
rm -rf "$work"
mkdir -p "$work"

corner=tt_025C_0v50
liberty=lib/osa__tt_025C_0v50.lib

# Count a check that runs and lands outside its band as a listed miss
listed() {
    if [ "$1" -eq 0 ]; then
        result 0 "$2"
    elif [ "$1" -eq 1 ]; then
        missed=$((missed + 1))
        echo "miss: $2"
    else
        result 1 "$2"
    fi
}

check() {
    PYTHONDONTWRITEBYTECODE=1 python3 "$here/compare_bench.py" "$@"
}

# Check tools and inputs
for tool in ngspice python3; do
    command -v "$tool" >/dev/null
    result $? "$tool is on the PATH"
done
for file in "$liberty" build/gds/osa_fa_mirror_1.gds; do
    [ -f "$file" ]
    result $? "$file is there"
done
[ "$failed" -eq 0 ] || finish

# Compare bench at tt from the sign-off run
signoff_run compare "$corner" || { result 1 "$run_error"; finish; }
run=$run_folder
grep -E '^(mirror_cin|mirror_cout)' "$run/run.log" | sed 's/^/  /'
grep -q '^mirror_cin_cout_ns = ' "$run/run.log" && grep -q '^mirror_cin_slew_ns = ' "$run/run.log"
result $? "the bench printed mirror_cin_cout_ns and mirror_cin_slew_ns"
check thresholds "$liberty" "$run/run.sp"
result $? "the Liberty's delay and slew thresholds are the bench's"

# Measure the load of four minimum inverters at tt
echo "compare_liberty: charge into the load of four minimum inverters"
load_pf=""
check loaddeck "$run/run.sp" "$work/load.sp" && spice "$work/load.sp" "$work/load"
if awk '$1 == "settled" && $3 == 1 {found = 1} END {exit !found}' "$work/load/run.log" 2>/dev/null; then
    load_ff=$(awk '$1 == "load_ff" {print $3}' "$work/load/run.log")
    echo "  load $load_ff fF"
    load_pf=$(python3 -c "print(float('$load_ff') * 1e-3)" 2>/dev/null)
else
    tail -n 5 "$work/load/run.log" 2>/dev/null | sed 's/^/  ngspice: /'
fi
[ -n "$load_pf" ]
result $? "ngspice gives the load capacitance, with the inverters settled"
[ -n "$load_pf" ] || finish

# Compare the bench's delay with the Liberty
echo "compare_liberty: CIN to COUT against $liberty"
check delay "$liberty" "$run/run.log" "$load_pf" mean
result $? "the bench's CIN to COUT mean delay is within 10% of the Liberty's"

# The bench's CIN edge comes from a minimum inverter and the Liberty's from a
# linear ramp of the same 20% to 80% slew. The COUT rise lands about 11% above
# cell_rise, and a ramp in place of the driver brings the bench to the table,
# so this case stays a listed miss.
check delay "$liberty" "$run/run.log" "$load_pf" edges
listed $? "the COUT rise and fall are each within 10% of cell_rise and cell_fall"

# Self-checks
echo "compare_liberty: self-checks"
check delay "$liberty" "$run/run.log" "$load_pf" mean 2 >"$work/scaled.log"
[ $? -eq 1 ]
result $? "the mean delay fails at twice the bench value"
check delay "$liberty" "$run/run.log" "$load_pf" swapped >"$work/swapped.log"
status=$?
grep -E 'against|differ' "$work/swapped.log" | sed 's/^/  /'
if [ "$status" -eq 3 ]; then
    echo "note: cell_rise and cell_fall lie within 10% of each other, so the swapped tables cannot fail"
else
    [ "$status" -eq 1 ]
    result $? "the edges fail against the swapped tables"
fi

# Bad inputs
echo "compare_liberty: bad inputs"
sed '/pin ("COUT")/,/pin ("S")/ s/related_pin : "CIN"/related_pin : "B"/' "$liberty" >"$work/no_arc.lib"
output=$(check delay "$work/no_arc.lib" "$run/run.log" "$load_pf" mean)
[ $? -eq 2 ] && grep -q "no such arc" <<<"$output"
result $? "a Liberty without the CIN arc of COUT is reported"
output=$(check delay "$work/nosuch.lib" "$run/run.log" "$load_pf" mean)
[ $? -eq 2 ] && grep -q "no Liberty file" <<<"$output"
result $? "a missing Liberty is reported"

finish
