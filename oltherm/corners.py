"""Corners: the fixed ones of the locked limits file and the two at the shared found supply."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/oltherm.limits.toml")
FOUND_SUPPLY = Path("signoff/found_supply.toml")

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


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run from the project root")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not TOML ({error})") from None
    try:
        return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in data.get("corner", [])]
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


def all_corners(limits=LIMITS, found=FOUND_SUPPLY):
    return fixed_corners(limits) + found_corners(found)


def select(corners, names):
    if not names:
        return corners
    known = {c.name: c for c in corners}
    missing = [n for n in names if n not in known]
    if missing:
        raise KeyError(f"unknown corner {', '.join(missing)}; known: {', '.join(known)}")
    return [known[n] for n in names]
