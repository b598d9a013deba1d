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


# With gmin at 1e-15 the internal nodes of an npn13G2 at femtoamperes are
# close to floating, so an operating point can meet a singular matrix under
# one stepping scheme and not under another, and the runner counts any
# singular matrix as a failure. run_clean tries a deck under these options in
# turn. The last adds 1e-20 S from every node to ground, which moves no
# current that the benches read by more than 1e-19 A.
OPERATING_OPTIONS = ("", "noopiter gminsteps=20", "noopiter", "rshunt=1e20")


class SimulationError(RuntimeError):
    pass


def run(deck, folder, timeout=600):
    """Write deck into folder, run ngspice there and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or FATAL.search(log):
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


def run_clean(deck, folder, timeout=600):
    """Run a deck with the first operating-point options that give a clean log."""
    title, rest = deck.split("\n", 1)
    failures = []
    for options in OPERATING_OPTIONS:
        text = f"{title}\n.option {options}\n{rest}" if options else deck
        try:
            return run(text, folder, timeout)
        except SimulationError as error:
            failures.append(f"[{options or 'defaults'}] {error}")
    raise SimulationError("; ".join(failures))
