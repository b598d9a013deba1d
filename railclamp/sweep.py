# ==============================================================================
# sweep.py : sweep runs through signoff sim and their figures
# ==============================================================================
"""Runs a sweep bench through signoff sim and reads its figures back.

signoff prints one line a run, 'BENCH CORNER[ NAME=VALUE]: figure=value, ...',
with five significant digits. The sweeps take their figures from those lines
and their waveforms from the tables that a deck writes into its run folder."""

import csv
import math
import re
import subprocess
from pathlib import Path

from . import measure

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?: (?P<name>\w+)=(?P<value>\S+))?: (?P<figures>.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
CORNERS = ["typ_1p20V_27C", "slow_1p08V_m40C", "fast_1p32V_125C"]

# The npn13G2 card's Vce range ends at 2.0 V and the card has no
# collector-base breakdown, so a DC rail above it is an artefact of the card.
CARD_VCE_MAX_V = 2.0


class SweepError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SweepError(f"{what} is {value}")
    return value


def card_range(rails):
    """'beyond' where any DC rail voltage passes the card's Vce range, else 'within'."""
    rails = [number(str(rail), "a DC rail") for rail in rails]
    if not rails:
        raise SweepError("no DC rail figure to judge")
    return "beyond" if max(rails) > CARD_VCE_MAX_V else "within"


def summaries(text, bench, expected):
    """{(corner, point): {figure: value}} of the bench's lines in signoff's output.

    point is the swept value, or None without --at. A run that signoff reports
    as failed is left out, and every other run must print every expected
    figure once."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        if match["figures"].startswith("ngspice:"):
            continue
        point = None if match["name"] is None else number(match["value"], match["name"])
        key = (match["corner"], point)
        if key in found:
            raise SweepError(f"{bench} at {key} is printed twice")
        figures = {}
        for field in match["figures"].split(","):
            pair = FIGURE.match(field.strip())
            if not pair:
                raise SweepError(f"{bench} at {key}: unreadable field {field.strip()!r}")
            figures[pair[1]] = number(pair[2], pair[1])
        missing = [name for name in expected if name not in figures]
        if missing:
            raise SweepError(f"{bench} at {key} lacks {', '.join(missing)}")
        found[key] = figures
    if not found:
        raise SweepError(f"no run of {bench} in the output")
    return found


def complete(found, corners, points=(None,)):
    """Refuse a sweep with a run missing, since signoff goes on past a failed run."""
    missing = [(corner, point) for corner in corners for point in points if (corner, point) not in found]
    if missing:
        raise SweepError("no figures for " + ", ".join(f"{corner} {point}" for corner, point in missing))
    return found


def columns(text, scale):
    """Columns of a wrdata table written with wr_vecnames and wr_singlescale,
    whose first column is the scale (time, v-sweep). The rows come back in
    rising order of the scale, which must be strictly monotonic."""
    try:
        found = measure.wrdata_columns(text, scale)
    except measure.MeasureError as error:
        raise SweepError(str(error)) from None
    if len(found[scale]) > 1 and found[scale][1] < found[scale][0]:
        found = {name: values[::-1] for name, values in found.items()}
    if any(later <= earlier for earlier, later in zip(found[scale], found[scale][1:])):
        raise SweepError(f"{scale} is not monotonic")
    return found


def simulate(config, benches, corners, out, at=None, jobs=2, schematic=False, reuse=False):
    """signoff sim of some benches at some corners; its output is kept beside
    the run folder, which signoff empties first. reuse reads the output of
    the last run again."""
    if reuse:
        return Path(f"{out}.log").read_text()
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    if at:
        command += ["--at", at]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, capture_output=True, text=True)
    text = done.stdout + done.stderr
    Path(f"{out}.log").write_text(text)
    if done.returncode != 0:
        raise SweepError(f"signoff sim exited with {done.returncode}; see {out}.log")
    return text


def run_folder(out, bench, corner, name=None, value=None):
    """The run folder of one run, as signoff names it."""
    leaf = corner if name is None else f"{corner}_{name}_{value}"
    folder = Path(out) / "spec" / bench / leaf
    if not folder.is_dir():
        raise SweepError(f"no run folder {folder}")
    return folder


def corner_rows(config, bench, figures, out, jobs=2, schematic=False):
    """One row a corner of a bench's figures, from one run at each corner."""
    text = simulate(config, [bench], CORNERS, out, jobs=jobs, schematic=schematic)
    found = complete(summaries(text, bench, figures), CORNERS)
    return [{"corner": corner, **{name: f"{found[(corner, None)][name]:.5g}" for name in figures}}
            for corner in CORNERS]


def write_table(path, note, rows):
    """A CSV of rows under one comment line that names its generator."""
    if not rows:
        raise ValueError(f"no rows for {path}")
    with Path(path).open("w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
