#!/usr/bin/env python3
"""One deck a table point from an osa char deck"""

import shutil
import sys
from pathlib import Path

USAGE = "usage: split_deck.py DECK FOLDER"
FACTOR = "foreach slew_factor "
LOAD = "foreach load_factor "
LEAKAGE_TITLE = "* Leakage in every input state"
LEAKAGE = 'echo "leakage"'
DONE = 'echo "done"'


def fail(message):
    sys.exit(f"split_deck: {message}")


def values(lines, prefix):
    found = {line for line in lines if line.startswith(prefix)}
    if len(found) != 1:
        fail(f"expected one kind of '{prefix.strip()}' line, found {len(found)}")
    return found.pop()[len(prefix):].split()


def main():
    if len(sys.argv) != 3:
        fail(USAGE)
    deck = Path(sys.argv[1])
    folder = Path(sys.argv[2])
    lines = deck.read_text().splitlines()

    # Check the loops and sections
    factors = values(lines, FACTOR)
    loads = values(lines, LOAD)
    factor_lines = sum(line.startswith(FACTOR) for line in lines)
    load_lines = sum(line.startswith(LOAD) for line in lines)
    if factor_lines != load_lines:
        fail(f"{deck}: {factor_lines} factor loops but {load_lines} load loops")
    if lines.count(LEAKAGE) != 1 or lines.count(DONE) != 1:
        fail(f"{deck}: expected one leakage line and one done line")
    leakage = lines.index(LEAKAGE)
    done = lines.index(DONE)
    if leakage > done:
        fail(f"{deck}: the leakage section follows the done line")
    if lines[leakage - 1] == LEAKAGE_TITLE:
        leakage -= 1
    without_leakage = lines[:leakage] + lines[done:]

    # Write one folder a point
    # Only the first point keeps the leakage section, so that the two ways
    # differ in the model loads and first estimates alone
    first = True
    for factor in factors:
        for load in loads:
            source = lines if first else without_leakage
            first = False
            text = []
            for line in source:
                if line.startswith(FACTOR):
                    line = FACTOR + factor
                elif line.startswith(LOAD):
                    line = LOAD + load
                text.append(line)
            point = folder / f"factor_{factor}_load_{load}"
            point.mkdir(parents=True, exist_ok=False)
            (point / "deck.sp").write_text("\n".join(text) + "\n")
            shutil.copyfile(deck.parent / ".spiceinit", point / ".spiceinit")
            print(point)


if __name__ == "__main__":
    main()
