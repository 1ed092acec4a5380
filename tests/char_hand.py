# Hand sums of osa_fa_mirror_1's Liberty figures
#
# Usage: python3 char_hand.py leakage LIBERTY NETLIST STATE NFET_OFF PFET_OFF [SCALE]
#        python3 char_hand.py energy LIBERTY NETLIST [SCALE]
# SCALE multiplies the Liberty figure, for the self-checks. Exits 0 when the
# ratio of hand sum to Liberty lies within the band, 1 when it does not and 2
# when an input cannot be read.

import re
import sys
from collections import defaultdict, namedtuple

CELL = "osa_fa_mirror_1"
BAND = 1.4
INPUTS = ("A", "B", "CIN")
RAILS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
SUPPLY_RAILS = ("VPWR", "VPB")

# Finger widths of the off-current deck
DECK_WIDTHS = {"n": 0.42, "p": 1.05}

# Settled levels in two leakage states. None marks a node between two off
# devices, and the devices on it are left out as stacks.
LEAKAGE_STATES = {
    "000": {"A": 0, "B": 0, "CIN": 0, "coutb": 1, "COUT": 0, "sb": 1, "S": 0,
            "n1": None, "n2": None, "m1": 1, "m2": None, "m3": None,
            "p1": 1, "p2": 1, "q1": 1, "q2": 1, "q3": 1},
    "111": {"A": 1, "B": 1, "CIN": 1, "coutb": 0, "COUT": 1, "sb": 0, "S": 1,
            "n1": 0, "n2": 0, "m1": 0, "m2": 0, "m3": 0,
            "p1": None, "p2": None, "q1": 0, "q2": None, "q3": None},
}

# Levels before and after CIN rises, for the two side states of the COUT rise
# arc. n1, m2, m3, p1, q2 and q3 follow through a device in subthreshold or
# by leakage, and are taken at their settled levels.
EVENTS = {
    "A=1 B=0": {"A": "11", "B": "00", "CIN": "01", "coutb": "10", "COUT": "01", "sb": "01", "S": "10",
                "n1": "00", "n2": "00", "m1": "00", "m2": "01", "m3": "01",
                "p1": "10", "p2": "11", "q1": "11", "q2": "11", "q3": "01"},
    "A=0 B=1": {"A": "00", "B": "11", "CIN": "01", "coutb": "10", "COUT": "01", "sb": "01", "S": "10",
                "n1": "10", "n2": "00", "m1": "00", "m2": "00", "m3": "01",
                "p1": "11", "p2": "11", "q1": "11", "q2": "01", "q3": "01"},
}

# Model cards at tt of the bins that hold the fingers (L 0.15 um, nfet W 0.42
# um and pfet W 1.05 um), in models_fet.spice under
# $PDK_ROOT/sky130A/libs.tech/combined/continuous. nlowvt_model.40 has toxe at
# line 7587, cgso and cgdo at 7659 and its junctions at 7666 to 7669.
# pshort_model.32 has toxe at 34919, cgso and cgdo at 34995 and its junctions
# at 35002 to 35005. sw_func_tox_lv_ratio and sw_func_nsd_pw_cj are 1 at tt.
# sw_func_psd_nw_cj is sw_psd_nw_cj, 7.408e-4 at tt (parameters_fet_tt.spice
# line 24), over 7.3802e-4 (models_global.spice line 45).
Model = namedtuple("Model", "kind toxe cgso cj cjsw cjswg mj mjsw mjswg pb pbsw pbswg")
EPSILON_OX = 3.9 * 8.8541878128e-12
PSD_NW_CJ = 7.408e-4 / 7.3802e-4
MODELS = {
    "sky130_fd_pr__nfet_01v8_lvt": Model("n", 4.148e-9, 2.392894381e-10, 1.210e-3, 3.230311424e-11, 1.795291232e-10,
                                         0.42197, 1e-3, 0.8, 0.7477, 0.1, 0.79644),
    "sky130_fd_pr__pfet_01v8": Model("p", 4.23e-9, 5.248925e-11, 7.408e-4, 9.888892e-11 * PSD_NW_CJ, 2.39155046e-10 * PSD_NW_CJ,
                                     0.34629, 0.29781, 0.9274, 0.6587, 0.7418, 1.4338),
}

Finger = namedtuple("Finger", "name drain gate source body model width length drain_area drain_perimeter source_area source_perimeter")


def fail(text):
    print(f"error: {text}")
    sys.exit(2)


def number(text, what):
    try:
        return float(text)
    except ValueError:
        fail(f"garbled {what}: {text}")


def read(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError:
        fail(f"no {what} {path}")


# Netlist

def read_netlist(path):
    text = read(path, "netlist")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = found = False
    fingers = []
    wires = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == CELL:
            inside = found = True
        elif key.startswith(".ends"):
            inside = False
        elif inside and key.startswith("x"):
            if len(words) < 6:
                fail(f"{path}: garbled device line: {line}")
            drain, gate, source, body, model = words[1:6]
            if model not in MODELS:
                fail(f"{path}: {words[0]} has model {model}, which the hand sums do not know")
            params = {}
            for word in words[6:]:
                name, _, value = word.partition("=")
                params[name.lower()] = number(value, f"{name} of {words[0]}")
            missing = [name for name in ("w", "l", "ad", "pd", "as", "ps") if name not in params]
            if missing:
                fail(f"{path}: {words[0]} has no {', '.join(missing)}")
            fingers.append(Finger(words[0], drain, gate, source, body, model, params["w"], params["l"],
                                  params["ad"], params["pd"], params["as"], params["ps"]))
        elif inside and key.startswith("c"):
            if len(words) < 4:
                fail(f"{path}: garbled capacitor line: {line}")
            wires.append((words[1], words[2], number(words[3], f"value of {words[0]}")))
    if not found:
        fail(f"{path} has no .subckt {CELL}")
    if not fingers or not wires:
        fail(f"{path}: {CELL} has no devices or no wiring capacitances")
    return fingers, wires


def is_on(finger, levels):
    gate = levels[finger.gate]
    return gate == (1 if MODELS[finger.model].kind == "n" else 0)


def check_levels(fingers, levels, context):
    """No on device may join two nodes at different levels"""
    for finger in fingers:
        for net in (finger.drain, finger.gate, finger.source, finger.body):
            if net not in levels:
                fail(f"{context}: the hand levels have no node {net}")
        if is_on(finger, levels):
            drain, source = levels[finger.drain], levels[finger.source]
            if drain is not None and source is not None and drain != source:
                fail(f"{context}: {finger.name} is on between {finger.drain} and {finger.source} at different levels")


# Liberty

def group(text, start, what):
    """Text inside the braces of the group that opens after start"""
    opening = text.find("{", start)
    if opening < 0:
        fail(f"{what} is cut short")
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    fail(f"{what} is cut short")


def read_liberty(path):
    text = read(path, "Liberty file")
    voltage = re.search(r"nom_voltage\s*:\s*([-+0-9.eE]+)\s*;", text)
    cell = re.search(r'cell\s*\(\s*"%s"\s*\)' % CELL, text)
    if not voltage or not cell:
        fail(f"{path} has no nom_voltage or no cell {CELL}")
    return number(voltage.group(1), "nom_voltage"), group(text, cell.end(), f"{path}, cell {CELL}")


def liberty_leakage(path, cell, when):
    for match in re.finditer(r"leakage_power\s*\(\s*\)\s*\{([^{}]*)\}", cell):
        found = re.search(r'when\s*:\s*"([^"]*)"\s*;\s*value\s*:\s*([^;\s]+)\s*;', match.group(1))
        if found and found.group(1) == when:
            return number(found.group(2), f"leakage when {when}")
    fail(f"{path} has no leakage_power of {CELL} when {when}")


def liberty_rise_energy(path, cell, output, pin):
    """Rise energy at the smallest slew and load, with the slew and load"""
    what = f"{path}, {output} rise_power related to {pin}"
    match = re.search(r'pin\s*\(\s*"%s"\s*\)' % output, cell)
    if not match:
        fail(f"{path} has no pin {output}")
    body = group(cell, match.end(), what)
    for power in re.finditer(r"internal_power\s*\(\s*\)", body):
        block = group(body, power.end(), what)
        if not re.search(r'related_pin\s*:\s*"%s"\s*;' % pin, block):
            continue
        rise = re.search(r"rise_power\s*\([^)]*\)", block)
        if not rise:
            break
        table = group(block, rise.end(), what)
        parts = [re.search(r'%s\s*\(\s*"([^"]*)"\s*\)' % name, table) for name in ("index_1", "index_2")]
        values = re.search(r"values\s*\((.*?)\)\s*;", table, re.S)
        if not all(parts) or not values:
            break
        slews, loads = ([number(word, what) for word in part.group(1).split(",")] for part in parts)
        rows = [[number(word, what) for word in row.split(",")] for row in re.findall(r'"([^"]*)"', values.group(1))]
        if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
            break
        row, column = slews.index(min(slews)), loads.index(min(loads))
        return rows[row][column], slews[row], loads[column]
    fail(f"{what}: no such table, or a garbled one")


def within(ratio):
    return 1 / BAND <= ratio <= BAND


def verdict(ratio):
    return f"ratio {ratio:.3f}, band {1 / BAND:.3f} to {BAND}: {'within' if within(ratio) else 'OUTSIDE'}"


# Leakage sum

def leakage(liberty_path, netlist_path, state, nfet_text, pfet_text, scale):
    if state not in LEAKAGE_STATES:
        fail(f"no hand levels for state {state}, only for {' and '.join(LEAKAGE_STATES)}")
    off = {"n": number(nfet_text, "nfet off current"), "p": number(pfet_text, "pfet off current")}
    if not all(current > 0 for current in off.values()):
        fail("off currents must be positive")
    vdd, cell = read_liberty(liberty_path)
    fingers, _ = read_netlist(netlist_path)
    levels = dict(RAILS, **LEAKAGE_STATES[state])
    check_levels(fingers, levels, f"state {state}")
    when = "&".join(pin if bit == "1" else "!" + pin for pin, bit in zip(INPUTS, state))

    # Sort the off fingers into counted ones and stacks
    counted = defaultdict(list)
    stacked = []
    for finger in fingers:
        if is_on(finger, levels):
            continue
        drain, source = levels[finger.drain], levels[finger.source]
        if drain is None or source is None:
            stacked.append(finger.name)
        elif drain != source:
            kind = MODELS[finger.model].kind
            if abs(finger.width - DECK_WIDTHS[kind]) > 1e-6:
                fail(f"{finger.name} is {finger.width} um wide, not the deck's {DECK_WIDTHS[kind]} um")
            ends = " and ".join(sorted((finger.drain, finger.source)))
            counted[(kind, finger.model, finger.gate, ends)].append(finger.name)

    # Sum the off currents
    print(f"leakage {when}: off fingers with {vdd} V across them")
    fingers_of = {"n": 0, "p": 0}
    for (kind, model, gate, ends), names in sorted(counted.items()):
        fingers_of[kind] += len(names)
        print(f"  {model} gate {gate}, between {ends}: {len(names)} ({' '.join(names)})")
    print(f"  left out as stacks of two or more off devices: {len(stacked)} fingers")
    amperes = sum(fingers_of[kind] * off[kind] for kind in off)
    hand = vdd * amperes * 1e9
    liberty = liberty_leakage(liberty_path, cell, when) * scale
    print(f"  {fingers_of['n']} x {off['n']:.4g} A + {fingers_of['p']} x {off['p']:.4g} A = {amperes:.4g} A")
    print(f"  hand {hand:.4g} nW, Liberty {liberty:.4g} nW" + (f" (scaled by {scale:g})" if scale != 1 else ""))
    ratio = hand / liberty
    print(f"  {verdict(ratio)}")
    return within(ratio)


# Energy sum
#
# Device capacitances are taken at drawn width and length. The gate is Cox W L
# to the body rail whether the device is on or off, the overlap is cgso and
# cgdo times W, and the bias-dependent overlap (cgsl, cgdl) and the fringe
# (cf) are left out. Junctions are the mean over a reverse bias from 0 to vdd
# at the model's tnom. No short-circuit current is counted.

def junction_factor(grading, potential, swing):
    """Large-signal mean of a junction capacitance over a 0 to swing reverse bias"""
    return potential / ((1 - grading) * swing) * ((1 + swing / potential) ** (1 - grading) - 1)


def junction(model, area, perimeter, width, swing):
    return (junction_factor(model.mj, model.pb, swing) * model.cj * area * 1e-12
            + junction_factor(model.mjsw, model.pbsw, swing) * model.cjsw * max(perimeter - width, 0) * 1e-6
            + junction_factor(model.mjswg, model.pbswg, swing) * model.cjswg * width * 1e-6)


def device_capacitances(fingers, swing):
    """(node, node, farads, kind) of every finger's overlaps, gate and diffusions"""
    for finger in fingers:
        model = MODELS[finger.model]
        width, length = finger.width * 1e-6, finger.length * 1e-6
        yield finger.gate, finger.drain, model.cgso * width, "overlap"
        yield finger.gate, finger.source, model.cgso * width, "overlap"
        yield finger.gate, finger.body, EPSILON_OX / model.toxe * width * length, "gate"
        yield finger.drain, finger.body, junction(model, finger.drain_area, finger.drain_perimeter, finger.width, swing), "junction"
        yield finger.source, finger.body, junction(model, finger.source_area, finger.source_perimeter, finger.width, swing), "junction"


def event_energy(side, fingers, wires, vdd):
    """Energy of CIN rising at one side state, with its charge printed by node and kind"""
    steps = dict({rail: str(level) * 2 for rail, level in RAILS.items()}, **EVENTS[side])
    for index in (0, 1):
        check_levels(fingers, {net: int(step[index]) for net, step in steps.items()}, f"{side}, {'before' if index == 0 else 'after'}")
    change = {net: (int(step[1]) - int(step[0])) * vdd for net, step in steps.items()}

    # The supply pays through the plates on the nodes that it holds or
    # charges, which are the rails and every internal node that ends high. A capacitance from a
    # rising node to VPWR then costs nothing, one from a falling node costs
    # C times its swing, and one from CIN gives that back.
    supplied = set(SUPPLY_RAILS) | {net for net, step in steps.items() if step[1] == "1" and net not in INPUTS}
    terms = [(a, b, farads, "wiring") for a, b, farads in wires] + list(device_capacitances(fingers, vdd))
    charge = defaultdict(float)
    for a, b, farads, kind in terms:
        for plate, other in ((a, b), (b, a)):
            if plate in supplied:
                moving = plate if change[plate] != 0 else other
                charge[(moving, kind)] += farads * (change[plate] - change[other])

    # Print the sum by node and kind
    kinds = ("wiring", "overlap", "gate", "junction")
    nodes = sorted({node for node, _ in charge}, key=lambda node: -sum(abs(charge[(node, kind)]) for kind in kinds))
    print(f"energy, CIN rises with {side}: charge from VPWR and VPB in fC")
    print(f"  {'node':<6}" + "".join(f"{kind:>10}" for kind in kinds) + f"{'sum':>10}")
    for node in nodes:
        row = [charge[(node, kind)] for kind in kinds]
        if any(abs(value) > 1e-20 for value in row):
            print(f"  {node:<6}" + "".join(f"{value * 1e15:>10.3f}" for value in row) + f"{sum(row) * 1e15:>10.3f}")
    columns = [sum(charge[(node, kind)] for node in nodes) for kind in kinds]
    total = sum(columns)
    print(f"  {'sum':<6}" + "".join(f"{value * 1e15:>10.3f}" for value in columns) + f"{total * 1e15:>10.3f}")
    print(f"  E = vdd Q = {vdd} V x {total * 1e15:.3f} fC = {vdd * total * 1e15:.3f} fJ")
    return vdd * total


def energy(liberty_path, netlist_path, scale):
    vdd, cell = read_liberty(liberty_path)
    fingers, wires = read_netlist(netlist_path)
    liberty, slew, load = liberty_rise_energy(liberty_path, cell, "COUT", "CIN")
    energies = [event_energy(side, fingers, wires, vdd) for side in EVENTS]
    hand = sum(energies) / len(energies)
    both = 2 * liberty * scale
    print(f"energy, COUT rise related to CIN at slew {slew:g} ns and load {load:g} pF")
    print(f"  hand mean over {', '.join(EVENTS)}: {hand * 1e15:.3f} fJ")
    print(f"  Liberty {liberty * scale:.4g} pJ" + (f" (scaled by {scale:g})" if scale != 1 else "")
          + f" for each of the two outputs, {both * 1e3:.3f} fJ for the event")
    ratio = hand * 1e12 / both
    print(f"  {verdict(ratio)}")
    return within(ratio)


def main():
    arguments = sys.argv[1:]
    if arguments[:1] == ["leakage"] and len(arguments) in (6, 7):
        scale = number(arguments[6], "scale") if len(arguments) == 7 else 1.0
        passed = leakage(*arguments[1:6], scale)
    elif arguments[:1] == ["energy"] and len(arguments) in (3, 4):
        scale = number(arguments[3], "scale") if len(arguments) == 4 else 1.0
        passed = energy(arguments[1], arguments[2], scale)
    else:
        fail("usage: char_hand.py leakage LIBERTY NETLIST STATE NFET_OFF PFET_OFF [SCALE] | energy LIBERTY NETLIST [SCALE]")
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
