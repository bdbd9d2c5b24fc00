import argparse
import pathlib
import re
import sys

from ducat import liberty
from ducat.liberty import LibertyError, stated_load, stated_slew

polarity = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}

# the timing types that the specify blocks carry
path_kinds = ("combinational", "three_state_enable", "three_state_disable")

# storage groups are modelled with their own behaviour and timing checks, which are not written yet
storage_kinds = ("ff", "latch", "ff_bank", "latch_bank", "statetable")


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


def specify_lines(cell, scale):
    found = liberty.arcs(cell)
    for arc in found:
        if arc.kind not in path_kinds:
            raise ModelError(f"{cell.name}: timing_type {arc.kind} from {arc.source} to {arc.sink} is not modelled yet")
    by_pair = {}
    for arc in found:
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


def module(cell, scale):
    for kind in storage_kinds:
        if cell.each(kind):
            raise ModelError(f"{cell.name}: {kind} groups are not modelled yet")
    if cell.each("bus") or cell.each("bundle"):
        raise ModelError(f"{cell.name}: buses and bundles are not modelled yet")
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
    lines += behaviour_lines(cell, names)
    paths = specify_lines(cell, scale)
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
