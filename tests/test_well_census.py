# ==============================================================================
# test_well_census.py : one junction of each n-well in every deck
# ==============================================================================

import re
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from railclamp import kit, model_bench, unit_bench  # noqa: E402
from railclamp.design import DESIGN  # noqa: E402
from scripts import design_map  # noqa: E402

CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"
WELLS = ("xclamp_well", "xtest_well")


# ------------------------------------------------------------------------------
# Hierarchy walk
# ------------------------------------------------------------------------------
# The leaves' extractions hold no junction, so the committed cells stand in
# for the netlists that signoff supplies.

def logical(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def split(text):
    """(subcircuits {name: lines}, top-level lines) of one netlist text."""
    cells, top, inside = {}, [], None
    for line in logical(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower()
            cells[inside] = []
        elif keyword == ".ends":
            inside = None
        elif inside is not None:
            cells[inside].append(line)
        else:
            top.append(line)
    return cells, top


def model_of(words):
    return [word for word in words[1:] if "=" not in word][-1].lower()


def junctions(lines, library, path=""):
    """Instance path of every ddnwpsub under the x lines given."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        model = model_of(words)
        name = f"{path}.{words[0].lower()}" if path else words[0].lower()
        if model == "ddnwpsub":
            found.append(name)
        elif model in library:
            found += junctions(library[model], library, name)
    return found


def census(deck, folder=BENCHES):
    """Counter of the junctions' own names in a deck, with the cells it includes and the committed leaves."""
    library = {}
    for path in sorted(CELLS.glob("*.spice")):
        library.update(split(path.read_text())[0])
    for included in re.findall(r"(?mi)^\.include\s+(\S+)", deck):
        path = (folder / included).resolve()
        if path.is_file() and path.suffix == ".spice":
            library.update(split(path.read_text())[0])
    cells, top = split(deck)
    library.update(cells)
    macros = sum(1 for line in top if line.lower().startswith("x") and model_of(line.split()).startswith("railclamp")
                 and not model_of(line.split()).startswith("railclamp_wells"))
    return Counter(name.rsplit(".", 1)[-1] for name in junctions(top, library)), macros


def assert_one_of_each(deck, folder=BENCHES):
    found, macros = census(deck, folder)
    expected = max(macros, 1)
    assert found == Counter({well: expected for well in WELLS}), found


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

MACRO_DECKS = sorted(path.name for path in BENCHES.glob("*.sp")
                     if re.search(r"(?mi)^x\S+\s.*\s(railclamp|clamp_core)\s*$", path.read_text()))


def test_every_macro_deck_is_found():
    assert {"pulse.sp", "leakage.sp", "ramp.sp", "rfpulse.sp", "core_leakage.sp", "assembly_pulse.sp",
            "assembly_leakage.sp"} <= set(MACRO_DECKS)


@pytest.mark.parametrize("name", MACRO_DECKS)
def test_bench_deck_holds_one_junction_of_each_well(name):
    assert_one_of_each((BENCHES / name).read_text())


@pytest.mark.parametrize("tag", [None, *model_bench.OFF_DESIGN_R])
def test_model_macro_deck_holds_one_junction_of_each_well(tag):
    assert_one_of_each(model_bench.macro_deck(Path("/nonexistent/header.lib"), Path("/nonexistent/netlist.spice"), tag))


def test_unit_share_deck_holds_one_junction_of_each_well():
    deck = unit_bench.deck(Path("/nonexistent/header.lib"), Path("/nonexistent/netlist.spice"), ["x1", "x2"], "x9",
                           unit_bench.PULSE_DECK.read_text())
    assert_one_of_each(deck)


@pytest.mark.parametrize("make", [design_map.operating_deck, design_map.ramp_deck])
def test_map_deck_holds_one_junction_of_each_well(make, monkeypatch):
    monkeypatch.setattr(kit, "header", lambda point, temp=None: "")
    text = design_map.macro(DESIGN["n"], DESIGN["r_ohm"], DESIGN["ra_ohm"], "nwell")
    point = kit.Corner("fast", "ff", 1.32, 125)
    deck = make(text, point, DESIGN["n"]) if make is design_map.operating_deck else make(text, point)
    assert_one_of_each(deck)


# ------------------------------------------------------------------------------
# The census itself
# ------------------------------------------------------------------------------

def test_a_deck_with_the_wells_twice_fails():
    deck = (BENCHES / "pulse.sp").read_text().replace("xwells vdd vss railclamp_wells",
                                                      "xwells vdd vss railclamp_wells\nxagain vdd vss railclamp_wells")
    with pytest.raises(AssertionError):
        assert_one_of_each(deck)


def test_a_deck_without_the_wells_fails():
    deck = (BENCHES / "pulse.sp").read_text().replace("xwells vdd vss railclamp_wells", "")
    with pytest.raises(AssertionError):
        assert_one_of_each(deck)
