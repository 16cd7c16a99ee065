#!/usr/bin/env python3
"""Critical charge of each storage node of a cell, struck by a double-exponential current pulse while it holds."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import library  # noqa: E402
from char.spice import SpiceError as BenchError, corner_lines, read_waveform, run_deck, subckt_ports  # noqa: E402

SCRIPT = "benches/qcrit.py"
CELLS = ROOT / "benches" / "qcrit.toml"

RISE_PS = 10.0
FALL_PS = 100.0
FLOOR_FC = 0.1
CEILING_FC = 1000.0
RATIO = 1.05
STEP_PS = 1000.0
EDGE_PS = 50.0
SETTLE_PS = 1000.0
JUDGED_PS = 2000.0
TIME_STEP_PS = 1.0


@dataclasses.dataclass(frozen=True)
class CellBench:
    name: str
    figure: str
    hold: dict
    read: str
    write: dict
    nodes: dict
    initial: dict


@dataclasses.dataclass(frozen=True)
class Strike:
    before: bool    # the stored value was right before the pulse
    upset: bool     # and wrong 2 ns after it
    crossed: bool   # the struck net passed VDD/2


@dataclasses.dataclass(frozen=True)
class Search:
    node: str
    value: int
    held_fc: float  # largest charge seen to hold, the floor when every charge tried upset
    upset_fc: float | None  # least charge seen to upset, None when the ceiling held
    runs: int


def read_cells(path=CELLS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    cells = {}
    for name, entry in table.items():
        where = f"{path}: [{name}]"
        if not isinstance(entry, dict):
            raise BenchError(f"{where} is not a table")
        unknown = set(entry) - {"figure", "hold", "read", "write", "nodes", "initial"}
        missing = {"figure", "hold", "read", "nodes"} - set(entry)
        if unknown or missing:
            raise BenchError(f"{where} has unknown keys {sorted(unknown)} or lacks {sorted(missing)}")
        write, initial = entry.get("write", {}), entry.get("initial", {})
        for value in ("0", "1"):
            if value not in write and value not in initial:
                raise BenchError(f"{where} has no way to store {value}")
        for node, role in entry["nodes"].items():
            if role not in ("value", "complement"):
                raise BenchError(f"{where}: node {node} is '{role}', not value or complement")
        levels = [entry["hold"], *[step for steps in write.values() for step in steps], *initial.values()]
        for level in levels:
            if any(v not in (0, 1) for v in level.values()):
                raise BenchError(f"{where}: levels are 0 or 1, read {level}")
        cells[name] = CellBench(name, entry["figure"], entry["hold"], entry["read"], write, entry["nodes"], initial)
    return cells


def pulse_expression(charge_fc, start_ps):
    """Current of charge_fc in a 10 ps rise and 100 ps fall double exponential that starts at start_ps."""
    tau_f, tau_r = FALL_PS * 1e-12, RISE_PS * 1e-12
    amplitude = charge_fc * 1e-15 / (tau_f - tau_r)
    t = f"(time-{start_ps * 1e-12:.6g})"
    return f"{amplitude:.6g}*(exp(-{t}/{tau_f:g})-exp(-{t}/{tau_r:g}))*(time>{start_ps * 1e-12:.6g})"


def node_name(node, ports):
    return node if node in ports else f"xdut.{node}"


def high_before(cell, node, value):
    return bool(value) == (cell.nodes[node] == "value")


def timeline(cell, value):
    steps = cell.write.get(str(value), [])
    check = len(steps) * STEP_PS + SETTLE_PS
    return steps, check, check + EDGE_PS


def input_sources(cell, ports, value, vdd):
    steps, _, _ = timeline(cell, value)
    lines = []
    for pin in ports:
        if pin not in cell.hold:
            continue
        levels = [step.get(pin, cell.hold[pin]) for step in steps] + [cell.hold[pin]]
        points = [(0.0, levels[0])]
        for k in range(1, len(levels)):
            if levels[k] != levels[k - 1]:
                points += [(k * STEP_PS, levels[k - 1]), (k * STEP_PS + EDGE_PS, levels[k])]
        text = " ".join(f"{t:g}p {level * vdd:g}" for t, level in points)
        lines.append(f"v{pin.lower()} {pin} 0 pwl({text})")
    return lines


def deck(cell, ports, node, value, charge_fc, header, netlist, vdd):
    _, check, start = timeline(cell, value)
    struck = node_name(node, ports)
    high = high_before(cell, node, value)
    source = f"bstrike {struck} 0" if high else f"bstrike 0 {struck}"
    lines = [f"* {cell.name}: {charge_fc:.6g} fC at {node} holding {value}", *header,
             f".include {Path(netlist).resolve()}", f"vdd VDD 0 {vdd:g}", "vss VSS 0 0",
             *input_sources(cell, ports, value, vdd),
             f"xdut {' '.join(ports)} {cell.name}",
             f"{source} i={pulse_expression(charge_fc, start)}"]
    for net, level in cell.initial.get(str(value), {}).items():
        lines.append(f".ic v({node_name(net, ports)})={level * vdd:g}")
    stop = start + JUDGED_PS
    lines += [f".tran {TIME_STEP_PS:g}p {stop:g}p 0 {TIME_STEP_PS:g}p",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata wave.txt {' '.join(dict.fromkeys([f'v({node_name(cell.read, ports)})', f'v({struck})']))}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", check, start, stop


def value_at(times, values, at):
    for k in range(1, len(times)):
        if times[k] >= at:
            share = (at - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise BenchError(f"the waveform ends at {times[-1] * 1e12:.1f} ps, before {at * 1e12:.1f} ps")


def judge(wave, cell, ports, node, value, check_ps, start_ps, stop_ps, vdd):
    read = f"v({node_name(cell.read, ports)})".lower()
    struck = f"v({node_name(node, ports)})".lower()
    columns = {name.lower(): column for name, column in wave.items()}
    for name in (read, struck):
        if name not in columns:
            raise BenchError(f"no {name} in the waveform")
    times = columns["time"]
    half = vdd / 2
    stored = lambda v: int(v > half)  # noqa: E731
    before = stored(value_at(times, columns[read], check_ps * 1e-12)) == value
    node_before = value_at(times, columns[struck], check_ps * 1e-12)
    if stored(node_before) != int(high_before(cell, node, value)):
        raise BenchError(f"{node} is at {node_before:.3f} V before the pulse, on the wrong side of VDD/2 "
                         f"for a stored {value}")
    after = stored(value_at(times, columns[read], stop_ps * 1e-12)) != value
    window = [v for t, v in zip(times, columns[struck]) if t >= start_ps * 1e-12]
    crossed = min(window) < half if high_before(cell, node, value) else max(window) > half
    return Strike(before, after, crossed)


def search(strike, node, value):
    """Log-scale bisection for the least charge that upsets, after one run at the ceiling."""
    runs = 0

    def run(charge):
        nonlocal runs
        runs += 1
        result = strike(charge)
        if not result.before:
            raise BenchError(f"{node} holding {value}: the stored value is wrong before the pulse")
        return result

    top = run(CEILING_FC)
    if not top.upset:
        if not top.crossed:
            raise BenchError(f"{node} holding {value}: the struck net never crossed VDD/2 at {CEILING_FC:g} fC, "
                             f"so it is not a storage node of the cell (a misspelt net is a new node)")
        return Search(node, value, CEILING_FC, None, runs)
    held, upset = FLOOR_FC, CEILING_FC
    while upset / held > RATIO:
        charge = math.sqrt(held * upset)
        if run(charge).upset:
            upset = charge
        else:
            held = charge
    return Search(node, value, held, upset, runs)


def least(searches):
    if not searches:
        raise BenchError("no storage node was struck")
    return min(searches, key=lambda s: (s.held_fc, s.node, s.value))


def strike_runner(cell, ports, node, value, header, netlist, vdd, folder, pdk_root, core):
    def strike(charge):
        text, check, start, stop = deck(cell, ports, node, value, charge, header, netlist, vdd)
        run_folder = Path(folder) / f"{node}_{value}_{charge:.6g}"
        run_deck(run_folder, text, pdk_root, core)
        return judge(read_waveform(run_folder / "wave.txt"), cell, ports, node, value, check, start, stop, vdd)
    return strike


def bench(cell, netlist, header, vdd, out, pdk_root, jobs):
    """Every storage node and stored value of the cell; the searches in their listed order."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"{netlist}: {error}") from None
    ports = subckt_ports(text, cell.name)
    for pin in (cell.read, *cell.hold):
        if pin not in ports:
            raise BenchError(f"{cell.name}: {pin} is not a port of the netlist's .subckt")
    cases = [(node, value) for node in cell.nodes for value in (1, 0)]
    cores = sorted(os.sched_getaffinity(0))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(cases)))) as pool:
        futures = [pool.submit(search, strike_runner(cell, ports, node, value, header, netlist, vdd,
                                                     Path(out) / cell.name, pdk_root, cores[k % len(cores)]),
                               node, value)
                   for k, (node, value) in enumerate(cases)]
        return [future.result() for future in futures]


def figures(cell, searches):
    lines = [f"{cell.figure}_{s.node}_{s.value}_fc = {s.held_fc:.4g}" for s in searches]
    lines.append(f"{cell.figure}_min_fc = {least(searches).held_fc:.4g}")
    lines.append(f"{cell.figure}_runs = {sum(s.runs for s in searches)}")
    return lines


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() or "unknown"
    except OSError:
        return "unknown"


def write_report(path, rows, command, runs, seconds):
    lines = [f"<!-- made by {command} at {commit()} -->", "# Critical charge", "",
             "Least charge of a 10 ps rise, 100 ps fall double-exponential pulse that upsets the held value, "
             "struck at one storage node on the extracted netlist, to 5% on a log scale from "
             f"{FLOOR_FC:g} fC to {CEILING_FC:g} fC. Each figure is the largest charge seen to hold. "
             f"`{command}` made it in {runs} ngspice runs ({seconds:.0f} s).", "",
             "| Cell | Node | Stored value | Corner | Critical charge (fC) |",
             "|---|---|---|---|---|"]
    for cell, corner, s in rows:
        shown = f">= {s.held_fc:g}" if s.upset_fc is None else f"{s.held_fc:.3g}"
        lines.append(f"| {cell} | {s.node} | {s.value} | {corner} | {shown} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", help="cells of benches/qcrit.toml")
    parser.add_argument("--signoff", action="store_true",
                        help="run as a signoff bench, on $SIGNOFF_NETLIST with $SIGNOFF_HEADER in $SIGNOFF_DIR")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "qcrit")
    parser.add_argument("--report", type=Path)
    parser.add_argument("--table", type=Path, default=CELLS)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set")
        table = read_cells(args.table)
        for name in args.cells:
            if name not in table:
                raise BenchError(f"{args.table}: no [{name}]")

        if args.signoff:
            env = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("NETLIST", "HEADER", "DIR", "VDD")}
            if not all(env.values()):
                raise BenchError("--signoff needs SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_VDD")
            for name in args.cells:
                searches = bench(table[name], env["NETLIST"], [f".include {env['HEADER']}"], float(env["VDD"]),
                                 env["DIR"], pdk_root, args.jobs)
                print("\n".join(figures(table[name], searches)))
            return 0

        start = time.monotonic()
        rows, runs = [], 0
        for corner in library.CORNERS.values():
            for name in args.cells:
                searches = bench(table[name], args.netlists / f"{name}.spice", corner_lines(corner, pdk_root),
                                 corner.vdd, args.out / corner.name, pdk_root, args.jobs)
                rows += [(name, corner.name, s) for s in searches]
                runs += sum(s.runs for s in searches)
                print(f"{corner.name}:", "; ".join(figures(table[name], searches)))
        if args.report:
            command = f"python3 {SCRIPT} {' '.join(args.cells)} --report {args.report}"
            write_report(args.report, rows, command, runs, time.monotonic() - start)
    except BenchError as error:
        print(f"qcrit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
