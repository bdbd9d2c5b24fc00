import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from ducat import blockcheck
from ducat.blockcheck import BlockCheckError

KIT_VERILOG = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
CASE = re.compile(r"^case (?P<name>.+): count (?P<count>\S+), expected (?P<expected>\d+), (?P<verdict>PASS|FAIL)(?P<why>.*)$")
SUMMARY = re.compile(r"^cases (?P<cases>\d+), failed (?P<failed>\d+)$")
# lines that Icarus and the bench may print besides the cases
OTHER = (re.compile(r"^VCD info:"), re.compile(r".*: \$finish called at \d+ \(\w+\)$"))


class BlockSimError(Exception):
    pass


def kit_cells(netlist):
    """The kit cells that a structural netlist instantiates, in order of appearance."""
    try:
        _, instances = blockcheck.read(netlist)
    except BlockCheckError as error:
        raise BlockSimError(str(error)) from None
    return list(dict.fromkeys(cell for cell, _ in instances.values() if cell.startswith("sg13g2_")))


def kit_models(names, pdk_root):
    """The kit's models of the named cells with their specify blocks taken out, as one Verilog text."""
    # Icarus refuses the kit's ifnone edge paths under -gspecify, which the DUCAT models' delays need. The kit's
    # specify delays are all zero, so they go, and each delayed_ net of a timing check is driven by its pin.
    path = Path(pdk_root) / KIT_VERILOG / "sg13g2_stdcell.v"
    if not path.is_file():
        raise BlockSimError(f"{path}: no such file, the kit's Verilog models")
    text = path.read_text()
    found = []
    for name in names:
        match = re.search(rf"^module {name} \(.*?^endmodule", text, re.S | re.M)
        if match is None:
            raise BlockSimError(f"{path}: no module {name}")
        body = match.group(0)
        if body.count("specify") and not re.search(r"\bspecify\b.*?\bendspecify\b", body, re.S):
            raise BlockSimError(f"{path}: the specify block of {name} does not end")
        delayed = dict.fromkeys(re.findall(r"\bdelayed_(\w+)", body))
        drives = "".join(f"\tassign delayed_{pin} = {pin};\n" for pin in delayed)
        body = re.sub(r"\bspecify\b.*?\bendspecify\b", drives, body, flags=re.S)
        found.append(f"`celldefine\n{body}\n`endcelldefine\n")
    return "`timescale 1ns/1ps\n// the kit's models without their specify blocks, written by ducat.blocksim\n" + "\n".join(found)


def judge(output):
    """{case name: (count, expected, passed)} from the bench's printout; every line must be read and the counts agree."""
    cases, summary = {}, None
    for line in output.splitlines():
        line = line.rstrip()
        if not line:
            continue
        case = CASE.match(line)
        if case:
            name = case["name"]
            if name in cases:
                raise BlockSimError(f"the bench printed the case {name!r} twice")
            count = int(case["count"]) if case["count"].isdigit() else None
            expected = int(case["expected"])
            passed = case["verdict"] == "PASS"
            if passed and (count != expected or case["why"]):
                raise BlockSimError(f"the case {name!r} passed with a count of {case['count']} against {expected}")
            cases[name] = (count, expected, passed)
            continue
        total = SUMMARY.match(line)
        if total:
            if summary is not None:
                raise BlockSimError("the bench printed its summary twice")
            summary = (int(total["cases"]), int(total["failed"]))
            continue
        if any(pattern.match(line) for pattern in OTHER):
            continue
        raise BlockSimError(f"an unread line of the bench: {line!r}")
    if summary is None:
        raise BlockSimError("the bench printed no summary, so it did not finish")
    failed = sum(not passed for _, _, passed in cases.values())
    if summary != (len(cases), failed) or not cases:
        raise BlockSimError(f"the bench's summary says {summary[0]} cases and {summary[1]} failed, where it printed "
                            f"{len(cases)} cases and {failed} failed")
    return cases


def key(name):
    """A case's key in the pending list, testbench: and its name in lower case with underscores."""
    return "testbench:" + re.sub(r"\W+", "_", name.lower()).strip("_")


def listed_misses(pending):
    """The testbench cases that the pending list holds as misses, each key to its reason."""
    path = Path(pending)
    if not path.is_file():
        raise BlockSimError(f"{path}: no such file, the pending list")
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("testbench:"):
            row = line.split(None, 1)
            if len(row) < 2:
                raise BlockSimError(f"{path}: the row {row[0]} gives no reason")
            found[row[0]] = row[1].strip()
    return found


def verdict(cases, misses):
    """(failed case names, listed misses that failed); a listed miss that passes or names no case is an error."""
    keys = {key(name): name for name in cases}
    for listed in misses:
        if listed not in keys:
            raise BlockSimError(f"the pending row {listed} names no case of the bench")
        if cases[keys[listed]][2]:
            raise BlockSimError(f"the case {keys[listed]!r} passes: remove the pending row {listed}")
    failed = [name for name, (_, _, passed) in cases.items() if not passed and key(name) not in misses]
    missed = [name for name, (_, _, passed) in cases.items() if not passed and key(name) in misses]
    return failed, missed


def run(bench, netlist, models, folder, pdk_root):
    """Compile and run the bench; its printout."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = folder / "kit_models.v"
    kit.write_text(kit_models(kit_cells(netlist), pdk_root))
    udp = Path(pdk_root) / KIT_VERILOG / "sg13g2_udp.v"
    sources = [Path(bench), Path(netlist), *map(Path, models), kit, udp]
    for source in sources:
        if not source.is_file():
            raise BlockSimError(f"{source}: no such file")
    compiled = folder / "bench.vvp"
    result = subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", str(compiled), *map(str, sources)],
                            capture_output=True, text=True)
    # Icarus warns that it does not support timing checks, which only Liberty and sign-off use
    errors = [line for line in result.stderr.splitlines() if "Timing checks are not supported" not in line]
    if result.returncode or errors:
        raise BlockSimError("iverilog failed:\n" + "\n".join(errors or [f"exit status {result.returncode}"]))
    result = subprocess.run(["vvp", "-n", str(compiled.resolve())], capture_output=True, text=True, cwd=folder)
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode or result.stderr.strip():
        raise BlockSimError(f"vvp failed with exit status {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ducat.blocksim")
    parser.add_argument("--bench", default="block/ducat_hitcounter_tb.v")
    parser.add_argument("--netlist", default="block/ducat_hitcounter.v")
    parser.add_argument("--models", default="verilog", help="folder of the DUCAT cells' Verilog models")
    parser.add_argument("--out", default="build/blocksim")
    parser.add_argument("--pending", default="signoff/pending", help="the pending list, whose testbench: rows are listed misses")
    args = parser.parse_args(argv)
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BlockSimError("PDK_ROOT is not set")
        models = sorted(Path(args.models).glob("ducat_*.v"))
        if not models:
            raise BlockSimError(f"{args.models}: no Verilog models of DUCAT cells")
        misses = listed_misses(args.pending)
        cases = judge(run(args.bench, args.netlist, models, args.out, pdk_root))
        failed, missed = verdict(cases, misses)
    except (BlockSimError, OSError) as error:
        print(f"block testbench: {error}", file=sys.stderr)
        return 1
    for name, (count, expected, passed) in cases.items():
        state = "PASS" if passed else "MISS" if name in missed else "FAIL"
        print(f"{state}  {name}: count {count}, expected {expected}")
    print(f"{sum(passed for _, _, passed in cases.values())} of {len(cases)} cases passed, "
          f"{len(missed)} listed misses in {args.pending}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
