"""Delay and transition tables of an arc, and the cubic interpolation of the supply and temperature tables."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RectBivariateSpline

# Between 1 fF and 23.4 fF the output transition bends: on the kit's index, linear interpolation
# put CLK to Q_N fall at 1.5 V, 25 C, 12.2 fF 7 % below ngspice. Two loads there hold the midpoints.
ADDED_LOADS = (0.005, 0.012)
DRIVE_1_LARGEST_LOAD = 0.3

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# each transition goes with the delay of the same output edge
PAIRS = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
EDGE_QUANTITIES = {"rise": PAIRS[0], "fall": PAIRS[1]}


@dataclass
class ArcTable:
    """The delay and transition of each output edge that an arc has: both, or one for a clear or preset."""

    index_1: tuple  # input slew, ns
    index_2: tuple  # load, pF
    values: dict  # quantity -> 2-D array [slew][load], ns

    @property
    def edges(self):
        return tuple(edge for edge, (delay, _) in EDGE_QUANTITIES.items() if delay in self.values)

    @property
    def quantities(self):
        return tuple(name for name in QUANTITIES if name in self.values)

    def check(self):
        shape = (len(self.index_1), len(self.index_2))
        unknown = sorted(set(self.values) - set(QUANTITIES))
        if unknown:
            raise ValueError(f"table has unknown quantities {unknown}")
        if not self.values:
            raise ValueError("table has no quantity")
        for delay, transition in PAIRS:
            if (delay in self.values) != (transition in self.values):
                raise ValueError(f"table has one of {delay} and {transition} without the other")
        for name in self.quantities:
            array = np.asarray(self.values[name], dtype=float)
            if array.shape != shape:
                raise ValueError(f"{name} is {array.shape}, index is {shape}")
            if not np.all(np.isfinite(array)) or np.any(array <= 0):
                raise ValueError(f"{name} holds a value that is not a positive number")
        return self

    def to_json(self):
        return {
            "index_1": list(self.index_1),
            "index_2": list(self.index_2),
            **{name: np.asarray(self.values[name]).tolist() for name in self.quantities},
        }

    @classmethod
    def from_json(cls, data):
        return cls(
            tuple(data["index_1"]),
            tuple(data["index_2"]),
            {name: np.asarray(data[name], dtype=float) for name in QUANTITIES if name in data},
        ).check()


def table_index(kit_index):
    """The kit's slew and load index with the added loads, so that every kit entry is measured.

    The added loads are given for the drive-1 index and scale with the cell's largest load.
    """
    slews, loads = kit_index
    scale = loads[-1] / DRIVE_1_LARGEST_LOAD
    added = {round(load * scale, 6) for load in ADDED_LOADS}
    return tuple(slews), tuple(sorted(set(loads) | added))


class GridCubic:
    """Cubic interpolation in both axes of a table on a rectangular grid, through every entry.

    The Id table is given as ln|Id| and the delay table as the delay itself. A point outside the
    grid raises, because the tables are never extrapolated.
    """

    def __init__(self, axis_1, axis_2, values):
        self.axis_1 = np.asarray(axis_1, dtype=float)
        self.axis_2 = np.asarray(axis_2, dtype=float)
        values = np.asarray(values, dtype=float)
        for name, axis in (("axis 1", self.axis_1), ("axis 2", self.axis_2)):
            if axis.ndim != 1 or len(axis) < 4:
                raise ValueError(f"{name} needs at least 4 points for a cubic, has {axis.size}")
            if not np.all(np.diff(axis) > 0):
                raise ValueError(f"{name} is not strictly increasing")
        if values.shape != (len(self.axis_1), len(self.axis_2)):
            raise ValueError(f"values are {values.shape}, axes are {len(self.axis_1)} by {len(self.axis_2)}")
        if not np.all(np.isfinite(values)):
            raise ValueError("table holds a value that is not finite")
        self._spline = RectBivariateSpline(self.axis_1, self.axis_2, values, kx=3, ky=3, s=0)

    def __call__(self, x, y):
        for name, axis, value in (("axis 1", self.axis_1, x), ("axis 2", self.axis_2, y)):
            if not axis[0] <= value <= axis[-1]:
                raise ValueError(f"{value:g} lies outside {name}, {axis[0]:g} to {axis[-1]:g}")
        return float(self._spline(x, y)[0, 0])
