"""The cell table: pins, state group, arcs and the benches that measure them.

A bench is a sequence of input edges. Each edge starts after the previous one has finished its ramp
and a gap: a settle gap where an output switches, else a short gap that covers set-up and hold. The
deck template renders the sequence as PWL sources and the measurement reads the same sequence, so the
two cannot drift apart. Measured edges ramp at the table's slew, all others at the reference slew.
Where one arc could be measured under several side states, each is listed and the slowest is written.
"""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Edge:
    pin: str
    level: int
    # an output may switch after this edge, so a settle gap follows
    settle: bool = False


@dataclass(frozen=True)
class Bench:
    name: str
    cell: str
    related: str
    output: str | None
    initial: dict
    edges: tuple
    # (index into edges, output direction) for each delay, or input edge for capacitance
    measured: tuple
    # every output of the cell, open or loaded, for the settle check
    outputs: tuple
    # outputs must be settled before each edge from this index on, and at the end
    check_from: int = 0

    def ramp_of(self, index):
        return "tramp" if any(index == i for i, _ in self.measured) else "tfix"

    def settles_after(self, index):
        return self.edges[index].settle or self.ramp_of(index) == "tramp"


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    # one bench a side state; the slowest is written
    benches: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    clock_pins: tuple
    state: tuple
    functions: dict
    arcs: tuple
    # (pin, related pin) of the clock-to-Q arc whose reference-point delay gives the cell's supply
    clock_to_q: tuple
    capacitance_benches: dict = field(default_factory=dict)

    def reference_arc(self):
        pin, related = self.clock_to_q
        found = [arc for arc in self.arcs if (arc.pin, arc.related_pin) == (pin, related)]
        if len(found) != 1:
            raise ValueError(f"{self.name}: {len(found)} arcs from {related} to {pin}, not one")
        return found[0]

    def benches(self):
        seen = {}
        for arc in self.arcs:
            for bench in arc.benches:
                seen[bench.name] = bench
        for bench in self.capacitance_benches.values():
            seen[bench.name] = bench
        return list(seen.values())


def capacitance_bench(cell, pin, held, outputs, prelude=()):
    """The pin alone rises and falls; the other inputs hold the given levels.

    A prelude of edges puts a cell without reset into a known state first.
    """
    initial = dict(held, **{pin: 0})
    edges = tuple(prelude) + (Edge(pin, 1), Edge(pin, 0))
    return Bench(
        name=f"{cell}.cap.{pin}",
        cell=cell,
        related=pin,
        output=None,
        initial=initial,
        edges=edges,
        measured=((len(edges) - 2, "rise"), (len(edges) - 1, "fall")),
        outputs=outputs,
        check_from=len(prelude),
    )


# store 0 in a latch: a gate pulse with D low
_STORE_ZERO = (Edge("GATE", 1, settle=True), Edge("GATE", 0))


# sg13g2_dfrbp_1: reset from time zero, D high before the first clock and low before the second

def _flop_clock_to_q(cell, output, inverted):
    rise, fall = ("fall", "rise") if inverted else ("rise", "fall")
    return Bench(
        name=f"{cell}.clk_to_{output.lower()}",
        cell=cell,
        related="CLK",
        output=output,
        initial={"CLK": 0, "D": 0, "RESET_B": 0},
        edges=(
            Edge("RESET_B", 1),
            Edge("D", 1),
            Edge("CLK", 1),
            Edge("CLK", 0),
            Edge("D", 0),
            Edge("CLK", 1),
        ),
        measured=((2, rise), (5, fall)),
        outputs=("Q", "Q_N"),
    )


DFRBP_1 = Cell(
    name="sg13g2_dfrbp_1",
    inputs=("CLK", "D", "RESET_B"),
    outputs=("Q", "Q_N"),
    clock_pins=("CLK",),
    state=("ff", ("IQ", "IQN"), {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}),
    functions={"Q": "IQ", "Q_N": "IQN"},
    arcs=(
        Arc("Q", "CLK", "rising_edge", "non_unate", (_flop_clock_to_q("sg13g2_dfrbp_1", "Q", False),)),
        Arc("Q_N", "CLK", "rising_edge", "non_unate", (_flop_clock_to_q("sg13g2_dfrbp_1", "Q_N", True),)),
    ),
    clock_to_q=("Q", "CLK"),
    capacitance_benches={
        "CLK": capacitance_bench("sg13g2_dfrbp_1", "CLK", {"D": 0, "RESET_B": 1}, ("Q", "Q_N")),
        "D": capacitance_bench("sg13g2_dfrbp_1", "D", {"CLK": 0, "RESET_B": 1}, ("Q", "Q_N")),
        "RESET_B": capacitance_bench("sg13g2_dfrbp_1", "RESET_B", {"CLK": 0, "D": 0}, ("Q", "Q_N")),
    },
)


# sg13g2_dlhq_1 has no reset: a gate pulse with D low stores 0 before anything is measured

def _latch_gate_to_q(cell):
    return Bench(
        name=f"{cell}.gate_to_q",
        cell=cell,
        related="GATE",
        output="Q",
        initial={"GATE": 0, "D": 0},
        edges=_STORE_ZERO + (
            Edge("D", 1),
            Edge("GATE", 1),
            Edge("GATE", 0),
            Edge("D", 0),
            Edge("GATE", 1),
        ),
        measured=((3, "rise"), (6, "fall")),
        outputs=("Q",),
        check_from=2,
    )


def _latch_data_to_q(cell):
    return Bench(
        name=f"{cell}.d_to_q",
        cell=cell,
        related="D",
        output="Q",
        initial={"GATE": 0, "D": 0},
        edges=(
            Edge("GATE", 1, settle=True),
            Edge("D", 1),
            Edge("D", 0),
        ),
        measured=((1, "rise"), (2, "fall")),
        outputs=("Q",),
        check_from=1,
    )


DLHQ_1 = Cell(
    name="sg13g2_dlhq_1",
    inputs=("D", "GATE"),
    outputs=("Q",),
    clock_pins=("GATE",),
    state=("latch", ("IQ", "IQN"), {"enable": "GATE", "data_in": "D"}),
    functions={"Q": "IQ"},
    arcs=(
        Arc("Q", "GATE", "rising_edge", "non_unate", (_latch_gate_to_q("sg13g2_dlhq_1"),)),
        Arc("Q", "D", "combinational", "positive_unate", (_latch_data_to_q("sg13g2_dlhq_1"),)),
    ),
    clock_to_q=("Q", "GATE"),
    capacitance_benches={
        "D": capacitance_bench("sg13g2_dlhq_1", "D", {"GATE": 0}, ("Q",), _STORE_ZERO),
        "GATE": capacitance_bench("sg13g2_dlhq_1", "GATE", {"D": 0}, ("Q",), _STORE_ZERO),
    },
)


CELLS = {cell.name: cell for cell in (DFRBP_1, DLHQ_1)}

SAMPLES = {
    "ci": ("sg13g2_dfrbp_1", "sg13g2_dlhq_1"),
}


def sample_cells(sample):
    if sample is None:
        return list(CELLS)
    if sample not in SAMPLES:
        raise KeyError(f"unknown sample {sample!r}; known: {', '.join(SAMPLES)}")
    return list(SAMPLES[sample])
