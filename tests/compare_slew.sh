#!/usr/bin/env bash
# Hand check of the compare bench's CIN slew
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work="$root/build/tests/compare_slew"
rm -rf "$work" && mkdir -p "$work" || { echo "FAIL: cannot make $work"; echo "0 passed, 1 failed"; exit 1; }
cd "$root" || exit 1
source "$here/common.sh"

liberty=lib/osa__tt_025C_0v50.lib
deck="$here/cases/driver_current.sp"
corner=tt_025C_0v50

# Run DECK in FOLDER with the corner header; prints the first ngspice error and fails on one
simulate() {
    local source=$1 folder=$2 status
    mkdir -p "$folder"
    python3 "$here/cases/corner.py" init >"$folder/.spiceinit" || return 1
    python3 "$here/cases/corner.py" header "$corner" >"$folder/header.sp" || return 1
    cp "$source" "$folder/deck.sp" || return 1
    (cd "$folder" && HOME="$folder" ngspice -b deck.sp >run.log 2>&1)
    status=$?
    ngspice_error "$folder/run.log" && return 1
    [ $status -eq 0 ] || { echo "ngspice exit code $status"; return 1; }
}

# Print the mean current of one driver device from a log
current() {
    awk -v device="$1" '$1 == "driver" && $2 == device && $(NF - 1) ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $(NF - 1); found = 1 } END { exit !found }' "$2"
}

# Hand estimate against the bench; exits 0 within the band, 1 outside it
# and 2 when an input cannot be read
hand() {
    python3 - "$here" "$@" <<'EOF'
import re
import sys

sys.path.insert(0, sys.argv[1])
import char_hand

liberty_path, vdd_text, pfet_text, nfet_text, bench_text = sys.argv[2:7]
scale = char_hand.number(sys.argv[7], "scale") if len(sys.argv) > 7 else 1.0
vdd = char_hand.number(vdd_text, "vdd")
pfet = char_hand.number(pfet_text, "pfet current")
nfet = char_hand.number(nfet_text, "nfet current")
bench = char_hand.number(bench_text, "mirror_cin_slew_ns") * scale
if pfet <= 0:
    char_hand.fail(f"the pfet current {pfet:g} A is not positive")

# CIN pin of the Liberty
nominal, cell = char_hand.read_liberty(liberty_path)
if abs(nominal - vdd) > 1e-9:
    char_hand.fail(f"{liberty_path} is at {nominal} V, the corner at {vdd} V")
pin = re.search(r'pin\s*\(\s*"CIN"\s*\)', cell)
if not pin:
    char_hand.fail(f"{liberty_path} has no pin CIN in {char_hand.CELL}")
found = re.search(r"rise_capacitance\s*:\s*([^;\s]+)\s*;", char_hand.group(cell, pin.end(), f"{liberty_path}, pin CIN"))
if not found:
    char_hand.fail(f"{liberty_path}: pin CIN has no rise_capacitance")
terms = [("CIN rise_capacitance, Liberty", char_hand.number(found.group(1), "rise_capacitance") * 1e-12)]

# Driver drains, drawn without ad, as, pd or ps
# With all four at 0 only the gate-edge sidewall of each drain is left. The
# overlap counts once, because the driver's input ramp ends before CIN
# crosses 20%, and cgdl and cf are left out as in char_hand.py. The 1.26 um
# pfet is in char_hand.py's bin, pshort_model.32 (W 1 to 3 um).
for model, width in (("sky130_fd_pr__nfet_01v8_lvt", 0.42), ("sky130_fd_pr__pfet_01v8", 1.26)):
    card = char_hand.MODELS[model]
    terms.append((f"{model} w={width} gate-drain overlap", card.cgso * width * 1e-6))
    terms.append((f"{model} w={width} drain junction", char_hand.junction(card, 0, 0, width, vdd)))

# Time to charge C from 20% to 80% of vdd
capacitance = sum(farads for _, farads in terms)
net = pfet - nfet
estimate = capacitance * 0.6 * vdd / net * 1e9
print("compare_slew: capacitance on CIN in fF")
for name, farads in terms:
    print(f"  {name:<55} {farads * 1e15:8.4f}")
print(f"  {'sum':<55} {capacitance * 1e15:8.4f}")
print(f"compare_slew: pfet {pfet * 1e9:.3f} nA less nfet off {nfet * 1e12:.4f} pA ({nfet / pfet:.1e} of it) = {net * 1e9:.3f} nA")
print(f"compare_slew: hand {capacitance * 1e15:.3f} fF x 0.6 x {vdd} V / {net * 1e9:.3f} nA = {estimate:.2f} ns, bench {bench:.2f} ns"
      + (f" (scaled by {scale:g})" if scale != 1 else ""))
ratio = estimate / bench
print(f"compare_slew: {char_hand.verdict(ratio)}")
sys.exit(0 if char_hand.within(ratio) else 1)
EOF
}

# Inputs
for file in "$liberty" "$deck" "$here/char_hand.py" "$here/cases/corner.py"; do
    [ -f "$file" ] || { result 1 "$file is missing"; finish; }
done
vdd=$(python3 "$here/cases/corner.py" value "$corner" vdd) || { result 1 "no vdd of $corner"; finish; }

# Slew from the sign-off run
signoff_run compare "$corner" || { result 1 "$run_error"; finish; }
slew=$(log_figure mirror_cin_slew_ns "$run_log")
if [ $? -ne 0 ] || [ "$slew" = none ]; then
    result 1 "the sign-off run of compare printed no mirror_cin_slew_ns: $slew"
    finish
fi
echo "  mirror_cin_slew_ns = $slew"

# Driver current from one DC sweep
echo "compare_slew: driver currents at $corner, output from 0.1 to 0.4 V"
if ! error=$(simulate "$deck" "$work/driver"); then
    result 1 "the DC sweep failed: $error"
    finish
fi
pfet=$(current pfet_01v8 "$work/driver/run.log") && nfet=$(current nfet_01v8_lvt "$work/driver/run.log")
result $? "ngspice gives the mean pfet and nfet currents"
[ -n "$pfet" ] && [ -n "$nfet" ] || finish

# Estimate against the bench
hand "$liberty" "$vdd" "$pfet" "$nfet" "$slew"
case $? in
    0) result 0 "mirror_cin_slew_ns $slew lies within a factor of 1.4 of the hand estimate" ;;
    1) echo "miss: mirror_cin_slew_ns $slew lies outside a factor of 1.4 of the hand estimate"; missed=1 ;;
    *) result 1 "the hand estimate could not be made" ;;
esac

# Self-checks
for scale in 2 0.5; do
    hand "$liberty" "$vdd" "$pfet" "$nfet" "$slew" "$scale" >"$work/scaled.log"
    [ $? -eq 1 ]
    result $? "the check fails at $scale times the bench slew: $(tail -n 1 "$work/scaled.log")"
done

# Bad inputs
echo "compare_slew: bad inputs"
output=$(hand "$work/nosuch.lib" "$vdd" "$pfet" "$nfet" "$slew")
[ $? -eq 2 ] && grep -q "no Liberty file" <<<"$output"
result $? "a missing Liberty is reported: $output"
sed 's/rise_capacitance/rise_capacitence/' "$liberty" >"$work/renamed.lib"
output=$(hand "$work/renamed.lib" "$vdd" "$pfet" "$nfet" "$slew")
[ $? -eq 2 ] && grep -q "no rise_capacitance" <<<"$output"
result $? "a CIN pin without rise_capacitance is reported: $output"
sed 's/sky130_fd_pr__pfet_01v8 /sky130_fd_pr__pfet_nosuch /' "$deck" >"$work/broken.sp"
error=$(simulate "$work/broken.sp" "$work/broken")
[ $? -ne 0 ] && [ -n "$error" ]
result $? "a deck that ngspice refuses is reported: $error"

finish
