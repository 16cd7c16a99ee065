import dataclasses
import re
import tomllib
from pathlib import Path

from char.logic import Logic
from char.runs import Corner
from char.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "char" / "cells.toml"
SUPPLIES = ("VDD", "VSS")

CORNERS = {
    "typ_1p20V_25C": Corner("typ_1p20V_25C", "tt", 1.20, 25),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "ss", 1.08, 125),
}


@dataclasses.dataclass
class CellSpec:
    name: str
    kit: str
    inputs: list
    output: str
    function: str
    three_state: str | None
    slews_ns: list
    loads_pf: list
    ports: list = None
    latch: dict | None = None
    constraint_slews_ns: list | None = None
    pulse_slews_ns: list | None = None
    hold: dict | None = None
    write: dict | None = None
    kit_pins: dict = dataclasses.field(default_factory=dict)
    kit_ties: dict = dataclasses.field(default_factory=dict)
    area_kit: str | None = None
    pin_names: dict = dataclasses.field(default_factory=dict)
    ties: dict = dataclasses.field(default_factory=dict)

    def __post_init__(self):
        if self.ports is None:
            self.ports = [self.output, *self.inputs, *SUPPLIES]

    @property
    def logic(self):
        if self.latch:
            return None
        return Logic(self.inputs, self.output, self.function, self.three_state)

    def node(self, port):
        """The bench node of one subcircuit port: the cell's own pin name, or a tie node."""
        return self.pin_names.get(port, port).lower()

    def twin(self):
        """The kit cell under the same description, simulated on the same bench, its pins named as the cell's."""
        names = {kit: own for own, kit in self.kit_pins.items()}
        ports = [self.kit_pins.get(port, port) for port in [self.output, *self.inputs, *SUPPLIES]]
        return dataclasses.replace(self, name=self.kit, ports=ports + sorted(self.kit_ties), pin_names=names,
                                   ties=dict(self.kit_ties))


def read_cells(path=CELLS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: {error}") from None
    cells = {}
    keys = {"kit", "inputs", "output", "function", "three_state", "slews_ns", "loads_pf"}
    latch_keys = {"latch", "constraint_slews_ns", "pulse_slews_ns", "hold", "write", "kit_pins", "kit_ties",
                  "area_kit"}
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise SpiceError(f"{path}: {name} is not a [cell] table")
        allowed = keys | (latch_keys if "latch" in entry else set())
        needed = keys - {"three_state"} | (latch_keys - {"kit_pins", "kit_ties", "area_kit"}
                                           if "latch" in entry else set())
        unknown, missing = set(entry) - allowed, needed - set(entry)
        if unknown or missing:
            raise SpiceError(f"{path}: [{name}] has unknown keys {sorted(unknown)} or lacks {sorted(missing)}")
        for key in ("slews_ns", "loads_pf"):
            values = entry[key]
            if len(values) != 5 or not rising(values):
                raise SpiceError(f"{path}: [{name}] {key} must be five positive values in rising order")
        cells[name] = CellSpec(name, entry["kit"], list(entry["inputs"]), entry["output"], entry["function"],
                               entry.get("three_state"), list(entry["slews_ns"]), list(entry["loads_pf"]))
        if "latch" in entry:
            read_latch(cells[name], entry, f"{path}: [{name}]")
        cells[name].logic
    return cells


def rising(values):
    return all(isinstance(value, (int, float)) for value in values) and values[0] > 0 \
        and all(later > earlier for earlier, later in zip(values, values[1:]))


def read_latch(spec, entry, where):
    """The latch keys of one cell: its Liberty latch group, constraint slews, hold levels and write steps."""
    latch = entry["latch"]
    if not isinstance(latch, dict) or set(latch) != {"enable", "data_in", "clear"}:
        raise SpiceError(f"{where} latch must give enable, data_in and clear")
    enable, clear = latch["enable"], latch["clear"]
    if not all(isinstance(value, str) for value in latch.values()) or enable not in spec.inputs or not re.fullmatch(r"!\w+", clear) or clear[1:] not in spec.inputs \
            or latch["data_in"] != "1":
        raise SpiceError(f"{where} latch: enable must be an input, clear an inverted input and data_in 1")
    for key in ("constraint_slews_ns", "pulse_slews_ns"):
        if len(entry[key]) < 2 or not rising(entry[key]):
            raise SpiceError(f"{where} {key} must be two or more positive values in rising order")
    hold, write = entry["hold"], entry["write"]
    if set(hold) != set(spec.inputs) or any(level not in (0, 1) for level in hold.values()):
        raise SpiceError(f"{where} hold must give every input a level of 0 or 1")
    if set(write) != {"0", "1"} or any(not steps or any(set(step) - set(spec.inputs) or
                                                        any(level not in (0, 1) for level in step.values())
                                                        for step in steps) for steps in write.values()):
        raise SpiceError(f"{where} write must give steps of input levels for both values 0 and 1")
    pins, ties = entry.get("kit_pins", {}), entry.get("kit_ties", {})
    if set(pins) - set(spec.inputs) or any(level not in (0, 1) for level in ties.values()):
        raise SpiceError(f"{where} kit_pins must rename inputs, and kit_ties tie kit pins to 0 or 1")
    spec.latch = dict(latch)
    spec.constraint_slews_ns = list(entry["constraint_slews_ns"])
    spec.pulse_slews_ns = list(entry["pulse_slews_ns"])
    spec.hold = dict(hold)
    spec.write = {int(value): [dict(step) for step in steps] for value, steps in write.items()}
    spec.kit_pins, spec.kit_ties = dict(pins), dict(ties)
    spec.area_kit = entry.get("area_kit")


def lef_area(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"{path}: {error}") from None
    macro = re.search(rf"^MACRO {re.escape(cell)}\b(.*?)^END {re.escape(cell)}\b", text, re.M | re.S)
    size = macro and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise SpiceError(f"{path}: no SIZE of MACRO {cell}")
    return float(size.group(1)) * float(size.group(2))
