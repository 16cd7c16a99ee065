import re
from pathlib import Path

from char.liberty import LibertyError, read_library, table_values

# the specify delay of an arc is its table value at this slew and load index, the middle of the 5 by 5 grid
MIDDLE = 2


def middle(group):
    values = table_values(group)
    line = values[min(MIDDLE, len(values) - 1)]
    return line[min(MIDDLE, len(line) - 1)]


def arc_delays(cell):
    """{(related pin, output, timing type, when): {"rise": ns, "fall": ns}} of one cell group."""
    delays = {}
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            if not related:
                raise LibertyError(f"{cell.name}/{pin.name}: a timing group has no related_pin")
            found = delays.setdefault((related, pin.name, kind, timing.attributes.get("when", "")), {})
            for edge in ("rise", "fall"):
                tables = timing.find(f"cell_{edge}")
                if tables:
                    found[edge] = middle(tables[0])
    return delays


def specify_lines(cell):
    lines = []
    delays = arc_delays(cell)
    for (related, output, kind, when), found in sorted(delays.items()):
        if kind != "combinational" or when:
            continue
        if set(found) != {"rise", "fall"}:
            raise LibertyError(f"{cell.name}: {related} to {output} lacks a rise or fall table")
        lines.append(f"    ({related} => {output}) = ({found['rise']:.3f}, {found['fall']:.3f});")
    for (related, output, kind, when), enable in sorted(delays.items()):
        if kind != "three_state_enable":
            continue
        disable = delays.get((related, output, "three_state_disable", when))
        if not disable or set(enable) != {"rise", "fall"} or set(disable) != {"rise", "fall"}:
            raise LibertyError(f"{cell.name}: {related} to {output} lacks an enable or disable table")

        # t01 t10 t0z tz1 t1z tz0; the enable pin moves Z only out of or into Z
        order = (enable["rise"], enable["fall"], disable["rise"], enable["rise"], disable["fall"], enable["fall"])
        lines.append(f"    ({related} => {output}) = ({', '.join(f'{value:.3f}' for value in order)});")
    return lines + edge_lines(cell, delays) + conditional_lines(delays) + check_lines(cell)


EDGES = {"rising_edge": ("posedge", "rise", "1'b1"), "clear": ("negedge", "fall", "1'b0")}


def constraint_middles(cell):
    """{(timing type, pin, related pin): (edge, middle value)} of the constraint groups on the inputs."""
    found = {}
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            kind = timing.attributes.get("timing_type", "")
            if kind not in ("recovery_falling", "removal_falling", "min_pulse_width"):
                continue
            for edge in ("rise", "fall"):
                tables = timing.find(f"{edge}_constraint")
                if tables:
                    found[kind, pin.name, timing.attributes.get("related_pin")] = (edge, middle(tables[0]))
    return found


def edge_lines(cell, delays):
    """Edge-sensitive paths of a latch's enable and clear."""
    lines = []
    for (related, output, kind, _), found in sorted(delays.items()):
        if kind not in EDGES:
            continue
        edge, table, value = EDGES[kind]
        if set(found) != {table}:
            raise LibertyError(f"{cell.name}: the {kind} arc of {related} has no cell_{table} table alone")
        lines.append(f"    ({edge} {related} => ({output} +: {value})) = {found[table]:.3f};")
    return lines


def conditional_lines(delays):
    """Combinational arcs under a when: an edge-sensitive path where only one output edge has a table."""
    lines = []
    for (related, output, kind, when), found in sorted(delays.items()):
        if kind != "combinational" or not when:
            continue
        if len(found) == 1:
            edge, value = next(iter(found.items()))
            lines.append(f"    if ({when}) ({'posedge' if edge == 'rise' else 'negedge'} {related} => "
                         f"({output} +: 1'b{int(edge == 'rise')})) = {value:.3f};")
        else:
            lines.append(f"    if ({when}) ({related} => {output}) = ({found['rise']:.3f}, {found['fall']:.3f});")
    return lines


def check_lines(cell):
    """Pulse width, recovery and removal checks from the constraint groups."""
    lines = []
    checks = constraint_middles(cell)
    for (kind, pin, related), (edge, value) in sorted(checks.items()):
        if kind == "min_pulse_width":
            lines.append(f"    $width({'posedge' if edge == 'rise' else 'negedge'} {pin}, {value:.3f});")
    for (kind, pin, related), (edge, recovery) in sorted(checks.items()):
        if kind != "recovery_falling":
            continue
        removal = checks.get(("removal_falling", pin, related))
        if removal is None:
            raise LibertyError(f"{cell.name}: {pin} has a recovery against {related} and no removal")
        pin_edge = "posedge" if edge == "rise" else "negedge"
        lines.append(f"    $recrem({pin_edge} {pin}, negedge {related}, {recovery:.3f}, {removal[1]:.3f});")
    return lines


def write_model(function_path, liberty_path, out_path, command):
    """The hand-written function with a specify block from the typical Liberty file."""
    function_path, liberty_path = Path(function_path), Path(liberty_path)
    if not function_path.is_file():
        raise LibertyError(f"{function_path}: no Verilog function")
    name = function_path.stem
    library = read_library(liberty_path)
    cells = library.find("cell", name)
    if not cells:
        raise LibertyError(f"{liberty_path}: no cell {name}")
    lines = specify_lines(cells[0])
    if not lines:
        raise LibertyError(f"{liberty_path}: cell {name} has no timing arc")
    text = function_path.read_text()
    ends = [match.start() for match in re.finditer(r"^endmodule\b", text, re.M)]
    if len(ends) != 1:
        raise LibertyError(f"{function_path}: expected one endmodule, read {len(ends)}")
    specify = "\n".join(["  specify", *lines, "  endspecify", ""])
    header = f"// generated by {command} from {function_path.name} and {liberty_path.name}\n"
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(header + text[:ends[0]] + specify + text[ends[0]:])
