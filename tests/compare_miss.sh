#!/usr/bin/env bash
# Tests of a compare run in which one adder misses an edge
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work="$root/build/tests/compare_miss"
rm -rf "$work" && mkdir -p "$work" || { echo "FAIL: cannot make $work"; echo "0 passed, 1 failed"; exit 1; }
cd "$root" || exit 1
source "$here/common.sh"

bench=benches/compare.sp
standin=tests/cases/bench_stuck_fa.sp
listed=tests/cases/compare_miss.toml
unlisted=tests/cases/compare_miss_unlisted.toml
deck="$work/compare_miss.sp"
corner=ss_n40C_0v50
figures="mirror_cin_cout_ns mirror_cin_s_ns mirror_energy_fj mirror_leak_pw"

# Write the bench with every group of lines that names mirror followed by a
# copy for the stuck adder
generate() {
    python3 - "$bench" "$standin" "$deck" <<'EOF'
import re
import sys

bench, standin, deck = sys.argv[1:]
OPENS = ("if", "while", "foreach", "repeat", "dowhile")


def names(line):
    return "mirror" in line.lower()


def depth_change(line):
    words = line.split()
    if not words or words[0].startswith("*"):
        return 0
    return 1 if words[0].lower() in OPENS else -1 if words[0].lower() == "end" else 0


def stuck(line):
    return re.sub("mirror", "stuck", line.replace("osa_fa_mirror_1", "bench_stuck_fa"))


try:
    lines = open(bench).read().splitlines()[1:]
except OSError as error:
    sys.exit(f"cannot read {bench}: {error.strerror}")

# Copy each run of lines that name mirror, with its if blocks to their end
out = ["* compare_miss: the compare bench with a stuck adder beside osa_fa_mirror_1",
       f".include $ROOT/{standin}"]
groups = copied = 0
index = 0
while index < len(lines):
    if not names(lines[index]):
        out.append(lines[index])
        index += 1
        continue
    start, depth = index, 0
    while index < len(lines) and (names(lines[index]) or depth > 0):
        depth += depth_change(lines[index])
        index += 1
    if depth != 0:
        sys.exit(f"{bench}: the block that opens at line {start + 2} is not closed")
    group = lines[start:index]
    out += group + [stuck(line) for line in group]
    groups += 1
    copied += len(group)

open(deck, "w").write("\n".join(out) + "\n")
print(f"{groups} groups, {copied} lines copied")
EOF
}

# Run one bench through signoff sim into OUT; prints its output line
sim() {
    local config=$1 name=$2 out=$3
    signoff sim "$config" "$name" --corner "$corner" --out "$out" >"$out.log" 2>&1
    echo "signoff sim exit code $?" >>"$out.log"
    grep -m 1 "^$name $corner: " "$out.log"
}

# Succeed when an output line holds a reason in place of figures
# signoff shows the first 30 values of a run and ends the line with "and N more".
voided() {
    ! sed -e 's/^[^:]*: //' -e 's/ and [0-9]* more$//' <<<"$1" | grep -q -E '^[A-Za-z_][A-Za-z0-9_]*=[^ ,]+(, [A-Za-z_][A-Za-z0-9_]*=[^ ,]+)*$'
}

# Inputs
for file in "$bench" "$standin" "$listed" "$unlisted"; do
    [ -f "$file" ] || { result 1 "$file is missing"; finish; }
done

# Check the case lists against signoff/osa.toml
echo "compare_miss: may_fail of the cases against compare in signoff/osa.toml"
lists=$(python3 - "$listed" "$unlisted" 2>&1 <<'EOF'
import sys
import tomllib


def bench(path, name):
    with open(path, "rb") as handle:
        found = [entry for entry in tomllib.load(handle).get("bench", []) if entry.get("name") == name]
    if len(found) != 1:
        sys.exit(f"{path} has {len(found)} benches named {name}")
    return found[0].get("may_fail", [])


mirror = bench("signoff/osa.toml", "compare")
stuck = [name.replace("mirror", "stuck") for name in mirror]
for path, name, want in ((sys.argv[1], "compare_miss", mirror + stuck), (sys.argv[2], "compare_miss_unlisted", mirror)):
    have = bench(path, name)
    if sorted(have) != sorted(want):
        sys.exit(f"{path}: may_fail differs from compare's in {' '.join(sorted(set(have) ^ set(want)))}")
print(f"{len(mirror)} mirror measures, {len(stuck)} stuck measures")
EOF
)
result $? "the case lists follow compare's may_fail: $lists"

# Generate the deck
echo "compare_miss: copying the mirror lines of $bench for bench_stuck_fa"
summary=$(generate 2>&1)
status=$?
echo "  $summary"
[ $status -eq 0 ] && grep -q "^xstuck .* bench_stuck_fa$" "$deck" && grep -q 'echo "stuck_cin_cout_ns' "$deck"
result $? "the deck holds the stuck adder and its figures"

# Plain compare
echo "compare_miss: plain compare at $corner"
plain=$(sim signoff/osa.toml compare "$work/plain")
plain_log="$work/plain/spec/compare/$corner/run.log"
echo "  ${plain:-no output line}"
if [ -z "$plain" ] || voided "$plain"; then
    result 1 "signoff sim of compare gave no figures: ${plain:-$(tail -n 2 "$work/plain.log" | tr '\n' ' ')}"
    finish
fi

# Stuck adder with its measures listed
# The output line holds at most 30 values, so the figures are read from the
# run's log, which is where signoff reads them.
echo "compare_miss: compare_miss with the stuck measures in may_fail"
line=$(sim "$listed" compare_miss "$work/listed")
log="$work/listed/spec/compare_miss/$corner/run.log"
echo "  ${line:-no output line}"
found=()
if [ -z "$line" ]; then
    found+=("no output line: $(tail -n 2 "$work/listed.log" | tr '\n' ' ')")
elif voided "$line"; then
    found+=("the run is voided")
else
    for figure in $figures; do
        want=$(log_figure "$figure" "$plain_log") || { found+=("plain compare: $want"); continue; }
        got=$(log_figure "$figure" "$log") || { found+=("$got"); continue; }
        if [ "$want" = none ] || [ "$got" = none ]; then
            found+=("$figure: $got, plain compare $want")
        elif ! awk -v a="$got" -v b="$want" 'BEGIN { exit !(b != 0 && (a - b) / b <= 0.001 && (b - a) / b <= 0.001) }'; then
            found+=("$figure: $got, plain compare $want, more than 0.1% apart")
        else
            echo "  $figure: $got, plain compare $want"
        fi
    done
    stuck=$(log_figure stuck_cin_cout_ns "$log") || found+=("$stuck")
    [ "$stuck" = none ] && ! grep -q "stuck_cin_cout_ns=" <<<"$line" || found+=("stuck_cin_cout_ns is printed: $stuck")
    echo "  stuck_cin_cout_ns: $stuck"
fi
if [ ${#found[@]} -eq 0 ]; then
    result 0 "compare_miss at $corner keeps the four mirror figures within 0.1% of compare, no stuck_cin_cout_ns"
else
    result 1 "compare_miss at $corner: $(IFS=';'; echo "${found[*]}" | sed 's/;/; /g')"
fi

# Stuck adder with its measures unlisted
echo "compare_miss: compare_miss_unlisted without the stuck measures in may_fail"
line=$(sim "$unlisted" compare_miss_unlisted "$work/unlisted")
echo "  ${line:-no output line}"
[ -n "$line" ] && voided "$line" && grep -q "stuck_cout_up" <<<"$line"
result $? "compare_miss_unlisted at $corner is voided by the stuck measures"

finish
