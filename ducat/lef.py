import argparse
import pathlib
import re
import sys
from dataclasses import dataclass, field

import klayout.db as db

from ducat import cells, tech

# the kit's manufacturing grid, in nm
grid = 5

power = {"VDD": "POWER", "VSS": "GROUND"}


class AbstractError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shapes: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    width: float = 0.0
    height: float = 0.0
    site: str = ""
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)

    @property
    def area(self):
        return self.width * self.height


# reading the drawing

def load(path, name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise AbstractError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AbstractError(f"{path}: cannot be read as GDS ({error})") from None
    if name is not None:
        top = layout.cell(name)
        if top is None:
            raise AbstractError(f"{path}: there is no cell {name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        found = ", ".join(cell.name for cell in tops) or "none"
        raise AbstractError(f"{path}: expected one top cell, found {found}")
    return layout, tops[0]


def to_nm(layout, value):
    return int(round(value * layout.dbu * 1000))


def region(layout, top, key):
    index = layout.find_layer(*tech.layers[key])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def labels(layout, top, key):
    index = layout.find_layer(*tech.layers[key])
    if index is None:
        return []
    return [(text.string, text.position()) for text in db.Texts(top.begin_shapes_rec(index)).each()]


def where(layout, point):
    return f"({point.x * layout.dbu:g}, {point.y * layout.dbu:g})"


def boundary(layout, top, path):
    outline = region(layout, top, "prBoundary")
    if outline.is_empty():
        raise AbstractError(f"{path}: {top.name} has no prBoundary")
    box = outline.bbox()
    if box.left != 0 or box.bottom != 0:
        raise AbstractError(f"{path}: the prBoundary of {top.name} starts at {where(layout, box.p1)}, not at the origin")
    width, height = to_nm(layout, box.width()), to_nm(layout, box.height())
    site = round(tech.row["site_width"] * 1000)
    if width % site:
        raise AbstractError(f"{path}: {top.name} is {width / 1000:g} um wide, no whole number of {site / 1000:g} um sites")
    if height != round(tech.row["height"] * 1000):
        raise AbstractError(f"{path}: {top.name} is {height / 1000:g} um high, not the row height of {tech.row['height']:g} um")
    return width, height


def assign_pins(layout, top, cell, path):
    # each merged pin shape must carry exactly one port's label
    pins = region(layout, top, "Metal1.pin")
    texts = labels(layout, top, "Metal1.text")
    shapes = {port: [] for port in cell.ports}
    for polygon in pins.each():
        names = {text for text, point in texts if polygon.inside(point)}
        corner = where(layout, polygon.bbox().p1)
        strangers = sorted(names - set(cell.ports))
        if strangers:
            raise AbstractError(f"{path}: the pin shape at {corner} carries {strangers[0]}, which is no port of {cell.name}")
        if not names:
            raise AbstractError(f"{path}: the pin shape at {corner} carries no label")
        if len(names) > 1:
            raise AbstractError(f"{path}: the pin shape at {corner} carries {' and '.join(sorted(names))}")
        shapes[names.pop()].append(polygon)
    for text, point in texts:
        on_pin = any(polygon.inside(point) for polygon in pins.each())
        if not on_pin and text not in cell.storage:
            raise AbstractError(f"{path}: the label {text} at {where(layout, point)} is not on any Metal1.pin shape")
    for port, found in shapes.items():
        if not found:
            raise AbstractError(f"{path}: the port {port} of {cell.name} has no Metal1.pin shape")
    metal = region(layout, top, "Metal1")
    for port, found in shapes.items():
        off = db.Region(found) - metal
        if not off.is_empty():
            raise AbstractError(f"{path}: the pin shape of {port} at {where(layout, off.bbox().p1)} is not on Metal1")
    return shapes, pins


# writing

def number(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def pieces(layout, polygons, path):
    # LEF polygons have no holes, so a polygon with holes is cut into convex pieces
    result = []
    for polygon in polygons:
        if polygon.holes():
            result += list(db.Region(polygon).decompose_convex_to_region().each())
        else:
            result.append(polygon)
    lines = []
    for polygon in sorted(result, key=lambda p: (p.bbox().bottom, p.bbox().left, p.bbox().top, p.bbox().right)):
        points = [(to_nm(layout, point.x), to_nm(layout, point.y)) for point in polygon.each_point_hull()]
        off = [point for point in points if point[0] % grid or point[1] % grid]
        if off:
            x, y = off[0]
            raise AbstractError(f"{path}: the point ({x / 1000:g}, {y / 1000:g}) is off the {grid} nm grid")
        if polygon.is_box():
            box = polygon.bbox()
            corners = [to_nm(layout, value) for value in (box.left, box.bottom, box.right, box.top)]
            lines.append("RECT " + " ".join(number(value) for value in corners) + " ;")
        else:
            lines.append("POLYGON " + " ".join(f"{number(x)} {number(y)}" for x, y in points) + " ;")
    return lines


def pin_use(cell, port):
    if port in power:
        return "INOUT", power[port]
    if port in cell.outputs:
        return ("OUTPUT TRISTATE" if port in cell.three_state else "OUTPUT"), "SIGNAL"
    if port in cell.inputs:
        return "INPUT", "SIGNAL"
    return "INOUT", "SIGNAL"


def abstract(path, name=None):
    layout, top = load(path, name)
    try:
        cell = cells.load(top.name)
    except ModuleNotFoundError:
        raise AbstractError(f"{path}: {top.name} is no DUCAT cell") from None
    width, height = boundary(layout, top, path)
    shapes, pins = assign_pins(layout, top, cell, path)

    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"# generated by ducat.lef from {path}",
        "",
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {number(width)} BY {number(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {tech.row['site']} ;",
    ]
    for port in cell.ports:
        direction, use = pin_use(cell, port)
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += ["        " + line for line in pieces(layout, shapes[port], path)]
        lines += ["    END", f"  END {port}"]

    # everything that is not a pin blocks the router
    obstructions = [
        ("Metal1", region(layout, top, "Metal1") - pins),
        ("Via1", region(layout, top, "Via1")),
        ("Metal2", region(layout, top, "Metal2")),
    ]
    if any(not found.is_empty() for _, found in obstructions):
        lines.append("  OBS")
        for layer, found in obstructions:
            if found.is_empty():
                continue
            lines.append(f"    LAYER {layer} ;")
            lines += ["      " + line for line in pieces(layout, list(found.each()), path)]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# reading an abstract back

def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise AbstractError(f"{path}: no such LEF file")
    text = re.sub(r"#[^\n]*|\"[^\"]*\"", " ", path.read_text(errors="replace"))
    words = text.replace(";", " ; ").split()
    macros = {}
    at = 0

    def statement():
        nonlocal at
        end = words.index(";", at)
        found = words[at:end]
        at = end + 1
        return found

    try:
        while at < len(words):
            if words[at] != "MACRO":
                at += 1
                continue
            macro = Macro(words[at + 1])
            at += 2
            while words[at] != "END" or words[at + 1] != macro.name:
                word = words[at]
                if word == "PIN":
                    pin = Pin(words[at + 1])
                    at += 2
                    while words[at] != "END" or words[at + 1] != pin.name:
                        if words[at] == "PORT":
                            at += 1
                            layer = None
                            while words[at] != "END":
                                found = statement()
                                if found[0] == "LAYER":
                                    layer = found[1]
                                elif found[0] in ("RECT", "POLYGON"):
                                    pin.shapes.append((layer, [float(value) for value in found[1:]]))
                            at += 1
                        else:
                            found = statement()
                            if found[0] in ("DIRECTION", "USE"):
                                setattr(pin, found[0].lower(), " ".join(found[1:]))
                    macro.pins[pin.name] = pin
                    at += 2
                elif word == "OBS":
                    at += 1
                    layer = None
                    while words[at] != "END":
                        found = statement()
                        if found[0] == "LAYER":
                            layer = found[1]
                        elif found[0] in ("RECT", "POLYGON"):
                            macro.obstructions.append((layer, [float(value) for value in found[1:]]))
                    at += 1
                else:
                    found = statement()
                    if found[0] == "SIZE":
                        macro.width, macro.height = float(found[1]), float(found[3])
                    elif found[0] == "SITE":
                        macro.site = found[1]
            macros[macro.name] = macro
            at += 2
    except (ValueError, IndexError):
        raise AbstractError(f"{path}: is cut off or is not LEF") from None
    if not macros:
        raise AbstractError(f"{path}: holds no MACRO")
    return macros


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ducat.lef")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--cell", default=None, help="top cell, when the GDS holds several")
    args = parser.parse_args(argv)
    try:
        text = abstract(args.gds, args.cell)
    except AbstractError as error:
        print(f"ducat.lef: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
