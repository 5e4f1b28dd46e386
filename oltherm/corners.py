"""Corners of the specification, read from the locked limits file."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/oltherm.limits.toml")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def fixed_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run from the project root")
    data = tomllib.loads(path.read_text())
    corners = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in data.get("corner", [])]
    if not corners:
        raise ValueError(f"{path} names no corner")
    return corners


def select(corners, names):
    if not names:
        return corners
    known = {c.name: c for c in corners}
    missing = [n for n in names if n not in known]
    if missing:
        raise KeyError(f"unknown corner {', '.join(missing)}; known: {', '.join(known)}")
    return [known[n] for n in names]
