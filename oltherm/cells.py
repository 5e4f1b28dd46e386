"""The cell table: pins, state group, arcs and the benches that measure them.

A bench is a sequence of input edges. Each edge starts after the previous one has finished its ramp
and a gap: a settle gap where an output switches, else a short gap that covers set-up and hold. The
deck template renders the sequence as PWL sources and the measurement reads the same sequence, so the
two cannot drift apart. Measured edges ramp at the table's slew, all others at the reference slew.
Where one arc is measured under several side states, each state is a bench with its own `when`, and
each is written as a timing group of its own, so that every table comes from one state.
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
    # the side state as a Liberty condition on the inputs, where the arc has several
    when: str | None = None

    def ramp_of(self, index):
        return "tramp" if any(index == i for i, _ in self.measured) else "tfix"

    def settles_after(self, index):
        return self.edges[index].settle or self.ramp_of(index) == "tramp"

    @property
    def drive(self):
        return output_drive(self.cell)


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    # one bench a side state, each with its own when
    benches: tuple

    def __post_init__(self):
        conditions = [bench.when for bench in self.benches]
        if len(conditions) > 1 and (None in conditions or len(set(conditions)) != len(conditions)):
            raise ValueError(f"arc {self.related_pin} to {self.pin}: side states need distinct conditions, not {conditions}")
        if len(conditions) == 1 and conditions[0] is not None:
            raise ValueError(f"arc {self.related_pin} to {self.pin}: a lone bench has no side state to name")

    def edges(self):
        """The output edges that the arc's benches measure, which every side state must share."""
        found = {tuple(d for d in ("rise", "fall") if any(d == m for _, m in b.measured)) for b in self.benches}
        if len(found) != 1 or not next(iter(found)):
            raise ValueError(f"arc {self.related_pin} to {self.pin}: side states measure different edges {sorted(found)}")
        return next(iter(found))


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    clock_pins: tuple
    # (group, names, attributes) of the Liberty state group: ff, latch or statetable
    state: tuple
    functions: dict
    arcs: tuple
    # (pin, related pin) of the clock-to-Q arc whose reference-point delay gives the cell's supply
    clock_to_q: tuple
    capacitance_benches: dict = field(default_factory=dict)
    # further Liberty attributes of the cell and of its pins, as written
    attributes: dict = field(default_factory=dict)
    pin_attributes: dict = field(default_factory=dict)
    internal_pins: tuple = ()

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


def capacitance_benches(cell, levels, outputs, preludes=None, reset=None, asynchronous=()):
    """One capacitance bench for each pin of levels; every other pin holds its level there.

    With a reset pin named, the bench of every pin but the asynchronous ones starts with the reset
    low and releases it first, because a flip-flop started with its reset released can come up with
    an output between the rails.
    """
    preludes = dict(preludes or {})
    benches = {}
    for pin in levels:
        held = {p: v for p, v in levels.items() if p != pin}
        prelude = preludes.get(pin, ())
        if reset and pin != reset and pin not in asynchronous:
            held[reset] = 0
            prelude = (Edge(reset, 1),) + tuple(prelude)
        benches[pin] = capacitance_bench(cell, pin, held, outputs, prelude)
    return benches


# flip-flops: reset from time zero, the data input high before the first clock and low before the second

def _flop_clock_to_q(cell, output, inverted, outputs, data="D", held=None, suffix="", when=None):
    rise, fall = ("fall", "rise") if inverted else ("rise", "fall")
    return Bench(
        name=f"{cell}.clk_to_{output.lower()}{suffix}",
        cell=cell,
        related="CLK",
        output=output,
        initial={"CLK": 0, "D": 0, "RESET_B": 0, **(held or {})},
        edges=(
            Edge("RESET_B", 1),
            Edge(data, 1),
            Edge("CLK", 1),
            Edge("CLK", 0),
            Edge(data, 0),
            Edge("CLK", 1),
        ),
        measured=((2, rise), (5, fall)),
        outputs=outputs,
        when=when,
    )


def _flop_reset(cell, output, clock, outputs, held=None):
    """RESET_B falls while Q is high and CLK rests at the given level: Q falls and Q_N rises.

    With CLK low D stays high, the level that the reset must overcome in the master latch, which is
    open then. With CLK high D falls after the clock edge, because on the extracted netlists of
    sg13g2_dfrbp_1 and sg13g2_dfrbpq_2 a low D made the reset 1 % to 9 % slower than a high one.
    """
    edges = [Edge("RESET_B", 1), Edge("D", 1), Edge("CLK", 1, settle=True)]
    edges.append(Edge("CLK", 0) if clock == 0 else Edge("D", 0))
    edges.append(Edge("RESET_B", 0))
    return Bench(
        name=f"{cell}.reset_b_to_{output.lower()}.clk{clock}",
        cell=cell,
        related="RESET_B",
        output=output,
        initial={"CLK": 0, "D": 0, "RESET_B": 0, **(held or {})},
        edges=tuple(edges),
        measured=((len(edges) - 1, "fall" if output == "Q" else "rise"),),
        outputs=outputs,
        when="CLK" if clock else "!CLK",
    )


def _flop_set(cell, output, clock, outputs, held):
    """SET_B falls while Q is low and CLK rests at the given level: Q rises and Q_N falls.

    The clock edge stores the low D, the level that the set must overcome in the master latch, which
    is open while CLK is low. With CLK high D then rises, as in the reset benches.
    """
    edges = [Edge("RESET_B", 1), Edge("CLK", 1)]
    edges.append(Edge("CLK", 0) if clock == 0 else Edge("D", 1))
    edges.append(Edge("SET_B", 0))
    return Bench(
        name=f"{cell}.set_b_to_{output.lower()}.clk{clock}",
        cell=cell,
        related="SET_B",
        output=output,
        initial={"CLK": 0, "D": 0, "RESET_B": 0, **held},
        edges=tuple(edges),
        measured=((len(edges) - 1, "rise" if output == "Q" else "fall"),),
        outputs=outputs,
        when="CLK" if clock else "!CLK",
    )


def _reset_arcs(cell, outputs, held=None):
    """RESET_B to each output: Q is cleared (positive unate) and Q_N preset (negative unate)."""
    kinds = {"Q": ("clear", "positive_unate"), "Q_N": ("preset", "negative_unate")}
    return tuple(
        Arc(pin, "RESET_B", *kinds[pin], tuple(_flop_reset(cell, pin, clock, outputs, held) for clock in (0, 1)))
        for pin in outputs
    )


DFRBP_1 = Cell(
    name="sg13g2_dfrbp_1",
    inputs=("CLK", "D", "RESET_B"),
    outputs=("Q", "Q_N"),
    clock_pins=("CLK",),
    state=("ff", ("IQ", "IQN"), {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}),
    functions={"Q": "IQ", "Q_N": "IQN"},
    arcs=(
        Arc("Q", "CLK", "rising_edge", "non_unate", (_flop_clock_to_q("sg13g2_dfrbp_1", "Q", False, ("Q", "Q_N")),)),
        Arc("Q_N", "CLK", "rising_edge", "non_unate", (_flop_clock_to_q("sg13g2_dfrbp_1", "Q_N", True, ("Q", "Q_N")),)),
    )
    + _reset_arcs("sg13g2_dfrbp_1", ("Q", "Q_N")),
    clock_to_q=("Q", "CLK"),
    capacitance_benches=capacitance_benches("sg13g2_dfrbp_1", {"CLK": 0, "D": 0, "RESET_B": 1}, ("Q", "Q_N")),
)


DFRBPQ_2 = Cell(
    name="sg13g2_dfrbpq_2",
    inputs=("CLK", "D", "RESET_B"),
    outputs=("Q",),
    clock_pins=("CLK",),
    state=("ff", ("IQ", "IQN"), {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}),
    functions={"Q": "IQ"},
    arcs=(Arc("Q", "CLK", "rising_edge", "non_unate", (_flop_clock_to_q("sg13g2_dfrbpq_2", "Q", False, ("Q",)),)),)
    + _reset_arcs("sg13g2_dfrbpq_2", ("Q",)),
    clock_to_q=("Q", "CLK"),
    capacitance_benches=capacitance_benches("sg13g2_dfrbpq_2", {"CLK": 0, "D": 0, "RESET_B": 1}, ("Q",)),
)


# sg13g2_sdfbbp_1: the clock-to-Q arcs are measured through D with SCE low and through SCD with SCE
# high, each written under its own when; the asynchronous arcs hold SCE low

_SCAN = "sg13g2_sdfbbp_1"
_SCAN_OUTPUTS = ("Q", "Q_N")
_THROUGH_D = {"SCD": 0, "SCE": 0, "SET_B": 1}
_THROUGH_SCD = {"SCD": 0, "SCE": 1, "SET_B": 1}


def _scan_clock_to_q(output, inverted):
    return (
        _flop_clock_to_q(_SCAN, output, inverted, _SCAN_OUTPUTS, "D", _THROUGH_D, ".d", "!SCE"),
        _flop_clock_to_q(_SCAN, output, inverted, _SCAN_OUTPUTS, "SCD", _THROUGH_SCD, ".scd", "SCE"),
    )


SDFBBP_1 = Cell(
    name=_SCAN,
    inputs=("CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"),
    outputs=_SCAN_OUTPUTS,
    clock_pins=("CLK",),
    # The cell ends with Q high and Q_N low when SET_B and RESET_B are both low.
    state=(
        "ff",
        ("IQ", "IQN"),
        {
            "clocked_on": "CLK",
            "next_state": "(SCE*SCD)+(!SCE*D)",
            "clear": "!RESET_B",
            "preset": "!SET_B",
            "clear_preset_var1": "H",
            "clear_preset_var2": "L",
        },
    ),
    functions={"Q": "IQ", "Q_N": "IQN"},
    arcs=(
        Arc("Q", "CLK", "rising_edge", "non_unate", _scan_clock_to_q("Q", False)),
        Arc("Q_N", "CLK", "rising_edge", "non_unate", _scan_clock_to_q("Q_N", True)),
    )
    + _reset_arcs(_SCAN, _SCAN_OUTPUTS, _THROUGH_D)
    + (
        Arc("Q", "SET_B", "preset", "negative_unate", tuple(_flop_set(_SCAN, "Q", c, _SCAN_OUTPUTS, _THROUGH_D) for c in (0, 1))),
        Arc("Q_N", "SET_B", "clear", "positive_unate", tuple(_flop_set(_SCAN, "Q_N", c, _SCAN_OUTPUTS, _THROUGH_D) for c in (0, 1))),
    ),
    clock_to_q=("Q", "CLK"),
    capacitance_benches=capacitance_benches(
        _SCAN, {"CLK": 0, "D": 0, "RESET_B": 1, "SCD": 0, "SCE": 0, "SET_B": 1}, _SCAN_OUTPUTS, reset="RESET_B", asynchronous=("SET_B",)
    ),
)


# latches

# store 0 in a latch: a gate pulse with D low
_STORE_ZERO = (Edge("GATE", 1, settle=True), Edge("GATE", 0))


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


# sg13g2_dllrq_1 is open while GATE_N is low, and its reset clears it from time zero

_LOW_LATCH = "sg13g2_dllrq_1"
_LOW_LATCH_START = {"GATE_N": 1, "D": 0, "RESET_B": 0}


def _latch_n_gate_to_q():
    return Bench(
        name=f"{_LOW_LATCH}.gate_n_to_q",
        cell=_LOW_LATCH,
        related="GATE_N",
        output="Q",
        initial=_LOW_LATCH_START,
        edges=(
            Edge("RESET_B", 1),
            Edge("D", 1),
            Edge("GATE_N", 0),
            Edge("GATE_N", 1),
            Edge("D", 0),
            Edge("GATE_N", 0),
        ),
        measured=((2, "rise"), (5, "fall")),
        outputs=("Q",),
    )


def _latch_n_data_to_q():
    return Bench(
        name=f"{_LOW_LATCH}.d_to_q",
        cell=_LOW_LATCH,
        related="D",
        output="Q",
        initial=_LOW_LATCH_START,
        edges=(
            Edge("RESET_B", 1),
            Edge("GATE_N", 0, settle=True),
            Edge("D", 1),
            Edge("D", 0),
        ),
        measured=((2, "rise"), (3, "fall")),
        outputs=("Q",),
    )


def _latch_n_reset(gate_n):
    """RESET_B falls while Q is high, with the latch open (GATE_N low, D high) or closed, and then D low."""
    edges = [Edge("RESET_B", 1), Edge("D", 1), Edge("GATE_N", 0, settle=True)]
    if gate_n == 1:
        edges += [Edge("GATE_N", 1), Edge("D", 0)]
    edges.append(Edge("RESET_B", 0))
    return Bench(
        name=f"{_LOW_LATCH}.reset_b_to_q.gate_n{gate_n}",
        cell=_LOW_LATCH,
        related="RESET_B",
        output="Q",
        initial=_LOW_LATCH_START,
        edges=tuple(edges),
        measured=((len(edges) - 1, "fall"),),
        outputs=("Q",),
        when="GATE_N" if gate_n else "!GATE_N",
    )


def _latch_n_reset_release():
    """RESET_B rises while the latch is open with D high, and Q follows D up."""
    return Bench(
        name=f"{_LOW_LATCH}.reset_b_rise_to_q",
        cell=_LOW_LATCH,
        related="RESET_B",
        output="Q",
        initial=_LOW_LATCH_START,
        edges=(Edge("D", 1), Edge("GATE_N", 0, settle=True), Edge("RESET_B", 1)),
        measured=((2, "rise"),),
        outputs=("Q",),
    )


DLLRQ_1 = Cell(
    name=_LOW_LATCH,
    inputs=("D", "GATE_N", "RESET_B"),
    outputs=("Q",),
    clock_pins=("GATE_N",),
    state=("latch", ("IQ", "IQN"), {"enable": "!GATE_N", "data_in": "D", "clear": "!RESET_B"}),
    functions={"Q": "IQ"},
    arcs=(
        Arc("Q", "GATE_N", "falling_edge", "non_unate", (_latch_n_gate_to_q(),)),
        Arc("Q", "D", "combinational", "positive_unate", (_latch_n_data_to_q(),)),
        Arc("Q", "RESET_B", "clear", "positive_unate", tuple(_latch_n_reset(g) for g in (0, 1))),
        # Liberty has no timing type of its own for a released clear that lets an open latch pass D,
        # so the rising arc is written as a preset, as the kit's own library does
        Arc("Q", "RESET_B", "preset", "positive_unate", (_latch_n_reset_release(),)),
    ),
    clock_to_q=("Q", "GATE_N"),
    capacitance_benches=capacitance_benches(
        _LOW_LATCH,
        {"D": 0, "GATE_N": 1, "RESET_B": 1},
        ("Q",),
        # D switches behind a closed latch that first stores 0
        {"D": (Edge("GATE_N", 0, settle=True), Edge("GATE_N", 1))},
    ),
)


# sg13g2_lgcp_1: GATE is latched high while CLK is low, then GCLK follows CLK up and down

_GATE = "sg13g2_lgcp_1"


def _clock_gate_clk_to_gclk():
    return Bench(
        name=f"{_GATE}.clk_to_gclk",
        cell=_GATE,
        related="CLK",
        output="GCLK",
        initial={"CLK": 0, "GATE": 0},
        edges=(Edge("GATE", 1), Edge("CLK", 1), Edge("CLK", 0)),
        measured=((1, "rise"), (2, "fall")),
        outputs=("GCLK",),
    )


LGCP_1 = Cell(
    name=_GATE,
    inputs=("CLK", "GATE"),
    outputs=("GCLK",),
    clock_pins=("CLK",),
    # the enable latch is open while CLK is low and holds while CLK is high
    state=("statetable", ('"CLK GATE"', '"int_GATE"'), {"table": "L L : - : L, L H : - : H, H - : - : N"}),
    functions={},
    arcs=(Arc("GCLK", "CLK", "combinational", "positive_unate", (_clock_gate_clk_to_gclk(),)),),
    clock_to_q=("GCLK", "CLK"),
    capacitance_benches=capacitance_benches(_GATE, {"CLK": 0, "GATE": 0}, ("GCLK",)),
    attributes={"clock_gating_integrated_cell": '"latch_posedge"'},
    pin_attributes={
        "CLK": {"clock_gate_clock_pin": "true"},
        "GATE": {"clock_gate_enable_pin": "true"},
        "GCLK": {"clock_gate_out_pin": "true", "state_function": '"CLK * int_GATE"'},
    },
    internal_pins=("int_GATE",),
)


CELLS = {cell.name: cell for cell in (DFRBP_1, DFRBPQ_2, SDFBBP_1, DLHQ_1, DLLRQ_1, LGCP_1)}

# The width of each cell's output stage over that of the drive-1 cells (nMOS 0.74 um, pMOS 1.12 um)
# in the kit's netlist. A point's estimated transition, which sets its time step, divides the load by it.
DRIVES = {
    "sg13g2_dfrbp_1": 1,
    "sg13g2_dfrbpq_2": 2,
    "sg13g2_sdfbbp_1": 1,
    "sg13g2_dlhq_1": 1,
    "sg13g2_dllrq_1": 1,
    "sg13g2_lgcp_1": 1,
}


def output_drive(cell):
    if cell not in DRIVES:
        raise KeyError(f"{cell} has no output drive in the cell table")
    return DRIVES[cell]


# one cell of each state group: flip-flop, latch and clock gate
SAMPLES = {
    "ci": ("sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_lgcp_1"),
}


def sample_cells(sample):
    if sample is None:
        return list(CELLS)
    if sample not in SAMPLES:
        raise KeyError(f"unknown sample {sample!r}; known: {', '.join(SAMPLES)}")
    return list(SAMPLES[sample])
