import csv
import math
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .devices import SizingError
from .run import miller_capacitors

PM_FLOOR_DEG = 60.0                  # on the schematic, 5 deg over the pm row to leave room for extraction
GATE_CORNERS = ("ff_hot", "ff_cold")
EXTRA_CELLS = 4                      # Miller cells that the gate may add to each path
BENCH = "cmsweep"
OUTPUT_LEVELS = ("0.1333", "0.5", "0.8667")   # cmsweep's out_frac: the output held at 0.2 V, mid-supply and 1.3 V
FIGURE = "pm"
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class GateError(SizingError):
    pass


@dataclass
class Round:
    count: int                       # Miller cells a path
    model: dict                      # corner -> predicted pm (deg), lowest over the switch states
    simulated: dict = field(default_factory=dict)

    def worst(self):
        corner = min(self.simulated, key=self.simulated.get)
        return corner, self.simulated[corner]

    def passed(self, floor=PM_FLOOR_DEG):
        return bool(self.model) and set(self.simulated) == set(self.model) and self.worst()[1] >= floor

    def text(self):
        return f"{self.count} cells: " + ", ".join(f"{corner} {value:.2f} deg" for corner, value in
                                                   self.simulated.items())

    def data(self):
        return {"count": self.count,
                "corners": {corner: {"model_pm_deg": value, "simulated_pm_deg": self.simulated.get(corner)}
                            for corner, value in self.model.items()}}


def add_cell(design):
    count = design.capacitor["count"] + 1
    design.capacitor["count"] = count
    design.capacitors = miller_capacitors(count)
    return count


def simulated_pm(value, corner):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GateError(f"the simulated phase margin at {corner} is {value!r}, not a number")
    return float(value)


class PmGate:
    """Adds one Miller cell to each cascode path until the simulated phase
    margin holds the floor at every gate corner. simulate takes a corner
    name and returns the phase margin in degrees."""

    def __init__(self, simulate, corners=GATE_CORNERS, extra=EXTRA_CELLS, floor=PM_FLOOR_DEG, say=None):
        self.simulate = simulate
        self.corners = tuple(corners)
        self.extra = extra
        self.floor = floor
        self.say = say or (lambda line: None)
        self.rounds = []

    def run(self, design, results, repredict, rewrite):
        """Returns the results of the design that passed. repredict(design)
        predicts every corner and raises SizingError on a predicted miss, and
        rewrite(design, results) writes the netlist again."""
        missing = [corner for corner in self.corners if corner not in results]
        if missing:
            raise GateError(f"the prediction holds no {', '.join(missing)}, which the phase margin gate simulates")
        for number in range(self.extra + 1):
            entry = Round(design.capacitor["count"], {corner: results[corner]["pm_deg"] for corner in self.corners})
            self.rounds.append(entry)
            for corner in self.corners:
                entry.simulated[corner] = simulated_pm(self.simulate(corner), corner)
            self.say(f"round {number}: {entry.count} Miller cells a path, " +
                     ", ".join(f"{corner} {entry.simulated[corner]:.2f} deg simulated, {entry.model[corner]:.2f} "
                               f"predicted" for corner in self.corners))
            if entry.passed(self.floor):
                return results
            if number == self.extra:
                break
            count = add_cell(design)
            try:
                results = repredict(design)
            except SizingError as error:
                raise GateError(f"{error}, with {count} Miller cells a path after the simulated phase margin "
                                f"missed {self.floor:g} deg ({entry.text()})") from None
            rewrite(design, results)
        corner = self.rounds[-1].worst()[0]
        raise GateError(f"the simulated phase margin misses {self.floor:g} deg at {corner} after {self.extra} added "
                        f"Miller cells: " + "; ".join(entry.text() for entry in self.rounds))

    def data(self):
        return {"floor_deg": self.floor, "corners": list(self.corners), "extra_cells": self.extra,
                "rounds": [entry.data() for entry in self.rounds],
                "count": self.rounds[-1].count if self.rounds else None,
                "passed": bool(self.rounds) and self.rounds[-1].passed(self.floor)}


# SIGNOFF SIM

def read_pm(values_path, corner):
    """The lowest pm at corner from a values.csv of signoff sim."""
    return min(read_margins(values_path, corner).values())


def read_margins(values_path, corner):
    """The pm rows at corner from a values.csv of signoff sim, by where."""
    path = Path(values_path)
    if not path.is_file():
        raise GateError(f"the simulation wrote no {path}")
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except (csv.Error, UnicodeDecodeError) as error:
        raise GateError(f"{path} cannot be read: {error}") from None
    if not lines or lines[0] != COLUMNS:
        raise GateError(f"{path} does not begin with the columns {','.join(COLUMNS)}")
    found = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise GateError(f"{path}:{number} holds {len(fields)} fields, not {len(COLUMNS)}")
        if fields[0] == FIGURE:
            found.append((number, fields))
    if not found:
        raise GateError(f"{path} holds no {FIGURE} row")
    # One row at the corner, or one at each output level of the corner
    margins = {}
    for number, (_, where, text, unit, kind) in found:
        source = f"{path}:{number}"
        if where != corner and not re.fullmatch(rf"{re.escape(corner)} out_frac=[0-9.]+", where):
            raise GateError(f"{source} gives {FIGURE} at {where!r}, not at {corner}")
        if where in margins:
            raise GateError(f"{source} gives {FIGURE} at {where!r} twice")
        if unit != "deg" or kind != "schematic":
            raise GateError(f"{source} gives {FIGURE} in {unit!r} on the {kind!r} netlist, not in deg on the "
                            "schematic")
        try:
            value = float(text)
        except ValueError:
            raise GateError(f"{source}: {FIGURE} {text!r} is not a number") from None
        if not math.isfinite(value):
            raise GateError(f"{source}: {FIGURE} {text!r} is not a finite number")
        margins[where] = value
    if corner in margins and len(margins) > 1:
        raise GateError(f"{path} gives {FIGURE} at {corner} both with and without an output level")
    return margins


def instance_lines(text):
    return {" ".join(line.lower().split()) for line in text.splitlines() if line[:1] in ("X", "x")}


class SignoffBench:
    """cmsweep on the schematic through signoff sim, at one corner a call.
    signoff reads the amplifier from build/netlist under root, so netlist
    must be that file."""

    def __init__(self, config="signoff/r2r_opamp.toml", root=".", netlist="build/netlist/r2r_opamp.spice",
                 command=("signoff", "sim"), levels=OUTPUT_LEVELS):
        self.config = config
        self.levels = tuple(levels)
        self.root = Path(root)
        self.netlist = Path(netlist)
        self.command = tuple(command)
        self.folder = self.root / "build/signoff" / f"{Path(config).stem}.sim.{BENCH}" / "spec"
        self.seconds = {}
        self.margins = {}                 # corner -> pm at each output level

    def __call__(self, corner):
        values = self.folder / "values.csv"
        if values.exists():
            values.unlink()
        start = time.monotonic()
        try:
            result = subprocess.run([*self.command, self.config, BENCH, "--corner", corner, "--schematic",
                                     "--at", f"out_frac={','.join(self.levels)}"],
                                    cwd=self.root, capture_output=True, text=True)
        except OSError as error:
            raise GateError(f"{' '.join(self.command)} cannot run: {error}") from None
        self.seconds[corner] = time.monotonic() - start
        # signoff sim exits 1 when a row misses although the run is whole, and
        # a margin under the floor is just what the gate must read
        measured = re.search(r"(?m)^row pm, (met|missed) on the schematic: ", result.stdout)
        if result.returncode not in (0, 1) or (result.returncode == 1 and not measured):
            tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
            raise GateError(f"{' '.join(self.command)} {BENCH} at {corner} failed with exit {result.returncode}: "
                            f"{tail}")
        self.tie(corner)
        margins = read_margins(self.folder / "values.csv", corner)
        wanted = {f"{corner} out_frac={level}" for level in self.levels}
        if set(margins) != wanted:
            raise GateError(f"the run at {corner} gives {FIGURE} at {', '.join(sorted(margins))}, not at every "
                            f"output level ({', '.join(sorted(wanted))})")
        self.margins[corner] = margins
        return min(margins.values())

    def tie(self, corner):
        """Every instance line of the netlist must be in the cells that the
        run simulated at every output level, or the margin belongs to another
        design."""
        if not self.netlist.is_file():
            raise GateError(f"the netlist {self.netlist} is missing")
        ours = instance_lines(self.netlist.read_text())
        if not ours:
            raise GateError(f"the netlist {self.netlist} holds no instance")
        for level in self.levels:
            cells = self.folder / BENCH / f"{corner}_out_frac_{level}" / "cells.spice"
            if not cells.is_file():
                raise GateError(f"the simulation at {corner} left no {cells}")
            lost = sorted(ours - instance_lines(cells.read_text()))
            if lost:
                raise GateError(f"the run at {corner} did not simulate {self.netlist}: {cells} lacks "
                                f"{len(lost)} of its instances, such as {lost[0]}")
