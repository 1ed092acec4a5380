#!/usr/bin/env python3
# vmin: 4-bit ripple chains side by side

import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "vmin_chain.sp"
LIMITS = ROOT / "signoff" / "osa.limits.toml"

# The chain drives every one of these ports, and a cell must have each once
PORTS = {"A": "A", "B": "B", "CIN": "CIN", "VGND": "VGND", "VNB": "VNB",
         "VPB": "VPB", "VPWR": "VPWR", "COUT": "COUT", "S": "S"}

# signoff's own start-up lines for sky130, ahead of the limits' init
STARTUP = ["set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|"
                    r"Timestep too small|Too (few|many) parameters for subcircuit|"
                    r"unknown subckt|Unable to open", re.MULTILINE)
FIGURE = re.compile(r"^(clk_mv|mv|fails_at_top) = (\S+)$", re.MULTILINE)


class BenchError(Exception):
    pass


def usage():
    return "usage: vmin.py NAME=CELL ... (with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set)"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; {usage()}")
    return Path(value)


def chains(words):
    if not words:
        raise BenchError(usage())
    found = []
    for word in words:
        name, _, cell = word.partition("=")
        if not re.fullmatch(r"[a-z][a-z0-9]*", name) or not cell:
            raise BenchError(f"'{word}' is not NAME=CELL; {usage()}")
        if name in (known for known, _ in found):
            raise BenchError(f"chain {name} is named twice")
        found.append((name, cell))
    return found


# Ports of every subcircuit, with continuation lines joined
def subcircuits(netlist):
    try:
        text = netlist.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error.strerror}")
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            found[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    return found


# vmin_adder is the chain's cell with its ports taken by name
def wrapper(name, cell, cells):
    ports = cells.get(cell.lower())
    if ports is None:
        raise BenchError(f"chain {name}: {cell} is not in the netlist")
    upper = [port.upper() for port in ports]
    for port in upper:
        if port not in PORTS:
            raise BenchError(f"chain {name}: {cell} has port {port}, which the chain does not drive")
        if upper.count(port) > 1:
            raise BenchError(f"chain {name}: {cell} has port {port} twice")
    missing = [port for port in PORTS if port not in upper]
    if missing:
        raise BenchError(f"chain {name}: {cell} has no port {', '.join(missing)}")
    return (f"* {cell} as vmin_adder\n"
            f".subckt vmin_adder {' '.join(PORTS)}\n"
            f"xcell {' '.join(PORTS[port] for port in upper)} {cell}\n"
            f".ends\n")


def startup():
    try:
        with open(LIMITS, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {LIMITS}: {error}")
    return "\n".join(STARTUP + [str(line) for line in limits.get("spice", {}).get("init", [])]) + "\n"


# Write the chain's folder: start-up file, header, cells, wrapper and deck
def prepare(folder, header, netlist, adder, init):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init)
    shutil.copyfile(header, folder / "header.spice")
    shutil.copyfile(netlist, folder / "cells.spice")
    (folder / "adder.spice").write_text(adder)
    shutil.copyfile(TEMPLATE, folder / "deck.sp")


# Figures of one chain's log, or the reason that there are none
def figures(name, status, log):
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"chain {name}: cannot read {log}: {error.strerror}")
    error = ERRORS.search(text)
    if error:
        line = text[error.start():].splitlines()[0].strip()
        raise BenchError(f"chain {name}: ngspice stopped on an error: {line} (see {log})")
    if status != 0:
        raise BenchError(f"chain {name}: ngspice exit code {status} (see {log})")
    values = {}
    for key, value in FIGURE.findall(text):
        if key in values:
            raise BenchError(f"chain {name}: {key} is printed twice in {log}")
        if not re.fullmatch(r"[0-9]+", value):
            raise BenchError(f"chain {name}: {key} = {value} is not a whole number of mV in {log}")
        values[key] = value
    if not values:
        raise BenchError(f"chain {name}: ngspice printed no figure (see {log})")
    for key in ("clk_mv", "mv"):
        if key not in values and "fails_at_top" not in values:
            raise BenchError(f"chain {name}: ngspice printed neither {key} nor fails_at_top (see {log})")
    return values


def main():
    try:
        named = chains(sys.argv[1:])
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        cells = subcircuits(netlist)
        adders = [wrapper(name, cell, cells) for name, cell in named]
        init = startup()
        for (name, _), adder in zip(named, adders):
            prepare(folder / name, header, netlist, adder, init)
    except BenchError as error:
        print(f"vmin: {error}", file=sys.stderr)
        return 1

    # One ngspice process a chain, all at once
    runs = []
    for name, cell in named:
        chain = folder / name
        print(f"vmin: chain {name} ({cell}) in {chain}", flush=True)
        log = open(chain / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=chain, stdout=log,
                                   stderr=subprocess.STDOUT, env=dict(os.environ, HOME=str(chain)))
        runs.append((name, process, log, time.monotonic()))

    # Figures in the order of the chains, after every run has ended
    ended = {}
    for name, process, log, start in runs:
        status = process.wait()
        log.close()
        ended[name] = (status, time.monotonic() - start)
    failed = 0
    for name, cell in named:
        status, seconds = ended[name]
        print(f"vmin: chain {name} ran {seconds:.0f} s")
        try:
            values = figures(name, status, folder / name / "run.log")
        except BenchError as error:
            print(f"vmin: {error}", file=sys.stderr)
            failed += 1
            continue
        for key in ("clk_mv", "mv", "fails_at_top"):
            if key in values:
                print(f"{name}_{key} = {values[key]}")
    if failed:
        print(f"vmin: {failed} of {len(named)} chains failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
