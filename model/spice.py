import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "switch.osdi"
SOURCE = ROOT / "model" / "switch.va"
CELLS = ROOT / "model" / "cells.spice"
BOARD = ROOT / "benches" / "board.sp"

# a run that stops at a step limit or a singular matrix still exits 0
FAILURES = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|no convergence|simulation interrupted|aborted", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def corner_files():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path}: file not found")
    return header, netlist


def osdi_file():
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI}: not built (make model)")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise SimulationError(f"{OSDI}: older than {SOURCE} (make model)")
    return OSDI


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck, log=None):
    """Run one deck in its own folder and return its log and the CPU seconds it took."""
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    before = child_seconds()
    with open(log, "w") as output:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=deck.parent,
            stdout=output,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
        )
    seconds = child_seconds() - before
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    found = FAILURES.search(text)
    if found:
        raise SimulationError(f"{deck}: {found.group(0).strip()!r} in {log}")
    return text, seconds


def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: file not found")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != len(header):
        raise SimulationError(f"{path}: {table.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: a value is not finite")
    columns = {}
    for name in names:
        if name not in header:
            raise SimulationError(f"{path}: column {name} not found")
        columns[name] = table[:, header.index(name)]
    return columns
