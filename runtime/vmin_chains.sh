#!/usr/bin/env bash
# Time of the vmin bench with one chain and with six chains side by side

set -euo pipefail

usage="usage: runtime/vmin_chains.sh [--out FOLDER]"
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/runtime/vmin_chains

# Read the options
while [ $# -gt 0 ]; do
    case $1 in
        --out) out=${2:?$usage}; shift 2 ;;
        *) echo "$usage" >&2; exit 2 ;;
    esac
done
out=$(realpath -m "$out")
cd "$root"
commit=$(git rev-parse --short HEAD)
if [ -n "$(git status --porcelain -- benches signoff tests/cases/vmin_six.toml)" ]; then
    commit="$commit, with local changes to the benches or the configuration"
fi

# Check the inputs
for file in build/gds/osa_fa_mirror_1.gds signoff/osa.toml tests/cases/vmin_six.toml; do
    if [ ! -f "$file" ]; then
        echo "vmin_chains: no $file; run 'make cells' first" >&2
        exit 1
    fi
done
command -v signoff >/dev/null || { echo "vmin_chains: no signoff on the PATH" >&2; exit 1; }
rm -rf "$out"
mkdir -p "$out"

# CPU seconds of every child that has ended; times must run in this shell
cpu_file="$out/times"
child_cpu() {
    awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); print u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$cpu_file"
}

# Time one signoff sim of the vmin bench; CPU time is that of its processes
declare -a rows=()
measure() {
    local label=$1 config=$2 corner=$3 folder="$out/$1_$3" start cpu_start cpu_end status=0
    echo "vmin_chains: $label at $corner"
    times >"$cpu_file"
    cpu_start=$(child_cpu)
    start=$(date +%s.%N)
    signoff sim "$config" vmin --corner "$corner" --out "$folder" >"$folder.log" 2>&1 || status=$?
    local wall
    wall=$(awk -v a="$start" -v b="$(date +%s.%N)" 'BEGIN { printf "%.0f", b - a }')
    times >"$cpu_file"
    cpu_end=$(child_cpu)
    local log="$folder/spec/vmin/$corner/command.log"
    if [ ! -f "$log" ] || ! grep -q '^mirror_mv = ' "$log"; then
        echo "vmin_chains: $label at $corner printed no mirror_mv (signoff sim status $status); see $folder.log" >&2
        exit 1
    fi
    local figures
    figures=$(grep -E '^[a-z0-9]+_(clk_mv|mv|fails_at_top) = ' "$log" | awk '{ printf "%s%s=%s", (n++ ? " " : ""), $1, $3 }')
    rows+=("$(printf '%-10s %-14s %6s s %7.0f s CPU  %s' "$label" "$corner" "$wall" "$(awk -v a="$cpu_start" -v b="$cpu_end" 'BEGIN { print b - a }')" "$figures")")
}

for corner in tt_025C_0v50 ss_n40C_0v50; do
    measure one_chain signoff/osa.toml "$corner"
    measure six_chains tests/cases/vmin_six.toml "$corner"
done

echo "vmin_chains: commit $commit, $(nproc) cores"
printf '%-10s %-14s %8s %13s  %s\n' run corner wall CPU figures
printf '%s\n' "${rows[@]}"
