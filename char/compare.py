import dataclasses
import os
import re
from pathlib import Path

from char.library import lef_area
from char.spice import SpiceError

LIMIT = 1.10
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
ARC_NAMES = {("combinational", True): "{pin} to Z rise", ("combinational", False): "{pin} to Z fall",
             ("enable", True): "{pin} enable, Z rises", ("enable", False): "{pin} enable, Z falls",
             ("disable", True): "{pin} disable, 0 to Z", ("disable", False): "{pin} disable, 1 to Z",
             ("rising_edge", True): "{pin} to Q rise", ("clear", False): "{pin} clear, Q falls",
             ("release", True): "{pin} release, Q rises"}
CONSTRAINT_NAMES = {("recovery", True): "{pin} recovery, rising against {related} falling",
                    ("removal", True): "{pin} removal, rising against {related} falling",
                    ("pulse", True): "{pin} least high pulse", ("pulse", False): "{pin} least low pulse"}


@dataclasses.dataclass(frozen=True)
class Ratio:
    figure: str
    corner: str
    cell: float
    kit: float
    where: str = ""

    @property
    def ratio(self):
        return self.cell / self.kit


def greatest(ratios):
    """The ratio of greatest value; only positive pairs compare."""
    usable = [ratio for ratio in ratios if ratio.cell > 0 and ratio.kit > 0]
    if not usable:
        raise SpiceError("no ratio to compare")
    return max(usable, key=lambda ratio: ratio.ratio)


def arc_name(entry):
    return ARC_NAMES[entry["kind"], entry["output_rising"]].format(pin=entry["pin"])


def arc_ratios(mine, kit, quantity):
    """Every grid point of every arc of one figure, cell over kit."""
    found = {}
    kit_arcs = {(entry["pin"], entry["kind"], entry["output_rising"]): entry for entry in kit["arcs"]}
    for entry in mine["arcs"]:
        twin = kit_arcs.get((entry["pin"], entry["kind"], entry["output_rising"]))
        if twin is None:
            raise SpiceError(f"{kit['cell']} has no arc {arc_name(entry)}")
        values, kit_values = entry[quantity], twin[quantity]
        rows = values if isinstance(values[0], list) else [[value] for value in values]
        kit_rows = kit_values if isinstance(kit_values[0], list) else [[value] for value in kit_values]
        ratios = []
        for slew_index, (row, kit_row) in enumerate(zip(rows, kit_rows)):
            for load_index, (value, kit_value) in enumerate(zip(row, kit_row)):
                load = "" if len(row) == 1 else f", {mine['loads_pf'][load_index] * 1e3:.1f} fF"
                ratios.append(Ratio(arc_name(entry), mine["corner"], value, kit_value,
                                    f"{mine['slews_ns'][slew_index] * 1e3:.1f} ps{load}"))
        found[arc_name(entry)] = ratios
    return found


def kit_area(cell):
    return lef_area(Path(os.environ["PDK_ROOT"]) / KIT_LEF, cell)


def write_report(path, figures, kit_figures, specs, areas, command):
    lines = []
    worst_delays = []
    for name, spec in specs.items():
        lines += [f"## {name} beside {spec.kit}", ""]
        for kit in [spec.kit] + ([spec.area_kit] if spec.area_kit else []):
            area_ratio = Ratio("area", "", areas[name], kit_area(kit))
            lines += [f"Area {area_ratio.cell:.3f} um2 against {area_ratio.kit:.3f} um2 of {kit}, "
                      f"ratio {area_ratio.ratio:.3f}."]
        if spec.area_kit:
            lines += ["", f"{spec.area_kit} is the specification's area twin. Its pins do not fit the cell's "
                          "benches, so only its area is set beside the cell."]
        if spec.kit_pins or spec.kit_ties:
            named = [f"{kit} as {own}" for own, kit in spec.kit_pins.items()]
            named += [f"{pin} tied {'high' if level else 'low'}" for pin, level in spec.kit_ties.items()]
            lines += ["", f"{spec.kit} runs on the same benches with {', '.join(named)}."]
        lines += ["", "| Corner | Figure | Middle point | At the middle | Greatest ratio | At |",
                  "|---|---|---|---:|---:|---|"]
        for (cell, corner), mine in figures.items():
            if cell != name:
                continue
            kit = kit_figures.get((spec.kit, corner))
            if kit is None:
                raise SpiceError(f"no figures of {spec.kit} at {corner}")
            for quantity, label in (("delay_ns", "delay"), ("slew_ns", "transition"), ("energy_pj", "energy")):
                for arc, ratios in arc_ratios(mine, kit, quantity).items() if quantity != "energy_pj" else \
                        ((arc, ratios) for arc, ratios in arc_ratios_energy(mine, kit).items()):
                    middle = ratios[len(ratios) // 2]
                    worst = greatest(ratios)
                    if quantity == "delay_ns":
                        worst_delays.append(worst)
                    lines.append(f"| {corner} | {arc} {label} | {middle.where} | {middle.ratio:.3f} "
                                 f"| {worst.ratio:.3f} | {worst.where} |")
            for pin, values in mine["pins"].items():
                kit_pin = kit["pins"][pin]
                cell_c = (values["rise_capacitance_pf"] + values["fall_capacitance_pf"]) / 2
                kit_c = (kit_pin["rise_capacitance_pf"] + kit_pin["fall_capacitance_pf"]) / 2
                lines.append(f"| {corner} | {pin} capacitance | | {cell_c / kit_c:.3f} | | "
                             f"{cell_c * 1e3:.3f} fF against {kit_c * 1e3:.3f} fF |")
            leak = sum(mine["leakage_pw"].values()) / len(mine["leakage_pw"])
            kit_leak = sum(kit["leakage_pw"].values()) / len(kit["leakage_pw"])
            lines.append(f"| {corner} | leakage, mean of states | | {leak / kit_leak:.3f} | | "
                         f"{leak:.1f} pW against {kit_leak:.1f} pW |")
        lines.append("")
        lines += constraint_rows(name, spec, figures, kit_figures)

    over = [ratio for ratio in worst_delays if ratio.ratio > LIMIT]
    text = ["# Library cells beside the kit's", "",
            f"Each cell and its nearest kit cell are characterised by `{command}` on the netlists that "
            "`signoff extract signoff/udpixel.toml` writes, on the same benches, at every corner. A ratio is the "
            "cell's figure over the kit cell's at the same grid point, so a ratio above 1 is slower, larger or "
            f"hungrier. The architecture asks for at most {LIMIT:.2f} in every delay.", ""]
    text += lines
    if over:
        text += ["Delays over the limit:", ""] + [f"- {ratio.figure} at {ratio.corner}, {ratio.where}: "
                                                  f"{ratio.ratio:.3f}" for ratio in over] + [""]
    else:
        text += [f"No delay is over {LIMIT:.2f} times the kit's.", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text))
    return over


def arc_ratios_energy(mine, kit):
    """Energy of each output arc that has a table, cell over kit."""
    found = {}
    kit_arcs = {(entry["pin"], entry["kind"], entry["output_rising"]): entry for entry in kit["arcs"]}
    for entry in mine["arcs"]:
        if "energy_pj" not in entry:
            continue
        twin = kit_arcs[entry["pin"], entry["kind"], entry["output_rising"]]
        ratios = []
        for slew_index, (row, kit_row) in enumerate(zip(entry["energy_pj"], twin["energy_pj"])):
            for load_index, (value, kit_value) in enumerate(zip(row, kit_row)):
                ratios.append(Ratio(arc_name(entry), mine["corner"], value, kit_value,
                                    f"{mine['slews_ns'][slew_index] * 1e3:.1f} ps, "
                                    f"{mine['loads_pf'][load_index] * 1e3:.1f} fF"))
        found[arc_name(entry)] = ratios
    return found


def constraint_rows(name, spec, figures, kit_figures):
    """Constraint values beside the kit cell's at the fastest and the middle slews; they may be negative, so no
    ratio is taken."""
    lines = []
    for (cell, corner), mine in figures.items():
        if cell != name or "constraints" not in mine:
            continue
        if not lines:
            lines = ["| Corner | Constraint | Slews | Cell (ps) | Kit (ps) |", "|---|---|---|---:|---:|"]
        kit = {(entry["kind"], entry["pin"], entry["input_rising"]): entry
               for entry in kit_figures[spec.kit, corner]["constraints"]}
        for entry in mine["constraints"]:
            slews = mine["pulse_slews_ns" if entry["kind"] == "pulse" else "constraint_slews_ns"]
            middle = len(slews) // 2
            twin = kit.get((entry["kind"], entry["pin"], entry["input_rising"]))
            if twin is None:
                raise SpiceError(f"{spec.kit} has no {entry['kind']} of {entry['pin']}")
            label = CONSTRAINT_NAMES[entry["kind"], entry["input_rising"]].format(pin=entry["pin"],
                                                                                    related=entry["related"])
            for index in (0, middle):
                if isinstance(entry["values_ns"][0], list):
                    value, kit_value = entry["values_ns"][index][index], twin["values_ns"][index][index]
                    where = f"{slews[index] * 1e3:.1f} ps both"
                else:
                    value, kit_value = entry["values_ns"][index], twin["values_ns"][index]
                    where = f"{slews[index] * 1e3:.1f} ps"
                lines.append(f"| {corner} | {label} | {where} | {value * 1e3:.1f} | {kit_value * 1e3:.1f} |")
    return lines + [""] if lines else []
