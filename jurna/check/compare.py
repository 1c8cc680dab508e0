import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

FIGURES = ("gbw_mid_mhz", "pm_mid_deg", "gbw_min_mhz", "pm_min_deg")
TOLERANCE = 0.01          # the merge against Magic's own netlist, of Magic's figure
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$")
SUBCKT = re.compile(r"(?ms)^\.subckt r2r_opamp\b.*?^\.ends r2r_opamp\b[^\n]*\n")


class CompareError(ValueError):
    pass


# DECKS

def decks(run, magic, out, cm_step):
    """The cmsweep deck of a signoff sim run on the merged extraction, twice:
    as run, and with Magic's RC netlist of the block in place of the merged
    one. Both sweep the common mode in cm_step and use the KLU solver,
    without which the operating point of Magic's netlist does not finish in
    30 minutes."""
    run, out = Path(run), Path(out)
    for name in ("run.sp", "cells.spice"):
        if not (run / name).is_file():
            raise CompareError(f"{run / name} is missing: run signoff sim cmsweep at tt first")
    deck = (run / "run.sp").read_text()
    deck, count = re.subn(r"(?m)^\.param cm_step=\S+$", f".param cm_step={cm_step}", deck)
    if count != 1:
        raise CompareError(f"{run / 'run.sp'} sets cm_step {count} times")
    deck, count = re.subn(r"(?m)^\.control$", ".options klu\n.control", deck)
    if count != 1:
        raise CompareError(f"{run / 'run.sp'} has {count} control sections")
    cells = (run / "cells.spice").read_text()
    if len(SUBCKT.findall(cells)) != 1:
        raise CompareError(f"{run / 'cells.spice'} does not hold r2r_opamp once")
    if not Path(magic).is_file():
        raise CompareError(f"{magic} is missing: run make extraction")
    extracted = Path(magic).read_text()
    found = SUBCKT.findall(extracted)
    if len(found) != 1:
        raise CompareError(f"{magic} does not hold r2r_opamp once")
    folders = {}
    for name, text in (("merged", cells), ("magic", SUBCKT.sub(lambda _: found[0], cells))):
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck)
        (folder / "cells.spice").write_text(text)
        folders[name] = folder
    return folders


def figures(text, where):
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match and match[1] in FIGURES:
            try:
                value = float(match[2])
            except ValueError:
                raise CompareError(f"{where}: {match[1]} = {match[2]} is not a number") from None
            if not math.isfinite(value):
                raise CompareError(f"{where}: {match[1]} = {match[2]} is not finite")
            found[match[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CompareError(f"{where}: no {', '.join(missing)}")
    return found


# COMPARISON

def compare(merged, magic, tolerance=TOLERANCE):
    """Each figure of the merged extraction against Magic's, as
    (figure, merged, magic, relative difference), and the figures past the
    tolerance."""
    rows, past = [], []
    for name in FIGURES:
        if not magic[name]:
            raise CompareError(f"Magic's {name} is zero")
        difference = (merged[name] - magic[name]) / abs(magic[name])
        rows.append((name, merged[name], magic[name], difference))
        if abs(difference) > tolerance:
            past.append(name)
    return rows, past


def report(rows, past, cm_step, tolerance=TOLERANCE):
    lines = [f"cmsweep at tt, common mode in {cm_step} V steps, KLU solver", "",
             "| Figure | Merged | Magic | Difference |", "|---|---|---|---|"]
    lines += [f"| {name} | {merged:.5g} | {magic:.5g} | {100 * difference:+.3f}% |"
              for name, merged, magic, difference in rows]
    verdict = f"past {100 * tolerance:g}%: {', '.join(past)}" if past else f"every figure within {100 * tolerance:g}%"
    return "\n".join(lines + ["", verdict]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurna.check.compare")
    parser.add_argument("--run", required=True, help="signoff sim's cmsweep folder at tt on the merged extraction")
    parser.add_argument("--magic", required=True, help="Magic's RC netlist of the block")
    parser.add_argument("--out", required=True)
    parser.add_argument("--cm-step", type=float, default=0.75)
    args = parser.parse_args(argv)
    try:
        folders = decks(args.run, args.magic, args.out, args.cm_step)
        found = {}
        for name, folder in folders.items():
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
            (folder / "run.log").write_text(done.stdout + done.stderr)
            if done.returncode != 0:
                raise CompareError(f"ngspice failed on the {name} netlist, see {folder / 'run.log'}")
            found[name] = figures(done.stdout, folder / "run.log")
        rows, past = compare(found["merged"], found["magic"])
    except (CompareError, OSError) as error:
        print(f"compare: FAIL, {error}", file=sys.stderr)
        return 1
    text = report(rows, past, args.cm_step)
    (Path(args.out) / "compare.md").write_text(text)
    print(text, end="")
    return 1 if past else 0


if __name__ == "__main__":
    sys.exit(main())
