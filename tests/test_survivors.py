import json
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from jurna.sizer.design import STACK_SPARE

ROOT = Path(__file__).resolve().parents[1]
HERE = ROOT / "tests/cases/survivors"
NETLISTS = ROOT / "build/netlist"
PROJECT = ROOT / "signoff/r2r_opamp.toml"
LIMITS = ROOT / "signoff/r2r_opamp.limits.toml"
CROSSINGS = ROOT / "signoff/crossings.toml"
HANDOVER = HERE / "handover.sp"
SPARES = ["n_start_spare_mv", "p_end_spare_mv", "switch_spare_mv"]
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b")


class HarnessError(RuntimeError):
    """signoff could not run the case, which is never a catch or a pass."""


# MUTANTS

def fingers(scale):
    def change(match):
        count = round(int(match[2]) * scale)
        return f"{match[1]} mult={count} m={count}{match[3]}"
    return change


MUTANTS = {
    "pullup_gate_on_nsw": (r"(?m)^(XMS2A \S+) VSS ", r"\1 nsw "),
    "vsw_sink_half": (r"(?m)^(XMFVSW .*?) mult=(\d+) m=\2( AD=\S+ AS=\S+ PD=\S+ PS=\S+)$", fingers(0.5)),
    "vsw_sink_double": (r"(?m)^(XMFVSW .*?) mult=(\d+) m=\2( AD=\S+ AS=\S+ PD=\S+ PS=\S+)$", fingers(2)),
    "vsw_sink_eight": (r"(?m)^(XMFVSW .*?) mult=(\d+) m=\2( AD=\S+ AS=\S+ PD=\S+ PS=\S+)$", fingers(8)),
    "mirror_removed": (r"(?m)^XMNM2 .*\n", ""),
}


def mutant(folder, name):
    """The built netlists in a folder of their own, with one change to r2r_opamp."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in NETLISTS.glob("*.spice"):
        (folder / path.name).write_text(path.read_text())
    if name:
        pattern, replacement = MUTANTS[name]
        path = folder / "r2r_opamp.spice"
        text, count = re.subn(pattern, replacement, path.read_text())
        if count != 1:
            raise HarnessError(f"{name} matches {count} lines of {path.name}")
        path.write_text(text)
    return folder


# CONFIGURATION

def entries(table, items):
    lines = []
    for item in items:
        lines.append(f"[[{table}]]")
        lines += [f"{key} = {json.dumps(value)}" for key, value in item.items() if not isinstance(value, dict)]
        lines += [f"{key} = {{{', '.join(f'{k} = {json.dumps(v)}' for k, v in value.items())}}}"
                  for key, value in item.items() if isinstance(value, dict)]
        lines.append("")
    return lines


def config(folder, netlists):
    """The project's benches and rows, the corner crossings and the hand-over deck, on other netlists."""
    project = tomllib.loads(PROJECT.read_text())
    crossings = tomllib.loads(CROSSINGS.read_text())
    library = dict(project["library"], schematic=str(netlists / "{cell}.spice"))
    lines = [f"include = {json.dumps(str(LIMITS.relative_to(ROOT)))}", ""]
    lines += entries("corner", crossings["corner"])
    lines += entries("bench", project["bench"] + [{"name": "handover", "deck": str(HANDOVER.relative_to(ROOT))}])
    lines += ["[library]"] + [f"{key} = {json.dumps(value)}" for key, value in library.items()] + [""]
    lines += entries("cell", project["cell"])
    path = folder / f"{netlists.name}.toml"
    path.write_text("\n".join(lines))
    return path


def simulate(path, bench, corner):
    done = subprocess.run(["signoff", "sim", str(path), bench, "--corner", corner, "--schematic"], cwd=ROOT,
                          capture_output=True, text=True)
    if "SIGNOFF ERROR" in done.stdout + done.stderr:
        raise HarnessError(done.stdout + done.stderr)
    return done


def figures(done, bench, corner):
    line = next((line for line in done.stdout.splitlines() if line.startswith(f"{bench} {corner}: ")), None)
    if line is None:
        raise HarnessError(done.stdout + done.stderr)
    pairs = [item.split("=", 1) for item in line.split(": ", 1)[1].split(", ")]
    # A measure repeated over a sweep prints as a range, first..last, and is left out
    return {name: float(value) for name, value in pairs if NUMBER.fullmatch(value)}


def binding_rows(path, bench, corner):
    """The status of each binding row that the bench serves, at one corner."""
    stretch = {row["name"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row.get("stretch")}
    done = simulate(path, bench, corner)
    found = {match[1]: match[2] for match in map(ROW.match, done.stdout.splitlines()) if match}
    if not found:
        raise HarnessError(done.stdout + done.stderr)
    return {name: status for name, status in found.items() if name not in stretch}


# HAND-OVER DECK

@pytest.mark.parametrize("corner", ["ss_cold", "sf_cold", "ff_hot"])
def test_handover_keeps_the_stack_spare_on_the_built_netlist(tmp_path, corner):
    path = config(tmp_path, mutant(tmp_path / "built", None))
    values = figures(simulate(path, "handover", corner), "handover", corner)
    assert set(SPARES) <= set(values), values
    assert all(values[name] >= STACK_SPARE * 1e3 for name in SPARES), values
    assert 0 < values["handover_v"] < 1.5


@pytest.mark.parametrize("name, corner, figure", [
    ("vsw_sink_half", "ss_cold", "switch_spare_mv"),
    ("vsw_sink_half", "ff_hot", "switch_spare_mv"),
    ("vsw_sink_double", "sf_cold", "n_start_spare_mv"),
    ("vsw_sink_double", "ss_cold", "n_start_spare_mv"),
])
def test_handover_reads_a_moved_switch_bias_under_the_stack_spare(tmp_path, name, corner, figure):
    path = config(tmp_path, mutant(tmp_path / name, name))
    values = figures(simulate(path, "handover", corner), "handover", corner)
    assert values[figure] < STACK_SPARE * 1e3, values


def test_handover_fails_without_the_mirror(tmp_path):
    path = config(tmp_path, mutant(tmp_path / "mirror_removed", "mirror_removed"))
    done = simulate(path, "handover", "tt")
    assert done.returncode != 0
    assert "handover tt: " in done.stdout and "n_start_spare_mv" not in done.stdout, done.stdout


# SURVIVING MUTANTS

# Each mutant passes every row of the specification today, which makes it a listed miss. Each
# case runs the rows at the corners where the mutant leaves the least margin.
SURVIVORS = [
    pytest.param("pullup_gate_on_nsw", [("startup", "ss_cold"), ("startup", "sf_cold")],
                 marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
                     "listed miss bench:survivor_pullup_gate_on_nsw: the start-up pull-up's top gate on the "
                     "switch's mirror node delays the start by 1.2 to 1.6 us at ss_cold and sf_cold, inside the "
                     "20 us row"))),
]


def test_a_mutant_past_the_iq_row_is_caught(tmp_path):
    path = config(tmp_path, mutant(tmp_path / "vsw_sink_eight", "vsw_sink_eight"))
    assert binding_rows(path, "supply", "ff_hot") == {"iq": "missed"}


@pytest.mark.parametrize("name, runs", SURVIVORS)
def test_a_row_misses_on_the_surviving_mutant(tmp_path, name, runs):
    path = config(tmp_path, mutant(tmp_path / name, name))
    statuses = {(bench, corner): binding_rows(path, bench, corner) for bench, corner in runs}
    caught = {run: rows for run, rows in statuses.items() if set(rows.values()) - {"met"}}
    assert caught, f"every binding row is met on {name}: {statuses}"


# THE FOLLOWER AWAY FROM MID-SUPPLY
# cmsweep holds the output at mid-supply. With out_frac the same deck holds
# it elsewhere, and a follower whose output sits at 1.3 V has less margin.

def output_at_1_3_v():
    done = subprocess.run(["signoff", "sim", str(PROJECT.relative_to(ROOT)), "cmsweep", "--corner", "ff_hot",
                           "--schematic", "--at", "out_frac=0.8667"], cwd=ROOT, capture_output=True, text=True)
    values = figures(done, "cmsweep", "ff_hot out_frac=0.8667")
    if "pm_min_deg" not in values or "gain_min_db" not in values:
        raise HarnessError(done.stdout + done.stderr)
    return values


def test_the_phase_margin_holds_with_the_output_at_1_3_v():
    values = output_at_1_3_v()
    limit = next(row["min"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "pm")
    assert values["pm_min_deg"] >= limit, values
