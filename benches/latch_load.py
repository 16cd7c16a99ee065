#!/usr/bin/env python3
"""A latch's Liberty constraints applied at their own slews with the larger loads of its tables on the output:
each run must end in the state that the check promises."""

import concurrent.futures
import dataclasses
import os
import shutil
import sys
from pathlib import Path

import latch_bench
from char import latch, measure
from char.liberty import read_library, table_index, table_values
from char.spice import SpiceError as BenchError

SCRIPT = "benches/latch_load.py"
TYPES = {"recovery_falling": "recovery", "removal_falling": "removal", "min_pulse_width": "pulse"}


@dataclasses.dataclass(frozen=True)
class Point:
    """One value of a constraint table: a margin between two edges, or a pulse width."""
    kind: str           # recovery, removal or pulse
    pin: str            # the constrained pin
    rising: bool        # its edge, the leading edge of a pulse
    related: str
    slew_ns: float
    related_ns: float   # the related pin's slew, the pin's own for a pulse
    value_ns: float


@dataclasses.dataclass(frozen=True)
class Outcome:
    point: Point
    load_pf: float
    promised: int
    end_v: float
    held: bool


def index_of(table, name, where):
    try:
        return table_index(table, name)
    except BenchError as error:
        raise BenchError(f"{where}: {error}") from None


def table_points(table, kind, pin, rising, related, where):
    """Every value of one constraint table; a pulse table has one index, the others two."""
    first = index_of(table, "index_1", where)
    values = table_values(table)
    if kind == "pulse":
        if "index_2" in table.complex or len(values) != 1 or len(values[0]) != len(first):
            raise BenchError(f"{where}: a pulse table is one row over index_1")
        return [Point(kind, pin, rising, related, slew, slew, value) for slew, value in zip(first, values[0])]
    second = index_of(table, "index_2", where)
    if len(values) != len(first) or any(len(row) != len(second) for row in values):
        raise BenchError(f"{where}: {len(values)} rows where index_1 and index_2 give {len(first)} by {len(second)}")
    return [Point(kind, pin, rising, related, slew, other, value)
            for slew, row in zip(first, values) for other, value in zip(second, row)]


def read_constraints(path, spec):
    """The constraint points of the latch's Liberty cell, the loads of its output's tables above the least, and
    the output's max_capacitance."""
    cells = read_library(path).find("cell", spec.name)
    if len(cells) != 1:
        raise BenchError(f"{path}: {len(cells)} cells named {spec.name}")
    cell = cells[0]
    rule = latch.Rule(spec)
    wanted = {("recovery", rule.clear, True, rule.enable), ("removal", rule.clear, True, rule.enable),
              ("pulse", rule.enable, True, rule.enable), ("pulse", rule.clear, False, rule.clear)}
    seen, points, loads, cap = set(), [], set(), None
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            kind = TYPES.get(timing.attributes.get("timing_type", ""))
            where = f"{path}: {spec.name}/{pin.name}"
            if pin.name == spec.output:
                for edge in ("rise", "fall"):
                    for table in timing.find(f"cell_{edge}"):
                        loads.update(index_of(table, "index_2", f"{where} cell_{edge}"))
            if kind is None:
                continue
            for edge in ("rise", "fall"):
                for table in timing.find(f"{edge}_constraint"):
                    key = (kind, pin.name, edge == "rise", timing.attributes.get("related_pin"))
                    if key not in wanted or key in seen:
                        raise BenchError(f"{where}: unexpected or repeated {edge} {kind} against {key[3]}")
                    seen.add(key)
                    points += table_points(table, *key, f"{where} {kind}")
        if pin.name == spec.output:
            try:
                cap = float(pin.attributes["max_capacitance"])
            except (KeyError, ValueError):
                raise BenchError(f"{path}: {spec.name}/{pin.name} has no max_capacitance") from None
    missing = wanted - seen
    if missing:
        raise BenchError(f"{path}: {spec.name} lacks " + ", ".join(f"{'rise' if r else 'fall'} {k} of {p} "
                                                                   f"against {q}" for k, p, r, q in sorted(missing)))
    if cap is None or not loads:
        raise BenchError(f"{path}: {spec.name} has no output pin {spec.output} with delay tables")
    return points, bench_loads(sorted(loads), cap), cap


def bench_loads(table_loads, cap):
    """The table loads above the least, up to max_capacitance, and max_capacitance itself."""
    if cap <= table_loads[0]:
        raise BenchError(f"max_capacitance {cap:g} pF is not above the least table load {table_loads[0]:g} pF")
    chosen = [load for load in table_loads[1:] if load <= cap]
    return chosen if chosen and chosen[-1] == cap else chosen + [cap]


def job_of(point, spec, corner, load_pf):
    rule = latch.Rule(spec)
    if point.kind == "pulse":
        state, value = latch.side(spec.hold), 0 if point.pin == rule.enable else 1
    else:
        state, value = latch.side({rule.enable: 1, rule.clear: 0}), 0
    return latch.LatchJob(point.kind, spec.name, corner, point.pin, point.rising, state, value, point.slew_ns,
                          load_pf)


def folder_of(out, corner, point, load_pf):
    edge = "rise" if point.rising else "fall"
    return (Path(out) / corner.name / f"{point.kind}_{point.pin}_{edge}_{point.related}"
            / f"s{point.slew_ns:g}_r{point.related_ns:g}_c{load_pf:g}")


def trial(point, spec, corner, load_pf, netlist, header, out, pdk_root, core):
    """The constraint at its Liberty value with load_pf on the output."""
    job = job_of(point, spec, corner, load_pf)
    folder = folder_of(out, corner, point, load_pf)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(netlist, folder / "cell.spice")
    try:
        wave, _, _ = latch.constraint_wave(job, spec, point.value_ns * 1e3, point.related_ns, folder, pdk_root,
                                           core, header)
    except BenchError as error:
        raise BenchError(f"{folder}: {error}") from None
    promised = latch.promised(job, spec)
    end = wave[f"v({spec.output.lower()})"][-1]
    return Outcome(point, load_pf, promised, end, measure.settled([end], corner.vdd, bool(promised)))


def bench(spec, liberty, netlist, header, corner, out, pdk_root, jobs):
    """Every constraint point at every bench load, in table order."""
    points, loads, _ = read_constraints(liberty, spec)
    latch_bench.check_ports(netlist, spec)
    cases = [(point, load) for point in points for load in loads]
    cores = sorted(os.sched_getaffinity(0))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(cases)))) as pool:
        futures = [pool.submit(trial, point, spec, corner, load, netlist, header, out, pdk_root,
                               cores[k % len(cores)]) for k, (point, load) in enumerate(cases)]
        return [future.result() for future in futures]


def figures(outcomes):
    if not outcomes:
        raise BenchError("no constraint point was run")
    misses = sum(not outcome.held for outcome in outcomes)
    return [f"points = {len(outcomes)}", f"misses = {misses}"]


def point_text(point):
    edge = "high" if point.rising else "low"
    if point.kind == "pulse":
        return f"{point.pin} {edge} pulse", f"{point.slew_ns * 1e3:.1f}"
    return (f"{point.pin} {point.kind} against {point.related}",
            f"{point.slew_ns * 1e3:.1f}, {point.related_ns * 1e3:.1f}")


def write_report(path, cell, rows, command, seconds):
    """One line per corner and point, with the end of Q at each load."""
    loads = sorted({outcome.load_pf for _, outcome in rows})
    runs = len(rows)
    misses = sum(not outcome.held for _, outcome in rows)
    lines = [f"<!-- made by {command} at {latch_bench.commit()} -->", f"# {cell}: constraints under load", "",
             "Each recovery, removal and least pulse of the Liberty file, applied at its own slews and value on "
             "the extracted netlist with a lumped capacitor on Q. Recovery must leave Q at 1, removal at 0, a "
             "pulse at its written value, within 2% of the rail at the end of the run. "
             f"`{command}` made it in {runs} ngspice runs ({seconds:.0f} s): {misses} of {runs} points miss.", "",
             "| Corner | Constraint | Slews (ps) | Value (ps) | Promised Q | "
             + " | ".join(f"Q at {load * 1e3:g} fF (V)" for load in loads) + " |",
             "|---|---|---|---:|---:|" + "---:|" * len(loads)]
    order = []
    for corner, outcome in rows:
        key = (corner, outcome.point)
        if key not in order:
            order.append(key)
    for corner, point in order:
        found = {outcome.load_pf: outcome for name, outcome in rows if name == corner and outcome.point == point}
        name, slews = point_text(point)
        cells = []
        for load in loads:
            outcome = found.get(load)
            cells.append("" if outcome is None else f"{outcome.end_v:.3f}" + ("" if outcome.held else " miss"))
        promised = next(iter(found.values())).promised
        lines.append(f"| {corner} | {name} | {slews} | {point.value_ns * 1e3:.1f} | {promised} | "
                     + " | ".join(cells) + " |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    return latch_bench.main(argv, "latch_load", SCRIPT, __doc__, bench, figures, write_report)


if __name__ == "__main__":
    sys.exit(main())
