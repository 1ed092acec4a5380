#!/usr/bin/env bash
# Second simulations of two kit leakage states at ss, and a state off its rail
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work="$root/build/tests/kit_leakage"
rm -rf "$work" && mkdir -p "$work" || { echo "FAIL: cannot make $work"; echo "0 passed, 1 failed"; exit 1; }
cd "$root" || exit 1
source "$here/common.sh"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

bench=benches/kit.sp
corner=ss_n40C_0v50
cells=build/signoff/osa/spec/kit/$corner/cells.spice

# Print the ratio of the bench to the second simulation; succeed within 10%,
# because a state's figure in the bench depends on the session's earlier
# analyses by up to 6.4% against a 10,000 s transient of the same deck
agree() {
    awk -v bench="$1" -v second="$2" 'BEGIN { ratio = bench / second; printf "%.4f", ratio; exit !(ratio >= 0.9 && ratio <= 1.1) }'
}

# Write the kit bench's netlist and leakage section at tt around the cells of
# NETLIST, with each line of the section that starts with FROM replaced by TO
# for every pair FROM TO that follows
standin_deck() {
    python3 - "$bench" "$PDK_ROOT" "$@" <<'PY'
import sys

bench, pdk, netlist, *pairs = sys.argv[1:]
lines = open(bench).read().splitlines()
control = lines.index(".control")
leakage = next(i for i, line in enumerate(lines) if line.startswith("* Leakage in the eight input states"))
end = lines.index(".endc")
section = lines[leakage:end + 1]
for old, new in zip(pairs[::2], pairs[1::2]):
    changed = [new if line.startswith(old) else line for line in section]
    if changed == section:
        sys.exit(f"no line of the leakage section starts with '{old}'")
    section = changed
print("* kit bench leakage at tt around the cells of a netlist of its own")
print(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt")
print(".option gmin=1e-18")
print(".temp 25")
print(".param vdd=0.5 half_period_ns=2000 settle_window_ns=1000000")
print(f".include {netlist}")
print("\n".join(lines[1:control + 1] + section))
print(".end")
PY
}

# The bench at ss from the sign-off run
signoff_run kit "$corner" || { result 1 "$run_error"; finish; }
log=$run_log
bench_leak=$(log_figure kit_leak_2 "$log")
mean=$(log_figure leak_pw "$log")
supply=$(log_figure leak_supply_pw "$log")
echo "kit_leakage: bench state 010 $bench_leak pW, mean $mean pW, supply side $supply pW"
case $bench_leak in none|unparsed*) result 1 "the bench printed kit_leak_2: $bench_leak"; finish ;; esac
case $mean in none|unparsed*) result 1 "the bench printed leak_pw at $corner: $mean"; finish ;; esac
result 0 "the bench printed leak_pw = $mean pW at $corner"

# Second simulation: a transient into state 010, then an op seeded by its last point
echo "kit_leakage: seeded op of state 010 in decks of its own"
if [ ! -f "$cells" ]; then
    result 1 "no netlist of the kit's fa_1 at $cells"
    finish
fi
mkdir -p "$work/seed"
ln -sf "$root/$cells" "$work/seed/cell.spice"
spice "$here/cases/kit_leak_seed_ss.sp" "$work/seed" || { result 1 "the seed transient failed: $(ngspice_error "$work/seed/run.log")"; finish; }
sed 's/^\.ic /.nodeset /' "$work/seed/seed.ic" >"$work/seed/seed.ns"
mkdir -p "$work/op"
cp "$work/seed/cell.spice" "$work/seed/seed.ns" "$work/op/"
spice "$here/cases/kit_leak_op_ss.sp" "$work/op" || { result 1 "the seeded op failed: $(ngspice_error "$work/op/run.log")"; finish; }
if grep -q "Transient op started" "$work/op/run.log"; then
    result 1 "the seeded op fell back to ngspice's own transient"
    finish
fi
second=$(log_figure seeded_leak_pw "$work/op/run.log")
cout=$(log_figure seeded_cout "$work/op/run.log")
sum=$(log_figure seeded_sum "$work/op/run.log")
echo "kit_leakage: seeded op: $second pW, COUT $cout V, S $sum V"
awk -v cout="$cout" -v sum="$sum" 'BEGIN { exit !(cout < 0.05 && sum > 0.45) }'
result $? "the seeded op has COUT low and S high in state 010"
ratio=$(agree "$bench_leak" "$second")
result $? "bench against the seeded op, state 010: ratio $ratio, within 10%"
for factor in 2 0.5; do
    wrong=$(awk -v x="$bench_leak" -v f="$factor" 'BEGIN { print x * f }')
    ratio=$(agree "$wrong" "$second")
    [ $? -ne 0 ]
    result $? "the bench value times $factor against the seeded op: ratio $ratio, outside 10%"
done

# Second simulation of state 011, where a seeded op does not converge: the
# same long transient in a deck of its own, and again with every source
# lowered by vdd, so that the supply-side sources sit at 0 V
for shift in 0 0.5; do
    folder="$work/tran_$shift"
    mkdir -p "$folder"
    ln -sf "$root/$cells" "$folder/cell.spice"
    echo ".param shift=$shift" >"$folder/shift.sp"
    spice "$here/cases/kit_leak_tran_ss.sp" "$folder" || { result 1 "the transient of state 011 with shift $shift failed: $(ngspice_error "$folder/run.log")"; finish; }
done
bench_011=$(log_figure kit_leak_3 "$log")
ground=$(log_figure ground_pw "$work/tran_0/run.log")
shifted=$(log_figure supply_pw "$work/tran_0.5/run.log")
unshifted=$(log_figure supply_pw "$work/tran_0/run.log")
echo "kit_leakage: state 011: bench $bench_011 pW, own transient $ground pW, supply side $unshifted pW, supply side at 0 V $shifted pW"
for value in "$bench_011" "$ground" "$shifted" "$unshifted"; do
    case $value in none|unparsed*) result 1 "a figure of state 011 is missing: $value"; finish ;; esac
done
ratio=$(agree "$bench_011" "$ground")
result $? "bench against its own transient, state 011: ratio $ratio, within 10%"
ratio=$(agree "$shifted" "$ground")
result $? "supply side with its sources at 0 V against the ground return, state 011: ratio $ratio, within 10%"
ratio=$(agree "$(awk -v x="$bench_011" 'BEGIN { print 2 * x }')" "$ground")
[ $? -ne 0 ]
result $? "the bench value of state 011 doubled: ratio $ratio, outside 10%"

# A state whose transient leaves COUT off its rail prints no leakage
echo "kit_leakage: the leakage section around a stand-in with COUT between the rails"
mkdir -p "$work/stuck"
standin_deck "$here/cases/kit_stuck_fa.sp" >"$work/stuck.sp" || { result 1 "write the stand-in deck"; finish; }
spice "$work/stuck.sp" "$work/stuck"
stuck_mean=$(log_figure leak_pw "$work/stuck/run.log")
[ "$stuck_mean" = none ] && grep -q "COUT is off its rail" "$work/stuck/run.log"
result $? "a state with COUT off its rail prints no leak_pw (printed: $stuck_mean)"

# Mean windows past the end of the run, which meas reports as 0 without an
# error, print no leakage although the kit's fa_1 settles
echo "kit_leakage: the leakage section with its means past the end of the run"
mkdir -p "$work/unmeasured"
standin_deck "$root/$cells" "let seed_early" "let seed_early = 2 * seed_stop" \
    "let seed_late" "let seed_late = 3 * seed_stop" >"$work/unmeasured.sp" || { result 1 "write the deck with unmeasured means"; finish; }
spice "$work/unmeasured.sp" "$work/unmeasured"
unmeasured=$(log_figure leak_pw "$work/unmeasured/run.log")
[ "$unmeasured" = none ] && grep -q "a mean of the ground return is not positive" "$work/unmeasured/run.log" && ! grep -q "off its rail" "$work/unmeasured/run.log"
result $? "mean windows past the end of the run print no leak_pw, with every output on its rail (printed: $unmeasured)"

# Refuse a missing or garbled figure
sed 's/^kit_leak_2 = .*/kit_leak_2 = fast/' "$log" >"$work/garbled.log"
log_figure kit_leak_2 "$work/garbled.log" >/dev/null
[ $? -ne 0 ]
result $? "a garbled bench figure is refused"
log_figure seeded_leak_pw "$work/no_such.log" >/dev/null
[ $? -ne 0 ]
result $? "a missing seeded log is refused"

finish
