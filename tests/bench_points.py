import argparse
import concurrent.futures
import pathlib
import re
import sys


def entries(text, cell, pin, related, timing_type, table, values, reader):
    """text with the entries of one constraint table set: values maps (row, column) to ns, and a pulse width's single
    row is row 0 with the point's own slew as its column."""
    cell_group = reader.cell(reader.parse(text), cell)
    timings = [group for group in reader.pins(cell_group)[pin].each("timing")
               if reader.related(group) == [related] and group.get("timing_type") == timing_type]
    if len(timings) != 1:
        raise SystemExit(f"{cell}/{pin} has {len(timings)} {timing_type} groups from {related}")
    group = timings[0].each(table)[0]
    lines = text.splitlines(keepends=True)
    offset = sum(len(line) for line in lines[:group.line - 1])
    start = text.index("values", offset)
    end = text.index(";", start)
    rows = re.findall(r'"([^"]*)"', text[start:end])
    grid = [[part.strip() for part in row.split(",")] for row in rows]
    for (row, column), value in values.items():
        grid[row][column] = f"{value:.6g}"
    body = ", \\\n".join(f'"{", ".join(row)}"' for row in grid)
    return text[:start] + f"values ( \\\n{body});" + text[end + 1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="searches only the constraint bench's grid points of one cell, with the "
                                                 "characteriser under --root, into a copy of a Liberty file")
    parser.add_argument("--root", required=True, help="the folder that holds the ducat package to run")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--limits", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--lib", required=True, help="the Liberty file whose other entries are kept")
    parser.add_argument("--out", required=True)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    sys.path.insert(0, str(pathlib.Path(args.root).resolve()))

    from ducat import cells, constraint_deck
    from ducat import liberty as reader
    from ducat.char import CONSTRAINT_SLEWS, characterise, constraints, corners
    from ducat.char.measure import Subject

    corner = corners.find(args.corner, args.limits)
    subject = Subject(cells.load(args.cell), pathlib.Path(args.netlist))
    index = {slew: k for k, slew in enumerate(CONSTRAINT_SLEWS)}
    grid = {(index[point.constrained], index[point.related]) for point in constraint_deck.POINTS}
    pulses = {(index[point.pulse], 0) for point in constraint_deck.POINTS}
    found = constraints.families(subject.storage)
    for family in found:
        family.grid = pulses if family.pulse else grid

    runs = pathlib.Path(args.runs)
    states, _, _ = constraints.set_states(subject, corner, [constraints.state_key(family) for family in found], runs / "states",
                                          f"{args.cell} at {corner.name}")
    parts = [characterise.Part(subject, cases[0].kind, k, [], runs / f"{cases[0].kind}-{k}", family=cases,
                               state=[states[constraints.state_key(family)] for family in cases])
             for k, cases in enumerate(constraints.tables_of(found))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for future in [pool.submit(characterise.simulate, part, corner) for part in parts]:
            future.result()

    text = pathlib.Path(args.lib).read_text()
    for part in parts:
        family = part.family[0]
        worst = constraints.worst(part.family)
        values = {((0, i) if family.pulse else (i, j)): value / 1e-9 for (i, j), value in worst.items()}
        text = entries(text, args.cell, family.pin, family.related, family.timing_type, family.table, values, reader)
        for point, value in sorted(values.items()):
            print(f"{family.timing_type} {family.table} of {family.pin} at {point}: {value:.6g} ns")
    pathlib.Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
