import argparse
import sys
from pathlib import Path

from muxlet import lef, liberty, routed, structures, template, verilog
from muxlet.cells import all_modules, module
from muxlet.characterise import characterise, errors

TYPICAL = "typ_1p20V_25C"
CELLS = Path(__file__).resolve().parent / "cells"


def draw(build):
    problems = template.check()
    if problems:
        sys.exit("template: " + "; ".join(problems))
    template.write(build)
    (build / "gds").mkdir(parents=True, exist_ok=True)
    for cell in all_modules():
        drawing = cell.draw()
        drawing.write_gds(build / "gds" / f"{cell.NAME}.gds")
        (build / "lef" / f"{cell.NAME}.lef").write_text(lef.library(drawing, cell.CLASS, list(cell.PINS)))
        print(f"drew {cell.NAME}")
    structures.write(build)
    print(f"drew {structures.ROWS}")


def library_path(build, corner):
    return build / "lib" / f"muxlet_{corner}.lib"


def main():
    parser = argparse.ArgumentParser(prog="muxlet")
    parser.add_argument("step", choices=["draw", "characterise", "verilog", "routed-timing"])
    parser.add_argument("--build", default="build", type=Path)
    parser.add_argument("--corner", help="characterise, routed-timing: a corner of signoff/muxlet.limits.toml")
    parser.add_argument("--jobs", type=int, help="characterise: ngspice runs at a time (default: the cores)")
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="characterise: only these cells, the only ones in its Liberty (default: the library)")
    parser.add_argument("--chain", type=int, default=0, help="routed-timing: the chain of the block (default: 0)")
    args = parser.parse_args()
    if args.step == "draw":
        draw(args.build)
    elif args.step == "characterise":
        if not args.corner:
            parser.error("characterise needs --corner")
        modules = None
        if args.cells:
            unknown = [name for name in args.cells if not (CELLS / f"{name}.py").is_file() or name == "__init__"]
            if unknown:
                parser.error(f"--cells: no cell {', '.join(unknown)} in muxlet/cells")
            if len(set(args.cells)) != len(args.cells):
                parser.error("--cells: a cell is named twice")
            modules = [module(name) for name in args.cells]
        try:
            result = characterise(args.corner, args.build, args.jobs, modules)
        except errors() as error:
            sys.exit(f"characterise: {error}")
        path = library_path(args.build, args.corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.write(result))
        print(f"wrote {path}")
    elif args.step == "verilog":
        try:
            written = verilog.write(args.build, library_path(args.build, TYPICAL))
        except verilog.ModelError as error:
            sys.exit(f"verilog: {error}")
        print(f"wrote {len(written)} models in {args.build / 'verilog'}")
    elif args.step == "routed-timing":
        if not args.corner:
            parser.error("routed-timing needs --corner")
        try:
            comparison = routed.compare(args.build, args.corner, args.chain)
        except routed.errors() as error:
            sys.exit(f"routed-timing: {error}")
        print(routed.table(comparison))
        missed = routed.misses(comparison.rows)
        if missed:
            sys.exit(f"routed-timing: {len(missed)} of {len(comparison.rows)} figures beyond the tolerance")


if __name__ == "__main__":
    main()
