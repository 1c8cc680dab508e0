import argparse
import sys
import tomllib
from pathlib import Path

from ..kit import KitError
from .pair import PairError, PairSpec, write_pair


def load_pairs(path):
    data = tomllib.loads(Path(path).read_text())
    return [PairSpec(name=name, **values) for name, values in data.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurna.layout")
    parser.add_argument("--pairs", default="cells/pairs.toml")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlist", default="build/netlist")
    args = parser.parse_args(argv)
    try:
        for spec in load_pairs(args.pairs):
            gds, spice = write_pair(spec, args.gds, args.netlist)
            print(f"{spec.name}: {gds} {spice}")
    except (KitError, PairError, TypeError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
