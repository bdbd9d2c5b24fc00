import argparse
import pathlib
import re
import sys

from ducat import liberty
from ducat.liberty import LibertyError, constraint_slew, stated_load, stated_slew

polarity = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}

# the timing types that the specify blocks carry
path_kinds = ("combinational", "three_state_enable", "three_state_disable")
edges = {"rising": "posedge", "falling": "negedge"}

# storage other than a single ff group is not modelled yet
storage_kinds = ("latch", "ff_bank", "latch_bank", "statetable")

# the state of clear_preset_var1 and clear_preset_var2 while both clear and preset are asserted
both_asserted = {"L": "1'b0", "H": "1'b1", "X": "1'bx"}


class ModelError(Exception):
    pass


# liberty functions as verilog expressions

class Expression:
    def __init__(self, text, names, where):
        self.text = text
        self.names = names
        self.where = where
        self.tokens = re.findall(r"[A-Za-z_][\w\[\]]*|[01]\b|[!'&*|+^()]|\S", text)
        self.at = 0

    def fail(self, message):
        raise ModelError(f"{self.where}: the function \"{self.text}\" {message}")

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.at += 1
        return token

    def translate(self):
        if not self.tokens:
            self.fail("is empty")
        result = self.either()
        if self.peek() is not None:
            self.fail(f"has '{self.peek()}' where it should end")
        return result

    def either(self):
        terms = [self.both()]
        while self.peek() in ("|", "+"):
            self.take()
            terms.append(self.both())
        return terms[0] if len(terms) == 1 else "(" + " | ".join(terms) + ")"

    def both(self):
        # juxtaposition is AND in Liberty, as are & and *
        terms = [self.exclusive()]
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or token in ("|", "+", ")", "^", "'"):
                break
            terms.append(self.exclusive())
        return terms[0] if len(terms) == 1 else "(" + " & ".join(terms) + ")"

    def exclusive(self):
        terms = [self.unary()]
        while self.peek() == "^":
            self.take()
            terms.append(self.unary())
        return terms[0] if len(terms) == 1 else "(" + " ^ ".join(terms) + ")"

    def unary(self):
        if self.peek() == "!":
            self.take()
            result = "~" + self.unary()
        else:
            result = self.primary()
        while self.peek() == "'":
            self.take()
            result = "~" + result
        return result

    def primary(self):
        token = self.take()
        if token is None:
            self.fail("ends too early")
        if token == "(":
            result = self.either()
            if self.take() != ")":
                self.fail("has an unclosed parenthesis")
            return result
        if token in ("0", "1"):
            return "1'b" + token
        if re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            if token not in self.names:
                self.fail(f"names {token}, which is no pin of the cell")
            return token
        self.fail(f"has '{token}' where a pin was expected")


def verilog_expression(text, names, where):
    return Expression(text, names, where).translate()


# timing paths

def delay(value):
    return f"{value:.4f}"


def limit(value):
    # a limit that rounds to zero is written without its sign
    return f"{round(value, 4) + 0.0:.4f}"


def specify_lines(cell, scale, flop=None):
    found = liberty.arcs(cell)
    known = path_kinds + tuple(liberty.edge_kinds) + tuple(liberty.reset_tables) + liberty.constraint_kinds
    for arc in found:
        if arc.kind not in known:
            raise ModelError(f"{cell.name}: timing_type {arc.kind} from {arc.source} to {arc.sink} is not modelled yet")
        if flop is None and arc.kind not in path_kinds + liberty.constraint_kinds:
            raise ModelError(f"{cell.name}: the {arc.kind} arc from {arc.source} to {arc.sink} needs an ff group")
    by_pair = {}
    for arc in found:
        if arc.kind in path_kinds:
            by_pair.setdefault((arc.source, arc.sink), {})[arc.kind] = arc

    def worst(arc, name):
        try:
            return arc.worst(name, stated_slew, stated_load) * scale
        except LibertyError as error:
            raise ModelError(f"{cell.name}: {error}") from None

    lines = []
    for (source, sink), kinds in by_pair.items():
        if "combinational" in kinds:
            if len(kinds) > 1:
                raise ModelError(f"{cell.name}: {source} to {sink} is both combinational and an enable, which is not modelled")
            arc = kinds["combinational"]
            sense = polarity.get(arc.sense, "")
            rise, fall = worst(arc, "cell_rise"), worst(arc, "cell_fall")
            lines.append(f"    ({source} {sense}=> {sink}) = ({delay(rise)}, {delay(fall)});")
            continue
        # Liberty's enable rise and fall are z to 1 and z to 0, its disable rise and fall 0 to z and 1 to z
        for kind in ("three_state_enable", "three_state_disable"):
            if kind not in kinds:
                raise ModelError(f"{cell.name}: {source} to {sink} has no {kind} arc")
        enable, disable = kinds["three_state_enable"], kinds["three_state_disable"]
        up, down = worst(enable, "cell_rise"), worst(enable, "cell_fall")
        low_off, high_off = worst(disable, "cell_rise"), worst(disable, "cell_fall")
        six = (up, down, low_off, up, high_off, down)
        lines.append(f"    ({source} => {sink}) = ({', '.join(delay(value) for value in six)});")
    written = []
    if flop is not None:
        lines += storage_paths(cell, flop, found, worst)
        checks, written = check_lines(cell, found, scale)
        lines += checks
    left = list(dict.fromkeys(arc.kind for arc in found if arc.kind in liberty.constraint_kinds and arc.kind not in written))
    if left:
        lines.append(f"    // the Liberty's {', '.join(left)} tables are not written as timing checks")
    return lines


def check_lines(cell, found, scale):
    """The $setuphold and $recrem checks of a flip-flop, each limit the larger of its rise and fall constraint at the stated
    slew, and the timing types that they are taken from."""
    try:
        required = liberty.check_constraints(cell)
    except LibertyError as error:
        raise ModelError(str(error)) from None
    by_key = {(arc.source, arc.sink, arc.kind): arc for arc in found}

    def value(check):
        arc = by_key[(check.clock, check.pin, check.kind)]
        where = f"{cell.name}: the {check.kind} check of {check.pin} against {check.clock}"
        try:
            return max(liberty.entry(table, constraint_slew, where) for name in ("rise_constraint", "fall_constraint")
                       for table in arc.tables.get(name, [])) * scale
        except LibertyError as error:
            raise ModelError(str(error)) from None

    limits = {}
    for check in required:
        limits.setdefault((check.pin, check.clock, check.edge), {})[check.kind.rpartition("_")[0]] = value(check)
    released = dict(liberty.releases(cell, liberty.flip_flop(cell)))

    # The checks carry no notifier, because read_verilog -specify of Yosys refuses a fifth argument.
    lines = []
    for (pin, clock, edge), pair in limits.items():
        if "setup" in pair:
            lines.append(f"    $setuphold({edges[edge]} {clock}, {pin}, {limit(pair['setup'])}, {limit(pair['hold'])});")
    for (pin, clock, edge), pair in limits.items():
        if "recovery" in pair:
            lines.append(f"    $recrem({edges[released[pin]]} {pin}, {edges[edge]} {clock}, {limit(pair['recovery'])}, "
                         f"{limit(pair['removal'])});")
    return lines, list(dict.fromkeys(check.kind for check in required))


def storage_paths(cell, flop, found, worst):
    outputs = {pin.name: pin.get("function", "") for pin in cell.each("pin") if pin.get("direction") == "output"}
    names = [name for pin in cell.each("pin") for name in pin.names] + flop.names
    data = verilog_expression(flop.next_state, names, f"{cell.name}, next_state")
    asserted = assertions(cell, flop)
    lines = []
    for arc in found:
        if arc.kind in liberty.edge_kinds:
            # the data path's polarity holds only for an output that is the state or its complement
            function = re.sub(r"\s+", "", outputs.get(arc.sink, ""))
            sense = {flop.state: "+", f"!{flop.state}": "-", flop.inverse: "-", f"!{flop.inverse}": "+"}.get(function, "")
            edge = edges[liberty.edge_kinds[arc.kind]]
            rise, fall = worst(arc, "cell_rise"), worst(arc, "cell_fall")
            lines.append(f"    ({edge} {arc.source} => ({arc.sink} {sense}: {data})) = ({delay(rise)}, {delay(fall)});")
        elif arc.kind in liberty.reset_tables:
            # clear makes the output fall and preset makes it rise, so the arc's sense gives the edge of its input
            if arc.sense not in ("positive_unate", "negative_unate"):
                raise ModelError(f"{cell.name}: the {arc.kind} arc from {arc.source} to {arc.sink} is {arc.sense}, "
                                 "so the edge that starts it is not known")
            falls = arc.kind == "clear"
            edge = "falling" if falls == (arc.sense == "positive_unate") else "rising"
            if (arc.source, edge) not in asserted.values():
                raise ModelError(f"{cell.name}: the {arc.kind} arc to {arc.sink} starts on the {edge} edge of {arc.source}, "
                                 "which asserts neither clear nor preset of the ff group")
            value = worst(arc, liberty.reset_tables[arc.kind])
            lines.append(f"    ({edges[edge]} {arc.source} => ({arc.sink} +: 1'b{0 if falls else 1})) = {delay(value)};")

    # each output that shows the state, a carry gated by it too, needs a delay from every clear and preset
    try:
        shown = liberty.state_outputs(cell, flop)
    except LibertyError as error:
        raise ModelError(str(error)) from None
    reached = {(arc.source, arc.sink) for arc in found if arc.kind in liberty.reset_tables}
    for pin, _ in dict.fromkeys(asserted.values()):
        for sink in shown:
            if (pin, sink) not in reached:
                raise ModelError(f"{cell.name}: {sink} shows the state {flop.state}, and has no clear or preset arc from {pin}")
    return lines


# behaviour

def behaviour_lines(cell, names):
    lines = []
    for pin in cell.each("pin"):
        if pin.get("direction") != "output":
            continue
        where = f"{cell.name}, pin {pin.name}"
        function = pin.get("function")
        if function is None:
            raise ModelError(f"{where}: the output has no function")
        value = verilog_expression(function, names, where)
        off = pin.get("three_state")
        for sink in pin.names:
            if off is None:
                lines.append(f"  assign {sink} = {value};")
            else:
                condition = verilog_expression(off, names, where)
                lines.append(f"  assign {sink} = {condition} ? 1'bz : {value};")
    return lines


def assertions(cell, flop):
    """{"clear" or "preset": (pin, the edge that asserts it)} of an ff group."""
    found = {}
    for key in ("clear", "preset"):
        condition = getattr(flop, key)
        if condition:
            try:
                found[key] = liberty.pin_edge(condition, f"{cell.name}, {key}")
            except LibertyError as error:
                raise ModelError(f"{error}, which the model does not carry") from None
    return found


def branches(flop, cases):
    """An if chain over (condition, state, complement), the last condition None for the final else."""
    lines = []
    for at, (condition, state, inverse) in enumerate(cases):
        if condition is None:
            opening = "end else begin" if at else "begin"
        else:
            opening = f"{'end else if' if at else 'if'} ({condition}) begin"
        lines += [f"    {opening}", f"      {flop.state} <= {state};", f"      {flop.inverse} <= {inverse};"]
    return lines + ["    end"]


def storage_lines(cell, flop, names):
    where = f"{cell.name}, ff ({flop.state}, {flop.inverse})"
    clash = [name for name in flop.names if name in names]
    if clash:
        raise ModelError(f"{where}: the state {clash[0]} has the name of a pin")
    try:
        captures = liberty.capture_edges(cell)
    except LibertyError as error:
        raise ModelError(f"{error}, which the model does not carry") from None
    asserted = assertions(cell, flop)
    names = names + flop.names
    data = verilog_expression(flop.next_state, names, f"{where}, next_state")
    conditions = {key: verilog_expression(getattr(flop, key), names, f"{where}, {key}") for key in asserted}
    values = {"clear": ("1'b0", "1'b1"), "preset": ("1'b1", "1'b0")}

    cases = []
    if len(asserted) == 2:
        var = [flop.clear_preset_var1, flop.clear_preset_var2]
        if not all(value in both_asserted for value in var):
            raise ModelError(f"{where}: with clear and preset, clear_preset_var1 and clear_preset_var2 must each be L, H or X, "
                             f"not {var[0] or 'absent'} and {var[1] or 'absent'}")
        cases.append((f"{conditions['clear']} & {conditions['preset']}", *(both_asserted[value] for value in var)))
    resets = [(conditions[key], *values[key]) for key in asserted]
    cases += resets + [(None, data, f"~{data}")]

    events = [f"{edges[edge]} {pin}" for pin, edge in captures + list(asserted.values())]
    lines = [f"  reg {flop.state}, {flop.inverse};", "", f"  always @({' or '.join(events)})", *branches(flop, cases)]
    if len(asserted) == 2:
        # The block above wakes only on an assertion, so a release that leaves the other input asserted is taken here.
        releases = [f"{edges['rising' if edge == 'falling' else 'falling']} {pin}" for pin, edge in asserted.values()]
        lines += ["", f"  always @({' or '.join(releases)})", *branches(flop, resets)]
    return lines + [""]


def module(cell, scale):
    for kind in storage_kinds:
        if cell.each(kind):
            raise ModelError(f"{cell.name}: {kind} groups are not modelled yet")
    if cell.each("bus") or cell.each("bundle"):
        raise ModelError(f"{cell.name}: buses and bundles are not modelled yet")
    try:
        flop = liberty.flip_flop(cell)
        liberty.check_edges(cell)
    except LibertyError as error:
        raise ModelError(str(error)) from None
    pins = [(name, pin.get("direction")) for pin in cell.each("pin") for name in pin.names
            if pin.get("direction") != "internal"]
    if not pins:
        raise ModelError(f"{cell.name}: the cell has no pins")
    names = [name for name, _ in pins]
    lines = ["`celldefine", f"module {cell.name} ({', '.join(names)});"]
    for direction in ("output", "input", "inout"):
        chosen = [name for name, found in pins if found == direction]
        if chosen:
            lines.append(f"  {direction} {', '.join(chosen)};")
    unknown = [name for name, found in pins if found not in ("output", "input", "inout")]
    if unknown:
        raise ModelError(f"{cell.name}: pin {unknown[0]} has no direction")
    lines.append("")
    if flop is not None:
        lines += storage_lines(cell, flop, names)
        names = names + flop.names
    lines += behaviour_lines(cell, names)
    paths = specify_lines(cell, scale, flop)
    if paths:
        lines += ["", "  specify"] + paths + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return lines


def models(path, names):
    library = liberty.read(path)
    scale = liberty.unit(library, "time_unit") / 1e-9
    lines = [
        "`timescale 1ns/1ps",
        f"// generated by ducat.verilog from {path}",
        f"// each delay is its table's value at {stated_slew:g} ns input slew and {stated_load:g} pF load, the worst over when conditions",
        f"// each setup, hold, recovery and removal limit is the larger of its rise and fall constraint at {constraint_slew:g} ns slew",
        "// on the constrained and the related pin, the first entry of its table, the largest over when conditions",
        "",
    ]
    for name in names:
        lines += module(liberty.cell(library, name), scale)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ducat.verilog")
    parser.add_argument("--lib", required=True, help="the typical Liberty file")
    parser.add_argument("--out", required=True)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        text = models(args.lib, args.cells)
    except (LibertyError, ModelError) as error:
        print(f"ducat.verilog: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
