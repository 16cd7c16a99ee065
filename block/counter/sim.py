#!/usr/bin/env python3
"""Gate-level simulation of the counter block with Icarus Verilog and tb_counter."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "block" / "counter" / "tb_counter.v"
MODELS = [ROOT / "verilog" / "udpix_ebufn_2.v", ROOT / "verilog" / "udpix_hitlatch_1.v"]
KIT = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"
TOP = "tb_counter"
WALL_SECONDS = 600

CHECKS = (
    "cfg_q_reset", "cfg_q_enabled", "read_0", "read_37", "bus_idle", "read_255", "read_256", "read_300",
    "cfg_q_masked", "read_masked", "cfg_q_shift", "cfg_q_disabled", "read_disabled", "read_reenabled",
)

CHECK_LINE = re.compile(r"check (\w+): (ok|FAIL)\b")
PASS_LINE = re.compile(r"counter: PASS, (\d+) checks")
FAIL_LINE = re.compile(r"counter: FAIL\b.*")
SPECIFY = re.compile(r"^\s*specify\b")
ENDSPECIFY = re.compile(r"^\s*endspecify\b")
MODULE = re.compile(r"^\s*module\s+(\w+)")
ENDMODULE = re.compile(r"^\s*endmodule\b")
DELAYED_WIRE = re.compile(r"\bdelayed_\w+")
TIMING_CHECK = re.compile(r"\$(?:setuphold|recrem)\s*\((.*)\)\s*;")


class SimError(Exception):
    pass


# kit copy

def delayed_ties(line):
    """Return (delayed, source) pairs named by one $setuphold or $recrem line."""
    found = TIMING_CHECK.search(line)
    if not found:
        return []
    fields = [field.strip() for field in found.group(1).split(",")]
    if len(fields) < 9:
        return []
    ties = []
    for event, delayed in ((fields[0], fields[7]), (fields[1], fields[8])):
        if delayed:
            ties.append((delayed, event.split()[-1]))
    return ties


def strip_specify(text, source):
    """Delete every specify block and tie each delayed net to the port it delays.

    The kit's sequential cells read D, CLK and the resets through delayed_* nets
    that only the timing checks drive. Without the specify blocks those nets float
    and every flop and latch stays at x, so each one is driven by an assign here.
    """
    lines = []
    module = None
    inside = False
    declared, ties = set(), {}
    for number, line in enumerate(text.split("\n"), 1):
        where = f"{source}:{number}"
        if inside:
            for delayed, port in delayed_ties(line):
                if ties.setdefault(delayed, port) != port:
                    raise SimError(f"{where}: {delayed} of {module} delays both {ties[delayed]} and {port}")
            if ENDSPECIFY.match(line):
                inside = False
                lines.extend(f"\tassign {delayed} = {port};" for delayed, port in sorted(ties.items()))
            continue
        if SPECIFY.match(line):
            if module is None:
                raise SimError(f"{where}: specify block outside a module")
            inside = True
            continue
        started = MODULE.match(line)
        if started:
            module = started.group(1)
            declared, ties = set(), {}
        elif ENDMODULE.match(line):
            floating = sorted(declared - set(ties))
            if floating:
                raise SimError(f"{where}: {module} declares {', '.join(floating)} with no timing check driving it")
            module = None
        elif module is not None and line.lstrip().startswith("wire"):
            declared.update(DELAYED_WIRE.findall(line))
        lines.append(line)
    if inside:
        raise SimError(f"{source}: specify block of {module} has no endspecify")
    return "\n".join(lines)


# runs

def run(command, folder, wall_seconds):
    # the testbench watchdog limits simulated time; this limit only catches a zero-delay loop
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=wall_seconds)
    except FileNotFoundError:
        raise SimError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimError(f"{command[0]} still running after {wall_seconds} s wall time") from None


def judge(lines, returncode, netlist):
    results = {}
    for line in lines:
        found = CHECK_LINE.match(line)
        if found:
            if found.group(1) in results:
                raise SimError(f"{netlist} FAIL, check {found.group(1)} printed twice")
            results[found.group(1)] = found.group(2)
    failed = [name for name, result in results.items() if result == "FAIL"]
    if failed:
        raise SimError(f"{netlist} FAIL, failed checks: {', '.join(failed)}")
    summary = next((line for line in lines if FAIL_LINE.match(line)), None)
    if summary:
        raise SimError(f"{netlist} FAIL, {summary}")
    if returncode != 0:
        last = lines[-1] if lines else "no output"
        raise SimError(f"vvp exited with {returncode} on {netlist}: {last}")
    missing = [name for name in CHECKS if name not in results]
    if missing:
        raise SimError(f"{netlist} FAIL, checks missing from the output: {', '.join(missing)}")
    passed = [PASS_LINE.fullmatch(line) for line in lines]
    passed = [found for found in passed if found]
    if not passed:
        raise SimError(f"{netlist} FAIL, no 'counter: PASS' line")
    if int(passed[-1].group(1)) != len(results):
        raise SimError(f"{netlist} FAIL, PASS line counts {passed[-1].group(1)} checks, {len(results)} printed")


def simulate(netlist, out, models, limit_ns=None, wall_seconds=WALL_SECONDS):
    """Run tb_counter on netlist in out with the library's models; return the testbench lines or raise SimError."""
    if not models:
        raise SimError("no model of the library's cells")
    for path, what in ((netlist, "netlist"), *((model, "model") for model in models), (TESTBENCH, "testbench")):
        if not Path(path).is_file():
            raise SimError(f"no {what} {path}")
    pdk_root = os.environ.get("PDK_ROOT") or ""
    if not pdk_root:
        raise SimError("PDK_ROOT is not set")
    cells = Path(pdk_root) / KIT / "sg13g2_stdcell.v"
    primitives = Path(pdk_root) / KIT / "sg13g2_udp.v"
    for path in (cells, primitives):
        if not path.is_file():
            raise SimError(f"no kit model {path}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimError(f"{tool} is not on PATH")

    # kit copy without specify blocks
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    stripped = out / "sg13g2_stdcell.v"
    stripped.write_text(strip_specify(cells.read_text(errors="replace"), cells))

    # compile
    sources = [Path(path).resolve() for path in (TESTBENCH, netlist, *models)] + [stripped.resolve(), primitives]
    compiled = run(["iverilog", "-g2012", "-s", TOP, "-o", "counter.vvp", *map(str, sources)], out, wall_seconds)
    (out / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        errors = [line for line in (compiled.stdout + compiled.stderr).splitlines() if line.strip()]
        shown = "; ".join(errors[:3]) or "no message"
        raise SimError(f"iverilog failed on {netlist} ({len(errors)} lines in {out / 'iverilog.log'}): {shown}")

    # simulate
    command = ["vvp", "-N", "counter.vvp"]
    if limit_ns is not None:
        command.append(f"+limit_ns={limit_ns}")
    simulated = run(command, out, wall_seconds)
    (out / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    lines = [line.rstrip() for line in simulated.stdout.splitlines()]
    for line in lines:
        print(line)
    judge(lines, simulated.returncode, netlist)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--model", type=Path, action="append", help="a library cell's model (default: verilog/)")
    parser.add_argument("--limit-ns", type=int, help="simulated time at which the testbench watchdog stops the run")
    parser.add_argument("--wall-seconds", type=float, default=WALL_SECONDS)
    args = parser.parse_args(argv)
    try:
        simulate(args.netlist, args.out, args.model or MODELS, args.limit_ns, args.wall_seconds)
    except SimError as error:
        print(f"sim: {error}")
        return 1
    print(f"sim: {args.netlist} PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
