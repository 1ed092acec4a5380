#!/usr/bin/env bash
# make study after a failed sign-off: tables, verdict and status
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work="$root/build/tests/study_fail"
rm -rf "$work" && mkdir -p "$work" || { echo "FAIL: cannot make $work"; echo "0 passed, 1 failed"; exit 1; }
cd "$root" || exit 1
source "$here/common.sh"

# Print the last line of LOG that make itself did not write
last_line() {
    grep -v -E '^make(\[[0-9]+\])?: \*\*\* ' "$1" | tail -n 1
}

# Run make study with the stand-in sign-off STUB; prints its output to LOG
study() {
    local stub=$1 log=$2
    make --no-print-directory study SIGNOFF="$stub" TABLES="$work/results.md" STUDY_LOG="$work/signoff.log" >"$log" 2>&1
}

# Only a tree that make study left up to date, so that nothing is built here
# beside the other tests
echo "study_fail: the tree is up to date"
if ! make -q --no-print-directory build/lib/osa__tt_025C_0v50.lib build/verilog/osa_fa_mirror_1.v build/block/6_final.odb build/extracted/osa_fa_mirror_1.spice; then
    result 1 "the cells, Liberty or block are not up to date; run make study first"
    finish
fi
[ -f build/signoff/osa/report.json ] || { result 1 "no sign-off report; run make study first"; finish; }

# A sign-off that fails
printf '#!/usr/bin/env bash\necho "stand-in sign-off: $*"\necho "SIGNOFF FAIL osa (stand-in)"\nexit 1\n' >"$work/fail"
chmod +x "$work/fail"
echo "study_fail: make study with a sign-off that fails"
study "$work/fail" "$work/fail.log"
status=$?
[ $status -ne 0 ]
result $? "make study fails with the sign-off (status $status)"
[ -s "$work/results.md" ] && grep -q "^study: tables in $work/results.md$" "$work/fail.log"
result $? "the tables are written after the failed sign-off"
[ "$(last_line "$work/fail.log")" = "SIGNOFF FAIL osa (stand-in)" ]
result $? "the last line before make's own error is the sign-off's verdict: $(last_line "$work/fail.log")"
grep -q "^stand-in sign-off: run signoff/osa.toml$" "$work/fail.log"
result $? "the sign-off is called as signoff run signoff/osa.toml"

# A sign-off that passes, with a report that osa tables cannot read
printf '#!/usr/bin/env bash\necho "SIGNOFF OPEN osa (stand-in)"\n' >"$work/open"
chmod +x "$work/open"
echo "study_fail: make study with tables that cannot be written"
rm -f "$work/results.md"
mkdir "$work/results.md"
study "$work/open" "$work/notables.log"
status=$?
[ $status -ne 0 ] && grep -q "^study: no tables$" "$work/notables.log" && [ "$(last_line "$work/notables.log")" = "SIGNOFF OPEN osa (stand-in)" ]
result $? "tables that cannot be written fail make study after an open sign-off (status $status)"

finish
