import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

NAME = r"(?:\\\S+|[A-Za-z_][\w$]*)"
MODULE = re.compile(rf"\bmodule\s+({NAME})(.*?)\bendmodule\b", re.S)
INSTANCE = re.compile(rf"({NAME})\s+(?:#\s*\(.*?\)\s*)?({NAME})\s*\((.*)\)", re.S)
DECLARATIONS = {"input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1", "assign", "parameter",
                "localparam", "integer", "genvar"}


# cells that the flow may add: fill, decap, antenna diodes and taps, which carry no logic
PHYSICAL = re.compile(r"^sg13g2_(fill|decap|antenna|tap)\w*$")
CONNECTION = re.compile(rf"^\.({NAME})\s*\(\s*(.*?)\s*\)$", re.S)


class BlockCheckError(Exception):
    pass


@dataclass
class Comparison:
    expected: dict
    missing: list
    changed: list
    added: dict
    rewired: list

    @property
    def foreign(self):
        """Added cells that carry logic, such as a buffer that repair or clock tree synthesis put in."""
        return {instance: cell for instance, cell in self.added.items() if not PHYSICAL.match(cell)}

    @property
    def passed(self):
        return not self.missing and not self.changed and not self.rewired and not self.foreign


def name(token):
    return token.removeprefix("\\")


def pins(text, where):
    """Each pin of an instance to its net, from the text between its parentheses."""
    found = {}
    for item in (part.strip() for part in split(text)):
        if not item:
            continue
        match = CONNECTION.fullmatch(item)
        if not match:
            raise BlockCheckError(f"{where}: cannot read the connection '{' '.join(item.split())[:60]}'")
        found[name(match.group(1))] = " ".join(name(match.group(2)).split())
    return found


def split(text):
    """The comma-separated items of a connection list, leaving commas inside parentheses or braces alone."""
    items, depth, start = [], 0, 0
    for at, char in enumerate(text):
        if char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
        elif char == "," and depth == 0:
            items.append(text[start:at])
            start = at + 1
    return items + [text[start:]]


def read(path, module=None):
    """The module's name and its instances, each name to its cell and its pins' nets, from a structural Verilog
    netlist."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BlockCheckError(f"{path}: {error}") from error
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    modules = {name(match.group(1)): match.group(2) for match in MODULE.finditer(text)}
    if not modules:
        raise BlockCheckError(f"{path}: no module")
    if module is None:
        if len(modules) > 1:
            raise BlockCheckError(f"{path}: {len(modules)} modules, and none named")
        module = next(iter(modules))
    if module not in modules:
        raise BlockCheckError(f"{path}: no module {module}")

    # the port list ends at the first semicolon
    statements = modules[module].split(";")[1:]
    found = {}
    for statement in statements:
        statement = statement.strip()
        if not statement or statement.split(None, 1)[0] in DECLARATIONS:
            continue
        match = INSTANCE.fullmatch(statement)
        if not match or match.group(3).count("(") != match.group(3).count(")"):
            raise BlockCheckError(f"{path}: cannot read '{' '.join(statement.split())[:80]}'")
        instance = name(match.group(2))
        if instance in found:
            raise BlockCheckError(f"{path}: instance {instance} twice")
        found[instance] = (name(match.group(1)), pins(match.group(3), f"{path}: {instance}"))
    if not found:
        raise BlockCheckError(f"{path}: module {module} has no instances")
    return module, found


def compare(netlist, routed):
    module, expected = read(netlist)
    _, found = read(routed, module)
    missing = [instance for instance in expected if instance not in found]
    changed = [(instance, cell, found[instance][0]) for instance, (cell, _) in expected.items()
               if instance in found and found[instance][0] != cell]
    rewired = []
    for instance, (_, drawn) in expected.items():
        if instance in found:
            routed_pins = found[instance][1]
            for pin in sorted(set(drawn) | set(routed_pins)):
                if drawn.get(pin) != routed_pins.get(pin):
                    rewired.append((instance, pin, drawn.get(pin), routed_pins.get(pin)))
    added = {instance: cell for instance, (cell, _) in found.items() if instance not in expected}
    cells = {instance: cell for instance, (cell, _) in expected.items()}
    return Comparison(cells, missing, changed, added, rewired)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ducat.blockcheck")
    parser.add_argument("--netlist", default="block/ducat_hitcounter.v", help="the structural netlist")
    parser.add_argument("--routed", required=True, help="the routed netlist, 6_final.v of the flow")
    args = parser.parse_args(argv)
    try:
        result = compare(args.netlist, args.routed)
    except BlockCheckError as error:
        print(f"block check: {error}", file=sys.stderr)
        return 1
    for instance in result.missing:
        print(f"FAIL  {instance} ({result.expected[instance]}) is not in the routed netlist")
    for instance, cell, routed in result.changed:
        print(f"FAIL  {instance} is {routed} in the routed netlist, not {cell}")
    for instance, pin, drawn, routed in result.rewired:
        print(f"FAIL  {instance}/{pin} is on {routed or 'no net'} in the routed netlist, not {drawn or 'no net'}")
    for instance, cell in result.foreign.items():
        print(f"FAIL  {instance} ({cell}) was added by the flow")
    touched = set(result.missing) | {change[0] for change in result.changed} | {wire[0] for wire in result.rewired}
    kept = len(result.expected) - len(touched)
    print(f"{kept} of {len(result.expected)} instances of {args.netlist} in {args.routed} as drawn")
    added = Counter(result.added.values())
    if added:
        print(f"added by the flow: {', '.join(f'{count} {cell}' for cell, count in sorted(added.items()))}")
    else:
        print("added by the flow: none")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
