import argparse
import json
import sys
import tomllib
from pathlib import Path

from ..kit import KitError
from .group import GroupError, group_cell, write_cells
from .groups import group_specs, match_table
from .mim import array_cell, array_spec
from .pair import PairSpec, pair_cell
from .resistor import resistor_cell, resistor_spec


def load_pairs(path):
    """Pair sizes from the sizer's sizing.json, or from a TOML file of the
    same entries (the tests' own cases)."""
    path = Path(path)
    if path.suffix == ".json":
        data = sizing_part(path, "pairs")
    else:
        data = tomllib.loads(path.read_text())
    return [PairSpec(name=name, **values) for name, values in data.items()]


def sizing_part(path, key):
    """One entry of the sizer's sizing.json."""
    path = Path(path)
    try:
        return json.loads(path.read_text())[key]
    except (KeyError, json.JSONDecodeError):
        raise GroupError(f"{path} holds no {key}: run make netlist") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurna.layout")
    parser.add_argument("--pairs", default="build/sizing.json")
    parser.add_argument("--groups", help="sizing.json whose matched groups and resistor are drawn too")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlist", default="build/netlist")
    parser.add_argument("--capacitors", help="sizing.json whose capacitors are drawn as the Miller array")
    parser.add_argument("--matches", help="where to write the layout check's matches, from --groups")
    args = parser.parse_args(argv)
    try:
        if args.matches and not args.groups:
            raise GroupError("--matches needs --groups")

        # Every cell is built before the first file is written, so that a
        # failing group leaves the last run's cells as they were
        cells = [pair_cell(spec) for spec in load_pairs(args.pairs)]
        if args.groups:
            cells += [group_cell(spec) for spec in group_specs(sizing_part(args.groups, "devices"))]
        if args.capacitors:
            cells.append(array_cell(array_spec(sizing_part(args.capacitors, "capacitors"))))
        if args.groups:
            cells.append(resistor_cell(resistor_spec(sizing_part(args.groups, "resistor"))))
        texts = []
        if args.matches:
            table = match_table(sizing_part(args.groups, "devices"), sizing_part(args.groups, "pairs"))
            texts.append((args.matches, json.dumps(table, indent=1) + "\n"))

        written = write_cells(cells, args.gds, args.netlist, texts)
        for built, (gds, spice) in zip(cells, written):
            print(f"{built.name}: {gds} {spice}")
        if args.matches:
            print(f"matches: {args.matches}")
    except (KitError, GroupError, TypeError, OSError, ValueError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
