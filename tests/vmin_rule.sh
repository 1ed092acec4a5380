#!/usr/bin/env bash
# Tests of the vmin bench's stop rule
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work="$root/build/tests/vmin_rule"
rm -rf "$work" && mkdir -p "$work" || { echo "FAIL: cannot make $work"; echo "0 passed, 1 failed"; exit 1; }
cd "$root" || exit 1
source "$here/common.sh"

bench=benches/vmin.py
template=benches/vmin_chain.sp
standin=tests/cases/vmin_standin.sp
corner=tt_025C_0v50

# Write FOLDER's header and cells as signoff does for a command bench, with
# the stand-in as the cell
build() {
    local folder=$1 cells=$2
    mkdir -p "$folder"
    python3 "$here/cases/corner.py" header "$corner" >"$folder/header.spice" || return 1
    printf '%s\n' "$cells" >"$folder/cells.spice"
}

# Run the bench script of ROOT in FOLDER on CHAIN...; prints the first error
# of the script and fails with its status
simulate() {
    local folder=$1 script_root=$2 status
    shift 2
    (cd "$script_root" && SIGNOFF_HEADER="$folder/header.spice" SIGNOFF_NETLIST="$folder/cells.spice" SIGNOFF_DIR="$folder" \
        python3 benches/vmin.py "$@" >"$folder/command.log" 2>"$folder/command.err")
    status=$?
    [ $status -eq 0 ] || { head -n 1 "$folder/command.err"; return $status; }
}

# Print the chain supply of every transient run in mV, in order
supplies() {
    awk '/^Initial Transient Solution/ { run = 1 } run && $1 == "vdd_chain" { printf "%s%d", (count++ ? " " : ""), $2 * 1000 + 0.5; run = 0 } END { print "" }' "$1"
}

# Print the steps that a sweep runs, from 800 mV down to LAST
steps() {
    seq -s " " 800 -25 "$1"
}

# Print the last step that a sweep runs, for the figure that it reports
last_step() {
    case $1 in
        none) echo 800 ;;
        150) echo 150 ;;
        *) echo $(($1 - 25)) ;;
    esac
}

# Run one stand-in and check its figures and the steps that were run
check() {
    local name=$1 what=$2 parameters=$3 clock=$4 long=$5
    local folder="$work/$name" error got_clock got_long got_top want_top got_runs want_runs found=()
    echo "vmin_rule: $name, $what"
    build "$folder" ".param $parameters
$(cat "$standin")" || { result 1 "$name: cannot build the inputs"; return; }
    if ! error=$(simulate "$folder" "$root" mirror=osa_fa_mirror_1); then
        result 1 "$name: the run failed: $error"
        return
    fi
    got_clock=$(log_figure mirror_clk_mv "$folder/command.log") || { result 1 "$name: mirror_clk_mv $got_clock"; return; }
    got_long=$(log_figure mirror_mv "$folder/command.log") || { result 1 "$name: mirror_mv $got_long"; return; }
    got_top=$(log_figure mirror_fails_at_top "$folder/command.log") || { result 1 "$name: mirror_fails_at_top $got_top"; return; }
    want_top=none
    [ "$clock" = none ] || [ "$long" = none ] && want_top=1
    got_runs=$(supplies "$folder/mirror/run.log")
    want_runs="$(steps "$(last_step "$clock")") $(steps "$(last_step "$long")")"
    echo "  runs at $got_runs mV"
    [ "$got_clock" = "$clock" ] || found+=("mirror_clk_mv $got_clock, not $clock")
    [ "$got_long" = "$long" ] || found+=("mirror_mv $got_long, not $long")
    [ "$got_top" = "$want_top" ] || found+=("mirror_fails_at_top $got_top, not $want_top")
    [ "$got_runs" = "$want_runs" ] || found+=("runs at other steps than $want_runs")
    [ "$(grep -c '^No. of Data Rows' "$folder/mirror/run.log")" -eq "$(wc -w <<<"$got_runs")" ] || found+=("a transient run whose supply was not read")
    if [ ${#found[@]} -eq 0 ]; then
        result 0 "$name: mirror_clk_mv $got_clock, mirror_mv $got_long, mirror_fails_at_top $got_top, last runs at $(last_step "$clock") and $(last_step "$long") mV"
    elif [ -n "${miss_row:-}" ] && grep -q "^$miss_row " signoff/pending; then
        missed=$((missed + 1))
        echo "miss: $name: $(IFS=';'; echo "${found[*]}" | sed 's/;/; /g') (listed as $miss_row)"
    else
        result 1 "$name: $(IFS=';'; echo "${found[*]}" | sed 's/;/; /g')"
    fi
}

# Inputs
for file in "$bench" "$template" "$standin" "$here/cases/corner.py"; do
    [ -f "$file" ] || { result 1 "$file is missing"; finish; }
done
echo "vmin_rule: $bench at $corner, $(python3 "$here/cases/corner.py" value "$corner" half_period_ns) ns clock window"

# Stand-in parameters
# A working output settles with a time constant of half_period_ns / 1000,
# the slow one with 5 half_period_ns, so that it is outside 10% of its rail at
# the end of the clock window (exp(-0.2) = 0.82 of the step is left) and
# settled long before the end of settle_window_ns.
fast="standin_tau={half_period_ns*1e-12}"
slow="standin_tau={5*half_period_ns*1e-9}"
ideal="standin_gap_low=0 standin_gap_high=0 standin_low=0 standin_high=1"

# Failures at and below the top
check top "fails at 800 mV" "standin_works_above=0.9 $ideal $fast" none none
check middle "fails below 412.5 mV" "standin_works_above=0.4125 $ideal $fast" 425 425
check gap "fails at 400 mV only" "standin_works_above=0 standin_gap_low=0.3875 standin_gap_high=0.4125 standin_low=0 standin_high=1 $fast" 425 425
# At tt the bench's own CIN0 driver takes longer than the clock window to
# switch below 250 mV, so this case reports mirror_clk_mv 250 and stays in as
# a listed miss while its pending row stands.
miss_row=plan:test:vmin_clock_floor
check whole "works at every step" "standin_works_above=0 $ideal $fast" 150 150
miss_row=

# Levels just inside and outside the 10% band
# These stand-ins fail from 775 mV, so that a pass at the top reports 800.
band="standin_works_above=0.7875 standin_gap_low=0 standin_gap_high=0"
check low_inside "low S at 0.09 of the supply" "$band standin_low=0.09 standin_high=1 $fast" 800 800
check low_outside "low S at 0.11 of the supply" "$band standin_low=0.11 standin_high=1 $fast" none none
check high_inside "high S at 0.91 of the supply" "$band standin_low=0 standin_high=0.91 $fast" 800 800
check high_outside "high S at 0.89 of the supply" "$band standin_low=0 standin_high=0.89 $fast" none none

# Settling between the two windows
check slow "settles after half_period_ns, fails below 412.5 mV" "standin_works_above=0.4125 $ideal $slow" none 425

# Refuse a stand-in without S
echo "vmin_rule: missing_port, a stand-in without the port S"
folder="$work/missing_port"
if build "$folder" ".param standin_works_above=0 $ideal $fast
$(sed 's/^\(\.subckt osa_fa_mirror_1 .*\) S$/\1/' "$standin")"; then
    error=$(simulate "$folder" "$root" mirror=osa_fa_mirror_1)
    status=$?
    printed=$(grep -c -E '^mirror_(clk_mv|mv|fails_at_top) =' "$folder/command.log")
    [ $status -ne 0 ] && grep -q "chain mirror: osa_fa_mirror_1 has no port S" <<<"$error" && [ "$printed" -eq 0 ]
    result $? "missing_port: refused (${error:-no error}), $printed figures"
else
    result 1 "missing_port: cannot build the inputs"
fi

# A chain whose ngspice stops beside one that works
echo "vmin_rule: broken, a chain whose cell ngspice cannot build beside the stand-in"
folder="$work/broken"
if build "$folder" ".param standin_works_above=0.4125 $ideal $fast
$(cat "$standin")
.subckt bench_broken A B CIN VGND VNB VPB VPWR COUT S
xmissing A S bench_nosuch
.ends"; then
    error=$(simulate "$folder" "$root" mirror=osa_fa_mirror_1 broken=bench_broken)
    status=$?
    got_clock=$(log_figure mirror_clk_mv "$folder/command.log")
    [ $status -ne 0 ] && grep -q "^vmin: chain broken: ngspice stopped on an error" "$folder/command.err" \
        && ! grep -q "chain mirror:" "$folder/command.err" && [ "$got_clock" = 425 ]
    result $? "broken: the bench fails naming the chain ($(grep -m 1 'chain broken' "$folder/command.err")), mirror_clk_mv $got_clock"
else
    result 1 "broken: cannot build the inputs"
fi

# A chain that prints no figure, from a planted copy of the deck
echo "vmin_rule: no_figure, tests/faults/vmin_no_figure.patch in a copy of the bench"
folder="$work/no_figure"
copy="$work/copy_no_figure"
mkdir -p "$copy/benches" "$copy/signoff"
cp "$bench" "$template" "$copy/benches/" && cp signoff/osa.limits.toml "$copy/signoff/"
if (cd "$copy" && patch -p1 --batch --forward -i "$root/tests/faults/vmin_no_figure.patch" >/dev/null) \
    && build "$folder" ".param standin_works_above=0.4125 $ideal $fast
$(cat "$standin")"; then
    error=$(simulate "$folder" "$copy" mirror=osa_fa_mirror_1)
    status=$?
    [ $status -ne 0 ] && grep -q "^vmin: chain mirror: ngspice printed no figure" "$folder/command.err"
    result $? "no_figure: the bench fails naming the chain (${error:-no error})"
else
    result 1 "no_figure: the patch does not apply or the inputs cannot be built"
fi

# Bad input
echo "vmin_rule: bad input"
folder="$work/bad"
build "$folder" "$(cat "$standin")" || result 1 "bad input: cannot build the inputs"
error=$(simulate "$folder" "$root" mirror=osa_fa_nosuch)
[ $? -ne 0 ] && grep -q "chain mirror: osa_fa_nosuch is not in the netlist" <<<"$error"
result $? "a cell that the netlist lacks is refused: $error"
error=$(simulate "$folder" "$root" mirror)
[ $? -ne 0 ] && grep -q "'mirror' is not NAME=CELL" <<<"$error"
result $? "a chain without its cell is refused: $error"
error=$(simulate "$folder" "$root" mirror=osa_fa_mirror_1 mirror=osa_fa_mirror_1)
[ $? -ne 0 ] && grep -q "chain mirror is named twice" <<<"$error"
result $? "a chain named twice is refused: $error"
error=$(cd "$root" && SIGNOFF_NETLIST="$folder/cells.spice" SIGNOFF_DIR="$folder" python3 benches/vmin.py mirror=osa_fa_mirror_1 2>&1 >/dev/null)
[ $? -ne 0 ] && grep -q "SIGNOFF_HEADER is not set" <<<"$error"
result $? "a run without the corner's header is refused: $error"

finish
