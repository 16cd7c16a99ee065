#!/usr/bin/env python3
"""Enable and release delays from TE_B of udpix_ebufn_2 beside sg13g2_ebufn_2, on their extracted netlists."""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import os
import shlex
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import library, spice  # noqa: E402
from char.measure import crossing  # noqa: E402
from char.spice import SpiceError as BenchError, corner_lines, kit_folder, simulate  # noqa: E402

SCRIPT = "benches/ebufn_enable.py"

CELL = "udpix_ebufn_2"
KIT_CELL = "sg13g2_ebufn_2"
PORTS = ("Z", "A", "TE_B", "VDD", "VSS")
LIMIT = 1.10


@dataclasses.dataclass(frozen=True)
class Arc:
    name: str
    enable: bool
    high: bool
    about: str


@dataclasses.dataclass(frozen=True)
class Row:
    arc: str
    corner: str
    load_ff: float | None
    cell_ps: float
    kit_ps: float

    @property
    def ratio(self):
        return self.cell_ps / self.kit_ps


CORNERS = tuple(library.CORNERS.values())
ARCS = (
    Arc("enable_rise", True, True, "TE_B falls with A high, Z rises from VSS"),
    Arc("enable_fall", True, False, "TE_B falls with A low, Z falls from VDD"),
    Arc("release_high", False, True, "TE_B rises with A high, Z held at VSS"),
    Arc("release_low", False, False, "TE_B rises with A low, Z held at VDD"),
)

# 600 fF is the largest load index of the kit's Liberty, less its Z pin capacitance
LOADS_FF = (5.0, 600.0)

# the TE_B ramp is linear, so a 0.1 ns slew from 20% to 80% takes 0.1 / 0.6 ns end to end
START_PS = 50.0
RAMP_PS = 100.0 / 0.6
STEP_PS = 1.0
RELEASE_SHARE = 0.1
START_SHARE = 0.1
LEAST_CURRENT = 1e-6


def window_ps(load_ff):
    return 500.0 + 10.0 * (load_ff or 0.0)


def loads(arc):
    return LOADS_FF if arc.enable else (None,)


def vectors(arc):
    return ("v(te_b)", "v(z)") if arc.enable else ("v(te_b)", "i(vz)")


# netlists

def check_netlist(path, cell):
    return spice.check_netlist(path, cell, PORTS, ordered=True)


# decks

def bench_circuit(cell, arc, corner, load_ff, pdk_root):
    vdd = corner.vdd
    first, last = (vdd, 0.0) if arc.enable else (0.0, vdd)
    lines = [
        f"* {cell} {arc.name} at {corner.name}, {load_text(load_ff)}",
        *corner_lines(corner, pdk_root),
        f".include {cell}.spice",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"va a 0 {vdd if arc.high else 0.0:g}",
        f"vte te_b 0 pwl(0 {first:g} {START_PS:g}p {first:g} {START_PS + RAMP_PS:.4f}p {last:g})",
        f"xdut z a te_b vdd vss {cell}",
    ]
    if arc.enable:
        lines += [f"cload z 0 {load_ff:g}f", f".ic v(z)={0.0 if arc.high else vdd:g}"]
    else:
        lines.append(f"vz z 0 {0.0 if arc.high else vdd:g}")
    return "\n".join(lines) + "\n"


# measurement

def measure(arc, wave, vdd):
    for name in vectors(arc):
        if name not in wave:
            raise BenchError(f"no {name} in the waveform")
    times = wave["time"]
    enable_half = crossing(times, wave["v(te_b)"], vdd / 2, rising=not arc.enable)

    if arc.enable:
        output = wave["v(z)"]
        other = 0.0 if arc.high else vdd
        if abs(output[0] - other) > START_SHARE * vdd:
            raise BenchError(f"Z starts at {output[0]:.4f} V, away from the other rail")
        level, rising, what = vdd / 2, arc.high, "Z"
    else:
        # ngspice counts the current of vz from z into the source, which is positive while Z is driven high
        output = [current if arc.high else -current for current in wave["i(vz)"]]
        if output[0] < LEAST_CURRENT:
            raise BenchError(f"Z is not driven {'high' if arc.high else 'low'} before the edge "
                             f"({output[0] * 1e6:.3f} uA into the held Z)")
        level, rising, what = RELEASE_SHARE * output[0], False, "the current into Z"

    try:
        output_time = crossing(times, output, level, rising)
    except BenchError as error:
        raise BenchError(f"{what} {error}") from None
    delay = output_time - enable_half
    if delay <= 0:
        raise BenchError(f"{what} reaches {level:.4g} {-delay * 1e12:.1f} ps before TE_B reaches half VDD, "
                         "and a ratio needs positive delays")
    return delay


def greatest(rows):
    if not rows:
        raise BenchError("no ratio to compare")
    return max(rows, key=lambda row: row.ratio)


def over_limit(rows):
    return [row for row in rows if row.ratio > LIMIT]


# runs

def load_text(load_ff):
    return "Z held" if load_ff is None else f"{load_ff:g} fF"


def run_one(job, out, pdk_root):
    cell, arc, corner, load_ff = job
    folder = out / "runs" / corner.name / cell / (arc.name if load_ff is None else f"{arc.name}_{load_ff:g}fF")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(out / "netlists" / f"{cell}.spice", folder / f"{cell}.spice")
    circuit = bench_circuit(cell, arc, corner, load_ff, pdk_root)
    wave = simulate(folder, circuit, START_PS + RAMP_PS + window_ps(load_ff), pdk_root, vectors(arc), STEP_PS)
    return measure(arc, wave, corner.vdd)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def command_line(args):
    words = ["python3", SCRIPT, "--out", shown(args.out), "--report", shown(args.report)]
    if args.netlists.resolve() != (ROOT / "build" / "extracted").resolve():
        words += ["--netlists", shown(args.netlists)]
    if args.check:
        words.append("--check")
    return shlex.join(words)


def write_report(path, rows, netlists, command, runs, workers, seconds):
    corners = " and ".join(f"{corner.name} ({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C)"
                           for corner in CORNERS)
    lines = [
        f"# Enable and release of {CELL}",
        "",
        f"The three-state read-out driver {CELL} is compared with its nearest kit cell, {KIT_CELL}. "
        "Both are simulated in the same ngspice testbench on the netlists that `signoff extract "
        f"signoff/udpixel.toml` writes, at the corners {corners}. This report was generated by `{SCRIPT}` "
        f"with the command `{command}`, in {runs} ngspice runs on {workers} workers and {seconds:.1f} s of "
        "wall time.",
        "",
        "## Method",
        "",
        "The kit's device models are loaded from its corner libraries (`cornerMOSlv.lib` section `mos_tt` or "
        "`mos_ss`, and the other sections that `signoff` loads) with the kit's `.spiceinit`, and every run is "
        "one single-threaded ngspice process in its own folder. TE_B is driven by a linear ramp whose slew is "
        "0.1 ns from 20% to 80% of VDD. Every delay is taken from the time TE_B crosses 50% of VDD. A is held "
        "at the level that drives Z to the rail named by the arc.",
        "",
        "An enable delay ends when Z crosses 50% of VDD. Z starts at the other rail, which an initial condition "
        "sets while the driver is off, and the load capacitor is placed from Z to ground.",
        "",
        "A release is measured by the current that the cell drives into Z. Z is held at the other rail by an "
        "ideal voltage source, as by a second driver that takes over the bus, so the load capacitor does not "
        f"enter. The release delay ends when this current has fallen to {RELEASE_SHARE:.0%} of its value before "
        "TE_B starts to rise.",
        "",
        "| Arc | Stimulus |",
        "|---|---|",
        *[f"| {arc.name} | {arc.about} |" for arc in ARCS],
        "",
        "## Results",
        "",
        f"| Arc | Corner | Load | {CELL} (ps) | {KIT_CELL} (ps) | Ratio |",
        "|---|---|---|---:|---:|---:|",
        *[f"| {row.arc} | {row.corner} | {load_text(row.load_ff)} | {row.cell_ps:.1f} | {row.kit_ps:.1f} "
          f"| {row.ratio:.3f} |" for row in rows],
        "",
        f"The ratio is the delay of {CELL} over that of {KIT_CELL}. The architecture asks for at most "
        f"{LIMIT:.2f} in every arc, and `--check` exits 1 when a ratio is above it.",
        "",
        "## Netlists",
        "",
        "| Cell | Netlist | SHA-256 (first 16 digits) |",
        "|---|---|---|",
        *[f"| {cell} | `{source}` | `{digest}` |" for cell, (source, digest) in netlists.items()],
        "",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/enable"))
    parser.add_argument("--report", type=Path, default=Path("reports/ebufn_enable.md"))
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--check", action="store_true", help=f"exit 1 when a ratio is over {LIMIT:.2f}")
    args = parser.parse_args(argv)
    began = time.monotonic()

    # inputs
    try:
        pdk_root = os.environ.get("PDK_ROOT") or ""
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set")
        kit_folder(pdk_root)
        # NGSPICE is read from char.spice, where simulate reads it, so that one setting covers both
        if shutil.which(spice.NGSPICE) is None:
            raise BenchError(f"{spice.NGSPICE} is not on PATH")
        netlists = {}
        for cell in (CELL, KIT_CELL):
            source = args.netlists / f"{cell}.spice"
            text = check_netlist(source, cell)
            (args.out / "netlists").mkdir(parents=True, exist_ok=True)
            (args.out / "netlists" / f"{cell}.spice").write_text(text)
            netlists[cell] = (shown(source), hashlib.sha256(text.encode()).hexdigest()[:16])
    except BenchError as error:
        print(f"ebufn_enable: {error}")
        return 2

    # simulations
    jobs = [(cell, arc, corner, load_ff) for corner in CORNERS for arc in ARCS for load_ff in loads(arc)
            for cell in (CELL, KIT_CELL)]
    workers = min(len(os.sched_getaffinity(0)), len(jobs))
    delays, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_one, job, args.out, pdk_root): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            cell, arc, corner, load_ff = futures[future]
            try:
                delays[cell, arc.name, corner.name, load_ff] = future.result()
            except Exception as error:  # noqa: BLE001
                failures.append(f"{arc.name} {corner.name} {load_text(load_ff)} {cell}: {error}")

    # results
    rows = []
    for corner in CORNERS:
        for arc in ARCS:
            for load_ff in loads(arc):
                found = [delays.get((cell, arc.name, corner.name, load_ff)) for cell in (CELL, KIT_CELL)]
                where = f"{arc.name:13} {corner.name:16} {load_text(load_ff):7}"
                for cell, delay in zip((CELL, KIT_CELL), found):
                    print(f"{where}  {cell:15} {'FAILED' if delay is None else f'{delay * 1e12:8.1f} ps'}")
                if None not in found:
                    row = Row(arc.name, corner.name, load_ff, found[0] * 1e12, found[1] * 1e12)
                    rows.append(row)
                    print(f"{where}  ratio {row.ratio:.3f}")
    seconds = time.monotonic() - began
    print(f"{len(jobs)} ngspice runs on {workers} workers, wall time {seconds:.1f} s")

    if failures:
        for failure in sorted(failures):
            print(f"FAIL {failure}")
        print(f"ebufn_enable: {len(failures)} of {len(jobs)} runs failed, so {shown(args.report)} is not written")
        return 2

    worst = greatest(rows)
    print(f"greatest ratio {worst.ratio:.3f}: {worst.arc} at {worst.corner}, {load_text(worst.load_ff)}")
    write_report(args.report, rows, netlists, command_line(args), len(jobs), workers, seconds)
    print(f"wrote {shown(args.report)}")

    if args.check:
        over = over_limit(rows)
        for row in over:
            print(f"over {LIMIT:.2f}: {row.arc} at {row.corner}, {load_text(row.load_ff)}, ratio {row.ratio:.3f}")
        if over:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
