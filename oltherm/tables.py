"""Delay and transition tables of an arc, and the choice of the slowest side state."""

from dataclasses import dataclass

import numpy as np

# Between 1 fF and 23.4 fF the output transition bends: on the kit's index, linear interpolation
# put CLK to Q_N fall at 1.5 V, 25 C, 12.2 fF 7 % below ngspice. Two loads there hold the midpoints.
ADDED_LOADS = (0.005, 0.012)

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# each transition goes with the delay of the same output edge
PAIRS = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))


@dataclass
class ArcTable:
    index_1: tuple  # input slew, ns
    index_2: tuple  # load, pF
    values: dict  # quantity -> 2-D array [slew][load], ns

    def check(self):
        shape = (len(self.index_1), len(self.index_2))
        for name in QUANTITIES:
            if name not in self.values:
                raise ValueError(f"table has no {name}")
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
            **{name: np.asarray(self.values[name]).tolist() for name in QUANTITIES},
        }

    @classmethod
    def from_json(cls, data):
        return cls(
            tuple(data["index_1"]),
            tuple(data["index_2"]),
            {name: np.asarray(data[name], dtype=float) for name in QUANTITIES},
        ).check()


def table_index(kit_index):
    """The kit's slew and load index with the added loads, so that every kit entry is measured."""
    slews, loads = kit_index
    return tuple(slews), tuple(sorted(set(loads) | set(ADDED_LOADS)))


def slowest(tables):
    """Per entry and output edge, the side state with the larger delay, and its transition."""
    if not tables:
        raise ValueError("no side state to choose from")
    first = tables[0]
    for table in tables[1:]:
        if table.index_1 != first.index_1 or table.index_2 != first.index_2:
            raise ValueError("side states were measured on different indices")
    values = {}
    for delay, transition in PAIRS:
        delays = np.stack([np.asarray(t.values[delay], dtype=float) for t in tables])
        transitions = np.stack([np.asarray(t.values[transition], dtype=float) for t in tables])
        pick = np.argmax(delays, axis=0)
        values[delay] = np.take_along_axis(delays, pick[None], axis=0)[0]
        values[transition] = np.take_along_axis(transitions, pick[None], axis=0)[0]
    return ArcTable(first.index_1, first.index_2, values).check()
