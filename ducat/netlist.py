import io
import re

import hdl21 as h


def spice(cell):
    text = io.StringIO()
    h.netlist(cell.module, text, fmt="spice")
    body = []
    for line in text.getvalue().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        body.append(re.sub(r"(\w+)='([^']*)'", r"\1=\2", line))
    # one line per instance reads like the kit's own netlists
    joined = "\n".join(body).replace("\n+ ", " ")
    joined = re.sub(r" +", " ", joined).replace(" \n", "\n")
    header = f"* {cell.name}, written by ducat.netlist from its hdl21 module\n"
    return header + joined.rstrip() + "\n"


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def quantity(value):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)", value.strip().lower())
    if match is None:
        raise ValueError(f"cannot read the number {value!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def check_sizes(text, low=None, high=None):
    # a bare float is read by ngspice as metres, which this catches
    from ducat import tech
    low, high = tech.size_range if low is None else (low, high)
    found = 0
    for line in text.splitlines():
        if not line.lower().startswith("x"):
            continue
        for key, value in re.findall(r"\b([wl])=(\S+)", line):
            size = quantity(value) * 1e6
            found += 1
            if not low <= size <= high:
                raise ValueError(f"{line.split()[0]}: {key}={value} is {size:g} um, outside {low} to {high} um")
    if found == 0:
        raise ValueError("no device widths or lengths in the netlist")
    return found
