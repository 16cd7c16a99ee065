#!/usr/bin/env python3
"""Cell area from the LEF size against the area rows of the limits file."""

import argparse
import re
import sys
import tomllib
from pathlib import Path


class AreaError(Exception):
    pass


def lef_size(path):
    if not path.is_file():
        raise AreaError(f"{path}: no such LEF")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
    if len(sizes) != 1:
        raise AreaError(f"{path}: expected one SIZE line, found {len(sizes)}")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError as error:
        raise AreaError(f"{path}: unreadable SIZE ({error})") from error
    if width <= 0 or height <= 0:
        raise AreaError(f"{path}: SIZE must be positive")
    return width, height


def area_rows(limits, cell):
    if not limits.is_file():
        raise AreaError(f"{limits}: no such limits file")
    try:
        table = tomllib.loads(limits.read_text())
    except tomllib.TOMLDecodeError as error:
        raise AreaError(f"{limits}: {error}") from error
    rows = [row for row in table.get("spec", []) if row.get("figure") == f"{cell}.area_um2"]
    if not rows:
        raise AreaError(f"{limits}: no area row for {cell}")
    return rows


def judge(lef, limits, cell):
    width, height = lef_size(lef)
    area = round(width * height, 6)
    results = []
    for row in area_rows(limits, cell):
        low, high = row.get("min"), row.get("max")
        if low is None and high is None:
            raise AreaError(f"{limits}: row {row.get('name')} has no bound")
        met = (low is None or area >= low) and (high is None or area <= high)
        results.append((row["name"], area, low, high, met, bool(row.get("stretch"))))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default="signoff/udpixel.limits.toml", type=Path)
    parser.add_argument("--lef-dir", default="build/lef", type=Path)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    failed = False
    for cell in args.cells:
        try:
            results = judge(args.lef_dir / f"{cell}.lef", args.limits, cell)
        except AreaError as error:
            print(f"area: {error}")
            failed = True
            continue
        for name, area, low, high, met, stretch in results:
            bound = f"at most {high}" if high is not None else f"at least {low}"
            verdict = "met" if met else ("missed, stretch" if stretch else "FAIL")
            print(f"area {name} {cell} {area:.4f} um2 ({bound}) {verdict}")
            failed |= not met and not stretch
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
