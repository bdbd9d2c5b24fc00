import argparse
import ast
import operator
import os
import pathlib
import re
import sys

from ducat import cells, lef, liberty, netlist
from ducat.char import SLEWS
from ducat.char import loads as char_loads
from ducat.char.constraints import PUSH_OUT, RESOLUTION
from ducat.liberty import LibertyError, constraint_slew, stated_load, stated_slew

corners = ["typ_1p20V_27C", "slow_1p08V_125C", "fast_1p32V_m40C", "slow_1p08V_150C"]
typical = "typ_1p20V_27C"
# the corners at which kit counterparts are characterised
compared = ["typ_1p20V_27C", "slow_1p08V_125C"]
kit_library = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
kit_voltage = 1.2

delay_kinds = ("combinational", "three_state_enable", "three_state_disable", "rising_edge", "falling_edge", "clear", "preset")

# the edge each table describes, by timing type
edges = {
    "combinational": {"cell_rise": "rise", "cell_fall": "fall"},
    "three_state_enable": {"cell_rise": "z to 1", "cell_fall": "z to 0"},
    "three_state_disable": {"cell_rise": "0 to z", "cell_fall": "1 to z"},
    "rising_edge": {"cell_rise": "rise", "cell_fall": "fall"},
    "falling_edge": {"cell_rise": "rise", "cell_fall": "fall"},
    "clear": {"cell_fall": "clear, fall"},
    "preset": {"cell_rise": "preset, rise"},
}
slews = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}

# the checks that the datasheet shows, and the side of the clock edge that the constrained edge comes on
check_sides = {"setup": "before", "hold": "after", "recovery": "before", "removal": "after"}
constraint_edges = {"rise_constraint": "rise", "fall_constraint": "fall"}
pulse_levels = {"rise_constraint": "high", "fall_constraint": "low"}

# transistor counts of the published topologies, from Table 4 of the Philips paper
published = {"ducat_det2r_1": ("DET2", 34)}
paper = "*Low Power, Testable Dual Edge Triggered Flip-Flops*"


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

def delay_arcs(corner, cell_group):
    """The delay arcs in the order shown, a flip-flop's checked for an arc from each edge that it captures on."""
    where = f"{corner.path}: {cell_group.name}"
    try:
        liberty.check_edges(cell_group)
        found = liberty.arcs(cell_group)
    except LibertyError as error:
        raise DatasheetError(f"{corner.path}: {error}") from None
    for arc in found:
        if arc.kind not in delay_kinds + liberty.constraint_kinds:
            raise DatasheetError(f"{where}: timing_type {arc.kind} from {arc.source} to {arc.sink} is not shown yet")
    sinks = [name for pin in cell_group.each("pin") for name in pin.names]
    shown = [arc for arc in found if arc.kind in delay_kinds]
    # a flip-flop's arcs go by output, each output's edges first
    return sorted(shown, key=lambda arc: arc_order(arc, sinks))


def arc_order(arc, sinks):
    rank = delay_kinds.index(arc.kind)
    if arc.kind in liberty.edge_kinds or arc.kind in liberty.reset_tables:
        return (len(delay_kinds), sinks.index(arc.sink), rank)
    return (rank,)


def checks(cell_group):
    return list(dict.fromkeys(arc.kind for arc in liberty.arcs(cell_group) if arc.kind in liberty.constraint_kinds))


def arc_key(arc, table):
    return (arc.source, arc.sink, arc.kind, table)


def arc_label(arc, table):
    return label(arc.source, arc.sink, arc.kind, table)


def label(source, sink, kind, table):
    if kind in liberty.edge_kinds:
        return f"{source} {liberty.edge_kinds[kind]} edge to {sink}, {edges[kind][table]}"
    return f"{source} to {sink}, {edges[kind][table]}"


def figures(corner, cell_group):
    where = f"{corner.path}: {cell_group.name}"
    result = {}
    for arc in delay_arcs(corner, cell_group):
        for table in edges[arc.kind]:
            try:
                value = arc.worst(table) * corner.time / 1e-12
                slew = None
                if arc.kind != "three_state_disable":
                    slew = arc.worst(slews[table]) * corner.time / 1e-12
            except LibertyError as error:
                raise DatasheetError(f"{where}: {error}") from None
            result[arc_key(arc, table)] = (arc_label(arc, table), value, slew)
    return result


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


def datasheet(name, library_folder="lib", lef_folder="lef", kit=None, counterparts="build/kit", benches="benches",
              netlists="netlists"):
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

    sources = [str(corner.path) for corner in found] + [str(lef_path)]
    if name in published:
        sources.append(str(netlist_path(netlists, name)))
    if cell.counterpart:
        sources += [str(counterpart_path(counterparts, corner)) for corner in compared] + ["the kit's Liberty"]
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
    flop = flip_flop(typ, typ_cell)
    if flop is not None:
        lines += storage_text(typ, typ_cell, flop)

    # pins
    lines += heading("Pins", "-")
    lines += [f"Capacitances are from {source(typ.path)}.", ""]
    rows = []
    for port in cell.ports:
        if port in cell.inputs:
            direction = "input, clock" if pins[port].get("clock") == "true" else "input"
            rows.append([port, direction, f"{femtofarads(typ, pins[port]):.2f}" if pins[port].get("capacitance") else None])
        elif port in cell.outputs:
            rows.append([port, "output, three-state" if port in cell.three_state else "output", None])
        else:
            rows.append([port, {"VDD": "power", "VSS": "ground"}.get(port, "inout"), None])
    missing = [row[0] for row in rows if row[1].startswith("input") and row[2] is None]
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
    if name in published:
        lines += device_count(cell, netlist_path(netlists, name))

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
    shown_checks = []
    if flop is not None:
        section, shown_checks = timing_checks(found, groups, cell.checks_note)
        lines += section
    unshown = [kind for kind in checks(typ_cell) if kind not in shown_checks]
    if unshown:
        lines += [f"The Liberty files also hold {', '.join(unshown)} tables, which this datasheet does not show.", ""]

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
    if cell.counterpart:
        lines += comparison(cell, found, groups, counterparts, kit, benches)
    return "\n".join(lines)


# timing checks

def constraints(corner, group):
    try:
        return liberty.check_constraints(group)
    except LibertyError as error:
        raise DatasheetError(f"{corner.path}: {error}") from None


def check_label(check, table):
    kind, _, edge = check.kind.rpartition("_")
    return f"{kind} of {check.pin}, {check.clock} {edge} edge, {check.pin} {constraint_edges[table]}"


def check_at_point(corner, arc, table):
    """A check at the stated point in ps, the largest over the arc's when conditions."""
    where = f"{corner.path}: the {arc.kind} check of {arc.sink} against {arc.source}"
    try:
        return max(liberty.entry(found, constraint_slew, where) for found in arc.tables[table]) * corner.time / 1e-12
    except LibertyError as error:
        raise DatasheetError(str(error)) from None


def constraint_grid(corner, arc, table):
    """(constrained slews, related slews, rows) of a check, rows by the constrained slew, the largest over when conditions."""
    where = f"{corner.path}: the {table} of the {arc.kind} check of {arc.sink} against {arc.source}"
    wanted = ["constrained_pin_transition", "related_pin_transition"]
    grids = []
    for found in arc.tables[table]:
        if sorted(found.variables) != wanted:
            raise DatasheetError(f"{where} is a table of {', '.join(found.variables) or 'no variable'}, where the datasheet shows "
                                 "one of constrained_pin_transition and related_pin_transition")
        rows = found.values if found.variables[0] == wanted[0] else [list(column) for column in zip(*found.values)]
        grids.append((found.index(wanted[0]), found.index(wanted[1]), rows))
    if any(grid[:2] != grids[0][:2] for grid in grids):
        raise DatasheetError(f"{where}: its timing groups are on different grids")
    constrained, related, _ = grids[0]
    rows = [[max(grid[2][i][j] for grid in grids) * corner.time / 1e-12 for j in range(len(related))] for i in range(len(constrained))]
    return constrained, related, rows


def pulse_grid(corner, arc, table):
    """(slews, widths in ps) of a minimum pulse width, the largest over when conditions."""
    where = f"{corner.path}: the {table} of the min_pulse_width of {arc.sink}"
    grids = []
    for found in arc.tables[table]:
        if found.variables != ["constrained_pin_transition"]:
            raise DatasheetError(f"{where} is a table of {', '.join(found.variables) or 'no variable'}, where the datasheet shows "
                                 "one of constrained_pin_transition")
        grids.append((found.indices[0], found.values[0]))
    if any(grid[0] != grids[0][0] for grid in grids):
        raise DatasheetError(f"{where}: its timing groups are on different grids")
    return grids[0][0], [max(grid[1][i] for grid in grids) * corner.time / 1e-12 for i in range(len(grids[0][0]))]


def slew_text(value, corner):
    return f"{value * corner.time / 1e-12:g}"


def timing_checks(found, groups, note=""):
    """The Timing checks section of a flip-flop and the timing types that it shows, with the cell's note on them."""
    typ = found[0]
    group = groups[typ.name]
    required = {corner.name: constraints(corner, groups[corner.name]) for corner in found}
    by_corner = {corner.name: {(arc.source, arc.sink, arc.kind): arc for arc in liberty.arcs(groups[corner.name])} for corner in found}
    arcs = by_corner[typ.name]
    flop = flip_flop(typ, group)
    output = liberty.state_outputs(group, flop)[0]
    clocks = [clock for clock, _ in capture_edges(typ, group)]
    asserted = [pin for pin, _ in liberty.releases(group, flop)]

    lines = heading("Timing checks", "-")
    lines += [
        f"The checks are taken at 50 % of the supply. Each is the least time at which a trial of the characteriser passes, "
        f"found by its search to within {RESOLUTION / 1e-12:g} ps. A setup, hold or recovery trial passes where {output} takes the new "
        f"value within {PUSH_OUT:g} times its clock-to-{output} delay with the data long before the edge, and keeps it. A removal "
        f"trial passes where the clock edge is ignored. A negative time lets the constrained edge come on the other side of the "
        f"clock edge.",
        "",
    ]
    if note:
        lines += [note, ""]
    lines += [
        f"The tables of {typ.name} are from {source(typ.path)}. Rows give the slew of the constrained pin and columns the slew of "
        f"{' and '.join(dict.fromkeys(clocks))}. Rise and fall are the edges of the constrained pin. The first entry, at "
        f"{constraint_slew * 1000:g} ps on both pins, is the stated point, at which the Verilog model takes the larger of the rise "
        f"and fall entries as the limit of each check.",
        "",
    ]
    for check in required[typ.name]:
        arc = arcs[(check.clock, check.pin, check.kind)]
        kind, _, edge = check.kind.rpartition("_")
        rows, columns = [], None
        for table in constraint_edges:
            if table not in arc.tables:
                continue
            constrained, related, values = constraint_grid(typ, arc, table)
            if columns is not None and related != columns:
                raise DatasheetError(f"{typ.path}: the rise_constraint and fall_constraint of the {check.kind} check of {check.pin} "
                                     "are on different grids of the clock's slew")
            columns = related
            for slew, row in zip(constrained, values):
                rows.append([constraint_edges[table], slew_text(slew, typ)] + [picoseconds(value) for value in row])
        header = [f"edge of {check.pin}", f"slew of {check.pin} (ps)"] + [f"{check.clock} slew {slew_text(slew, typ)} ps" for slew in columns]
        title = f"{kind.capitalize()} of {check.pin} {check_sides[kind]} the {edge} edge of {check.clock} in ps at {typ.name}"
        lines += rst_table(title, header, rows)

    # pulse widths
    rows, columns = [], None
    for pin in list(dict.fromkeys(clocks)) + asserted:
        arc = arcs.get((pin, pin, "min_pulse_width"))
        if arc is None:
            raise DatasheetError(f"{typ.path}: {group.name} has no min_pulse_width of {pin}")
        for table, level in pulse_levels.items():
            if table not in arc.tables:
                continue
            slews, widths = pulse_grid(typ, arc, table)
            if columns is not None and slews != columns:
                raise DatasheetError(f"{typ.path}: the minimum pulse widths of {group.name} are on different grids")
            columns = slews
            rows.append([f"{pin} {level}"] + [picoseconds(width) for width in widths])
    lines += [f"A pulse is timed between its two 50 % points and is never shorter than the full ramp of the pin, so that it "
              f"reaches the rail. High and low name the level of the pulse, and the columns give the slew of the pin.", ""]
    lines += rst_table(f"Minimum pulse width in ps at {typ.name}", ["pulse"] + [f"slew {slew_text(slew, typ)} ps" for slew in columns], rows)

    # every corner at the stated point
    rows = []
    for check in required[typ.name]:
        for table in constraint_edges:
            if table not in arcs[(check.clock, check.pin, check.kind)].tables:
                continue
            values = []
            for corner in found:
                arc = by_corner[corner.name].get((check.clock, check.pin, check.kind))
                if arc is None or table not in arc.tables:
                    raise DatasheetError(f"{corner.path}: {group.name} has no {table} in the {check.kind} check of {check.pin}")
                values.append(picoseconds(check_at_point(corner, arc, table)))
            rows.append([check_label(check, table)] + values)
    lines += [f"The checks at the stated point, {constraint_slew * 1000:g} ps on both pins, are from the Liberty files listed under "
              "Timing.", ""]
    lines += rst_table("Checks at the stated point in ps", ["check"] + [corner.name for corner in found], rows)
    shown = list(dict.fromkeys(check.kind for check in required[typ.name])) + ["min_pulse_width"]
    return lines, shown


def threshold_text(library):
    keys = ["input_threshold_pct_rise", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"]
    values = [library.get(key) for key in keys]
    if None in values:
        return ""
    return (f"Delays are taken at {float(values[0]):g} % of the supply and slews from "
            f"{float(values[1]):g} % to {float(values[2]):g} %.")


def counterpart_path(folder, corner):
    return pathlib.Path(folder) / f"kit_{corner}.lib"


# flip-flops

def flip_flop(corner, group):
    try:
        return liberty.flip_flop(group)
    except LibertyError as error:
        raise DatasheetError(f"{corner.path}: {error}") from None


def capture_edges(corner, group):
    try:
        return liberty.capture_edges(group)
    except LibertyError as error:
        raise DatasheetError(f"{corner.path}: {error}") from None


def edge_text(captures):
    """The clock edges of a flip-flop in words: "the rising and the falling edge of CLK"."""
    by_clock = {}
    for clock, edge in captures:
        by_clock.setdefault(clock, []).append(f"the {edge}")
    return " and ".join(f"{' and '.join(found)} edge of {clock}" for clock, found in by_clock.items())


# the state while both clear and preset are asserted, by clear_preset_var1 and clear_preset_var2
both_asserted = {"L": "0", "H": "1", "X": "unknown", "N": "unchanged", "T": "toggled"}


def storage_text(corner, group, flop):
    keys = ["clocked_on", "clocked_on_also", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"]
    stated = "; ".join(f'{key} : "{getattr(flop, key)}"' for key in keys if getattr(flop, key))
    lines = [f"The state {flop.state} and its complement {flop.inverse} are held as the ff group of {corner.path} states it.", "",
             f"``ff ({flop.state}, {flop.inverse}) {{ {stated}; }}``", "",
             f"{flop.state} takes ``{flop.next_state}`` on {edge_text(capture_edges(corner, group))}."]
    for key, state in (("clear", "0"), ("preset", "1")):
        if getattr(flop, key):
            inverse = "1" if state == "0" else "0"
            lines[-1] += (f" While ``{getattr(flop, key)}`` is true, {flop.state} is {state} and {flop.inverse} is {inverse}, "
                          "whatever the clock does.")
    if flop.clear and flop.preset:
        var = [both_asserted.get(value, value) for value in (flop.clear_preset_var1, flop.clear_preset_var2)]
        lines[-1] += f" While both are true, {flop.state} is {var[0]} and {flop.inverse} is {var[1]}."
    return lines + [""]


def netlist_path(folder, name):
    return pathlib.Path(folder) / f"{name}.spice"


def transistors(path, name):
    """The names of the MOS devices of the subcircuit name in a SPICE netlist."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such netlist, from which the device count is taken")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    inside, seen, found = False, False, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1] == name
            seen |= inside
        elif key == ".ends":
            inside = False
        elif inside and key[0] in "mx":
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes and "mos" in nodes[-1].lower():
                found.append(words[0])
    if not seen:
        raise DatasheetError(f"{path}: there is no subcircuit {name}")
    if not found:
        raise DatasheetError(f"{path}: the subcircuit {name} holds no transistor")
    return found


def device_count(cell, path):
    topology, count = published[cell.name]
    found = transistors(path, cell.name)
    names = {device.lower() for device in found}
    for device in cell.added:
        if device.lower() not in names and f"x{device}".lower() not in names:
            raise DatasheetError(f"{path}: {cell.name} names {device} as added to {topology}, and the netlist has no such device")
    dropped = getattr(cell, "dropped", {})
    left_out = sum(devices for devices, _ in dropped.values())
    if len(found) != count + len(cell.added) - left_out:
        raise DatasheetError(f"{path}: {cell.name} has {len(found)} transistors, where the {count} of {topology}, the "
                             f"{len(cell.added)} named as added and the {left_out} named as left out make "
                             f"{count + len(cell.added) - left_out}")
    lines = heading("Device count", "-")
    lines += [f"The transistors are counted in the schematic netlist {path}, one for each device whatever its number of "
              f"fingers. The {topology} flip-flop of {paper} (section 3.5, Table 4) has {count}.", ""]
    lines += rst_table("Device count", ["circuit", "transistors"],
                       [[f"{topology} in {paper}", str(count)], [f"{cell.name}", str(len(found))]])
    if cell.added:
        lines += [f"{cell.name} adds these {len(cell.added)} devices to the topology of {topology}.", ""]
        lines += rst_table(f"Devices added to {topology}", ["device", "reason"], [[device, reason] for device, reason in cell.added.items()])
    if dropped:
        lines += [f"{cell.name} leaves these parts of {topology} out.", ""]
        lines += rst_table(f"Parts of {topology} left out", ["part", "transistors", "reason"],
                           [[part, str(devices), reason] for part, (devices, reason) in dropped.items()])
    if not cell.added and not dropped:
        lines += [f"{cell.name} keeps the topology of {topology}.", ""]
    return lines


def bench_load(path, pin):
    """The load on a pin in a bench deck, in pF: a plain value, or an expression in its .param values."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such bench")
    values, load = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if line.lower().startswith(".param"):
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                values[key] = value
        elif load is None and len(words) >= 4 and words[0].lower().startswith("c") and words[1] == pin:
            load = " ".join(words[3:])
    if load is None:
        raise DatasheetError(f"{path}: no capacitor on {pin}")
    try:
        if not load.startswith("{"):
            return netlist.quantity(load) / 1e-12
        numbers = {key: netlist.quantity(value) for key, value in values.items()}
        tree = ast.parse(load.strip("{} "), mode="eval")
        farads = evaluate(tree.body, numbers)
    except (ValueError, SyntaxError, KeyError) as error:
        raise DatasheetError(f"{path}: cannot read the load {load!r} on {pin} ({error})") from None
    return farads / 1e-12


operators = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(node, numbers):
    if isinstance(node, ast.BinOp) and type(node.op) in operators:
        return operators[type(node.op)](evaluate(node.left, numbers), evaluate(node.right, numbers))
    if isinstance(node, ast.Name):
        return numbers[node.id]
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    raise ValueError(f"{ast.unparse(node)} is not a sum or product of parameters")


class Column:
    """One cell in one Liberty file, its figures named by the DUCAT cell's pins."""

    def __init__(self, corner, group, rename, slew, load):
        self.corner, self.group, self.slew, self.load = corner, group, slew, load
        self.rename = rename
        self.pins = liberty.pins(group)
        self.arcs = {(arc.source, arc.sink, arc.kind): arc for arc in liberty.arcs(group)}
        self.edges = capture_edges(corner, group)
        library = corner.library
        self.energy = liberty.unit(library, "capacitive_load_unit") * liberty.unit(library, "voltage_unit") ** 2

    def where(self):
        return f"{self.corner.path}: {self.group.name}"

    def arc(self, source, sink, kind):
        return self.arcs.get((self.rename(source), self.rename(sink), kind))

    def captures(self, source, kind):
        """Whether the cell captures on the clock edge of an edge arc, None for a cell without an ff group."""
        if not self.edges:
            return None
        return (self.rename(source), liberty.edge_kinds[kind]) in self.edges

    def entry(self, source, sink, kind, table, digits):
        value = self.timing(source, sink, kind, table)
        if value is None and kind in liberty.edge_kinds and self.captures(source, kind) is False:
            return "none"
        return text(value, digits)

    def timing(self, source, sink, kind, table, load=None):
        arc = self.arc(source, sink, kind)
        if arc is None:
            return None
        try:
            return arc.worst(table, self.slew, self.load if load is None else load) * self.corner.time / 1e-12
        except LibertyError as error:
            raise DatasheetError(f"{self.where()}: {error}") from None

    def capacitance(self, pin):
        found = self.pins.get(self.rename(pin))
        return None if found is None else femtofarads(self.corner, found)

    def internal(self, source, sink, table):
        found = self.pins.get(self.rename(sink))
        if found is None:
            return None
        values = []
        for group in found.each("internal_power"):
            if liberty.related(group) != [self.rename(source)]:
                continue
            try:
                values += [liberty.table(entry).at(self.slew, self.load) for entry in group.each(table)]
            except LibertyError as error:
                raise DatasheetError(f"{self.where()}: {error}") from None
        # the costliest of the when conditions, as for the delays
        return max(values) * self.energy / 1e-15 if values else None

    def captures_check(self, clock, kind):
        return (self.rename(clock), kind.rpartition("_")[2]) in self.edges

    def check(self, clock, pin, kind, table):
        """A check at the stated point in ps, "none" for a clock edge that the cell does not capture on."""
        arc = self.arc(clock, pin, kind)
        if arc is None or table not in arc.tables:
            return "none" if self.edges and not self.captures_check(clock, kind) else None
        return text(check_at_point(self.corner, arc, table), 1)

    def clock_energy(self, clock, table):
        """The clock pin's own internal energy of one edge in fJ with the data held, the costliest over the when conditions
        that hold it; a pin whose groups have no when condition is taken as characterised with the data held."""
        pin = self.pins.get(self.rename(clock))
        if pin is None:
            return None
        found = [group for group in pin.each("internal_power") if liberty.related(group) in ([], [self.rename(clock)])]
        conditioned = [group for group in found if group.get("when")]
        if conditioned:
            found = [group for group in conditioned if self.holds_data(group.get("when"), group.line)]
        try:
            values = [liberty.table(entry).at(constraint_slew, stated_load) for group in found for entry in group.each(table)]
        except LibertyError as error:
            raise DatasheetError(f"{self.where()}: {error}") from None
        return max(values) * self.energy / 1e-15 if values else None

    def holds_data(self, when, line):
        """Whether a when condition holds the data at the stored state with the clear and preset released."""
        where = f"{self.where()}, line {line}"
        if re.search(r"[|+^]", when):
            raise DatasheetError(f'{where}: the when condition "{when}" is not a product of pins')
        levels = {}
        for word in re.findall(r"[!]?\s*[A-Za-z_]\w*'?", when):
            name = re.sub(r"[!'\s]", "", word)
            levels[name] = int(not (word.startswith("!") or word.endswith("'")))
        flop = liberty.flip_flop(self.group)
        try:
            data, data_edge = liberty.pin_edge(flop.next_state, f"{self.where()}, next_state")
            released = liberty.releases(self.group, flop)
        except LibertyError as error:
            raise DatasheetError(f"{error}, so the clock energy with the data held is not known") from None
        state = levels.get(flop.state, 1 - levels[flop.inverse] if flop.inverse in levels else None)
        for pin in self.group.each("pin"):
            function = re.sub(r"\s+", "", pin.get("function", ""))
            shown = {flop.state: 0, f"!{flop.state}": 1, flop.inverse: 1, f"!{flop.inverse}": 0}.get(function)
            if shown is not None and pin.name in levels and state is None:
                state = levels[pin.name] ^ shown
        if data not in levels or state is None:
            return False
        cleared = any(levels.get(pin) == int(edge == "falling") for pin, edge in released)
        return not cleared and levels[data] ^ (data_edge == "falling") == state

    def area(self):
        value = self.group.get("area")
        if value is None:
            raise DatasheetError(f"{self.where()} has no area")
        return float(value)

    def leakage(self):
        value = self.group.get("cell_leakage_power")
        return None if value is None else float(value) * self.corner.power / 1e-9


def same_library(mine, other, corner):
    library = other.corner.library
    if library.name != f"kit_{corner}":
        raise DatasheetError(f"{other.corner.path} holds the library {library.name}, not kit_{corner}")
    for key in ("nom_voltage", "nom_temperature"):
        ours, theirs = mine.corner.library.get(key), library.get(key)
        if theirs is None or ours is None or abs(float(theirs) - float(ours)) > 1e-9:
            raise DatasheetError(f"{other.corner.path}: {key} is {theirs}, where {mine.corner.path} has {ours}")


def same_run(mine, other, corner):
    """A counterpart's Liberty must come from the characteriser at the DUCAT cell's corner and grid, arc for arc."""
    same_library(mine, other, corner)
    if mine.edges:
        try:
            liberty.check_constraints(other.group)
        except LibertyError as error:
            raise DatasheetError(f"{other.corner.path}: {error}") from None
    for (source, sink, kind), arc in mine.arcs.items():
        if kind in liberty.constraint_kinds:
            found = other.arc(source, sink, kind)
            if found is None:
                continue
            for table in ("rise_constraint", "fall_constraint"):
                if table in arc.tables and table in found.tables and arc.tables[table][0].indices != found.tables[table][0].indices:
                    raise DatasheetError(f"{other.where()}: the {table} of the {kind} check of {other.rename(sink)} is on another "
                                         f"grid than in {mine.corner.path}")
            continue
        if kind in liberty.edge_kinds:
            if other.captures(source, kind) is None:
                raise DatasheetError(f"{other.where()} has no ff group, so the clock edges that it captures on are not known")
            if not other.captures(source, kind):
                continue
        found = other.arc(source, sink, kind)
        if found is None:
            raise DatasheetError(f"{other.where()} has no {kind} arc from {other.rename(source)} to {other.rename(sink)}")
        for table in ("cell_rise", "cell_fall"):
            if table in arc.tables and table in found.tables and arc.tables[table][0].indices != found.tables[table][0].indices:
                raise DatasheetError(f"{other.where()}: the {table} table from {other.rename(source)} is on another grid than "
                                     f"in {mine.corner.path}")


def count(captures, thing="capture"):
    number = {1: "one", 2: "two"}.get(captures, str(captures))
    return f"{number} {thing}" if captures == 1 else f"{number} {thing}s"


def text(value, digits):
    return None if value is None else f"{value:.{digits}f}"


def compared_columns(cell, found, groups, folder, slew, load):
    """(corner name, the counterparts' Liberty, the DUCAT cell's column) at each compared corner."""
    by_name = {corner.name: corner for corner in found}
    for name in compared:
        if name not in by_name:
            raise DatasheetError(f"the datasheet compares at {name}, and {cell.name} has no Liberty file for it")
        path = counterpart_path(folder, name)
        if not path.is_file():
            raise DatasheetError(f"{path}: no such Liberty file, which holds the counterparts characterised by make kit")
        yield name, Corner(name, path), Column(by_name[name], groups[name], lambda pin: pin, slew, load)


def delay_rows(columns, keys):
    """Each delay arc's delays and output slews in every column."""
    rows = []
    for related, sink, kind in keys:
        for table in edges[kind]:
            name = label(related, sink, kind, table)
            rows.append([f"delay {name} (ps)"] + [column.entry(related, sink, kind, table, 1) for column in columns])
            if kind != "three_state_disable":
                rows.append([f"output slew {name} (ps)"] + [column.entry(related, sink, kind, slews[table], 1) for column in columns])
    return rows


def comparison(cell, found, groups, folder, shipped, benches):
    if cell.companions:
        return bit_comparison(cell, found, groups, folder, shipped)
    kit = cell.counterpart
    slew, load = SLEWS[1], char_loads(cell.drive)[1]
    columns, header = [], ["figure"]
    for name, theirs, mine in compared_columns(cell, found, groups, folder, slew, load):
        other = Column(theirs, theirs.cell(kit.name), kit.pin, slew, load)
        same_run(mine, other, name)
        columns += [mine, other]
        header += [f"{cell.name} ({name})", f"{kit.name} ({name})"]
    reference = kit_corner(shipped)
    group = reference.library.find("cell", kit.name)
    if group is None:
        raise DatasheetError(f"{reference.path}: the kit's Liberty has no {kit.name}")
    columns.append(Column(reference, group, kit.pin, slew, load))
    header.append(f"{kit.name} (the kit's Liberty)")

    ours = columns[0]
    rows = [["area (um2)"] + [f"{column.area():.4g}" for column in columns]]
    keys = [(arc.source, arc.sink, arc.kind) for arc in delay_arcs(ours.corner, ours.group)]
    rows += delay_rows(columns, keys)
    if cell.bench:
        pin = cell.outputs[0]
        picofarads = bench_load(pathlib.Path(benches) / f"{cell.bench}.sp", pin)
        related = cell.inputs[0]
        for column in columns:
            column.pair = [column.timing(related, pin, "combinational", table, picofarads) for table in ("cell_rise", "cell_fall")]
        point = f"{picofarads * 1000:.3g} fF, the {cell.bench} bench's load"
        pairs = [None if None in column.pair else column.pair for column in columns]
        rows.append([f"slower delay {related} to {pin} at {point} (ps)"] + [pair and text(max(pair), 1) for pair in pairs])
        rows.append([f"rise and fall delay mismatch at {point} (%)"] +
                    [pair and text(200 * abs(pair[0] - pair[1]) / sum(pair), 1) for pair in pairs])
    for pin in cell.inputs:
        rows.append([f"capacitance of {pin} (fF)"] + [text(column.capacitance(pin), 2) for column in columns])
    for pin in cell.outputs:
        if pin in cell.three_state:
            rows.append([f"capacitance of {pin}, driver off (fF)"] + [text(column.capacitance(pin), 2) for column in columns])
    for pin in cell.outputs:
        for related in cell.inputs:
            for table, edge in (("rise_power", "rising"), ("fall_power", "falling")):
                values = [column.internal(related, pin, table) for column in columns]
                if values[0] is not None:
                    rows.append([f"energy {related} to {pin}, {pin} {edge} (fJ)"] + [text(value, 2) for value in values])
    rows.append(["leakage, mean over the input states (nW)"] + [text(column.leakage(), 4) for column in columns])

    renamed = [f"{pin} ({kit.pin(pin)} in {kit.name})" for pin in cell.ports if kit.pin(pin) != pin]
    lines = heading(f"Comparison with {kit.name}", "-")
    lines += [
        f"{kit.name} is cut from the kit's layout, extracted by signoff extract with the kit's schematic, and characterised "
        f"by ducat.char on the grid of {cell.name}, as {cell.name} is. Its Liberty files are "
        f"{' and '.join(source(counterpart_path(folder, name)) for name in compared)}, which never enter the library's views. "
        f"Each figure is its table's value at an input slew of {slew * 1000:g} ps and a load of {load * 1000:g} fF, "
        f"the second point of each axis of the drive-{cell.drive} grid, and the slowest or costliest over the when conditions. "
        f"Energy is the internal energy of the output edge. "
        f"The last column is taken from {shown(reference.path)} as the kit ships it, at {kit_voltage:.2f} V and "
        f"{float(reference.library.get('nom_temperature', 'nan')):g} C. It was made with another extraction and another "
        f"characteriser and is shown for reference only. A blank entry has no counterpart in the other cell.",
        "",
    ]
    if renamed:
        lines += [f"Pins are named as in {cell.name}: {', '.join(renamed)}.", ""]
    theirs = columns[1].edges
    beyond = [(clock, edge) for clock, edge in ours.edges if (kit.pin(clock), edge) not in theirs]
    if beyond:
        lines += [f"{kit.name} captures on {edge_text(theirs)} only. It has no delay from {edge_text(beyond)}, "
                  "and its entries in those rows read none.", ""]
    if cell.bench:
        lines += [f"The rows at {picofarads * 1000:.3g} fF, the load of the {cell.bench} bench, are interpolated in the tables "
                  f"at the same input slew, so they can differ by a few per cent from a simulation at that load.", ""]
    lines += rst_table(f"{cell.name} beside {kit.name}", header, rows)
    if ours.edges:
        lines += check_comparison(cell, columns, header)
    return lines


def check_comparison(cell, columns, header):
    """Setup, hold and clock energy of a flip-flop beside its counterpart's, at the stated point."""
    kit = cell.counterpart
    ours = columns[0]
    required = constraints(ours.corner, ours.group)
    rows = []
    for check in required:
        if check.kind.rpartition("_")[0] not in ("setup", "hold"):
            continue
        for table in constraint_edges:
            values = [column.check(check.clock, check.pin, check.kind, table) for column in columns]
            for column, value in zip(columns[1:-1], values[1:-1]):
                if value is None:
                    raise DatasheetError(f"{column.where()} has no {table} in the {check.kind} check of {kit.pin(check.pin)} "
                                         f"against {kit.pin(check.clock)}")
            rows.append([f"{check_label(check, table)} (ps)"] + values)
    rows += clock_rows(columns, "capture")

    point = f"{constraint_slew * 1000:g} ps"
    lines = [
        f"Setup and hold are taken at {point} on the data pin and on the clock, the first entry of each table. Rise and fall are "
        f"the edges of the data pin. Clock energy is the internal energy of the clock pin itself at a slew of {point}, with the "
        f"data held at the stored value. In the kit's Liberty it is the costliest of the when conditions that hold the data "
        f"with the clear released. {cell.name} captures on {edge_text(ours.edges)}, so one clock cycle spends both edges' "
        f"energies on {count(len(ours.edges))}, where {kit.name} spends them on {count(len(columns[1].edges))}. The last row "
        f"divides the energy of one cycle by the captures that it makes.",
        "",
    ]
    lines += rst_table(f"Checks and clock energy of {cell.name} beside {kit.name}", header, rows)
    return lines


# the kit bit

# the delay table of each output slew table
delay_tables = {slew: delay for delay, slew in slews.items()}
other_edge = {"cell_rise": "cell_fall", "cell_fall": "cell_rise"}


def on_grid(arc, table, slew, load, where):
    # A composed figure is read at a slew or load of another cell's making, which must lie inside the table, because
    # beyond its axes the table would give its edge value.
    for found in arc.tables.get(table, []):
        for variable, index in zip(found.variables, found.indices):
            value = load if "capacitance" in variable else slew
            if not index[0] * (1 - 1e-9) <= value <= index[-1] * (1 + 1e-9):
                raise DatasheetError(f"{where}: its {table} is read at {variable} {value:g}, beyond the axis from "
                                     f"{index[0]:g} to {index[-1]:g}")


class Bit:
    """The kit bit in one Liberty file, the counterpart flip-flop with the gates that complete it, its figures named by
    the DUCAT cell's pins."""

    def __init__(self, corner, find, cell, slew, load):
        self.corner, self.slew, self.load = corner, slew, load
        self.kit = cell.counterpart
        self.flop = Column(corner, find(self.kit.name), self.kit.pin, slew, load)
        self.gates = [(gate, Column(corner, find(gate.name), gate.pin, slew, load)) for gate in cell.companions]
        self.columns = [self.flop] + [column for _, column in self.gates]
        self.edges = self.flop.edges
        self.rename = self.flop.rename

    def where(self):
        return self.flop.where()

    def area(self):
        return sum(column.area() for column in self.columns)

    def entered(self, net):
        """The columns of the kit cells whose inputs the net enters."""
        found = [self.flop] if self.kit.pin(net) in self.kit.inputs else []
        return found + [column for gate, column in self.gates if gate.pins.get(net) in gate.inputs]

    def capacitance(self, net):
        columns = self.entered(net)
        if not columns:
            return None
        values = [column.capacitance(net) for column in columns]
        for column, value in zip(columns, values):
            if value is None:
                raise DatasheetError(f"{column.where()} has no capacitance of its pin {column.rename(net)}")
        return sum(values)

    def driver(self, net):
        if self.kit.pin(net) in self.kit.outputs:
            return self.kit, self.flop
        for gate, column in self.gates:
            if gate.pins.get(net) in gate.outputs:
                return gate, column
        return None, None

    def path(self, source, sink, kind):
        """The arcs from source to sink as [(column, start, end, kind)], [] where the kit bit has no such path. A gate's
        output is reached from its own inputs directly, and from another pin of the bit through the flip-flop's output."""
        description, column = self.driver(sink)
        if column is None:
            return []
        if column is self.flop:
            return [(column, source, sink, kind)]
        if source in description.pins:
            return [(column, source, sink, kind)] if kind == "combinational" else []
        through = [net for net in description.pins if self.kit.pin(net) in self.kit.outputs]
        if len(through) != 1:
            return []
        return [(self.flop, source, through[0], kind), (column, through[0], sink, "combinational")]

    def net_load(self, net, outside):
        """The load on a net in the Liberty's capacitance unit: the inputs of the kit bit that it enters, and outside."""
        entered = self.capacitance(net) or 0.0
        return outside + entered * 1e-15 / self.corner.capacitance

    def timing(self, source, sink, kind, table):
        """(delay, output slew) in ps for one edge of sink, added up along the path, or None where an arc is missing."""
        steps = self.path(source, sink, kind)
        if not steps:
            return None
        arcs = [column.arc(start, end, step_kind) for column, start, end, step_kind in steps]
        if None in arcs:
            return None

        # the edge of each net along the path, from the last
        tables = [table]
        for (column, start, end, _), arc in zip(reversed(steps[1:]), reversed(arcs[1:])):
            if arc.sense == "non_unate":
                raise DatasheetError(f"{column.where()}: the arc from {column.rename(start)} to {column.rename(end)} is "
                                     "non_unate, so the edge that it passes on is not known")
            tables.insert(0, tables[0] if arc.sense == "positive_unate" else other_edge[tables[0]])

        slew, delay = self.slew, 0.0
        for (column, start, end, step_kind), arc, edge in zip(steps, arcs, tables):
            load = self.net_load(end, self.load if end == sink else 0.0)
            where = f"{column.where()}: the {step_kind} arc from {column.rename(start)} to {column.rename(end)}"
            for name in (edge, slews[edge]):
                on_grid(arc, name, slew, load, where)
            try:
                delay += arc.worst(edge, slew, load)
                slew = arc.worst(slews[edge], slew, load)
            except LibertyError as error:
                raise DatasheetError(f"{column.where()}: {error}") from None
        return delay * self.corner.time / 1e-12, slew * self.corner.time / 1e-12

    def entry(self, source, sink, kind, table, digits):
        if kind in liberty.edge_kinds and self.flop.captures(source, kind) is False:
            return "none"
        found = self.timing(source, sink, kind, delay_tables.get(table, table))
        if found is None:
            return None
        return text(found[1] if table in delay_tables else found[0], digits)

    def clock_energy(self, clock, table):
        return self.flop.clock_energy(clock, table)


def same_bit_run(mine, bit, corner, keys):
    """The kit bit's Liberty must come from the characteriser at the DUCAT cell's corner, with every arc that a shown
    figure adds up on the grid of the DUCAT cell's arc."""
    same_library(mine, bit.flop, corner)
    if not bit.edges:
        raise DatasheetError(f"{bit.where()} has no ff group, so the clock edges that it captures on are not known")
    for source, sink, kind in keys:
        if kind in liberty.edge_kinds and not bit.flop.captures(source, kind):
            continue
        ours = mine.arc(source, sink, kind)
        for column, start, end, step_kind in bit.path(source, sink, kind):
            found = column.arc(start, end, step_kind)
            if found is None:
                raise DatasheetError(f"{column.where()} has no {step_kind} arc from {column.rename(start)} to {column.rename(end)}")
            for table in ("cell_rise", "cell_fall"):
                if table in ours.tables and table in found.tables and ours.tables[table][0].indices != found.tables[table][0].indices:
                    raise DatasheetError(f"{column.where()}: the {table} table from {column.rename(start)} is on another grid "
                                         f"than in {mine.corner.path}")


def joins(cell):
    """Rows of the nets of the kit bit: the DUCAT cell's pins, then the flip-flop's pins that a gate drives."""
    kit = cell.counterpart
    nets = [pin for pin in cell.ports if pin in cell.inputs + cell.outputs]
    nets += [net for gate in cell.companions for net in gate.pins if net not in nets]
    rows = []
    for net in dict.fromkeys(nets):
        flop_pin = kit.pin(net) if kit.pin(net) in kit.inputs + kit.outputs else None
        rows.append([net, flop_pin] + [gate.pins.get(net) for gate in cell.companions])
    joined = {row[1] for row in rows}
    return rows, [pin for pin in kit.inputs + kit.outputs if pin not in joined]


def words(names):
    names = list(names)
    return " and ".join(names) if len(names) < 3 else f"{', '.join(names[:-1])} and {names[-1]}"


def bit_comparison(cell, found, groups, folder, shipped):
    """The DUCAT cell beside the bit that a user would build from its counterpart and the kit gates that complete it."""
    kit = cell.counterpart
    slew, load = SLEWS[1], char_loads(cell.drive)[1]
    columns, header = [], ["figure"]
    for name, theirs, mine in compared_columns(cell, found, groups, folder, slew, load):
        columns += [mine, Bit(theirs, theirs.cell, cell, slew, load)]
        header += [f"{cell.name} ({name})", f"kit bit ({name})"]
    reference = kit_corner(shipped)

    def shipped_cell(name):
        group = reference.library.find("cell", name)
        if group is None:
            raise DatasheetError(f"{reference.path}: the kit's Liberty has no {name}")
        return group

    columns.append(Bit(reference, shipped_cell, cell, slew, load))
    header.append("kit bit (the kit's Liberty)")

    ours = columns[0]
    keys = [(arc.source, arc.sink, arc.kind) for arc in delay_arcs(ours.corner, ours.group)]
    for mine, bit, name in zip(columns[0:-1:2], columns[1:-1:2], compared):
        same_bit_run(mine, bit, name, keys)
    rows = [["area (um2)"] + [f"{column.area():.4g}" for column in columns]]
    rows += delay_rows(columns, keys)
    for pin in cell.inputs:
        rows.append([f"capacitance of {pin} (fF)"] + [text(column.capacitance(pin), 2) for column in columns])
    rows += clock_rows(columns, "counting edge")

    bit = columns[1]
    gates = [gate.name for gate in cell.companions]
    net_rows, left_open = joins(cell)
    lines = heading(f"Comparison with {words(description.name for description in cell.kit_cells)}", "-")
    lines += [
        f"The kit bit is {kit.name} with {words(gates)}, the single-edge bit that a user would build from kit cells to do "
        f"the job of {cell.name}. The table gives the pin of each kit cell on each net of the bit. A net is named by the pin "
        f"of {cell.name} that it is, or else by the pin of {kit.name} that a gate drives.",
        "",
    ]
    if left_open:
        lines += [f"{words(left_open)} of {kit.name} {'is' if len(left_open) == 1 else 'are'} left open.", ""]
    lines += rst_table("Nets of the kit bit", ["net", kit.name, *gates], net_rows)
    lines += [
        f"The kit cells are cut from the kit's layout, extracted by signoff extract with the kit's "
        f"schematic, and characterised by ducat.char on the grid of {cell.name}, as {cell.name} is. Their Liberty files are "
        f"{' and '.join(source(counterpart_path(folder, name)) for name in compared)}, which never enter the library's views. "
        f"Each figure is read at an input slew of {slew * 1000:g} ps and a load of {load * 1000:g} fF, the second point of "
        f"each axis of the drive-{cell.drive} grid, and is the slowest or costliest over the when conditions.",
        "",
    ]
    lines += composition_text(cell, ours, bit)
    lines += [
        f"The last column is composed in the same way from {shown(reference.path)} as the kit ships it, at "
        f"{kit_voltage:.2f} V and {float(reference.library.get('nom_temperature', 'nan')):g} C. It was made with another "
        f"extraction and another characteriser and is shown for reference only. A blank entry has no counterpart in the "
        f"other cell.",
        "",
    ]
    beyond = [(clock, edge) for clock, edge in ours.edges if (kit.pin(clock), edge) not in bit.edges]
    if beyond:
        lines += [f"The kit bit counts on {edge_text(bit.edges)} only. It has no delay from {edge_text(beyond)}, and its "
                  "entries in those rows read none.", ""]
    lines += rst_table(f"{cell.name} beside the kit bit", header, rows)
    return lines


def composition_text(cell, ours, bit):
    """A sentence for each kind of figure of the kit bit on how it is added up from the kit cells, the delays first and
    then the energy."""
    kit = cell.counterpart
    names = [description.name for description in cell.kit_cells]
    lines = [f"The area of the kit bit is the sum of the areas of {words(names)}."]
    for sink in cell.outputs:
        description, _ = bit.driver(sink)
        if description is kit:
            gates = [gate.name for gate, column in bit.gates if column in bit.entered(sink)]
            if gates:
                lines.append(f"{sink} of the kit bit carries the stated load and the inputs of {words(gates)} that it "
                             f"drives, and its delays and output slews are those of {kit.name} at that load.")
            continue
        if description is None:
            continue
        through = [net for net in description.pins if kit.pin(net) in kit.outputs]
        own = [net for net in description.pins if net in cell.inputs]
        gate, output = description.name, description.pins[sink]
        if len(through) == 1:
            sources = [pin for pin in cell.inputs if pin not in description.pins]
            lines.append(f"A delay to {sink} from {' or '.join(sources)} is the delay of {kit.name} to {through[0]}, with "
                         f"{through[0]} loaded by the gate inputs alone, plus the delay of {gate} from "
                         f"{description.pins[through[0]]} to {output} at the output slew of {through[0]} and the stated load, "
                         f"for the edge of {through[0]} that makes that edge of {sink}, and its output slew is that of {gate}.")
        for pin in own:
            lines.append(f"A delay from {pin} to {sink} is that of {gate} from {description.pins[pin]} to {output}.")
    lines.append("The capacitance of an input is the sum over the kit cells that it enters.")
    energy = []
    point = f"{constraint_slew * 1000:g} ps"
    energy.append(f"Clock energy is the internal energy of the clock pin of {kit.name} itself at a slew of {point}, with the "
                 f"data held at the stored value, and the gates add none to it. In the kit's Liberty it is the costliest of "
                 f"the when conditions that hold the data with the clear released.")
    energy.append(f"{cell.name} counts on {edge_text(ours.edges)}, so one clock cycle spends both edges' energies on "
                 f"{count(len(ours.edges), 'counting edge')}, where the kit bit spends them on "
                 f"{count(len(bit.edges), 'counting edge')}. The last row divides the energy of one cycle by the edges at "
                 f"which the bit can count, with T low, so that no count is made.")
    return [" ".join(lines), "", " ".join(energy), ""]


def clock_rows(columns, per):
    """The clock pin's energy of each edge with the data held, then that of one cycle divided by the captures that it makes.
    Every column but the last, the kit's Liberty, must have both edges."""
    rows = []
    for clock in dict.fromkeys(clock for clock, _ in columns[0].edges):
        energies = []
        for table, edge in (("rise_power", "rising"), ("fall_power", "falling")):
            values = [column.clock_energy(clock, table) for column in columns]
            for column, value in zip(columns[:-1], values[:-1]):
                if value is None:
                    raise DatasheetError(f"{column.where()} has no {table} of its clock pin {column.rename(clock)} itself")
            energies.append(values)
            rows.append([f"clock energy, {clock} {edge} edge, data held (fJ)"] + [text(value, 2) for value in values])
        per_capture = []
        for column, rise, fall in zip(columns, *energies):
            captures = len([edge for found, edge in column.edges if found == column.rename(clock)])
            per_capture.append(None if rise is None or fall is None or not captures else text((rise + fall) / captures, 2))
        rows.append([f"clock energy per {per}, data held (fJ)"] + per_capture)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ducat.datasheet")
    parser.add_argument("--out", required=True)
    parser.add_argument("--lib", default="lib", help="folder of the ducat_CORNER.lib files")
    parser.add_argument("--lef", default="lef", help="folder of the cells' LEF files")
    parser.add_argument("--kit", default=None, help="the kit's Liberty at 1.20 V")
    parser.add_argument("--counterparts", default="build/kit", help="folder of the kit_CORNER.lib files of the kit counterparts")
    parser.add_argument("--benches", default="benches")
    parser.add_argument("--netlists", default="netlists", help="folder of the schematic netlists, for the device counts")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    written = {}
    try:
        for name in args.cells:
            written[name] = datasheet(name, args.lib, args.lef, args.kit, args.counterparts, args.benches, args.netlists)
    except (DatasheetError, LibertyError) as error:
        print(f"ducat.datasheet: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for name, text in written.items():
        (out / f"{name}.rst").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
