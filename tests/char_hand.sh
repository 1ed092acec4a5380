#!/usr/bin/env bash
# Hand checks of the committed Liberty
#
# The ss, -40 C leakage of two states of osa_fa_mirror_1 against a sum of
# single-device off currents, and the tt energy of CIN rising with COUT rising
# against C V^2 from the extracted netlist. Each must lie within a factor of
# 1.4 of the Liberty, so that a factor of 2 fails.
set -uo pipefail

here=$(dirname "$(realpath -e "$0")")
root=$(dirname "$here")
work=$(mktemp -d /tmp/osa_char_hand.XXXXXX)
trap 'rm -rf "$work"' EXIT
cd "$root" || exit 1
source "$here/common.sh"

netlist=build/extracted/osa_fa_mirror_1.spice
ss_lib=lib/osa__ss_n40C_0v50.lib
tt_lib=lib/osa__tt_025C_0v50.lib
[ -n "${PDK_ROOT:-}" ] || { echo "FAIL: PDK_ROOT is not set"; echo "0 passed, 1 failed"; exit 1; }

hand() {
    python3 "$here/char_hand.py" "$@"
}


# Inputs
for file in "$ss_lib" "$tt_lib" "$netlist"; do
    [ -f "$file" ]
    result $? "$file is there"
done
[ -f "$netlist" ] || echo "char_hand: make extract writes $netlist"

# Measure the off currents at ss, -40 C
echo "char_hand: single-device off currents at ss, -40 C"
nfet_off=""
pfet_off=""
if spice "$here/cases/device_off_ss.sp" "$work/off"; then
    nfet_off=$(awk '$1 == "off" && $2 ~ /nfet/ {print $(NF - 1)}' "$work/off/run.log")
    pfet_off=$(awk '$1 == "off" && $2 ~ /pfet/ {print $(NF - 1)}' "$work/off/run.log")
    grep '^off ' "$work/off/run.log" | sed 's/^/  /'
else
    tail -n 5 "$work/off/run.log" 2>/dev/null | sed 's/^/  ngspice: /'
fi
[ -n "$nfet_off" ] && [ -n "$pfet_off" ]
result $? "ngspice gives the nfet and pfet off currents"

# Leakage of two states, and self-checks
if [ -n "$nfet_off" ] && [ -n "$pfet_off" ]; then
    for state in 000 111; do
        hand leakage "$ss_lib" "$netlist" "$state" "$nfet_off" "$pfet_off"
        result $? "leakage $state at ss, -40 C is within a factor of 1.4 of the hand sum"
    done
    for scale in 2 0.5; do
        hand leakage "$ss_lib" "$netlist" 000 "$nfet_off" "$pfet_off" "$scale" >"$work/scaled.log"
        [ $? -eq 1 ]
        result $? "leakage 000 fails at $scale times the Liberty value"
    done
fi

# Energy at the smallest slew and load, and self-checks
echo "char_hand: energy of CIN rising at tt"
hand energy "$tt_lib" "$netlist"
result $? "COUT rise energy related to CIN at tt is within a factor of 1.4 of C V^2"
for scale in 2 0.5; do
    hand energy "$tt_lib" "$netlist" "$scale" >"$work/scaled.log"
    [ $? -eq 1 ]
    result $? "the energy fails at $scale times the Liberty value"
done

# Bad inputs
echo "char_hand: bad inputs"
output=$(hand leakage "$work/nosuch.lib" "$netlist" 000 1e-17 1e-16)
[ $? -eq 2 ] && grep -q "no Liberty file" <<<"$output"
result $? "a missing Liberty is reported"
head -c 4000 "$tt_lib" >"$work/cut.lib"
output=$(hand energy "$work/cut.lib" "$netlist")
[ $? -eq 2 ] && grep -q "cut short" <<<"$output"
result $? "a Liberty cut short is reported"
output=$(hand energy "$tt_lib" "$work/nosuch.spice")
[ $? -eq 2 ] && grep -q "no netlist" <<<"$output"
result $? "a missing netlist is reported"
sed 's/nfet_01v8_lvt/nfet_nosuch/' "$here/cases/device_off_ss.sp" >"$work/broken.sp"
spice "$work/broken.sp" "$work/broken"
[ $? -ne 0 ] && grep -q "unknown subckt" "$work/broken/run.log"
result $? "a deck that ngspice refuses is reported"

finish
