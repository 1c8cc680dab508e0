import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..characterise.passives import CORNER
from ..kit import PASSIVE_CORNERS

PROCESSES = tuple(CORNER)
ABSOLUTE_ZERO = -273.15          # C


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str                         # res_high_po corner: nom, low or high
    cap: str                         # cap_mim_m3_1 corner
    vdd: float
    cload: float
    rload: float


@dataclass(frozen=True)
class Limits:
    corners: tuple
    rows: dict                       # row name -> {"figure", "min"/"max", "stretch"}
    kit: str = None

    def bound(self, row, side):
        try:
            return float(self.rows[row][side])
        except KeyError:
            raise SpecError(f"the limits have no {side} for the row {row}") from None


def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path} cannot be read: {error}") from None


# CHECKED VALUES

def number(path, where, table, key, above=None, unit=""):
    """A finite number of a table, strictly above a bound where one is given."""
    if key not in table:
        raise SpecError(f"{path}: {where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{path}: {where} has {key} = {value!r}, not a finite number")
    if above is not None and value <= above:
        raise SpecError(f"{path}: {where} has {key} = {value!r}, which must be above {above:g}{unit}")
    return float(value)


def string(path, where, table, key, choices=None, default=None):
    value = table.get(key, default)
    if value is None:
        raise SpecError(f"{path}: {where} has no {key}")
    if not isinstance(value, str) or not value or value != value.strip():
        raise SpecError(f"{path}: {where} has {key} = {value!r}, not a name")
    if choices is not None and value not in choices:
        raise SpecError(f"{path}: {where} has {key} = {value!r}, none of {', '.join(choices)}")
    return value


def tables(path, data, key):
    entries = data.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SpecError(f"{path}: {key} is {entries!r}, not a list of [[{key}]] tables")
    return entries


# LIMITS FILE

def corner(path, index, entry):
    where = f"corner {entry.get('name', index + 1)}"
    params = entry.get("params")
    if not isinstance(params, dict):
        raise SpecError(f"{path}: {where} has params = {params!r}, not a table of cload and rload")
    return Corner(string(path, where, entry, "name"),
                  string(path, where, entry, "process", PROCESSES),
                  number(path, where, entry, "temp", ABSOLUTE_ZERO, " C"),
                  string(path, where, entry, "res", PASSIVE_CORNERS, "nom"),
                  string(path, where, entry, "cap", PASSIVE_CORNERS, "nom"),
                  number(path, where, entry, "vdd", 0, " V"),
                  number(path, where, params, "cload", 0, " F"),
                  number(path, where, params, "rload", 0, " Ohm"))


def row(path, index, entry):
    where = f"row {entry.get('name', index + 1)}"
    string(path, where, entry, "name")
    sides = [side for side in ("min", "max") if side in entry]
    if not sides:
        raise SpecError(f"{path}: {where} has no min or max")
    bounds = {side: number(path, where, entry, side) for side in sides}
    if len(bounds) == 2 and bounds["min"] > bounds["max"]:
        raise SpecError(f"{path}: {where} has min = {bounds['min']:g} above max = {bounds['max']:g}")
    return entry


def load_limits(path):
    data = read_toml(path)
    corners = [corner(path, index, entry) for index, entry in enumerate(tables(path, data, "corner"))]
    if not corners:
        raise SpecError(f"{path} names no corner")
    names = [entry.name for entry in corners]
    twice = sorted({corner_name for corner_name in names if names.count(corner_name) > 1})
    if twice:
        raise SpecError(f"{path}: the corner {', '.join(twice)} is given twice")

    rows = {}
    for index, entry in enumerate(tables(path, data, "spec")):
        entry = row(path, index, entry)
        if entry["name"] in rows:
            raise SpecError(f"{path}: the row {entry['name']} is given twice")
        rows[entry["name"]] = entry
    if not rows:
        raise SpecError(f"{path} names no row")
    kit = string(path, "the limits", data, "kit") if "kit" in data else None
    return Limits(tuple(corners), rows, kit)


# SPECIFICATION FILE

def load_processes(path, spec):
    """The processes of [characterisation], one table each."""
    section = spec.get("characterisation")
    if not isinstance(section, dict):
        raise SpecError(f"{path} has no [characterisation] table")
    processes = section.get("processes")
    if not processes:
        raise SpecError(f"{path} names no processes in [characterisation]")
    if not isinstance(processes, list):
        raise SpecError(f"{path}: [characterisation] has processes = {processes!r}, not a list")
    for process in processes:
        if process not in PROCESSES:
            raise SpecError(f"{path}: [characterisation] processes holds {process!r}, none of "
                            f"{', '.join(PROCESSES)}")
    if len(set(processes)) != len(processes):
        raise SpecError(f"{path}: [characterisation] names a process twice in {processes!r}")
    return processes


def check_processes(limits, processes, spec_path):
    """Every corner's process has a table."""
    for entry in limits.corners:
        if entry.process not in processes:
            raise SpecError(f"corner {entry.name} runs at the process {entry.process}, which {spec_path} "
                            f"does not characterise ({', '.join(processes)})")
