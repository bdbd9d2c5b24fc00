import argparse
import os
import sys
from pathlib import Path

from ducat.char import Failure, area, corners
from ducat.char.characterise import capture_report, characterise, report, write
from ducat.char.measure import Subject


def load(name):
    from ducat import cells

    try:
        return cells.load(name)
    except ModuleNotFoundError:
        raise Failure(f"{name} is not a cell of ducat.cells") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ducat.char")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--out", required=True)
    parser.add_argument("--limits", default="signoff/ducat.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--capture-report", help="also search the capture-only setup and hold, and write them here")
    args = parser.parse_args(argv)
    try:
        corner = corners.find(args.corner, args.limits)
        subjects, areas = [], {}
        for name in args.cells:
            cell = load(name)
            try:
                subjects.append(Subject(cell, Path(args.netlists) / f"{name}.spice"))
                areas[name] = area.area(name, Path(args.gds) / f"{name}.gds")
            except Failure as error:
                raise Failure(f"{name} at {corner.name}: {error}") from None
        text, costs, wall, searched = characterise(subjects, corner, args.jobs, args.runs, areas, capture=bool(args.capture_report))
    except Failure as error:
        print(f"ducat.char: {error}", file=sys.stderr)
        return 1
    write(text, args.out)
    if args.capture_report:
        write(capture_report(corner, searched), args.capture_report)
        print(f"wrote {args.capture_report}")
    print(report(costs, wall, args.jobs))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
