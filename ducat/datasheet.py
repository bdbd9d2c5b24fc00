import argparse
import os
import pathlib
import re
import sys

from ducat import cells, lef, liberty
from ducat.liberty import LibertyError, stated_load, stated_slew

corners = ["typ_1p20V_27C", "slow_1p08V_125C", "fast_1p32V_m40C", "slow_1p08V_150C"]
typical = "typ_1p20V_27C"
kit_library = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
kit_voltage = 1.2

delay_kinds = ("combinational", "three_state_enable", "three_state_disable")

# the edge each table describes, by timing type
edges = {
    "combinational": {"cell_rise": "rise", "cell_fall": "fall"},
    "three_state_enable": {"cell_rise": "z to 1", "cell_fall": "z to 0"},
    "three_state_disable": {"cell_rise": "0 to z", "cell_fall": "1 to z"},
}
slews = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}


class DatasheetError(Exception):
    pass


# sources

def producer(path):
    head = pathlib.Path(path).read_text(errors="replace")[:4000]
    found = re.search(r"(?:generated|written) by ([\w.]+)", head, re.IGNORECASE)
    return f"written by {found.group(1)}" if found else "the file names no tool"


def source(path):
    return f"{path} ({producer(path)})"


class Corner:
    def __init__(self, name, path):
        self.name = name
        self.path = pathlib.Path(path)
        self.library = liberty.read(path)
        self.time = liberty.unit(self.library, "time_unit")
        self.capacitance = liberty.unit(self.library, "capacitive_load_unit")
        self.power = liberty.unit(self.library, "leakage_power_unit")

    def cell(self, name):
        try:
            return liberty.cell(self.library, name)
        except LibertyError as error:
            raise DatasheetError(f"{self.path}: {error}") from None


def find_corners(folder):
    folder = pathlib.Path(folder)
    found = {path.stem.removeprefix("ducat_"): path for path in sorted(folder.glob("ducat_*.lib"))}
    if typical not in found:
        raise DatasheetError(f"{folder / f'ducat_{typical}.lib'}: no such Liberty file, and the datasheet needs the typical corner")
    names = [name for name in corners if name in found] + sorted(name for name in found if name not in corners)
    return [Corner(name, found[name]) for name in names]


def shown(path):
    # the kit's files are named from the kit's root, which differs between machines
    root = os.environ.get("PDK_ROOT")
    path = pathlib.Path(path)
    if root and path.is_absolute() and path.is_relative_to(pathlib.Path(root) / "ihp-sg13g2"):
        return f"{path.relative_to(pathlib.Path(root) / 'ihp-sg13g2')} of the ihp-sg13g2 kit"
    return str(path)


def kit_corner(path):
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise DatasheetError("PDK_ROOT is not set, so the kit's Liberty cannot be found (give --kit)")
        path = pathlib.Path(root) / "ihp-sg13g2" / kit_library
    corner = Corner("kit", path)
    voltage = float(corner.library.get("nom_voltage", "nan"))
    if abs(voltage - kit_voltage) > 1e-6:
        raise DatasheetError(f"{path}: the kit's Liberty is at {voltage:g} V, not {kit_voltage:.2f} V")
    return corner


# figures

def delay_arcs(cell_group, where):
    found = liberty.arcs(cell_group)
    for arc in found:
        if arc.kind not in delay_kinds:
            raise DatasheetError(f"{where}: timing_type {arc.kind} from {arc.source} to {arc.sink} is not shown yet")
    return found


def arc_key(arc, table):
    return (arc.source, arc.sink, arc.kind, table)


def arc_label(arc, table):
    return f"{arc.source} to {arc.sink}, {edges[arc.kind][table]}"


def figures(corner, cell_group):
    where = f"{corner.path}: {cell_group.name}"
    result = {}
    for arc in delay_arcs(cell_group, where):
        for table in ("cell_rise", "cell_fall"):
            try:
                value = arc.worst(table) * corner.time / 1e-12
                slew = None
                if arc.kind != "three_state_disable":
                    slew = arc.worst(slews[table]) * corner.time / 1e-12
            except LibertyError as error:
                raise DatasheetError(f"{where}: {error}") from None
            result[arc_key(arc, table)] = (arc_label(arc, table), value, slew)
    return dict(sorted(result.items(), key=lambda item: delay_kinds.index(item[0][2])))


def femtofarads(corner, pin, key="capacitance"):
    value = pin.get(key)
    if value is None:
        return None
    return float(value) * corner.capacitance / 1e-15


# reStructuredText

def rst_table(title, header, rows):
    cells_text = [header] + [["" if value is None else str(value) for value in row] for row in rows]
    widths = [max(len(row[column]) for row in cells_text) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip()

    body = [rule, line(cells_text[0]), rule] + [line(row) for row in cells_text[1:]] + [rule]
    return [f".. table:: {title}", ""] + ["   " + text for text in body] + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def picoseconds(value):
    return None if value is None else f"{value:.1f}"


def datasheet(name, library_folder="lib", lef_folder="lef", kit=None):
    try:
        cell = cells.load(name)
    except ModuleNotFoundError:
        raise DatasheetError(f"{name} is no DUCAT cell") from None
    found = find_corners(library_folder)
    typ = found[0]
    lef_path = pathlib.Path(lef_folder) / f"{name}.lef"
    try:
        macro = lef.read(lef_path).get(name)
    except lef.AbstractError as error:
        raise DatasheetError(str(error)) from None
    if macro is None:
        raise DatasheetError(f"{lef_path}: there is no MACRO {name}")
    groups = {corner.name: corner.cell(name) for corner in found}
    for corner in found:
        absent = [port for port in cell.inputs + cell.outputs if port not in liberty.pins(groups[corner.name])]
        if absent:
            raise DatasheetError(f"{corner.path}: {name} has no pin {absent[0]}")
    typ_cell = groups[typ.name]
    pins = liberty.pins(typ_cell)

    sources = [str(corner.path) for corner in found] + [str(lef_path)] + (["the kit's Liberty"] if cell.compared_with else [])
    lines = [f".. generated by ducat.datasheet from the cell metadata, {', '.join(sources[:-1])} and {sources[-1]}", ""]
    lines += heading(name, "=")
    summary = cell.summary[:1].upper() + cell.summary[1:]
    lines += [
        f"{summary}. The cell is {macro.width:g} um wide and {macro.height:g} um high ({macro.area:.4g} um2) "
        f"on the {macro.site} site, as given by {source(lef_path)}.",
        "",
    ]

    # function
    lines += heading("Function", "-")
    lines += ["Functions are written in Liberty's syntax.", ""]
    for output in cell.outputs:
        lines += [f"``{output} = {cell.function[output]}``", ""]
    for output in cell.outputs:
        if output in cell.three_state:
            lines += [f"{output} is off (high impedance) while ``{cell.three_state[output]}`` is true.", ""]

    # pins
    lines += heading("Pins", "-")
    lines += [f"Capacitances are from {source(typ.path)}.", ""]
    rows = []
    for port in cell.ports:
        if port in cell.inputs:
            rows.append([port, "input", f"{femtofarads(typ, pins[port]):.2f}" if pins[port].get("capacitance") else None])
        elif port in cell.outputs:
            rows.append([port, "output, three-state" if port in cell.three_state else "output", None])
        else:
            rows.append([port, {"VDD": "power", "VSS": "ground"}.get(port, "inout"), None])
    missing = [row[0] for row in rows if row[1] == "input" and row[2] is None]
    if missing:
        raise DatasheetError(f"{typ.path}: the input {missing[0]} of {name} has no capacitance")
    lines += rst_table("Pins", ["pin", "direction", "capacitance (fF)"], rows)

    # devices
    lines += heading("Devices", "-")
    lines += [f"Sizes are read from the hdl21 module {cell.module.name} in ducat.cells.{name.removeprefix('ducat_')}, "
              "from which the schematic netlist is written. The width w is the total over all fingers.", ""]
    rows = [[device, values["model"], f"{values['w']:.3g}", f"{values['l']:.3g}", str(values["ng"])]
            for device, values in cell.devices().items()]
    lines += rst_table("Device sizes", ["device", "model", "w (um)", "l (um)", "fingers"], rows)

    # timing
    point = f"an input slew of {stated_slew * 1000:g} ps and a load of {stated_load * 1000:g} fF"
    thresholds = threshold_text(typ.library)
    lines += heading("Timing", "-")
    lines += [
        f"Each figure is its table's value at {point}, the slowest over the arc's when conditions. "
        f"{thresholds} The figures are from:",
        "",
    ]
    lines += [f"* {source(corner.path)}" for corner in found] + [""]
    table = {corner.name: figures(corner, groups[corner.name]) for corner in found}
    keys = list(table[typ.name])
    for corner in found[1:]:
        absent = [key for key in keys if key not in table[corner.name]]
        if absent:
            raise DatasheetError(f"{corner.path}: {name} has no {absent[0][2]} arc from {absent[0][0]} to {absent[0][1]}")
    header = ["arc"] + [corner.name for corner in found]
    lines += rst_table("Delay in ps", header, [[table[typ.name][key][0]] + [picoseconds(table[c.name][key][1]) for c in found] for key in keys])
    with_slew = [key for key in keys if table[typ.name][key][2] is not None]
    lines += rst_table("Output slew in ps", header, [[table[typ.name][key][0]] + [picoseconds(table[c.name][key][2]) for c in found] for key in with_slew])

    # three-state outputs
    for output in cell.outputs:
        if output not in cell.three_state:
            continue
        lines += heading(f"{output} with the driver off", "-")
        rows = []
        for corner in found:
            value = femtofarads(corner, liberty.pins(groups[corner.name])[output])
            if value is None:
                raise DatasheetError(f"{corner.path}: the three-state output {output} of {name} has no capacitance")
            rows.append([corner.name, f"{value:.2f}"])
        lines += [f"The capacitance of {output} while {cell.three_state[output]} is true is from the Liberty files listed under Timing.", ""]
        lines += rst_table(f"Capacitance of {output} with the driver off", ["corner", "capacitance (fF)"], rows)

    # leakage
    lines += heading("Leakage", "-")
    states = typ_cell.each("leakage_power")
    if not states:
        raise DatasheetError(f"{typ.path}: {name} has no leakage_power")
    rows = []
    for group in states:
        if "when" not in group.attributes or "value" not in group.attributes:
            raise DatasheetError(f"{typ.path}: a leakage_power group of {name} at line {group.line} has no when or no value")
        rows.append([group.get("when"), f"{float(group.get('value')) * typ.power / 1e-9:.4g}"])
    lines += [f"Leakage in each input state at {typ.name} is from {source(typ.path)}.", ""]
    lines += rst_table(f"Leakage at {typ.name}", ["state", "leakage (nW)"], rows)

    # the kit's cell
    if cell.compared_with:
        lines += comparison(cell, macro, typ, table[typ.name], kit)
    return "\n".join(lines)


def threshold_text(library):
    keys = ["input_threshold_pct_rise", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"]
    values = [library.get(key) for key in keys]
    if None in values:
        return ""
    return (f"Delays are taken at {float(values[0]):g} % of the supply and slews from "
            f"{float(values[1]):g} % to {float(values[2]):g} %.")


def comparison(cell, macro, typ, ours, kit):
    kit = kit_corner(kit)
    theirs = kit.library.find("cell", cell.compared_with)
    lines = heading(f"Comparison with {cell.compared_with}", "-")
    if theirs is None:
        return lines + [f"The kit's Liberty at {kit_voltage:.2f} V ({shown(kit.path)}) has no {cell.compared_with}.", ""]
    their_pins = liberty.pins(theirs)
    their_figures = figures(kit, theirs)

    def counterpart(key):
        source_pin, sink, kind, table = key
        if sink not in their_pins:
            return None
        if source_pin in their_pins:
            return their_figures.get((source_pin, sink, kind, table))
        # the enable pins differ in name and polarity, so an enable arc is matched by its type alone
        matches = [value for (s, k, t, e), value in their_figures.items() if k == sink and t == kind and e == table]
        return matches[0] if len(matches) == 1 else None

    if theirs.get("area") is None:
        raise DatasheetError(f"{kit.path}: {cell.compared_with} has no area")
    rows = [["area (um2)", f"{macro.area:.4g}", f"{float(theirs.get('area')):.4g}"]]
    for key, (label, value, _) in ours.items():
        other = counterpart(key)
        rows.append([f"delay {label} (ps)", picoseconds(value), picoseconds(other[1]) if other else None])
    lines += [
        f"The figures of {cell.compared_with} are from {shown(kit.path)} as the kit ships it, at {kit_voltage:.2f} V "
        f"and {float(kit.library.get('nom_temperature', 'nan')):g} C. Those of {cell.name} are from {source(typ.path)} "
        f"and its LEF. Delays are taken at the same point as above. A blank entry has no counterpart in the kit's cell.",
        "",
    ]
    lines += rst_table(f"{cell.name} beside {cell.compared_with}", ["figure", f"{cell.name} ({typ.name})", f"{cell.compared_with}"], rows)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ducat.datasheet")
    parser.add_argument("--out", required=True)
    parser.add_argument("--lib", default="lib", help="folder of the ducat_CORNER.lib files")
    parser.add_argument("--lef", default="lef", help="folder of the cells' LEF files")
    parser.add_argument("--kit", default=None, help="the kit's Liberty at 1.20 V")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    written = {}
    try:
        for name in args.cells:
            written[name] = datasheet(name, args.lib, args.lef, args.kit)
    except (DatasheetError, LibertyError) as error:
        print(f"ducat.datasheet: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for name, text in written.items():
        (out / f"{name}.rst").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
