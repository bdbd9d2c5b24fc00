import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ducat.char import Failure

PROCESSES = ("tt", "ss", "ff")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read(path):
    path = Path(path)
    if not path.is_file():
        raise Failure(f"the corner list {path} is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"cannot read {path}: {error}") from None
    if not isinstance(entries, list):
        raise Failure(f"{path}: corner is not a list of tables")
    found = {}
    for entry in entries:
        if not isinstance(entry, dict):
            raise Failure(f"{path}: a corner entry is not a table")
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise Failure(f"{path}: corner {entry.get('name', '?')} needs a name, process, vdd and temp") from None
        if not (math.isfinite(corner.vdd) and corner.vdd > 0 and math.isfinite(corner.temp)):
            raise Failure(f"{path}: corner {corner.name} needs a positive vdd and a finite temp")
        if corner.process not in PROCESSES:
            raise Failure(f"{path}: corner {corner.name} has process {corner.process}, not one of {', '.join(PROCESSES)}")
        if corner.name in found:
            raise Failure(f"{path}: corner {corner.name} is listed twice")
        found[corner.name] = corner
    if not found:
        raise Failure(f"{path} lists no corner")
    return found


def find(name, path):
    found = read(path)
    if name not in found:
        raise Failure(f"unknown corner {name}; {path} lists {', '.join(found)}")
    return found[name]
