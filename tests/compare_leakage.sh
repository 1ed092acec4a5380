#!/usr/bin/env bash
# Compare bench leakage against the Liberty
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work=$root/build/tests/compare_leakage
cd "$root" || exit 1
source "$here/common.sh"
rm -rf "$work"
mkdir -p "$work"

check() {
    PYTHONDONTWRITEBYTECODE=1 python3 "$here/compare_leakage.py" "$@"
}

# Check tools and inputs
for tool in python3; do
    command -v "$tool" >/dev/null
    result $? "$tool is on the PATH"
done

# Hold the bench's mean to the Liberty's at each corner
for corner in tt_025C_0v50 ss_n40C_0v50; do
    liberty=lib/osa__$corner.lib
    if ! signoff_run compare "$corner"; then
        result 1 "$run_error"
        continue
    fi
    log=$run_log

    check "$liberty" "$log"
    result $? "mirror_leak_pw at $corner is within 5% of the mean of $liberty"

    # Self-checks
    for scale in 2 0.5; do
        check "$liberty" "$log" "$scale" >/dev/null
        [ $? -eq 1 ]
        result $? "the check fails at $scale times the bench figure at $corner"
    done
done

# Bad inputs
echo "compare_leakage: bad inputs"
log=$root/build/signoff/osa/spec/compare/tt_025C_0v50/run.log
check "$work/no.lib" "$log" >/dev/null
[ $? -eq 2 ]
result $? "a missing Liberty is reported"
sed '/leakage_power/,+3d' lib/osa__tt_025C_0v50.lib >"$work/cut.lib"
check "$work/cut.lib" "$log" >/dev/null
[ $? -eq 2 ]
result $? "a Liberty without its leakage states is reported"
grep -v '^mirror_leak_pw' "$log" >"$work/no_leak.log"
check lib/osa__tt_025C_0v50.lib "$work/no_leak.log" >/dev/null
[ $? -eq 2 ]
result $? "a bench log without mirror_leak_pw is reported"

finish
