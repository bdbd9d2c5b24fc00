import argparse
import os
import subprocess
import sys
from pathlib import Path

from ducat import cells
from ducat.char import Failure, area, corners
from ducat.char.characterise import characterise, report, write
from ducat.char.measure import Subject

KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set, so the kit's cells cannot be found")
    path = Path(root) / "ihp-sg13g2" / KIT_GDS
    if not path.is_file():
        raise Failure(f"the kit's cell layouts {path} are missing")
    return path


def resolve(names, known=None):
    """[(kit cell description, DUCAT cell)] for the named kit cells, or for every counterpart."""
    known = cells.counterparts() if known is None else known
    if not names:
        return list(known.values())
    unknown = [name for name in names if name not in known]
    if unknown:
        raise Failure(f"{unknown[0]} is not the kit counterpart of any DUCAT cell; "
                      f"the counterparts are {', '.join(sorted(known)) or 'none'}")
    return [known[name] for name in names]


def areas(pairs, gds):
    found = {}
    for kit, _ in pairs:
        try:
            found[kit.name] = area.area(kit.name, gds)
        except Failure:
            raise Failure(f"the kit has no cell {kit.name} ({gds} holds no such layout)") from None
    return found


def extract(pairs, config, folder):
    areas(pairs, kit_gds())
    names = [kit.name for kit, _ in pairs]
    try:
        done = subprocess.run(["signoff", "extract", str(config), *names], capture_output=True, text=True)
    except FileNotFoundError:
        raise Failure("signoff is not on PATH") from None
    if done.returncode != 0:
        raise Failure(f"signoff extract {' '.join(names)} failed:\n{done.stdout}{done.stderr}")
    for name in names:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise Failure(f"signoff extract wrote no {path}")
    return names


def run(pairs, corner, jobs, netlists, runs):
    gds = kit_gds()
    sizes = areas(pairs, gds)
    subjects = []
    for kit, ours in pairs:
        try:
            # the kit cell is driven on the loads of the DUCAT cell that it is compared with
            subjects.append(Subject(kit, Path(netlists) / f"{kit.name}.spice", drive=ours.drive))
        except Failure as error:
            raise Failure(f"{kit.name} at {corner.name}: {error}") from None
    return characterise(subjects, corner, jobs, runs, sizes, name=f"kit_{corner.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ducat.kit")
    parser.add_argument("step", choices=["extract", "characterise"])
    parser.add_argument("cells", nargs="*", help="kit cells; all counterparts of the DUCAT cells by default")
    parser.add_argument("--config", default="signoff/ducat.toml")
    parser.add_argument("--corner")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--out")
    parser.add_argument("--limits", default="signoff/ducat.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--runs", default="build/kit/char")
    args = parser.parse_intermixed_args(argv)
    try:
        pairs = resolve(args.cells)
        if args.step == "extract":
            for name in extract(pairs, args.config, args.netlists):
                print(f"extracted {name}")
            return 0
        if not args.corner or not args.out:
            raise Failure("characterise needs --corner and --out")
        corner = corners.find(args.corner, args.limits)
        text, costs, wall, _ = run(pairs, corner, args.jobs, args.netlists, args.runs)
    except Failure as error:
        print(f"ducat.kit: {error}", file=sys.stderr)
        return 1
    write(text, args.out)
    print(report(costs, wall, args.jobs))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
