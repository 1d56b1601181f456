import argparse
import sys
from pathlib import Path

from muxlet import lef, structures, template
from muxlet.cells import all_modules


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


def main():
    parser = argparse.ArgumentParser(prog="muxlet")
    parser.add_argument("step", choices=["draw"])
    parser.add_argument("--build", default="build", type=Path)
    args = parser.parse_args()
    if args.step == "draw":
        draw(args.build)


if __name__ == "__main__":
    main()
