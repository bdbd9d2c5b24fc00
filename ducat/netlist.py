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
