import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from ducat import tech

PLATFORM = "platforms/ihp-sg13g2"
# the Metal2 tracks repeat on the 0.48 um site grid every seven sites
OFFSETS = 7
MARGIN = 5.0


class AccessError(Exception):
    pass


def macro_sizes(lef):
    text = Path(lef).read_text()
    found = {}
    for name, width in re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY", text, re.S):
        found[name] = float(width)
    return found


def signal_pins(lef, name):
    text = Path(lef).read_text()
    body = re.search(rf"MACRO {re.escape(name)}\b(.*?)END {re.escape(name)}\b", text, re.S)
    if body is None:
        raise AccessError(f"{lef} has no macro {name}")
    pins = re.findall(r"PIN (\S+)\s+DIRECTION (\w+) ;\s+USE (\w+) ;", body[1])
    return [(pin, direction.lower()) for pin, direction, use in pins if use == "SIGNAL"]


def design(lefs, cells):
    """A top module with each cell at every offset of the Metal2 grid, in both row orientations, and its placements."""
    sizes, holder = {}, {}
    for lef in lefs:
        for name, width in macro_sizes(lef).items():
            sizes[name], holder[name] = width, lef
    ports, lines, places = [], [], []
    height = tech.row["height"]
    widest = 0.0
    for row, name in enumerate(cells):
        if name not in sizes:
            raise AccessError(f"no LEF given holds {name}")
        pins = signal_pins(holder[name], name)
        x = MARGIN
        for offset in range(OFFSETS):
            for flip in (0, 1):
                instance = f"u_{row}_{offset}_{flip}"
                connections = []
                for pin, direction in pins:
                    port = f"{instance}_{pin}"
                    ports.append(("input" if direction == "input" else "output", port))
                    connections.append(f".{pin}({port})")
                lines.append(f"  {name} {instance} ({', '.join(connections)});")
                y = MARGIN + (2 * row + flip) * height
                places.append((instance, x + offset * tech.row["site_width"], y, "MX" if flip else "R0"))
            x += sizes[name] + 3.0
        widest = max(widest, x)
    verilog = ["module top (" + ", ".join(port for _, port in ports) + ");"]
    verilog += [f"  {direction} {port};" for direction, port in ports]
    verilog += lines + ["endmodule", ""]
    die = (widest + OFFSETS * tech.row["site_width"] + MARGIN, 2 * MARGIN + 2 * len(cells) * height)
    return "\n".join(verilog), places, die


def script(lefs, places, die, flow):
    platform = Path(flow) / PLATFORM
    lines = [f"read_lef {platform / 'lef/sg13g2_tech.lef'}", f"read_lef {platform / 'lef/sg13g2_stdcell.lef'}"]
    lines += [f"read_lef {Path(lef).resolve()}" for lef in lefs]
    lines += ["read_verilog top.v", "link_design top",
              f"initialize_floorplan -die_area {{0 0 {die[0]:.2f} {die[1]:.2f}}} "
              f"-core_area {{{MARGIN - 1:.2f} {MARGIN:.2f} {die[0] - 1:.2f} {die[1] - MARGIN:.2f}}} -site CoreSite",
              f"source {platform / 'make_tracks.tcl'}", "place_pins -hor_layers Metal3 -ver_layers Metal2"]
    for instance, x, y, orient in places:
        lines += [f"set inst [[ord::get_db_block] findInst {instance}]",
                  f"$inst setOrient {orient}", f"$inst setLocation {round(x * 1000)} {round(y * 1000)}",
                  "$inst setPlacementStatus FIRM"]
    lines += ["set_routing_layers -signal Metal2-Metal5", "global_route", "detailed_route -output_drc drc.rpt",
              'puts "ACCESS DONE"', "exit"]
    return "\n".join(lines) + "\n"


def check(lefs, cells, folder, flow=None):
    """Routes every signal pin of each cell at each Metal2 grid offset in both orientations; returns the log."""
    flow = flow or os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog, places, die = design(lefs, cells)
    (folder / "top.v").write_text(verilog)
    (folder / "access.tcl").write_text(script(lefs, places, die, flow))
    try:
        done = subprocess.run(["openroad", "-no_init", "-exit", "access.tcl"], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=600)
    except FileNotFoundError:
        raise AccessError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise AccessError("openroad did not finish within 600 s") from None
    log = done.stdout
    (folder / "access.log").write_text(log)
    blocked = sorted(set(re.findall(r"No access point for (\S+)", log)))
    if blocked:
        raise AccessError(f"no access point for {', '.join(blocked)} (see {folder / 'access.log'})")
    if done.returncode != 0 or "ACCESS DONE" not in log:
        raise AccessError(f"openroad stopped with code {done.returncode} (see {folder / 'access.log'})")
    found = re.findall(r"Number of violations = (\d+)", log)
    if not found:
        raise AccessError(f"the detailed router reported no violation count (see {folder / 'access.log'})")
    if int(found[-1]) != 0:
        raise AccessError(f"the detailed router left {found[-1]} violations (see {folder / 'drc.rpt'})")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ducat.access")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lef", action="append", required=True)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    folder = args.out or tempfile.mkdtemp(prefix="ducat-access-")
    try:
        check(args.lef, args.cells, folder)
    except AccessError as error:
        print(f"ducat.access: {error}", file=sys.stderr)
        return 1
    print(f"every signal pin of {', '.join(args.cells)} was routed at {OFFSETS} offsets in both orientations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
