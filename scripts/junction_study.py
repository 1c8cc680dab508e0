import argparse
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROJECT = ROOT / "signoff/r2r_opamp.toml"
LIMITS = "signoff/r2r_opamp.limits.toml"
AREAS = re.compile(r" AD=\S+ AS=\S+ PD=\S+ PS=\S+")
ROW = re.compile(r"^row (gain|gbw|pm), (?:met|missed) on the schematic: ([-+0-9.eE]+) ")
ROWS = {"gain": "dB", "gbw": "MHz", "pm": "deg"}


class StudyError(RuntimeError):
    pass


def netlists(source, folder, strip):
    folder.mkdir(parents=True, exist_ok=True)
    found = sorted(source.glob("*.spice"))
    if not found:
        raise StudyError(f"{source} holds no netlist: run make netlist")
    stripped = 0
    for path in found:
        text = path.read_text()
        if strip:
            text, count = AREAS.subn("", text)
            stripped += count
        (folder / path.name).write_text(text)
    if strip and not stripped:
        raise StudyError(f"no device of {source} carries junction areas")
    return folder


def config(folder, netlist_folder):
    """The project's benches and cells on another netlist folder."""
    project = tomllib.loads(PROJECT.read_text())
    library = dict(project["library"], schematic=str(netlist_folder / "{cell}.spice"))
    lines = [f"include = {json.dumps(LIMITS)}", ""]
    for bench in project["bench"]:
        if bench["name"] == "cmsweep":
            lines += ["[[bench]]"] + [f"{key} = {json.dumps(value)}" for key, value in bench.items()] + [""]
    lines += ["[library]"] + [f"{key} = {json.dumps(value)}" for key, value in library.items()] + [""]
    for cell in project["cell"]:
        lines += ["[[cell]]"] + [f"{key} = {json.dumps(value)}" for key, value in cell.items()] + [""]
    path = folder / f"{netlist_folder.name}.toml"
    path.write_text("\n".join(lines))
    return path


def simulate(path, corner):
    done = subprocess.run(["signoff", "sim", str(path), "cmsweep", "--corner", corner, "--schematic"], cwd=ROOT,
                          capture_output=True, text=True)
    found = {}
    for line in done.stdout.splitlines():
        match = ROW.match(line)
        if match:
            found[match[1]] = float(match[2])
    if done.returncode not in (0, 1) or sorted(found) != sorted(ROWS):
        raise StudyError(f"cmsweep at {corner} on {path.name} gave no gain, gbw and pm:\n{done.stdout}{done.stderr}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/junction_study.py")
    parser.add_argument("--netlist", default="build/netlist")
    parser.add_argument("--work", default="build/junction_study")
    parser.add_argument("--out", default="build/reports/junction_study.md")
    args = parser.parse_args(argv)
    corners = [corner["name"] for corner in tomllib.loads((ROOT / LIMITS).read_text())["corner"]]
    work = ROOT / args.work
    try:
        figures = {}
        for variant, strip in (("with", False), ("without", True)):
            path = config(work, netlists(ROOT / args.netlist, work / variant, strip))
            figures[variant] = {corner: simulate(path, corner) for corner in corners}
    except (StudyError, OSError, KeyError) as error:
        print(f"junction study: {error}", file=sys.stderr)
        return 1
    lines = ["# Junction areas on the schematic", "",
             f"cmsweep on the netlist of {args.netlist} with its AD, AS, PD and PS, and with them removed, "
             "written by scripts/junction_study.py.", "",
             "| Corner | " + " | ".join(f"{row} with ({unit}) | without | change" for row, unit in ROWS.items()) + " |",
             "|---|" + "---|---|---|" * len(ROWS)]
    for corner in corners:
        cells = []
        for row in ROWS:
            with_areas, without = figures["with"][corner][row], figures["without"][corner][row]
            cells += [f"{with_areas:.2f}", f"{without:.2f}", f"{with_areas - without:+.2f}"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    text = "\n".join(lines) + "\n"
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
