import argparse
import json
import os
import shlex
import shutil
import sys
import time
from pathlib import Path

from char import compare
from char.characterise import Pool, characterise
from char.liberty import write_library
from char.library import CORNERS, ROOT, lef_area, read_cells
from char.spice import NGSPICE, SpiceError, kit_folder
from char.verilog import write_model


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char",
                                     description="Liberty and Verilog timing of the library's cells")
    parser.add_argument("cells", nargs="*", help="cells of char/cells.toml (default: all)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--out", type=Path, default=Path("build/char"))
    parser.add_argument("--lib", type=Path, default=Path("build/lib"))
    parser.add_argument("--verilog", type=Path, default=Path("build/verilog"))
    parser.add_argument("--functions", type=Path, default=Path("cells"))
    parser.add_argument("--compare", type=Path, help="also characterise each nearest kit cell, and write this report")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    began = time.monotonic()
    words = ["python3", "-m", "char", *args.cells]
    if args.compare:
        words += ["--compare", shown(args.compare)]
    command = shlex.join(words)

    try:
        pdk_root = os.environ.get("PDK_ROOT") or ""
        if not pdk_root:
            raise SpiceError("PDK_ROOT is not set")
        kit_folder(pdk_root)
        if shutil.which(NGSPICE) is None:
            raise SpiceError(f"{NGSPICE} is not on PATH")
        known = read_cells()
        unknown = [cell for cell in args.cells if cell not in known]
        if unknown:
            raise SpiceError(f"{', '.join(unknown)} not in char/cells.toml")
        specs = {name: known[name] for name in (args.cells or known)}
        corners = [CORNERS[name] for name in args.corners]
        areas = {name: lef_area(args.lef / f"{name}.lef", name) for name in specs}
        pool = Pool(args.jobs)

        figures, count = characterise(list(specs.values()), corners, args.netlists, args.out, pdk_root, pool)
        kit_figures = {}
        if args.compare:
            twins = [spec.twin() for spec in specs.values()]
            kit_figures, more = characterise(twins, corners, args.netlists, args.out, pdk_root, pool)
            count += more
    except SpiceError as error:
        print(f"char: {error}")
        return 2

    for (cell, corner), values in {**figures, **kit_figures}.items():
        path = args.out / corner / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(values, indent=1) + "\n")

    try:
        for corner in corners:
            found = {cell: values for (cell, name), values in figures.items() if name == corner.name}
            path = args.lib / f"udpixel_{corner.name}.lib"
            write_library(path, corner.name, found, areas, specs, command)
            print(f"wrote {shown(path)}")
        typical = args.lib / "udpixel_typ_1p20V_25C.lib"
        if "typ_1p20V_25C" in args.corners:
            for name in specs:
                path = args.verilog / f"{name}.v"
                write_model(args.functions / f"{name}.v", typical, path, command)
                print(f"wrote {shown(path)}")
        if args.compare:
            over = compare.write_report(args.compare, figures, kit_figures, specs, areas, command)
            print(f"wrote {shown(args.compare)}")
            for ratio in over:
                print(f"over {compare.LIMIT:.2f} times the kit: {ratio.figure} at {ratio.corner}, {ratio.where}, "
                      f"ratio {ratio.ratio:.3f}")
    except SpiceError as error:
        print(f"char: {error}")
        return 2

    seconds = time.monotonic() - began
    print(f"char: {count} ngspice runs on {pool.workers} workers, wall time {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
