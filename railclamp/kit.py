# ==============================================================================
# kit.py : corners and model headers for standalone runs
# ==============================================================================
"""The corners of the locked limits, and the lines that load the kit at one.

The tables and the design map run ngspice outside signoff, so they load the
same corner libraries that signoff loads for the benches."""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "railclamp.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    found = {}
    for entry in table["corner"]:
        fields = {key: entry[key] for key in ("process", "vdd", "temp", "res", "cap", "hbt") if key in entry}
        found[entry["name"]] = Corner(entry["name"], **fields)
    return found


def corner(name):
    found = corners()
    if name not in found:
        raise KeyError(f"no corner {name!r}; the limits name {', '.join(found)}")
    return found[name]


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise RuntimeError(f"no ngspice models in {folder}")
    return folder


def header(point, temp=None):
    """Model and temperature lines for one corner; temp overrides the corner's.

    The diode corner library already includes the ESD diodes of sg13g2_esd.lib."""
    folder = models_folder()
    diode = point.process if point.process in ("ss", "ff") else "tt"
    lines = [
        f".lib {folder}/cornerMOSlv.lib mos_{point.process}",
        f".lib {folder}/cornerMOShv.lib mos_{point.process}",
        f".lib {folder}/cornerRES.lib res_{point.res}",
        f".lib {folder}/cornerCAP.lib cap_{point.cap}",
        f".lib {folder}/cornerHBT.lib hbt_{point.hbt}",
        f".lib {folder}/cornerDIO.lib dio_{diode}",
        f".include {folder}/sg13g2_bondpad.lib",
    ]
    lines += [f".temp {point.temp if temp is None else temp}", f".param vdd={point.vdd}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    """The start-up file for one ngspice run: one thread and the kit's OSDI models."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    return "\n".join(lines) + "\n"
