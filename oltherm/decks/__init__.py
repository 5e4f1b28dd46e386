"""Rendering of the SPICE deck templates of the cell and device benches."""

from pathlib import Path

import jinja2

from oltherm.kit import subckt_ports

_env = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


def pwl_points(bench):
    """PWL corners of each input as (time expression, level) pairs; edge k starts at parameter ek."""
    levels = {0: "0", 1: "{vdd}"}
    sources = {pin: [("0", levels[start])] for pin, start in bench.initial.items()}
    state = dict(bench.initial)
    for index, edge in enumerate(bench.edges):
        if edge.pin not in state:
            raise ValueError(f"{bench.name}: edge on {edge.pin}, which has no initial level")
        if edge.level == state[edge.pin]:
            raise ValueError(f"{bench.name}: {edge.pin} is already {edge.level} at edge {index}")
        sources[edge.pin].append((f"e{index}", levels[state[edge.pin]]))
        sources[edge.pin].append((f"e{index}+{bench.ramp_of(index)}", levels[edge.level]))
        state[edge.pin] = edge.level
    return sources


def render(bench, kit, params, *, options, direct=False, temp=None, step=None, stop=None, meas=(), netlist=None):
    """The bench deck; with direct=True it carries its own .temp and .control for ngspice -b.

    options is the .option line's text, the error control: the bench's own for a table's runs, and a
    check's own for its direct runs.

    netlist is the file that the deck includes for the cell: by default the kit's plain netlist,
    which ngspice finds on its source path, else the absolute path of an extracted one.
    """
    ports = subckt_ports(kit.netlist, bench.cell)
    open_outputs = [p for p in ports if p not in bench.initial and p not in ("VDD", "VSS") and p != bench.output]
    template = _env.get_template("sequence.sp.j2")
    return template.render(
        bench=bench,
        netlist=netlist or kit.netlist.name,
        params=params,
        options=options,
        sources=pwl_points(bench),
        ports=ports,
        open_outputs=open_outputs,
        direct=direct,
        temp=temp,
        step=step,
        stop=stop,
        meas=list(meas),
    )


def render_device(bench, values, direct=False, temp=None, control=()):
    """A device bench (id or linear); with direct=True it carries its own .temp and .control."""
    template = _env.get_template(f"device_{bench}.sp.j2")
    return template.render(direct=direct, temp=temp, control=list(control), **values)
