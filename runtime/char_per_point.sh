#!/usr/bin/env bash
# Model loads of osa char against one process a table point

set -euo pipefail

usage="usage: runtime/char_per_point.sh [-j N] [--out FOLDER]"
root=$(cd "$(dirname "$0")/.." && pwd)
cell=osa_fa_mirror_1
jobs=2
out=$root/build/runtime/char_per_point

# Read the options
while [ $# -gt 0 ]; do
    case $1 in
        -j) jobs=${2:?$usage}; shift 2 ;;
        --out) out=${2:?$usage}; shift 2 ;;
        *) echo "$usage" >&2; exit 2 ;;
    esac
done
if ! [[ $jobs =~ ^[1-9][0-9]*$ ]]; then
    echo "char_per_point: -j needs a positive count, not '$jobs'" >&2
    exit 2
fi
out=$(realpath -m "$out")
cd "$root"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
commit=$(git rev-parse --short HEAD)
if [ -n "$(git status --porcelain -- src)" ]; then
    commit="$commit, with local changes under src/"
fi

# Check the inputs
for file in target/release/osa "build/extracted/$cell.spice" "build/lef/$cell.lef"; do
    if [ ! -f "$file" ]; then
        echo "char_per_point: no $file; run 'make extract' first" >&2
        exit 1
    fi
done
if ! command -v ngspice >/dev/null; then
    echo "char_per_point: no ngspice on the PATH" >&2
    exit 1
fi

per_cell=$out/per_cell
per_point=$out/per_point
rm -rf "$per_cell" "$per_point"
mkdir -p "$per_cell" "$per_point"

seconds() {
    awk -v start="$1" -v end="$2" 'BEGIN { printf "%.1f", end - start }'
}

# A session is finished when its log has the done line and neither the log
# nor the standard error that osa char keeps beside it has an error
check_logs() {
    local log bad=0
    for log in "$@"; do
        if ! grep -qx done "$log" || grep -qi error "$log" "${log%.log}.err" 2>/dev/null; then
            echo "char_per_point: $log did not finish cleanly" >&2
            bad=1
        fi
    done
    return $bad
}

# Pair each run line with the rise and fall lines that follow it
runs() {
    awk '/^run / { run = $0 } /^rise / { rise = $0 } /^fall / { print run " | " rise " | " $0 }' "$@" | sort
}

# Way 1
echo "char_per_point: way 1, osa char -j $jobs $cell"
start=$EPOCHREALTIME
target/release/osa char -j "$jobs" "$cell" --out "$per_cell" | tee "$per_cell/osa_char.log"
way1_seconds=$(seconds "$start" "$EPOCHREALTIME")
mapfile -t corners < <(sed -n "s/^osa char: $cell at \(.*\) started$/\1/p" "$per_cell/osa_char.log")
way1_logs=()
for corner in "${corners[@]}"; do
    way1_logs+=("$per_cell/char/$cell/$corner/run.log")
done
check_logs "${way1_logs[@]}"
echo "char_per_point: way 1 took $way1_seconds s"

# Way 2
echo "char_per_point: way 2, one ngspice process a point, $jobs at a time"
start=$EPOCHREALTIME
for corner in "${corners[@]}"; do
    python3 runtime/split_deck.py "$per_cell/char/$cell/$corner/deck.sp" "$per_point/$corner"
done >"$per_point/folders"
xargs -d '\n' -n 1 -P "$jobs" bash -c '
    cd "$2"
    if HOME="$2" ngspice -b deck.sp </dev/null >run.log 2>&1; then
        echo "char_per_point: ${2#$1/} finished"
    else
        echo "char_per_point: ${2#$1/} failed with status $?"
    fi
' point "$per_point" <"$per_point/folders"
way2_seconds=$(seconds "$start" "$EPOCHREALTIME")
echo "char_per_point: way 2 took $way2_seconds s"

# Check every process
mapfile -t folders <"$per_point/folders"
way2_logs=("${folders[@]/%//run.log}")
check_logs "${way2_logs[@]}"
way1_loads=${#way1_logs[@]}
way2_loads=${#way2_logs[@]}

# Compare the runs of the two ways
same=yes
for corner in "${corners[@]}"; do
    expected=$(runs "$per_cell/char/$cell/$corner/run.log")
    found=$(runs "$per_point/$corner"/*/run.log)
    total=$(grep -c . <<<"$expected")
    matched=$(comm -12 <(echo "$expected") <(echo "$found") | grep -c . || true)
    leak_total=$(grep -c '^leak ' "$per_cell/char/$cell/$corner/run.log")
    leak_matched=$(grep -h '^leak ' "$per_point/$corner"/*/run.log | grep -cxFf - "$per_cell/char/$cell/$corner/run.log" || true)
    echo "char_per_point: $corner: $matched of $total run, rise and fall lines the same, $leak_matched of $leak_total leak lines"
    if [ "$matched" != "$total" ] || [ "$(grep -c . <<<"$found")" != "$total" ] || [ "$leak_matched" != "$leak_total" ]; then
        same=no
    fi
done

# Report
echo
awk -v jobs="$jobs" -v l1="$way1_loads" -v l2="$way2_loads" -v t1="$way1_seconds" -v t2="$way2_seconds" 'BEGIN {
    printf "%-34s %11s %13s\n", "way", "model loads", "wall time"
    printf "%-34s %11d %11.1f s\n", "1  osa char, a session a corner", l1, t1
    printf "%-34s %11d %11.1f s\n", "2  one process a table point", l2, t2
    printf "%-34s %11.1f %13.2f\n", "ratio, way 2 / way 1", l2 / l1, t2 / t1
}'
echo
echo "cell      $cell"
echo "corners   ${corners[*]}"
echo "jobs      $jobs"
echo "commit    $commit"
echo "nproc     $(nproc)"
echo "ngspice   $(ngspice -v | sed -n 's/^\*\* \(ngspice-[^ ]*\).*/\1/p')"
echo "leakage   in the first point's deck of each corner only"
echo "same runs $same"
