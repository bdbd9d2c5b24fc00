import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from ducat import tech

DECK = pathlib.Path(__file__).resolve().parent.parent / "rules" / "row.drc"
RULES = tuple(f"ROW.{letter}" for letter in "abcdefghijklmnopq")
TIMEOUT = 120

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"({NUMBER}),({NUMBER})")


class RowCheckError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    message: str
    location: str

    def __str__(self):
        return f"{self.rule} {self.message} at {self.location}"


def settings():
    values = {f"row_{key}": value for key, value in tech.row.items()}
    for name, (layer, datatype) in tech.layers.items():
        values["layer_" + name.replace(".", "_")] = f"{layer}/{datatype}"
    return values


def command(klayout, deck, batch, values):
    arguments = [klayout, "-b", "-r", str(deck), "-rd", f"batch={batch}"]
    for name, value in values.items():
        arguments += ["-rd", f"{name}={value}"]
    return arguments


def first_error(output):
    for line in output.splitlines():
        if line.startswith("ERROR:"):
            return line.removeprefix("ERROR:").strip()
    lines = [line for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def error_file(report):
    return report.with_name(report.name + ".error")


def run_batch(klayout, deck, pairs, timeout, values):
    # Many cells share one klayout start, which costs more than the checks.
    # A failed batch is run again cell by cell to charge each error to its GDS.
    for _, report in pairs:
        report.unlink(missing_ok=True)
        error_file(report).unlink(missing_ok=True)
    batch = pairs[0][1].with_suffix(".batch")
    batch.write_text("".join(f"{gds.resolve()}\t{report.resolve()}\n" for gds, report in pairs))
    names = ", ".join(str(gds) for gds, _ in pairs)
    try:
        result = subprocess.run(command(klayout, deck, batch.resolve(), values), capture_output=True, text=True,
                                timeout=timeout * len(pairs))
        output = result.stdout + result.stderr
        failure = None
        if result.returncode != 0 or "ERROR:" in output:
            failure = f"klayout failed (exit {result.returncode}): {first_error(output)}"
    except subprocess.TimeoutExpired:
        failure = f"klayout did not finish within {timeout * len(pairs)} s"
    finally:
        batch.unlink(missing_ok=True)
    if failure is not None:
        if len(pairs) > 1:
            return [answer for pair in pairs for answer in run_batch(klayout, deck, [pair], timeout, values)]
        return [RowCheckError(f"{names}: {failure}")]
    results = []
    for gds, report in pairs:
        if error_file(report).is_file():
            results.append(RowCheckError(f"{gds}: {error_file(report).read_text().strip() or 'no reason given'}"))
            continue
        if not report.is_file():
            results.append(RowCheckError(f"{gds}: klayout wrote no report"))
            continue
        try:
            results.append(read_report(report))
        except RowCheckError as error:
            results.append(RowCheckError(f"{gds}: {error}"))
    return results


def check_many(paths, jobs=None, reports=None, deck=DECK, timeout=TIMEOUT, values=None):
    paths = [pathlib.Path(path) for path in paths]
    values = settings() if values is None else values
    results = [None] * len(paths)
    klayout = shutil.which("klayout")
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(reports or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        stems = [path.stem for path in paths]
        pending = []
        for index, path in enumerate(paths):
            if not path.is_file():
                results[index] = RowCheckError(f"{path}: no such file")
            elif not pathlib.Path(deck).is_file():
                results[index] = RowCheckError(f"{deck}: no such deck")
            elif klayout is None:
                results[index] = RowCheckError(f"{path}: klayout is not on PATH")
            else:
                name = path.stem if stems.count(path.stem) == 1 else f"{path.stem}.{index}"
                pending.append((index, (path, folder / f"{name}.lyrdb")))
        workers = max(1, min(jobs or os.cpu_count() or 1, len(pending)))
        groups = [pending[start::workers] for start in range(workers)]
        groups = [group for group in groups if group]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            answers = pool.map(lambda group: run_batch(klayout, deck, [pair for _, pair in group], timeout, values), groups)
            for group, answer in zip(groups, answers):
                for (index, _), result in zip(group, answer):
                    results[index] = result
    for index, result in enumerate(results):
        if not isinstance(result, (list, RowCheckError)):
            results[index] = RowCheckError(f"{paths[index]}: no result from klayout")
    return list(zip(paths, results))


def check(gds, reports=None, deck=DECK, timeout=TIMEOUT, values=None):
    _, result = check_many([gds], 1, reports, deck, timeout, values)[0]
    if isinstance(result, RowCheckError):
        raise result
    return result


def location(text):
    points = [(float(x), float(y)) for x, y in POINT.findall(text)]
    if not points:
        raise RowCheckError(f"unparsed report value: {text!r}")
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return f"({min(xs):g}, {min(ys):g}) to ({max(xs):g}, {max(ys):g})"


def read_report(path, rules=RULES):
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise RowCheckError(f"{path}: unreadable report: {error}") from None
    if root.tag != "report-database":
        raise RowCheckError(f"{path}: not a KLayout report database")
    messages = {}
    for category in root.iterfind("categories/category"):
        messages[(category.findtext("name") or "").strip()] = (category.findtext("description") or "").strip()
    missing = [rule for rule in rules if rule not in messages]
    if missing:
        raise RowCheckError(f"{path}: report has no section {', '.join(missing)}")
    violations = []
    for item in root.iterfind("items/item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in rules:
            raise RowCheckError(f"{path}: report item of unknown rule {rule!r}")
        values = [value.text or "" for value in item.iterfind("values/value")]
        if not values:
            raise RowCheckError(f"{path}: report item of {rule} has no location")
        for value in values:
            violations.append(Violation(rule, messages[rule], location(value)))
    return sorted(violations, key=lambda violation: violation.rule)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ducat.rowcheck")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--reports", default=None, help="folder to keep the KLayout reports in")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    status = 0
    for path, result in check_many(args.gds, args.jobs, args.reports):
        if isinstance(result, RowCheckError):
            print(f"cannot check {result}", file=sys.stderr)
            status = 2
        elif result:
            for violation in result:
                print(f"{path}: {violation}")
            status = max(status, 1)
        else:
            print(f"{path}: row rules pass")
    return status


if __name__ == "__main__":
    sys.exit(main())
