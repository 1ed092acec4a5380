#!/usr/bin/env bash
# The reader of the sign-off's bench runs on a made-up run tree
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
project=$(dirname "$here")
work=$(mktemp -d /tmp/osa_signoff_runs.XXXXXX)
trap 'rm -rf "$work"' EXIT
source "$here/common.sh"

# Make a finished run tree under ROOT: a deck run of compare and a command
# run of vmin at tt, with the inputs an hour older than the logs
tree() {
    root=$1
    rm -rf "$root"
    local spec="$root/build/signoff/osa/spec"
    mkdir -p "$spec/compare/tt" "$spec/vmin/tt" "$root/build/extracted" "$root/build/signoff/osa/netlists" "$root/benches" "$root/signoff"
    printf '.subckt osa_fa_mirror_1 A B\n.ends\n' | tee "$root/build/extracted/osa_fa_mirror_1.spice" >"$root/build/signoff/osa/netlists/osa_fa_mirror_1.spice"
    echo "* compare" >"$root/benches/compare.sp"
    echo "* vmin chain" >"$root/benches/vmin_chain.sp"
    echo "# vmin" >"$root/benches/vmin.py"
    echo 'name = "osa"' >"$root/signoff/osa.toml"
    echo 'kind = "cells"' >"$root/signoff/osa.limits.toml"
    echo "* compare at tt" >"$spec/compare/tt/run.sp"
    printf 'Doing analysis at TEMP = 25\nmirror_cout_before2 =  3.873008e-08\nmirror_energy_fj = 7.70226\n' >"$spec/compare/tt/run.log"
    echo "python3 benches/vmin.py" >"$spec/vmin/tt/command.log.cmd"
    printf 'vmin: chain mirror ran 118 s\nmirror_clk_mv = 475\nmirror_mv = 175\n' >"$spec/vmin/tt/command.log"
    echo '{"verdict": "OPEN"}' >"$root/build/signoff/osa/report.json"
    find "$root" -type f -exec touch -d "2026-01-01 10:00:00" {} +
    touch -d "2026-01-01 11:00:00" "$spec/compare/tt/run.log" "$spec/vmin/tt/command.log"
    touch -d "2026-01-01 11:05:00" "$root/build/signoff/osa/report.json"
}

# Expect the reader to accept BENCH, or to refuse it with TEXT in its reason
accept() {
    local what=$1 bench=$2 output
    output=$(signoff_run "$bench" tt)
    [ $? -eq 0 ] && grep -q "^reading the sign-off run of $bench at tt: build/signoff/osa/spec/$bench/tt/" <<<"$output"
    result $? "$what is read and named: ${output:-$run_error}"
}
refuse() {
    local what=$1 bench=$2 text=$3
    signoff_run "$bench" tt >/dev/null
    [ $? -ne 0 ] && grep -q -- "$text" <<<"$run_error"
    result $? "$what is refused: ${run_error:-accepted}"
}

base="$work/tree"
log="build/signoff/osa/spec/compare/tt/run.log"

echo "signoff_runs: finished runs"
tree "$base"
accept "a deck run of compare" compare
accept "a command run of vmin" vmin
touch -d "2026-01-01 11:00:00" "$base/build/extracted/osa_fa_mirror_1.spice"
accept "a run written in the same second as the netlist" compare

echo "signoff_runs: missing and unfinished runs"
tree "$base"
refuse "a bench with no run" kit "there is no sign-off run of kit"
rm "$base/build/signoff/osa/spec/compare/tt/run.sp"
refuse "a deck run without its deck" compare "has a log but no deck"
tree "$base"
touch -d "2026-01-01 10:59:59" "$base/build/signoff/osa/report.json"
refuse "a run whose report is a second older than its log" compare "did not finish"
rm "$base/build/signoff/osa/report.json"
refuse "a run without a report" vmin "did not finish"

echo "signoff_runs: stale runs"
for input in build/extracted/osa_fa_mirror_1.spice benches/compare.sp signoff/osa.toml signoff/osa.limits.toml; do
    tree "$base"
    touch -d "2026-01-01 11:00:01" "$base/$input"
    refuse "a run a second older than $input" compare "stale: $input is newer"
done
tree "$base"
touch -d "2026-01-01 11:00:01" "$base/benches/vmin.py"
refuse "a vmin run older than its script" vmin "stale: benches/vmin.py is newer"
tree "$base"
echo "X0 A B n1 nfet" >>"$base/build/signoff/osa/netlists/osa_fa_mirror_1.spice"
refuse "a run that extracted another netlist" compare "extracted another netlist than build/extracted/osa_fa_mirror_1.spice"

echo "signoff_runs: garbled logs"
tree "$base"
sed -i 's/^mirror_energy_fj = 7.70226$/mirror_energy_fj = 7.7x/' "$base/$log"
touch -d "2026-01-01 11:00:00" "$base/$log"
refuse "a figure that is not a number" compare "garbled figure line.*mirror_energy_fj = 7.7x"
tree "$base"
echo "Error: unknown subckt: xdut a b osa_fa_nosuch" >>"$base/$log"
touch -d "2026-01-01 11:00:00" "$base/$log"
refuse "a log with an ngspice error" compare "stopped on an error: Error: unknown subckt"
tree "$base"
printf 'Doing analysis at TEMP = 25\n' >"$base/$log"
touch -d "2026-01-01 11:00:00" "$base/$log"
refuse "a log without a figure" compare "printed no figure"
tree "$base"
head -c 300 /dev/urandom >"$base/$log"
touch -d "2026-01-01 11:00:00" "$base/$log"
refuse "a log of random bytes" compare "printed no figure"

finish
