# ==============================================================================
# ngspice.py : one batch ngspice run in its own folder
# ==============================================================================
"""Run a deck in a folder of its own and read the 'name = value' lines back."""

import os
import re
import subprocess
from pathlib import Path

from . import kit

VALUE = re.compile(r"^\s*([@A-Za-z_][\w()\[\].#:]*)\s*=\s*(\S+)(?:\s+(?:at|from|to|targ|trig)=.*)?\s*$")
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|singular matrix", re.M)
SINGULAR = re.compile(r"singular matrix")
STEPPING = re.compile(r"^\s*(Warning|Note): .*stepping (completed|failed)", re.M | re.I)


# With gmin at 1e-15 the internal nodes of an npn13G2 at femtoamperes are
# close to floating, so an operating point can meet a singular matrix under
# one stepping scheme and not under another, and the runner counts any
# singular matrix as a failure. run_clean tries a deck under these options in
# turn. The last adds 1e-20 S from every node to ground, which moves no
# current that the benches read by more than 1e-19 A.
OPERATING_OPTIONS = ("", "noopiter gminsteps=20", "noopiter", "rshunt=1e20")


class SimulationError(RuntimeError):
    pass


def failed(log, recovered=False):
    """Whether a log shows a failed run. With recovered, a singular matrix met while
    stepping to the operating point is allowed when the last stepping completed."""
    if not recovered:
        return bool(FATAL.search(log))
    if FATAL.search(SINGULAR.sub("", log)):
        return True
    singular = [match.start() for match in SINGULAR.finditer(log)]
    if not singular:
        return False
    outcomes = [(match.start(), match[2].lower()) for match in STEPPING.finditer(log)]
    return not outcomes or outcomes[-1][1] != "completed" or outcomes[-1][0] < singular[-1]


def run(deck, folder, timeout=600, recovered=False):
    """Write deck into folder, run ngspice there and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice had not finished in {folder} after {timeout} s, so the run was stopped") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or failed(log, recovered):
        raise SimulationError(f"ngspice failed in {folder}: see run.log")
    return log


def values(log):
    """{name: float} of every 'name = number' line; a name printed twice keeps its last value."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return found


def run_clean(deck, folder, timeout=600, recovered=False):
    """Run a deck with the first operating-point options that give a clean log."""
    title, rest = deck.split("\n", 1)
    failures = []
    for options in OPERATING_OPTIONS:
        text = f"{title}\n.option {options}\n{rest}" if options else deck
        try:
            return run(text, folder, timeout, recovered)
        except SimulationError as error:
            failures.append(f"[{options or 'defaults'}] {error}")
    raise SimulationError("; ".join(failures))
