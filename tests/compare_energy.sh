#!/usr/bin/env bash
# Compare bench energy against a hand sum of C V^2
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work=$root/build/tests/compare_energy
cd "$root" || exit 1
source "$here/common.sh"
rm -rf "$work"
mkdir -p "$work"

corner=tt_025C_0v50
netlist=build/extracted/osa_fa_mirror_1.spice
schematic=cdl/osa_fa_mirror_1.cdl

check() {
    PYTHONDONTWRITEBYTECODE=1 python3 "$here/compare_bench.py" "$@"
}

# Check tools and inputs
for tool in python3; do
    command -v "$tool" >/dev/null
    result $? "$tool is on the PATH"
done
for file in "$netlist" "$schematic" build/gds/osa_fa_mirror_1.gds; do
    [ -f "$file" ]
    result $? "$file is there"
done
[ -f "$netlist" ] || echo "compare_energy: make extract writes $netlist"
[ "$failed" -eq 0 ] || finish

# Compare bench at tt from the sign-off run
signoff_run compare "$corner" || { result 1 "$run_error"; finish; }
run=$run_folder
grep -E '^mirror_(charge|energy|leak)' "$run/run.log" | sed 's/^/  /'
grep -q '^mirror_energy_fj = ' "$run/run.log" && grep -q '^mirror_leak_pw = ' "$run/run.log"
result $? "the bench printed mirror_energy_fj and mirror_leak_pw"

# Sum C V^2 over the bench's vectors
echo "compare_energy: hand sum over the vectors of the bench's deck"
check energy "$run/run.sp" "$run/run.log" "$netlist" "$schematic"
result $? "the hand sum is within a factor of 1.4 of mirror_energy_fj"

# Self-checks
echo "compare_energy: self-checks"
for scale in 2 0.5; do
    check energy "$run/run.sp" "$run/run.log" "$netlist" "$schematic" "$scale" >"$work/scaled.log"
    [ $? -eq 1 ]
    result $? "the hand sum fails at $scale times the bench value"
    tail -n 1 "$work/scaled.log" | sed 's/^ */  /'
done

# Bad inputs
echo "compare_energy: bad inputs"
output=$(check energy "$run/run.sp" "$run/run.log" "$work/nosuch.spice" "$schematic")
[ $? -eq 2 ] && grep -q "no netlist" <<<"$output"
result $? "a missing extracted netlist is reported"
sed 's/nfet_01v8_lvt/nfet_nosuch/' "$schematic" >"$work/unknown.cdl"
output=$(check energy "$run/run.sp" "$run/run.log" "$netlist" "$work/unknown.cdl")
[ $? -eq 2 ] && grep -q "does not know" <<<"$output"
result $? "a schematic with an unknown device model is reported"
sed '/^vscin /s/{2\*h}/{2*hx}/' "$run/run.sp" >"$work/garbled.sp"
output=$(check energy "$work/garbled.sp" "$run/run.log" "$netlist" "$schematic")
[ $? -eq 2 ] && grep -q "cannot read" <<<"$output"
result $? "a deck whose vector sequence cannot be read is reported"

finish
