#!/usr/bin/env bash
# Second characterisation of one grid point at each corner
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
netlist="$root/build/extracted/osa_fa_mirror_1.spice"
rise_deck="$here/cases/mirror_cin_cout.sp"
fall_deck="$here/cases/mirror_cin_cout_fall.sp"
fault="$root/tests/faults/char_transition_by_delay.patch"
old_start="$root/tests/faults/char_fall_after_rise.patch"
work=$(mktemp -d /tmp/osa_char_second.XXXXXX)
trap 'rm -rf "$work"' EXIT
source "$here/common.sh"
# Print slew, load, cell_rise, rise_transition, cell_fall and fall_transition
# of the CIN to COUT arc of osa_fa_mirror_1 at grid point (ROW, COLUMN) of a
# Liberty
read_point() {
    python3 - "$1" "$2" "$3" <<'EOF'
import re
import sys

path = sys.argv[1]
row, column = int(sys.argv[2]), int(sys.argv[3])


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
for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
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
    if point not in (None, (slews[row], loads[column])):
        fail(f"{name} has other indices than cell_rise")
    point = (slews[row], loads[column])
    values.append(grid[row][column])

print(*point, *values)
EOF
}

# Run DECK in FOLDER with the netlist, corner section, temperature, slew
# (ns), load (pF) and the table's delay (ns), which sets the run's length
simulate() {
    local deck=$1 folder=$2 cell=$3 section=$4 temp=$5 slew=$6 load=$7 delay=$8
    [ -f "$cell" ] || { echo "no netlist at $cell (make extract writes it)" >&2; return 1; }
    mkdir -p "$folder"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' >"$folder/.spiceinit"
    awk -v root="$PDK_ROOT" -v section="$section" -v temp="$temp" -v slew="$slew" -v load="$load" -v delay="$delay" 'BEGIN {
        edge = 4 * slew
        stop = edge + slew / 0.6 + 10 * delay
        printf ".lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n", root, section
        printf ".temp %s\n", temp
        printf ".param slew_ns=%s load_pf=%s edge_ns=%g stop_ns=%g step_ns=%g\n", slew, load, edge, stop, stop / 4000
    }' >"$folder/corner.sp"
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

# Print the ratio of ngspice to Liberty and succeed within PERCENT (default 5)
agree() {
    awk -v liberty="$1" -v ngspice="$2" -v share="${3:-5}" 'BEGIN {
        ratio = ngspice / liberty
        printf "%.4f", ratio
        exit !(ratio >= 1 - share / 100 && ratio <= 1 + share / 100)
    }'
}

# Print and count one comparison, expected to agree within PERCENT or not
compare() {
    local what=$1 liberty=$2 ngspice=$3 expected=$4 percent=${5:-5} ratio status
    ratio=$(agree "$liberty" "$ngspice" "$percent")
    status=$?
    if [ "$expected" = agree ]; then
        result $status "$what: Liberty $liberty ns, ngspice $ngspice ns, ratio $ratio, within $percent%"
    else
        [ $status -ne 0 ]
        result $? "$what: Liberty $liberty ns, ngspice $ngspice ns, ratio $ratio, outside $percent%"
    fi
}

# Print the greater of two values and the side state that gave it
greater() {
    awk -v a="$1" -v b="$2" 'BEGIN { if (a >= b) print a, "A high, B low"; else print b, "A low, B high" }'
}

# Read the ngspice measures of both side states from LOG into delay_a_high,
# delay_b_high, slew_a_high and slew_b_high, then print and pick the greater
# delay and, on its own, the greater transition into delay and edge
side_states() {
    local corner=$1 log=$2 name value delay_state edge_state
    for name in delay_a_high delay_b_high slew_a_high slew_b_high; do
        value=$(measure "$name" "$log" 2>"$work/measure.err") || { result 1 "read the ngspice measures at $corner: $(cat "$work/measure.err")"; return 1; }
        declare -g "$name=$value"
    done
    echo "char_second: A high, B low: delay $delay_a_high ns, slew $slew_a_high ns"
    echo "char_second: A low, B high: delay $delay_b_high ns, slew $slew_b_high ns"
    read -r delay delay_state <<<"$(greater "$delay_a_high" "$delay_b_high")"
    read -r edge edge_state <<<"$(greater "$slew_a_high" "$slew_b_high")"
    echo "char_second: greatest delay with $delay_state, greatest transition with $edge_state"
}

# Read grid point (ROW, COLUMN) of a Liberty into slew, load, rise,
# transition, fall and fall_transition
liberty_point() {
    local corner=$1 row=$2 column=$3 liberty=$4 point
    echo "char_second: $corner, CIN to COUT of osa_fa_mirror_1 at grid point ($row, $column) of $(basename "$liberty")"
    point=$(read_point "$liberty" "$row" "$column" 2>"$work/read.err") || { result 1 "read the $corner Liberty: $(cat "$work/read.err")"; return 1; }
    read -r slew load rise transition fall fall_transition <<<"$point"
    echo "char_second: slew $slew ns, load $load pF, cell_rise $rise ns, rise_transition $transition ns, cell_fall $fall ns, fall_transition $fall_transition ns"
}

# Run the KIND deck (rise or fall) at the point that liberty_point read,
# once for each point, with the table's delay LENGTH setting the run's length,
# and read its side states
run_point() {
    local kind=$1 deck=$2 corner=$3 section=$4 temp=$5 length=$6
    local folder="$work/${kind}_${corner}_${slew}_${load}"
    if [ ! -f "$folder/ngspice.log" ]; then
        simulate "$deck" "$folder" "$netlist" "$section" "$temp" "$slew" "$load" "$length" 2>"$work/run.err" \
            || { result 1 "run ngspice on the $kind deck at $corner: $(cat "$work/run.err")"; return 1; }
    fi
    side_states "$corner" "$folder/ngspice.log"
}

# Simulate both side states at one grid point of a corner and compare the
# greatest rise delay and, on its own, the greatest transition with a
# Liberty within 5%; sets delay, edge and the Liberty's figures
check_corner() {
    local corner=$1 section=$2 temp=$3 row=$4 column=$5 liberty=$6 expected=${7:-agree}
    liberty_point "$corner" "$row" "$column" "$liberty" || return 1
    run_point rise "$rise_deck" "$corner" "$section" "$temp" "$rise" || return 1
    compare "$corner cell_rise against the greatest delay" "$rise" "$delay" agree
    compare "$corner rise_transition against the greatest transition" "$transition" "$edge" "$expected"
}

# The same for the fall of CIN from its settled high state, within 1%: the
# fall tables must come from edges that start from rest. A planted copy's
# transition is printed and not judged, since its start moves the transition
# by an amount that differs by corner.
check_fall() {
    local corner=$1 section=$2 temp=$3 row=$4 column=$5 liberty=$6 expected=${7:-agree}
    liberty_point "$corner" "$row" "$column" "$liberty" || return 1
    run_point fall "$fall_deck" "$corner" "$section" "$temp" "$fall" || return 1
    compare "$corner cell_fall against the greatest delay from rest" "$fall" "$delay" "$expected" 1
    if [ "$expected" = agree ]; then
        compare "$corner fall_transition against the greatest transition from rest" "$fall_transition" "$edge" agree 5
    else
        echo "char_second: $corner fall_transition $fall_transition ns against $edge ns from rest, ratio $(agree "$fall_transition" "$edge"), not judged"
    fi
}

# Plant PATCH in a copy and write its Liberty into OUT with osa char and ARGS;
# the log is OUT.log
planted_liberty() {
    local patch=$1 out=$2
    shift 2
    local copy="$work/copy_$(basename "$patch" .patch)"
    copy_patched "${patch#"$root"/}" "$copy" >"$out.log" 2>&1 \
        && build_copy "$copy" "$copy/osa" \
        && "$copy/osa" char "$@" --limits "$root/signoff/osa.limits.toml" \
            --extracted "$root/build/extracted" --lef "$root/build/lef" --out "$out" >>"$out.log" 2>&1
}

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Both corners at the middle slew and the second load, where the state with
# the longer delay has the sharper edge; from the third load up at ss the same
# state has both, and the old rule cannot be told there
check_corner tt_025C_0v50 tt 25 2 1 "$root/lib/osa__tt_025C_0v50.lib"
tt_rise=$rise tt_transition=$transition tt_fall=$fall tt_delay=$delay tt_edge=$edge
tt_log="$work/rise_tt_025C_0v50_${slew}_${load}/ngspice.log"
check_corner ss_n40C_0v50 ss -40 2 1 "$root/lib/osa__ss_n40C_0v50.lib"
check_fall tt_025C_0v50 tt 25 0 3 "$root/lib/osa__tt_025C_0v50.lib"
tt_fall_delay=$delay
check_fall ss_n40C_0v50 ss -40 0 3 "$root/lib/osa__ss_n40C_0v50.lib"

# Check the comparison on wrong values
for table in cell_rise rise_transition; do
    if [ $table = cell_rise ]; then value=$tt_rise measured=$tt_delay; else value=$tt_transition measured=$tt_edge; fi
    compare "tt $table doubled" "$(awk -v x="$value" 'BEGIN { print 2 * x }')" "$measured" differ
    compare "tt $table halved" "$(awk -v x="$value" 'BEGIN { print x / 2 }')" "$measured" differ
done

# Check the 1% comparison of the fall just past its limit and on halved and
# doubled values
scaled() { awk -v x="$1" -v by="$2" 'BEGIN { print x * by }'; }
compare "tt cell_fall 1.02% above the run" "$(scaled "$tt_fall_delay" 1.0102)" "$tt_fall_delay" differ 1
compare "tt cell_fall 0.98% below the run" "$(scaled "$tt_fall_delay" 0.9902)" "$tt_fall_delay" agree 1
compare "tt cell_fall doubled" "$(scaled "$tt_fall_delay" 2)" "$tt_fall_delay" differ 1
compare "tt cell_fall halved" "$(scaled "$tt_fall_delay" 0.5)" "$tt_fall_delay" differ 1

# Check the swapped edge
# At this point cell_fall must lie more than 5% from cell_rise, so that a fall
# delay taken for the rise delay falls outside 5%.
if agree "$tt_rise" "$tt_fall" >/dev/null; then
    result 1 "cell_fall $tt_fall ns lies within 5% of cell_rise $tt_rise ns, so the swapped edge cannot be told at this point"
else
    compare "tt cell_fall taken as cell_rise" "$tt_fall" "$tt_delay" differ
fi

# Plant the old rule, the transition of the state with the greatest delay,
# in a copy and build its Liberty from the same sessions
mkdir -p "$work/planted/char" && cp -r "$root/build/char/osa_fa_mirror_1" "$work/planted/char/"
if planted_liberty "$fault" "$work/planted" --reuse; then
    failed_before=$failed
    check_corner tt_025C_0v50 tt 25 2 1 "$work/planted/lib/osa__tt_025C_0v50.lib" differ
    check_corner ss_n40C_0v50 ss -40 2 1 "$work/planted/lib/osa__ss_n40C_0v50.lib" differ
    [ "$failed" -eq "$failed_before" ]
    result $? "the planted old rule is caught by the transition comparison at both corners"
else
    result 1 "build the planted copy's Liberty: $(tail -n 3 "$work/planted.log" 2>/dev/null)"
fi

# Plant the old start, a fall one span after the rise in the same run, in a
# copy and characterise it again: its decks differ, so no session is reused
if planted_liberty "$old_start" "$work/old_start" -j 2; then
    failed_before=$failed
    check_fall tt_025C_0v50 tt 25 0 3 "$work/old_start/lib/osa__tt_025C_0v50.lib" differ
    check_fall ss_n40C_0v50 ss -40 0 3 "$work/old_start/lib/osa__ss_n40C_0v50.lib" differ
    [ "$failed" -eq "$failed_before" ]
    result $? "the planted old start is caught by the fall comparison at both corners"
else
    result 1 "characterise the planted copy with the old start: $(tail -n 3 "$work/old_start.log" 2>/dev/null)"
fi

# Refuse missing and garbled inputs
read_point "$work/nosuch.lib" 2 2 2>"$work/read.err" >/dev/null
[ $? -ne 0 ] && grep -q "no Liberty" "$work/read.err"
result $? "a missing Liberty is refused: $(cat "$work/read.err")"
sed 's/cell_rise (/cell_rose (/' "$root/lib/osa__tt_025C_0v50.lib" >"$work/renamed.lib"
read_point "$work/renamed.lib" 2 2 2>"$work/read.err" >/dev/null
[ $? -ne 0 ] && grep -q "no cell_rise of CIN to COUT table" "$work/read.err"
result $? "a Liberty without cell_rise tables is refused: $(cat "$work/read.err")"
head -n $(($(wc -l <"$root/lib/osa__tt_025C_0v50.lib") / 2)) "$root/lib/osa__tt_025C_0v50.lib" >"$work/cut.lib"
read_point "$work/cut.lib" 2 2 2>"$work/read.err" >/dev/null
[ $? -ne 0 ] && grep -q "is not closed" "$work/read.err"
result $? "a Liberty cut short is refused: $(cat "$work/read.err")"
simulate "$rise_deck" "$work/nosuch" "$work/nosuch.spice" tt 25 "$tt_rise" 0.01 "$tt_rise" 2>"$work/run.err"
[ $? -ne 0 ] && grep -q "no netlist at" "$work/run.err"
result $? "a missing netlist is refused: $(cat "$work/run.err")"
sed 's/^delay_a_high .*/Error: measure  delay_a_high  trig(TARG) : out of interval/' "$tt_log" >"$work/failed.log"
measure delay_a_high "$work/failed.log" 2>"$work/measure.err" >/dev/null
[ $? -ne 0 ] && grep -q "ngspice printed no measure delay_a_high" "$work/measure.err"
result $? "a failed measure is refused: $(head -n 1 "$work/measure.err")"

finish
