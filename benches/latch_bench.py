"""What the latch benches against the Liberty share: the command line, signoff's settings, the corners, the
netlist's ports and the commit that a report names."""

import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import library  # noqa: E402
from qcrit import commit  # noqa: E402,F401
from char.spice import SpiceError as BenchError, corner_lines, subckt_ports  # noqa: E402


def check_ports(netlist, spec):
    """The netlist's subcircuit of the cell has the cell's ports, in any order."""
    try:
        ports = subckt_ports(Path(netlist).read_text(errors="replace"), spec.name)
    except OSError as error:
        raise BenchError(f"{netlist}: {error}") from None
    if sorted(ports) != sorted(spec.ports):
        raise BenchError(f"{netlist}: {spec.name} has ports {' '.join(ports)}, not {' '.join(spec.ports)}")


def main(argv, tool, script, description, bench, figures, write_report):
    """Run bench(spec, liberty, netlist, header, corner, out, pdk_root, jobs) as a signoff bench at signoff's
    corner, or at every corner of the library with a report; 1 on any failure."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cell", help="a latch of char/cells.toml")
    parser.add_argument("--signoff", action="store_true",
                        help="run as a signoff bench, on $SIGNOFF_NETLIST with $SIGNOFF_HEADER in $SIGNOFF_DIR, "
                             "against build/lib/udpixel_$SIGNOFF_CORNER.lib")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--lib", type=Path, default=ROOT / "build" / "lib")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / tool)
    parser.add_argument("--report", type=Path)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set")
        spec = library.read_cells().get(args.cell)
        if spec is None or not spec.latch:
            raise BenchError(f"char/cells.toml: no latch {args.cell}")

        if args.signoff:
            env = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("NETLIST", "HEADER", "DIR", "VDD", "CORNER")}
            if not all(env.values()):
                raise BenchError("--signoff needs SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR, SIGNOFF_VDD and "
                                 "SIGNOFF_CORNER")
            known = library.CORNERS.get(env["CORNER"])
            if known is None or abs(known.vdd - float(env["VDD"])) > 1e-9:
                raise BenchError(f"corner {env['CORNER']} at {env['VDD']} V is not a corner of the library")
            outcomes = bench(spec, args.lib / f"udpixel_{known.name}.lib", env["NETLIST"],
                             [f".include {env['HEADER']}"], known, env["DIR"], pdk_root, args.jobs)
            print("\n".join(figures(outcomes)))
            return 0

        start = time.monotonic()
        rows = []
        for corner in library.CORNERS.values():
            outcomes = bench(spec, args.lib / f"udpixel_{corner.name}.lib", args.netlists / f"{spec.name}.spice",
                             corner_lines(corner, pdk_root), corner, args.out, pdk_root, args.jobs)
            rows += [(corner.name, outcome) for outcome in outcomes]
            print(f"{corner.name}:", "; ".join(figures(outcomes)))
        if args.report:
            command = f"python3 {script} {spec.name} --report {args.report}"
            write_report(args.report, spec.name, rows, command, time.monotonic() - start)
    except BenchError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    return 0
