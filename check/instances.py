#!/usr/bin/env python3
"""Instances of a routed netlist against its source netlist, by name and master."""

import argparse
import json
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path


class InstanceError(Exception):
    pass


def instances(netlist, top, liberty):
    if not netlist.is_file():
        raise InstanceError(f"{netlist}: no such netlist")
    for path in liberty:
        if not path.is_file():
            raise InstanceError(f"{path}: no such Liberty file")
    if shutil.which("yosys") is None:
        raise InstanceError("yosys is not on PATH")

    # unknown masters fail hierarchy -check, so every cell must come from the Liberty files
    with tempfile.TemporaryDirectory() as folder:
        dump = Path(folder) / "netlist.json"
        script = "".join(f"read_liberty -lib {path}; " for path in liberty)
        script += f"read_verilog {netlist}; hierarchy -check -top {top}; write_json {dump}"
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if result.returncode != 0 or not dump.is_file():
            lines = (result.stderr or result.stdout).strip().splitlines()
            raise InstanceError(f"{netlist}: yosys failed: {lines[-1] if lines else 'no message'}")
        modules = json.loads(dump.read_text())["modules"]

    if top not in modules:
        raise InstanceError(f"{netlist}: no module {top}")
    cells = modules[top]["cells"]
    return {name.removeprefix("\\"): cell["type"] for name, cell in cells.items()}


def compare(source, final, physical=()):
    source = {name: master for name, master in source.items() if master not in physical}
    final = {name: master for name, master in final.items() if master not in physical}
    differences = []
    for name in sorted(source.keys() - final.keys()):
        differences.append(f"missing {name} ({source[name]})")
    for name in sorted(final.keys() - source.keys()):
        differences.append(f"added {name} ({final[name]})")
    for name in sorted(source.keys() & final.keys()):
        if source[name] != final[name]:
            differences.append(f"changed {name} ({source[name]} to {final[name]})")
    return len(source), len(final), differences


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("final", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--liberty", type=Path, action="append", required=True)
    parser.add_argument("--physical", nargs="*", default=[], help="masters left out on both sides")
    args = parser.parse_args(argv)

    try:
        source = instances(args.source, args.top, args.liberty)
        final = instances(args.final, args.top, args.liberty)
    except InstanceError as error:
        print(f"instances: {error}")
        return 1
    if not source:
        print(f"instances: {args.source} holds no instance")
        return 1

    count, final_count, differences = compare(source, final, set(args.physical))
    for line in differences:
        print(f"instances: {line}")
    verdict = "differ" if differences else "equal"
    print(f"instances: {count} in {args.source}, {final_count} in {args.final}, {verdict}")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
