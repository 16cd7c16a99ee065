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

    def __post_init__(self):
        if self.ports is None:
            self.ports = [self.output, *self.inputs, *SUPPLIES]

    @property
    def logic(self):
        return Logic(self.inputs, self.output, self.function, self.three_state)

    def twin(self):
        """The kit cell under the same description, simulated on the same bench."""
        return dataclasses.replace(self, name=self.kit)


def read_cells(path=CELLS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: {error}") from None
    cells = {}
    keys = {"kit", "inputs", "output", "function", "three_state", "slews_ns", "loads_pf"}
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise SpiceError(f"{path}: {name} is not a [cell] table")
        unknown = set(entry) - keys
        missing = keys - {"three_state"} - set(entry)
        if unknown or missing:
            raise SpiceError(f"{path}: [{name}] has unknown keys {sorted(unknown)} or lacks {sorted(missing)}")
        for key in ("slews_ns", "loads_pf"):
            values = entry[key]
            if len(values) != 5 or any(later <= earlier for earlier, later in zip(values, values[1:])) \
                    or values[0] <= 0:
                raise SpiceError(f"{path}: [{name}] {key} must be five positive values in rising order")
        cells[name] = CellSpec(name, entry["kit"], list(entry["inputs"]), entry["output"], entry["function"],
                               entry.get("three_state"), list(entry["slews_ns"]), list(entry["loads_pf"]))
        cells[name].logic
    return cells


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
