"""Paths into the IHP SG13G2 kit, the shipped Liberty header, the delay index, LEF areas and cell ports.

The kit is found through PDK_ROOT and PDK, as its own .spiceinit expects. Only the header attributes
and the lookup-table index are read from the shipped Liberty; no table value is taken from it.
"""

import os
import re
from dataclasses import dataclass
from functools import cache
from pathlib import Path

KIT = "ihp-sg13g2"
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
# the temperatures the kit's device models are made for; outside them a result is extrapolated
MODEL_TEMPS_C = (-40.0, 125.0)

HEADER_NUMBERS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
HEADER_UNITS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
PULSE_WIDTH_TEMPLATE = "mpw_CONSTRAINT_4x4"


class KitError(RuntimeError):
    pass


def extrapolated(temp_c):
    """A note for a temperature outside the models' range, or None."""
    low, high = MODEL_TEMPS_C
    if low <= temp_c <= high:
        return None
    return f"{temp_c:g} C lies outside the models' {low:g} C to {high:g} C: model extrapolation"


@dataclass(frozen=True)
class Kit:
    root: Path
    name: str

    @property
    def ngspice(self):
        return self.root / self.name / "libs.tech" / "ngspice"

    @property
    def spiceinit(self):
        return self.ngspice / ".spiceinit"

    @property
    def models(self):
        return self.ngspice / "models"

    @property
    def stdcell(self):
        return self.root / self.name / "libs.ref" / "sg13g2_stdcell"

    @property
    def netlist(self):
        return self.stdcell / "spice" / "sg13g2_stdcell.spice"

    @property
    def lef(self):
        return self.stdcell / "lef" / "sg13g2_stdcell.lef"

    @property
    def tech_lef(self):
        return self.stdcell / "lef" / "sg13g2_tech.lef"

    @property
    def liberty(self):
        return self.stdcell / "lib" / TYPICAL_LIBERTY

    def env(self):
        return {"PDK_ROOT": str(self.root), "PDK": self.name}


def kit_from_env(environ=None):
    """The kit named by PDK_ROOT and PDK; anything but ihp-sg13g2 or a missing folder is an error."""
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT")
    name = environ.get("PDK")
    if not root or not name:
        raise KitError("PDK_ROOT and PDK must be set (PDK=ihp-sg13g2)")
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; oltherm characterises {KIT}")
    kit = Kit(Path(root), name)
    models = [kit.models / model_file for model_file in ("cornerMOSlv.lib", "cornerMOShv.lib")]
    for path in (kit.spiceinit, *models, kit.netlist, kit.lef, kit.tech_lef, kit.liberty):
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
    return kit


# shipped Liberty header

def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot be read ({error.strerror})") from None


def _header_text(path):
    text = _read(path)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    start = re.search(r"\blibrary\s*\(", text)
    if not start:
        raise KitError(f"{path}: no library group")

    # the header is what precedes the first nested group
    body = text[start.end():]
    first_group = re.search(r"^\s*\w+\s*\([^)]*\)\s*\{", body, flags=re.M)
    return body[: first_group.start()] if first_group else body


@cache
def liberty_header(path):
    """Thresholds, slew derate and units of the kit's typical Liberty, each parsed or an error."""
    head = _header_text(path)
    header = {}
    for name in HEADER_NUMBERS:
        match = re.search(rf"^\s*{name}\s*:\s*([^;]+);", head, flags=re.M)
        if not match:
            raise KitError(f"{path}: header has no {name}")
        try:
            header[name] = float(match.group(1))
        except ValueError:
            raise KitError(f"{path}: {name} is not a number: {match.group(1)!r}") from None
    for name in HEADER_UNITS:
        match = re.search(rf'^\s*{name}\s*:\s*"(\d+(?:\.\d+)?)\s*([a-zA-Z]+)"\s*;', head, flags=re.M)
        if not match:
            raise KitError(f"{path}: header has no readable {name}")
        header[name] = match.group(1) + match.group(2)
    match = re.search(r"^\s*capacitive_load_unit\s*\(\s*(\d+)\s*,\s*(\w+)\s*\)\s*;", head, flags=re.M)
    if not match:
        raise KitError(f"{path}: header has no readable capacitive_load_unit")
    header["capacitive_load_unit"] = (int(match.group(1)), match.group(2))

    for edge in ("rise", "fall"):
        lower = header[f"slew_lower_threshold_pct_{edge}"]
        upper = header[f"slew_upper_threshold_pct_{edge}"]
        if not 0 < lower < upper < 100:
            raise KitError(f"{path}: slew thresholds {lower} and {upper} are not ordered")
    if header["slew_derate_from_library"] <= 0:
        raise KitError(f"{path}: slew derate must be positive")
    if header["time_unit"] != "1ns" or header["capacitive_load_unit"] != (1, "pf"):
        raise KitError(f"{path}: units {header['time_unit']}, {header['capacitive_load_unit']} are not ns and pF")
    return header


def _template_index(text, path, template):
    match = re.search(rf"lu_table_template\s*\(\s*{re.escape(template)}\s*\)\s*\{{(.*?)\}}", text, flags=re.S)
    if not match:
        raise KitError(f"{path}: no lu_table_template {template}")
    return match.group(1)


def _index_pair(group, path, where, fallback=None):
    index = []
    for n in (1, 2):
        found = re.search(rf'index_{n}\s*\(\s*"([^"]+)"\s*\)', group)
        if not found and re.search(rf"\bindex_{n}\s*\(", group):
            raise KitError(f"{path}: {where} has an index_{n} that is not one quoted list of numbers")
        if not found and fallback is not None:
            index.append(fallback[n - 1])
            continue
        if not found:
            raise KitError(f"{path}: {where} has no index_{n}")
        try:
            index.append(tuple(float(v) for v in found.group(1).split(",")))
        except ValueError:
            raise KitError(f"{path}: {where} has an index_{n} that is not a list of numbers") from None
    return tuple(index)


@cache
def cell_delay_index(path, cell):
    """Slew and load index of a cell's delay tables in the kit's Liberty, in ns and pF.

    A cell of a stronger drive gives its own load index inside each table, in place of the
    template's; the first cell_rise table of the cell is read, and no value of it.
    """
    text = re.sub(r"/\*.*?\*/", "", _read(path), flags=re.S)
    start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, flags=re.M)
    if not start:
        raise KitError(f"{path}: no cell {cell}")
    following = re.search(r"^\s*cell\s*\(", text[start.end():], flags=re.M)
    body = text[start.end(): start.end() + following.start()] if following else text[start.end():]
    table = re.search(r'\bcell_rise\s*\(\s*"?(\w+)"?\s*\)\s*\{(.*?)\bvalues\b', body, flags=re.S)
    if not table:
        raise KitError(f"{path}: cell {cell} has no cell_rise table")
    template = table.group(1)
    default = _index_pair(_template_index(text, path, template), path, template)
    return _index_pair(table.group(2), path, f"cell {cell}", fallback=default)


@cache
def constraint_index(path):
    """Transition index of the kit's constraint and pulse-width templates, in ns, and no table value.

    Returns ((constrained, related), constrained): the constraint template's index_1 and index_2
    and the pulse-width template's index_1.
    """
    text = re.sub(r"/\*.*?\*/", "", _read(path), flags=re.S)
    found = {}
    for template, variables in (
        (CONSTRAINT_TEMPLATE, ("constrained_pin_transition", "related_pin_transition")),
        (PULSE_WIDTH_TEMPLATE, ("constrained_pin_transition",)),
    ):
        group = _template_index(text, path, template)
        index = []
        for n, variable in enumerate(variables, 1):
            if not re.search(rf"^\s*variable_{n}\s*:\s*{variable}\s*;", group, flags=re.M):
                raise KitError(f"{path}: {template} has no variable_{n} {variable}")
            values = re.search(rf'index_{n}\s*\(\s*"([^"]+)"\s*\)', group)
            if not values:
                raise KitError(f"{path}: {template} has no index_{n} that is one quoted list of numbers")
            try:
                index.append(tuple(float(v) for v in values.group(1).split(",")))
            except ValueError:
                raise KitError(f"{path}: {template} has an index_{n} that is not a list of numbers") from None
        found[template] = tuple(index)
    return found[CONSTRAINT_TEMPLATE], found[PULSE_WIDTH_TEMPLATE][0]


@cache
def lef_area(path, cell):
    """Cell area in square micrometres from the MACRO SIZE of the kit's LEF."""
    text = _read(path)
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, flags=re.S | re.M)
    if not match:
        raise KitError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), flags=re.M)
    if not size:
        raise KitError(f"{path}: MACRO {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


@cache
def subckt_ports(path, cell):
    """Port order of a cell's .subckt line in the kit's netlist."""
    for line in _read(path).splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return tuple(words[2:])
    raise KitError(f"{path}: no .subckt {cell}")
