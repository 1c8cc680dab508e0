import argparse
import json
import math
import re
import sys
from pathlib import Path

EDGES = ("rise", "fall")
FIGURES = (("slew", "V/us"), ("settle", "ns"), ("overshoot", "%"))
UNITS = {"slew": "v_us", "settle": "ns", "overshoot": "pct"}
LINE = re.compile(r"^step (?P<where>\S+)( [^:]*)?: (?P<figures>.+)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


# The router sizes the wires of OUT and the supplies from the peak currents
# of this bench, and no later run may overload them
CURRENTS = {"OUT": "out_peak_ma", "VDD": "supply_peak_ma", "VSS": "supply_peak_ma"}


class StepError(ValueError):
    pass


def names():
    """Every figure that the step bench must print, per edge and worst."""
    found = []
    for figure, _ in FIGURES:
        found += [f"{figure}_{edge}_{UNITS[figure]}" for edge in EDGES] + [f"{figure}_{UNITS[figure]}"]
    return found + sorted(set(CURRENTS.values()))


def read_run(path):
    """The corner and figures of one signoff sim run of the step bench."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"{path} is missing")
    lines = [match for match in map(LINE.match, path.read_text().splitlines()) if match]
    if len(lines) != 1:
        raise StepError(f"{path}: expected one line of step figures, found {len(lines)}")
    match = lines[0]
    figures = {}
    for item in match["figures"].split(", "):
        pair = PAIR.match(item.strip())
        if not pair:
            raise StepError(f"{path}: cannot read '{item}'")
        try:
            value = float(pair[2])
        except ValueError:
            raise StepError(f"{path}: {pair[1]} = {pair[2]} is not a number") from None
        if not math.isfinite(value):
            raise StepError(f"{path}: {pair[1]} = {pair[2]} is not finite")
        figures[pair[1]] = value
    missing = [name for name in names() if name not in figures]
    if missing:
        raise StepError(f"{path}: no {', '.join(missing)}")
    for name in names():
        if figures[name] < 0 or (not name.startswith("overshoot") and figures[name] == 0):
            raise StepError(f"{path}: {name} = {figures[name]:g} cannot be right")
    return match["where"], figures


def check_worst(where, figures):
    """The worst of both edges must be the one that the bench printed."""
    pick = {"slew": min, "settle": max, "overshoot": max}
    for figure, _ in FIGURES:
        unit = UNITS[figure]
        expected = pick[figure](figures[f"{figure}_{edge}_{unit}"] for edge in EDGES)
        if not math.isclose(figures[f"{figure}_{unit}"], expected, rel_tol=1e-6, abs_tol=1e-9):
            raise StepError(f"{where}: {figure}_{unit} = {figures[f'{figure}_{unit}']:g} is not the worst edge "
                            f"({expected:g})")


# PEAK CURRENTS

def peaks(runs):
    """The highest peak current of each net over the runs, mA, with the
    corner that gave it."""
    found = {}
    for net, name in CURRENTS.items():
        values = []
        for where, figures in runs:
            if name not in figures:
                raise StepError(f"{where}: the step bench printed no {name}")
            if not figures[name] > 0:
                raise StepError(f"{where}: {name} = {figures[name]:g} cannot be right")
            values.append((figures[name], where))
        found[net] = max(values)
    return found


def currents_text(runs, run):
    lines = [f"# Peak currents of the step bench, written by python -m jurna.check.step --write-currents from "
             f"signoff sim on {run}", "", "[peak_ma]"]
    for net, (value, where) in peaks(runs).items():
        lines.append(f"{net} = {value:.4g}    # {where}")
    return "\n".join(lines) + "\n"


def read_capacity(path):
    """The current (mA) that the narrowest routed wire of OUT and of each
    supply carries, from the routing data of python -m jurna.layout.block:
    its width on each metal times the kit's current density there."""
    from ..layout.block import DENSITY
    path = Path(path)
    if not path.is_file():
        raise StepError(f"{path} is missing: run make block")
    try:
        nets = json.loads(path.read_text())["nets"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise StepError(f"{path} is garbled ({type(error).__name__} {error})") from None
    found = {}
    for net in CURRENTS:
        try:
            widths = nets[net]["width_nm"]
            found[net] = min(widths[layer] / 1000 * DENSITY[layer] for layer in DENSITY)
        except (KeyError, TypeError) as error:
            raise StepError(f"{path}: no width of {net} on every metal ({type(error).__name__} {error})") from None
        if not found[net] > 0:
            raise StepError(f"{path}: {net} carries {found[net]:g} mA")
    return found


def check_capacity(runs, capacity):
    """Every peak current of these runs must stay within what the net's
    narrowest routed wire carries."""
    over = [f"{net} {value:.4g} mA at {where} against {capacity[net]:.4g} mA"
            for net, (value, where) in peaks(runs).items() if value > capacity[net]]
    if over:
        raise StepError("a peak current is above what its narrowest routed wire carries: " + ", ".join(over))


def report(runs, netlist):
    lines = ["# Step response", "",
             f"Unity-gain follower, 0.5 V step from 0.5 V and back, settling to 0.1% of the step. "
             f"Simulated by signoff sim on the {netlist}. Written by python -m jurna.check.step.", "",
             "| Corner | Slew rise (V/us) | Slew fall (V/us) | Settle rise (ns) | Settle fall (ns) "
             "| Overshoot rise (%) | Overshoot fall (%) |",
             "|---|---|---|---|---|---|---|"]
    for where, figures in runs:
        cells = [f"{figures[f'{figure}_{edge}_{UNITS[figure]}']:.4g}" for figure, _ in FIGURES for edge in EDGES]
        lines.append(f"| {where} | " + " | ".join(cells) + " |")
    slowest = min(runs, key=lambda run: run[1]["slew_v_us"])
    longest = max(runs, key=lambda run: run[1]["settle_ns"])
    largest = max(runs, key=lambda run: run[1]["overshoot_pct"])
    lines += ["", "| Net | Peak current (mA) | Corner |", "|---|---|---|"]
    lines += [f"| {net} | {value:.4g} | {where} |" for net, (value, where) in peaks(runs).items()]
    lines += ["", f"Lowest slew rate {slowest[1]['slew_v_us']:.4g} V/us at {slowest[0]}, "
              f"longest settling {longest[1]['settle_ns']:.4g} ns at {longest[0]}, "
              f"largest overshoot {largest[1]['overshoot_pct']:.3g}% at {largest[0]}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurna.check.step")
    parser.add_argument("runs", nargs="+", help="signoff sim output of the step bench, one per corner")
    parser.add_argument("--out", required=True)
    parser.add_argument("--netlist", default="schematic (the block is not laid out yet)")
    parser.add_argument("--routing", help="the routing data of the block, whose narrowest wire of OUT and of each "
                                          "supply no peak current may overload")
    parser.add_argument("--write-currents", help="write the runs' peak currents here")
    args = parser.parse_args(argv)
    try:
        runs = [read_run(path) for path in args.runs]
        corners = [where for where, _ in runs]
        if len(set(corners)) != len(corners):
            raise StepError(f"a corner is given twice: {', '.join(corners)}")
        for where, figures in runs:
            check_worst(where, figures)
        if args.routing:
            check_capacity(runs, read_capacity(args.routing))
        if args.write_currents:
            Path(args.write_currents).write_text(currents_text(runs, args.netlist))
    except StepError as error:
        print(f"step report: FAIL, {error}", file=sys.stderr)
        return 1
    text = report(runs, args.netlist)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
