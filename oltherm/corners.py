"""Corners: the fixed ones of the locked limits file, the two at the shared found supply and the extracted ones.

A corner carries the netlist that its benches include: the kit's plain netlist, or the extracted one
that `oltherm extract` writes for each cell from the kit's layout.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/oltherm.limits.toml")
FOUND_SUPPLY = Path("signoff/found_supply.toml")
# the locked files of the extracted corners: the CI sample's corner, then the full library's second one
EXTRACTED_LIMITS = (Path("signoff/oltherm_pex.limits.toml"), Path("signoff/oltherm_pex_full.limits.toml"))

PLAIN = "plain"
EXTRACTED = "extracted"
NETLISTS = (PLAIN, EXTRACTED)
# The CI sample's corners: the two that the kit comparison needs, the cold one, the found-supply pair
# and the extracted one. The other fixed corners are built by a full run only.
SAMPLE_CORNERS = {
    "ci": ("tt_1p20V_m40C", "tt_1p20V_25C", "tt_1p50V_25C", "tt_ztc_25C", "tt_ztc_125C", "tt_1p20V_25C_pex"),
}

# the found-supply corners keep these names whatever the supply, so that none collides with a fixed one
FOUND_NAMES = {25.0: "tt_ztc_25C", 125.0: "tt_ztc_125C"}
FOUND_PROCESS = "tt"


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    netlist: str = PLAIN

    @property
    def extracted(self):
        return self.netlist == EXTRACTED

    def conditions(self):
        """What a stage's file made at this corner records, and what a reader of it compares."""
        return {"process": self.process, "vdd": self.vdd, "temp": self.temp, "netlist": self.netlist}


def _read(path, netlist=PLAIN):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run from the project root")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not TOML ({error})") from None
    try:
        return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]), netlist) for c in data.get("corner", [])]
    except (KeyError, TypeError, ValueError) as error:
        raise CornerError(f"{path}: a corner lacks name, process, vdd or temp ({error})") from None


def fixed_corners(path=LIMITS):
    corners = _read(path)
    if not corners:
        raise CornerError(f"{path} names no corner")
    return corners


def found_pair(vdd):
    """The two found-supply corners at one supply."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise CornerError(f"found supply {vdd!r} is not a positive number")
    return [Corner(name, FOUND_PROCESS, vdd, temp) for temp, name in FOUND_NAMES.items()]


def found_corners(path=FOUND_SUPPLY):
    """The found-supply corners of the generated file, which must be exactly the pair at one supply."""
    corners = _read(path)
    if len(corners) != 2:
        raise CornerError(f"{path} holds {len(corners)} corners, not the pair {', '.join(FOUND_NAMES.values())}")
    expected = found_pair(corners[0].vdd)
    if sorted(corners, key=lambda c: c.name) != sorted(expected, key=lambda c: c.name):
        raise CornerError(f"{path}: the corners are not {', '.join(FOUND_NAMES.values())} at one supply with process tt")
    return expected


def extracted_corners(paths=EXTRACTED_LIMITS):
    """The corners of the extracted netlists, in the order of the locked files."""
    corners = [corner for path in paths for corner in _read(path, EXTRACTED)]
    if not corners:
        raise CornerError(f"{', '.join(map(str, paths))} name no corner")
    return corners


def plain_corners(limits=LIMITS, found=FOUND_SUPPLY):
    return fixed_corners(limits) + found_corners(found)


def all_corners(limits=LIMITS, found=FOUND_SUPPLY, extracted=EXTRACTED_LIMITS):
    corners = plain_corners(limits, found) + extracted_corners(extracted)
    names = [c.name for c in corners]
    repeated = sorted({n for n in names if names.count(n) > 1})
    if repeated:
        raise CornerError(f"corner {', '.join(repeated)} is named twice")
    return corners


def sample_corners(sample, corners):
    """The corners of a run: every corner, or a sample's own, in the order of corners."""
    if sample is None:
        return corners
    if sample not in SAMPLE_CORNERS:
        raise CornerError(f"unknown sample {sample}; known: {', '.join(SAMPLE_CORNERS)}")
    chosen = SAMPLE_CORNERS[sample]
    missing = [name for name in chosen if name not in {c.name for c in corners}]
    if missing:
        raise CornerError(f"sample {sample} names corner {', '.join(missing)}, which no limits file holds")
    return [c for c in corners if c.name in chosen]

