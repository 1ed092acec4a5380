#!/usr/bin/env bash
# Second characterisation of one tt grid point
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
liberty="$root/lib/osa__tt_025C_0v50.lib"
netlist="$root/build/extracted/osa_fa_mirror_1.spice"
deck="$here/cases/mirror_cin_cout_tt.sp"
work=$(mktemp -d /tmp/osa_char_second.XXXXXX)
trap 'rm -rf "$work"' EXIT
source "$here/common.sh"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Print the counts and stop
finish() {
    echo "$passed passed, $failed failed"
    [ "$failed" -eq 0 ]
    exit $?
}

# Print slew, load, cell_rise, rise_transition and cell_fall of the CIN to COUT
# arc of osa_fa_mirror_1 at grid point (2, 2) of a Liberty
read_point() {
    python3 - "$1" <<'EOF'
import re
import sys

path = sys.argv[1]


def fail(reason):
    sys.exit(f"{path}: {reason}")


# Body of the group that opens at the end of match
def body(text, match, name):
    depth = 0
    for end in range(match.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            return text[match.end():end]
    fail(f"{name} is not closed")


# One group by its header
def group(text, header, name):
    match = re.search(header + r"\s*\{", text)
    if not match:
        fail(f"no {name}")
    return body(text, match, name)


# Numbers of one quoted list
def numbers(text, name):
    try:
        return [float(value) for value in text.strip().strip('"').split(",")]
    except ValueError:
        fail(f"{name} holds a value that is not a number")


try:
    text = open(path).read()
except OSError as error:
    fail(f"no Liberty ({error.strerror})")

cell = group(text, r'cell\s*\(\s*"osa_fa_mirror_1"\s*\)', "cell osa_fa_mirror_1")
pin = group(cell, r'pin\s*\(\s*"COUT"\s*\)', "pin COUT")
arcs = [body(pin, match, "timing group") for match in re.finditer(r"timing\s*\(\s*\)\s*\{", pin)]
arcs = [arc for arc in arcs if re.search(r'related_pin\s*:\s*"CIN"\s*;', arc)]
if len(arcs) != 1:
    fail(f"{len(arcs)} timing groups of COUT related to CIN, not 1")

point = None
values = []
for table in ("cell_rise", "rise_transition", "cell_fall"):
    name = f"{table} of CIN to COUT"
    tables = group(arcs[0], table + r'\s*\(\s*"delay_5x5"\s*\)', name + " table")
    index_1 = re.search(r"index_1\s*\(([^)]*)\)", tables)
    index_2 = re.search(r"index_2\s*\(([^)]*)\)", tables)
    rows = re.search(r"values\s*\(([^)]*)\)", tables)
    if not (index_1 and index_2 and rows):
        fail(f"{name} lacks index_1, index_2 or values")
    slews = numbers(index_1.group(1), name + " index_1")
    loads = numbers(index_2.group(1), name + " index_2")
    grid = [numbers(row, name + " values") for row in re.findall(r'"([^"]*)"', rows.group(1))]
    if len(slews) != 5 or len(loads) != 5 or len(grid) != 5 or any(len(row) != 5 for row in grid):
        fail(f"{name} is not 5 by 5")
    if point not in (None, (slews[2], loads[2])):
        fail(f"{name} has other indices than cell_rise")
    point = (slews[2], loads[2])
    values.append(grid[2][2])

print(*point, *values)
EOF
}

# Run the deck in FOLDER with the netlist, slew (ns) and load (pF)
simulate() {
    local folder=$1 cell=$2 slew=$3 load=$4
    [ -f "$cell" ] || { echo "no netlist at $cell (make extract writes it)" >&2; return 1; }
    mkdir -p "$folder"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' >"$folder/.spiceinit"
    printf '.param slew_ns=%s load_pf=%s\n' "$slew" "$load" >"$folder/params.sp"
    ln -sf "$cell" "$folder/cell.spice"
    cp "$deck" "$folder/deck.sp"
    (cd "$folder" && HOME="$folder" ngspice -b deck.sp >ngspice.log 2>&1) || { echo "ngspice stopped: $(grep -i -m 1 error "$folder/ngspice.log")" >&2; return 1; }
}

# Print one measure of an ngspice log in ns
measure() {
    local name=$1 log=$2
    awk -v name="$name" '$1 == name && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $3 * 1e9; found = 1 } END { exit !found }' "$log" && return 0
    echo "ngspice printed no measure $name" >&2
    grep -i "error" "$log" | head -n 3 >&2
    return 1
}

# Print the ratio of ngspice to Liberty and succeed within 5%
agree() {
    awk -v liberty="$1" -v ngspice="$2" 'BEGIN { ratio = ngspice / liberty; printf "%.4f", ratio; exit !(ratio >= 0.95 && ratio <= 1.05) }'
}

# Print and count one comparison, expected to agree or not
compare() {
    local what=$1 liberty=$2 ngspice=$3 expected=$4 ratio status
    ratio=$(agree "$liberty" "$ngspice")
    status=$?
    if [ "$expected" = agree ]; then
        result $status "$what: Liberty $liberty ns, ngspice $ngspice ns, ratio $ratio, within 5%"
    else
        [ $status -ne 0 ]
        result $? "$what: Liberty $liberty ns, ngspice $ngspice ns, ratio $ratio, outside 5%"
    fi
}

# Liberty at the middle grid point
echo "char_second: reading CIN to COUT of osa_fa_mirror_1 from $(basename "$liberty")"
point=$(read_point "$liberty" 2>"$work/read.err") || { result 1 "read the tt Liberty: $(cat "$work/read.err")"; finish; }
read -r slew load rise transition fall <<<"$point"
echo "char_second: slew $slew ns, load $load pF, cell_rise $rise ns, rise_transition $transition ns, cell_fall $fall ns"

# Both side states in ngspice
echo "char_second: running ngspice on $(basename "$deck") with $(basename "$netlist")"
simulate "$work/run" "$netlist" "$slew" "$load" 2>"$work/run.err" || { result 1 "run ngspice on the deck: $(cat "$work/run.err")"; finish; }
log="$work/run/ngspice.log"
for name in delay_a_high delay_b_high slew_a_high slew_b_high; do
    value=$(measure "$name" "$log" 2>"$work/measure.err") || { result 1 "read the ngspice measures: $(cat "$work/measure.err")"; finish; }
    declare "$name=$value"
done
echo "char_second: A high, B low: delay $delay_a_high ns, slew $slew_a_high ns"
echo "char_second: A low, B high: delay $delay_b_high ns, slew $slew_b_high ns"

# Keep the slower side state
if awk -v a="$delay_a_high" -v b="$delay_b_high" 'BEGIN { exit !(a >= b) }'; then
    slower="A high, B low" delay=$delay_a_high edge=$slew_a_high
else
    slower="A low, B high" delay=$delay_b_high edge=$slew_b_high
fi
echo "char_second: the slower side state is $slower"

# Compare with the Liberty
compare "cell_rise" "$rise" "$delay" agree
compare "rise_transition" "$transition" "$edge" agree

# Check the comparison on wrong values
for table in cell_rise rise_transition; do
    if [ $table = cell_rise ]; then value=$rise measured=$delay; else value=$transition measured=$edge; fi
    compare "$table doubled" "$(awk -v x="$value" 'BEGIN { print 2 * x }')" "$measured" differ
    compare "$table halved" "$(awk -v x="$value" 'BEGIN { print x / 2 }')" "$measured" differ
done

# Check the swapped edge
# At this point cell_fall is about 7.5% above cell_rise, so a fall delay taken
# for the rise delay must fall outside 5%.
if agree "$rise" "$fall" >/dev/null; then
    result 1 "cell_fall $fall ns lies within 5% of cell_rise $rise ns, so the swapped edge cannot be told at this point"
else
    compare "cell_fall taken as cell_rise" "$fall" "$delay" differ
fi

# Refuse missing and garbled inputs
read_point "$work/nosuch.lib" 2>"$work/read.err" >/dev/null
[ $? -ne 0 ] && grep -q "no Liberty" "$work/read.err"
result $? "a missing Liberty is refused: $(cat "$work/read.err")"
sed 's/cell_rise (/cell_rose (/' "$liberty" >"$work/renamed.lib"
read_point "$work/renamed.lib" 2>"$work/read.err" >/dev/null
[ $? -ne 0 ] && grep -q "no cell_rise of CIN to COUT table" "$work/read.err"
result $? "a Liberty without cell_rise tables is refused: $(cat "$work/read.err")"
head -n $(($(wc -l <"$liberty") / 2)) "$liberty" >"$work/cut.lib"
read_point "$work/cut.lib" 2>"$work/read.err" >/dev/null
[ $? -ne 0 ] && grep -q "is not closed" "$work/read.err"
result $? "a Liberty cut short is refused: $(cat "$work/read.err")"
simulate "$work/nosuch" "$work/nosuch.spice" "$slew" "$load" 2>"$work/run.err"
[ $? -ne 0 ] && grep -q "no netlist at" "$work/run.err"
result $? "a missing netlist is refused: $(cat "$work/run.err")"
sed 's/^delay_a_high .*/Error: measure  delay_a_high  trig(TARG) : out of interval/' "$log" >"$work/failed.log"
measure delay_a_high "$work/failed.log" 2>"$work/measure.err" >/dev/null
[ $? -ne 0 ] && grep -q "ngspice printed no measure delay_a_high" "$work/measure.err"
result $? "a failed measure is refused: $(head -n 1 "$work/measure.err")"

finish
