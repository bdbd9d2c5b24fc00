import argparse
import pathlib

from ducat import cells, layout, netlist


def main():
    parser = argparse.ArgumentParser(prog="python -m ducat.build")
    parser.add_argument("view", choices=["netlist", "gds"])
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default=None)
    args = parser.parse_intermixed_args()
    names = args.cells or cells.NAMES
    for name in names:
        cell = cells.load(name)
        if args.view == "netlist":
            folder = pathlib.Path(args.out or "netlists")
            folder.mkdir(parents=True, exist_ok=True)
            text = netlist.spice(cell)
            netlist.check_sizes(text)
            (folder / f"{name}.spice").write_text(text)
        elif args.view == "gds":
            folder = pathlib.Path(args.out or "build/gds")
            folder.mkdir(parents=True, exist_ok=True)
            layout.write(cell, folder / f"{name}.gds")


if __name__ == "__main__":
    main()
