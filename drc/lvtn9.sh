#!/usr/bin/env bash
# lvtn.9 on placed layouts
#
# Usage: drc/lvtn9.sh PLACED.gds [PLACED.gds ...]
# Reports go to build/lvtn9/, one for each input.
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
reports=${LVTN9_REPORTS:-build/lvtn9}

if [ $# -eq 0 ]; then
    echo "lvtn9: no placement given" >&2
    echo "0 passed, 1 failed"
    exit 1
fi
command -v klayout >/dev/null || { echo "lvtn9: klayout is not on PATH" >&2; echo "0 passed, 1 failed"; exit 1; }
mkdir -p "$reports" || { echo "0 passed, 1 failed"; exit 1; }

passed=0
failed=0
for gds in "$@"; do
    # Name each report after the input's folder and file
    name=$(basename "$(dirname "$gds")")_$(basename "$gds" .gds)
    report="$reports/$name.lyrdb"
    rm -f "$report"

    # A report that KLayout cannot save leaves its exit status at 0
    if klayout -b -r "$here/lvtn9.drc" -rd input="$gds" -rd report="$report" && [ -s "$report" ]; then
        passed=$((passed + 1))
        echo "pass: lvtn.9 on $gds"
    else
        failed=$((failed + 1))
        echo "FAIL: lvtn.9 on $gds"
    fi
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
