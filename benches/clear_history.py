#!/usr/bin/env python3
"""The clear arc of a latch from each start state reached through each input history that the cell meets in use,
against the delay and transition of the Liberty's clear tables."""

import concurrent.futures
import dataclasses
import os
import sys
from pathlib import Path

import latch_bench
from char import latch
from char.liberty import read_library, table_index, table_values
from char.runs import prepare
from char.spice import SpiceError as BenchError

SCRIPT = "benches/clear_history.py"

# the Liberty value may be short of the run by this share or this many ps, whichever is more
SHARE = 0.05
LEAST_PS = 2.0
FIGURES = ("delay", "transition")


@dataclasses.dataclass(frozen=True)
class Outcome:
    start: str          # the start state, as a when text with Q
    history: str
    slew_ns: float
    load_pf: float
    delay_ns: float
    transition_ns: float
    liberty: tuple      # (delay, transition) in ns

    def misses(self):
        return [name for name, run, table in zip(FIGURES, (self.delay_ns, self.transition_ns), self.liberty)
                if short_of(table, run)]


def short_of(table_ns, run_ns):
    """The table value is short of the run by more than the allowed error."""
    return run_ns - table_ns > max(SHARE * table_ns, LEAST_PS * 1e-3)


def clear_tables(path, spec):
    """{(slew_ns, load_pf): (delay_ns, transition_ns)} of the latch's clear arc in one Liberty file."""
    cells = read_library(path).find("cell", spec.name)
    if len(cells) != 1:
        raise BenchError(f"{path}: {len(cells)} cells named {spec.name}")
    rule = latch.Rule(spec)
    pins = cells[0].find("pin", spec.output)
    found = [timing for pin in pins for timing in pin.find("timing")
             if timing.attributes.get("timing_type") == "clear" and timing.attributes.get("related_pin") == rule.clear]
    if len(found) != 1:
        raise BenchError(f"{path}: {spec.name} has {len(found)} clear arcs from {rule.clear} to {spec.output}")
    tables = {}
    for name in ("cell_fall", "fall_transition"):
        groups = found[0].find(name)
        if len(groups) != 1:
            raise BenchError(f"{path}: the clear arc of {spec.name} has {len(groups)} {name} tables")
        group = groups[0]
        slews, loads = table_index(group, "index_1"), table_index(group, "index_2")
        values = table_values(group)
        if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
            raise BenchError(f"{path}: {name} of {spec.name} is not {len(slews)} by {len(loads)}")
        tables[name] = {(slew, load): value for slew, row in zip(slews, values) for load, value in zip(loads, row)}
    if set(tables["cell_fall"]) != set(tables["fall_transition"]):
        raise BenchError(f"{path}: the clear's delay and transition tables of {spec.name} have other indices")
    return {key: (tables["cell_fall"][key], tables["fall_transition"][key]) for key in tables["cell_fall"]}


def starts(spec):
    """Stable states from which the clear moves Q, as sorted level tuples."""
    rule = latch.Rule(spec)
    return [latch.side(levels) for levels, value in rule.stable()
            if latch.event(rule, levels, value, rule.clear) == "clear"]


def run_one(spec, corner, levels, name, slew, load, table, netlist, header, out, pdk_root, core):
    rule = latch.Rule(spec)
    job = latch.LatchJob("edge", spec.name, corner, rule.clear, False, levels, 1, slew, load, (), name)
    folder = prepare(job, Path(out), netlist)
    try:
        result = latch.edge_run(job, spec, folder, pdk_root, core, header)
    except BenchError as error:
        raise BenchError(f"{folder}: {error}") from None
    return Outcome(latch.state_text(dict(levels), 1, spec.output), name, slew, load, result["delay"] * 1e9,
                   result["slew"] * 1e9, table)


def bench(spec, liberty, netlist, header, corner, out, pdk_root, jobs):
    """Every start, history and point of the clear tables, in that order."""
    tables = clear_tables(liberty, spec)
    latch_bench.check_ports(netlist, spec)
    cases = [(levels, name, slew, load, table)
             for levels in starts(spec) for name in latch.histories(spec, dict(levels), 1)
             for (slew, load), table in sorted(tables.items())]
    cores = sorted(os.sched_getaffinity(0))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(cases)))) as pool:
        futures = [pool.submit(run_one, spec, corner, *case, netlist, header, out, pdk_root, cores[k % len(cores)])
                   for k, case in enumerate(cases)]
        return [future.result() for future in futures]


def figures(outcomes):
    if not outcomes:
        raise BenchError("no clear was run")
    misses = sum(bool(outcome.misses()) for outcome in outcomes)
    return [f"points = {len(outcomes)}", f"misses = {misses}"]


def worst(outcomes, index):
    """The outcome whose run exceeds its table value by the greatest share; the first of equals."""
    if not outcomes:
        raise BenchError("no clear was run")
    ratios = [([o.delay_ns, o.transition_ns][index] / o.liberty[index], k) for k, o in enumerate(outcomes)]
    return outcomes[max(ratios, key=lambda pair: (pair[0], -pair[1]))[1]]


def write_report(path, cell, rows, command, seconds):
    """One line per corner, start and history: the misses and the greatest ratio of each figure to its table."""
    total = len(rows)
    misses = sum(bool(outcome.misses()) for _, outcome in rows)
    lines = [f"<!-- made by {command} at {latch_bench.commit()} -->", f"# {cell}: the clear after each input history", "",
             "The clear arc from each start state, reached through the characteriser's own write and through the "
             "input histories of the cell's use, at every slew and load of the Liberty's clear tables, on the "
             "extracted netlist. A point misses when its delay or transition exceeds the table value by more than "
             f"{SHARE:.0%} or {LEAST_PS:g} ps. `{command}` made it in {total} measured edges ({seconds:.0f} s): "
             f"{misses} of {total} points miss.", "",
             "| Corner | Start | History | Misses | Greatest delay ratio | At (ps, fF) | "
             "Greatest transition ratio | At (ps, fF) |",
             "|---|---|---|---:|---:|---|---:|---|"]
    groups = {}
    for corner, outcome in rows:
        groups.setdefault((corner, outcome.start, outcome.history), []).append(outcome)
    for (corner, start, history), found in groups.items():
        cells = []
        for index in (0, 1):
            top = worst(found, index)
            ratio = [top.delay_ns, top.transition_ns][index] / top.liberty[index]
            cells += [f"{ratio:.3f}", f"{top.slew_ns * 1e3:.1f}, {top.load_pf * 1e3:.1f}"]
        count = sum(bool(outcome.misses()) for outcome in found)
        lines.append(f"| {corner} | {start} | {history} | {count} | " + " | ".join(cells) + " |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    return latch_bench.main(argv, "clear_history", SCRIPT, __doc__, bench, figures, write_report)


if __name__ == "__main__":
    sys.exit(main())
