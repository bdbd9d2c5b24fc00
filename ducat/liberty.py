import bisect
import pathlib
import re
from dataclasses import dataclass, field

# the stated point of every table: the kit's second input slew and second load
stated_slew = 0.0966
stated_load = 0.0234
# the stated point of the constraint tables: the kit's first slew, on the constrained and the related pin alike
constraint_slew = 0.0186

prefixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    names: list
    line: int
    parent: "Group" = None
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def get(self, key, default=None):
        return self.attributes.get(key, default)

    def each(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name):
        for group in self.groups:
            if group.kind == kind and name in group.names:
                return group
        return None

    def library(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group

    def __repr__(self):
        return f"Group({self.kind} ({', '.join(self.names)}) at line {self.line})"


# tokens

token_pattern = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\\r?\n)
  | (?P<newline>\n)
  | (?P<comment>/\*)
  | (?P<string>")
  | (?P<punctuation>[{}():;,])
  | (?P<word>[^\s{}():;,"\\]+|\\)
""", re.VERBOSE)


def tokens(text, source):
    line = 1
    at = 0
    while at < len(text):
        match = token_pattern.match(text, at)
        kind = match.lastgroup
        if kind == "space":
            line += match.group().count("\n")
            at = match.end()
        elif kind == "newline":
            line += 1
            at = match.end()
        elif kind == "comment":
            end = text.find("*/", at + 2)
            if end < 0:
                raise LibertyError(f"{source}:{line}: unterminated comment")
            line += text.count("\n", at, end)
            at = end + 2
        elif kind == "string":
            # a string may run on over a backslash and a newline, never over a bare newline
            start = line
            value = []
            at += 1
            while True:
                if at >= len(text):
                    raise LibertyError(f"{source}:{start}: unterminated string")
                character = text[at]
                if character == '"':
                    at += 1
                    break
                if character == "\\" and text[at + 1:at + 2] == "\n":
                    line += 1
                    at += 2
                    continue
                if character == "\\" and text[at + 1:at + 3] == "\r\n":
                    line += 1
                    at += 3
                    continue
                if character == "\n":
                    raise LibertyError(f"{source}:{start}: unterminated string")
                value.append(character)
                at += 1
            yield "string", "".join(value), start
        else:
            yield kind, match.group(), line
            at = match.end()


# grammar

def parse(text, source="<text>"):
    stream = list(tokens(text, source))
    stream.append(("end", "", stream[-1][2] if stream else 1))
    at = 0
    root = Group("", [], 0)
    current = root
    open_groups = []

    def fail(line, message):
        raise LibertyError(f"{source}:{line}: {message}")

    while True:
        kind, value, line = stream[at]
        if kind == "end":
            break
        if value == "}" and kind == "punctuation":
            if not open_groups:
                fail(line, "'}' closes no group")
            current = current.parent
            open_groups.pop()
            at += 1
            if stream[at][1] == ";" and stream[at][0] == "punctuation":
                at += 1
            continue
        if kind == "punctuation" and value == ";":
            at += 1
            continue
        if kind not in ("word", "string"):
            fail(line, f"expected a name, found '{value}'")
        name = value
        kind, value, following = stream[at + 1]
        if kind == "punctuation" and value == ":":
            at += 2
            words = []
            while True:
                kind, value, next_line = stream[at]
                if kind == "end" or (kind == "punctuation" and value in ";}") or (words and next_line != line):
                    break
                if kind == "punctuation" and value in "{(":
                    fail(next_line, f"unexpected '{value}' in the value of {name}")
                words.append(value)
                at += 1
            if not words:
                fail(line, f"{name} has no value")
            current.attributes[name] = " ".join(words)
            if stream[at][0] == "punctuation" and stream[at][1] == ";":
                at += 1
        elif kind == "punctuation" and value == "(":
            at += 2
            arguments = []
            words = []
            while True:
                kind, value, next_line = stream[at]
                if kind == "end":
                    fail(line, f"the parenthesis after {name} is not closed")
                if kind == "punctuation" and value == ")":
                    at += 1
                    break
                if kind == "punctuation" and value == ",":
                    arguments.append(" ".join(words))
                    words = []
                elif kind == "punctuation":
                    fail(next_line, f"unexpected '{value}' in the arguments of {name}")
                else:
                    words.append(value)
                at += 1
            if words:
                arguments.append(" ".join(words))
            kind, value, _ = stream[at]
            if kind == "punctuation" and value == "{":
                group = Group(name, arguments, line, current)
                current.groups.append(group)
                current = group
                open_groups.append(group)
                at += 1
            else:
                current.complex.setdefault(name, []).append(arguments)
                if kind == "punctuation" and value == ";":
                    at += 1
        else:
            fail(following, f"expected ':' or '(' after {name}")

    if open_groups:
        group = open_groups[-1]
        fail(group.line, f"{group.kind} ({', '.join(group.names)}) is still open at the end of the file, line {stream[-1][2]}")
    libraries = root.each("library")
    if len(root.groups) != 1 or len(libraries) != 1:
        raise LibertyError(f"{source}: expected one library group, found {len(root.groups)} groups")
    library = libraries[0]
    library.parent = None
    return library


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    return parse(path.read_text(errors="replace"), str(path))


# tables

def floats(text, where):
    values = []
    for part in text.split(","):
        part = part.strip()
        if not part:
            continue
        try:
            values.append(float(part))
        except ValueError:
            raise LibertyError(f"{where}: '{part}' is not a number") from None
    return values


@dataclass
class Table:
    variables: list
    indices: list
    values: list

    def index(self, variable):
        return self.indices[self.variables.index(variable)]

    def at(self, slew=stated_slew, load=stated_load):
        # bilinear within the grid, and the edge value beyond it, so the result never leaves the table's range
        point = []
        for variable in self.variables:
            if "capacitance" in variable:
                point.append(load)
            elif "transition" in variable:
                point.append(slew)
            else:
                raise LibertyError(f"table variable {variable} is neither a slew nor a load")
        if not self.variables:
            return self.values[0][0]
        if len(self.variables) == 1:
            return interpolate(self.indices[0], self.values[0], point[0])
        rows = [interpolate(self.indices[1], row, point[1]) for row in self.values]
        return interpolate(self.indices[0], rows, point[0])

    def low(self):
        return min(min(row) for row in self.values)

    def high(self):
        return max(max(row) for row in self.values)


def interpolate(index, values, x):
    if len(index) == 1:
        return values[0]
    x = min(max(x, index[0]), index[-1])
    right = min(max(bisect.bisect_right(index, x), 1), len(index) - 1)
    x0, x1 = index[right - 1], index[right]
    y0, y1 = values[right - 1], values[right]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def place(group):
    names = []
    while group is not None and group.kind:
        names.append(f"{group.kind}({group.name})" if group.names else group.kind)
        group = group.parent
    return "/".join(reversed(names))


def table(group):
    where = f"line {group.line}, {place(group)}"
    library = group.library()
    template_name = group.name
    variables, indices = [], []
    if template_name and template_name != "scalar":
        template = None
        for kind in ("lu_table_template", "power_lut_template"):
            template = template or library.find(kind, template_name)
        if template is None:
            raise LibertyError(f"{where}: the template {template_name} is not defined")
        number = 1
        while f"variable_{number}" in template.attributes:
            variables.append(template.attributes[f"variable_{number}"])
            key = f"index_{number}"
            found = group.complex.get(key) or template.complex.get(key)
            if not found:
                raise LibertyError(f"{where}: {key} is given neither here nor in {template_name}")
            indices.append(floats(",".join(found[0]), where))
            number += 1
    rows = group.complex.get("values")
    if not rows:
        raise LibertyError(f"{where}: the table has no values")
    values = [floats(row, where) for row in rows[0]]
    if len(variables) == 1 and len(values) > 1:
        values = [[value for row in values for value in row]]
    shape = [len(index) for index in indices]
    if len(shape) == 2 and (len(values) != shape[0] or any(len(row) != shape[1] for row in values)):
        raise LibertyError(f"{where}: the values are not {shape[0]} by {shape[1]}")
    if len(shape) == 1 and len(values[0]) != shape[0]:
        raise LibertyError(f"{where}: the values are not {shape[0]} long")
    return Table(variables, indices, values)


# units

def unit(library, key):
    if key == "capacitive_load_unit":
        found = library.complex.get(key)
        if not found:
            raise LibertyError(f"library {library.name} has no capacitive_load_unit")
        scale, suffix = found[0]
        return float(scale) * farads(suffix)
    text = library.get(key)
    if text is None:
        raise LibertyError(f"library {library.name} has no {key}")
    match = re.fullmatch(r"([\d.eE+-]*)\s*([fpnumk]?)(s|a|w|v|ohm)", text.strip().lower())
    if not match:
        raise LibertyError(f"library {library.name}: {key} '{text}' is not a unit")
    return float(match.group(1) or 1) * prefixes[match.group(2)]


def farads(suffix):
    suffix = suffix.strip().lower()
    if not suffix.endswith("f") or suffix[:-1] not in prefixes:
        raise LibertyError(f"capacitive_load_unit '{suffix}' is not a unit")
    return prefixes[suffix[:-1]]


# cells and arcs

def cell(library, name):
    found = library.find("cell", name)
    if found is None:
        raise LibertyError(f"library {library.name} has no cell {name}")
    return found


def pins(cell_group):
    return {name: pin for pin in cell_group.each("pin") for name in pin.names}


def related(timing):
    return timing.get("related_pin", "").split()


@dataclass
class Arc:
    source: str
    sink: str
    kind: str
    senses: list = field(default_factory=list)
    tables: dict = field(default_factory=dict)

    def worst(self, name, slew=stated_slew, load=stated_load):
        # the slowest of the arc's timing groups, which differ by their when conditions
        found = self.tables.get(name)
        if not found:
            raise LibertyError(f"the {self.kind} arc from {self.source} to {self.sink} has no {name}")
        return max(one.at(slew, load) for one in found)

    @property
    def sense(self):
        return self.senses[0] if len(set(self.senses)) == 1 else "non_unate"


table_names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")

# the delay arcs that a clock edge starts, by the edge
edge_kinds = {"rising_edge": "rising", "falling_edge": "falling"}

# the delay arcs of the asynchronous inputs and the tables that each carries
reset_tables = {"clear": "cell_fall", "preset": "cell_rise"}

# the checks, whose tables are rise_constraint and fall_constraint
constraint_kinds = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising", "recovery_falling",
                    "removal_rising", "removal_falling", "min_pulse_width", "minimum_period",
                    "non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling")


def arcs(cell_group):
    found = {}
    for pin in cell_group.each("pin"):
        for timing in pin.each("timing"):
            kind = timing.get("timing_type", "combinational")
            sources = related(timing)
            if not sources:
                raise LibertyError(f"line {timing.line}: a timing group of {cell_group.name}/{pin.name} has no related_pin")
            for source in sources:
                for sink in pin.names:
                    arc = found.setdefault((source, sink, kind), Arc(source, sink, kind))
                    arc.senses.append(timing.get("timing_sense", "non_unate"))
                    for name in table_names:
                        for group in timing.each(name):
                            arc.tables.setdefault(name, []).append(table(group))
    return list(found.values())


# flip-flops

@dataclass
class FlipFlop:
    state: str
    inverse: str
    clocked_on: str
    next_state: str
    clocked_on_also: str = ""
    clear: str = ""
    preset: str = ""
    clear_preset_var1: str = ""
    clear_preset_var2: str = ""
    line: int = 0

    @property
    def names(self):
        return [self.state, self.inverse]


def flip_flop(cell_group):
    """The ff group of a cell, or None for a cell without one."""
    found = cell_group.each("ff")
    if not found:
        return None
    where = f"line {found[0].line}: {cell_group.name}"
    if len(found) > 1:
        raise LibertyError(f"{where} has {len(found)} ff groups, where one is read")
    group = found[0]
    if len(group.names) != 2 or not all(group.names):
        raise LibertyError(f"{where}: the ff group names {len(group.names)} state variables, not the state and its complement")
    for key in ("clocked_on", "next_state"):
        if not group.get(key, "").strip():
            raise LibertyError(f"{where}: the ff group has no {key}")
    keys = ("clocked_on_also", "clear", "preset", "clear_preset_var1", "clear_preset_var2")
    return FlipFlop(*group.names, group.get("clocked_on"), group.get("next_state"),
                    **{key: group.get(key, "").strip() for key in keys}, line=group.line)


def pin_edge(text, where):
    """(pin, edge) for a pin or its complement: the edge of the pin on which the expression becomes true."""
    rest, inverted = re.sub(r"\s+", "", text), False
    while True:
        if rest.startswith("!"):
            rest, inverted = rest[1:], not inverted
        elif rest.endswith("'"):
            rest, inverted = rest[:-1], not inverted
        elif rest.startswith("(") and rest.endswith(")"):
            rest = rest[1:-1]
        else:
            break
    if not re.fullmatch(r"[A-Za-z_]\w*", rest):
        raise LibertyError(f'{where}: "{text}" is not a pin or its complement')
    return rest, "falling" if inverted else "rising"


def capture_edges(cell_group):
    """[(clock, edge)] on which a cell with an ff group captures its next_state, clocked_on first; [] without one."""
    flop = flip_flop(cell_group)
    if flop is None:
        return []
    where = f"line {flop.line}: {cell_group.name}"
    found = [pin_edge(flop.clocked_on, f"{where}, clocked_on")]
    if flop.clocked_on_also:
        found.append(pin_edge(flop.clocked_on_also, f"{where}, clocked_on_also"))
        if found[0] == found[1]:
            raise LibertyError(f"{where}: clocked_on and clocked_on_also name the same edge, the {found[0][1]} edge of {found[0][0]}")
    inputs = {name for name, pin in pins(cell_group).items() if pin.get("direction") == "input"}
    for clock, _ in found:
        if clock not in inputs:
            raise LibertyError(f"{where}: the clock {clock} is no input pin of the cell")
    return found


def state_outputs(cell_group, flop):
    """The outputs whose function reads the state of the ff group."""
    found = []
    for pin in cell_group.each("pin"):
        if pin.get("direction") != "output":
            continue
        function = pin.get("function")
        if function is None:
            raise LibertyError(f"line {pin.line}: the output {cell_group.name}/{pin.name} has no function, "
                               "so it is not known whether it shows the state")
        if set(re.findall(r"[A-Za-z_]\w*", function)) & set(flop.names):
            found += pin.names
    return found


def check_edges(cell_group):
    """The clock edges of a flip-flop, [] for a cell without an ff group. Every output that shows the state must have a
    delay arc with all four tables from each edge that the cell captures on, and none from another edge."""
    captures = capture_edges(cell_group)
    if not captures:
        return []
    flop = flip_flop(cell_group)
    where = f"line {cell_group.line}: {cell_group.name}"
    outputs = state_outputs(cell_group, flop)
    if not outputs:
        raise LibertyError(f"{where}: no output shows the state {flop.state} or {flop.inverse}")
    kinds = {edge: kind for kind, edge in edge_kinds.items()}
    found = {(arc.source, arc.sink, arc.kind): arc for arc in arcs(cell_group)}
    for sink in outputs:
        for clock, edge in captures:
            arc = found.get((clock, sink, kinds[edge]))
            if arc is None:
                raise LibertyError(f"{where} captures on the {edge} edge of {clock}, and {sink} has no {kinds[edge]} arc from {clock}")
            absent = [name for name in table_names[:4] if name not in arc.tables]
            if absent:
                raise LibertyError(f"{where}: the {kinds[edge]} arc from {clock} to {sink} has no {absent[0]}")
    for source, sink, kind in found:
        if kind in edge_kinds and (source, edge_kinds[kind]) not in captures:
            taken = " and ".join(f"the {edge} edge of {clock}" for clock, edge in captures)
            raise LibertyError(f"{where}: {sink} has a {kind} arc from {source}, and the cell captures only on {taken}")
    return captures


# checks

# the checks that refer to one clock edge, by their kind without the edge
edge_checks = ("setup", "hold", "recovery", "removal")
edge_tables = {"rising": "rise", "falling": "fall"}


@dataclass
class Check:
    pin: str
    clock: str
    kind: str
    tables: tuple

    @property
    def edge(self):
        return self.kind.rsplit("_", 1)[1]


def names_in(text):
    return list(dict.fromkeys(re.findall(r"[A-Za-z_]\w*", text)))


def data_pins(cell_group, flop):
    """The inputs that the state is taken from: those named in next_state and those of nextstate_type data, less the clocks."""
    where = f"line {flop.line}: {cell_group.name}"
    found = pins(cell_group)
    inputs = [name for name, pin in found.items() if pin.get("direction") == "input"]
    clocks = {clock for clock, _ in capture_edges(cell_group)}
    named = []
    for name in names_in(flop.next_state):
        if name in flop.names:
            continue
        if name not in inputs:
            raise LibertyError(f'{where}: next_state "{flop.next_state}" names {name}, which is no input pin of the cell')
        named.append(name)
    typed = [name for name in inputs if found[name].get("nextstate_type", "").strip('"') == "data"]
    return [name for name in inputs if (name in named or name in typed) and name not in clocks]


def releases(cell_group, flop):
    """[(pin, edge)] on which each clear and preset of a flip-flop is released, clear first."""
    where = f"line {flop.line}: {cell_group.name}"
    found = []
    for key in ("clear", "preset"):
        condition = getattr(flop, key)
        if condition:
            pin, edge = pin_edge(condition, f"{where}, {key}")
            release = "rising" if edge == "falling" else "falling"
            if (pin, release) not in found:
                found.append((pin, release))
    return found


def required_checks(cell_group):
    """The checks that a flip-flop must carry on each edge that it captures on, [] for a cell without an ff group: the setup
    and hold of every data pin, for either edge of it, and the recovery and removal of every clear and preset, for its release."""
    captures = capture_edges(cell_group)
    if not captures:
        return []
    flop = flip_flop(cell_group)
    data = data_pins(cell_group, flop)
    released = releases(cell_group, flop)
    found = []
    for clock, edge in captures:
        for kind in ("setup", "hold"):
            found += [Check(pin, clock, f"{kind}_{edge}", ("rise_constraint", "fall_constraint")) for pin in data]
        for kind in ("recovery", "removal"):
            found += [Check(pin, clock, f"{kind}_{edge}", (f"{edge_tables[release]}_constraint",)) for pin, release in released]
    return found


def check_constraints(cell_group):
    """The checks of a flip-flop, each held by required_checks with the tables of its edges, [] for a cell without an ff
    group. A setup, hold, recovery or removal from a clock edge that the cell does not capture on fails."""
    required = required_checks(cell_group)
    if not required:
        return []
    where = f"line {cell_group.line}: {cell_group.name}"
    found = {(arc.source, arc.sink, arc.kind): arc for arc in arcs(cell_group)}
    for check in required:
        arc = found.get((check.clock, check.pin, check.kind))
        if arc is None:
            raise LibertyError(f"{where} captures on the {check.edge} edge of {check.clock}, and {check.pin} has no "
                               f"{check.kind} check against {check.clock}")
        absent = [name for name in check.tables if name not in arc.tables]
        if absent:
            raise LibertyError(f"{where}: the {check.kind} check of {check.pin} against {check.clock} has no {absent[0]}")
    captures = capture_edges(cell_group)
    for source, sink, kind in found:
        name, _, side = kind.rpartition("_")
        if name in edge_checks and (source, side) not in captures:
            taken = " and ".join(f"the {edge} edge of {clock}" for clock, edge in captures)
            raise LibertyError(f"{where}: {sink} has a {kind} check against {source}, and the cell captures only on {taken}")
    return required


def entry(table, slew=constraint_slew, where="the table"):
    """A constraint table's entry at one slew on every axis, which must be a point of its grid."""
    point = []
    for variable, index in zip(table.variables, table.indices):
        if "transition" not in variable:
            raise LibertyError(f"{where}: the variable {variable} is no slew")
        matches = [at for at, value in enumerate(index) if abs(value - slew) <= 1e-9 * max(1.0, abs(slew))]
        if not matches:
            raise LibertyError(f"{where}: {slew:g} is no point of the {variable} axis ({', '.join(f'{value:g}' for value in index)})")
        point.append(matches[0])
    if not point:
        return table.values[0][0]
    if len(point) == 1:
        return table.values[0][point[0]]
    return table.values[point[0]][point[1]]


def check_every_edge(library):
    """{cell: its edges} for every cell of a library with an ff group, each held by check_edges and check_constraints."""
    found = {}
    for group in library.each("cell"):
        if group.each("ff"):
            found[group.name] = check_edges(group)
            check_constraints(group)
    return found
