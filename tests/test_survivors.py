import json
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from jurna.check import margins
from jurna.sizer.design import STACK_SPARE

ROOT = Path(__file__).resolve().parents[1]
HERE = ROOT / "tests/cases/survivors"
NETLISTS = ROOT / "build/netlist"
PROJECT = ROOT / "signoff/r2r_opamp.toml"
LIMITS = ROOT / "signoff/r2r_opamp.limits.toml"
CROSSINGS = ROOT / "signoff/crossings.toml"
PENDING = ROOT / "signoff/pending"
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
    "vsw_sink_half": (r"(?m)^(XMFVSW .*?) mult=(\d+) m=\2( AD=\S+ AS=\S+ PD=\S+ PS=\S+)$", fingers(0.5)),
    "vsw_sink_double": (r"(?m)^(XMFVSW .*?) mult=(\d+) m=\2( AD=\S+ AS=\S+ PD=\S+ PS=\S+)$", fingers(2)),
    "vsw_sink_eight": (r"(?m)^(XMFVSW .*?) mult=(\d+) m=\2( AD=\S+ AS=\S+ PD=\S+ PS=\S+)$", fingers(8)),
    "mirror_removed": (r"(?m)^XMNM2 .*\n", ""),
}


def copies(folder):
    """The built netlists in a folder of their own."""
    built = sorted(NETLISTS.glob("*.spice"))
    if not built:
        raise HarnessError(f"no netlist in {NETLISTS}")
    folder.mkdir(parents=True, exist_ok=True)
    for path in built:
        (folder / path.name).write_text(path.read_text())
    return folder


def apply(patch, folder):
    """A survivor's patch on copied netlists, refused unless every hunk applies where it was made."""
    if not patch.is_file():
        raise HarnessError(f"{patch} is missing")
    try:
        done = subprocess.run(["patch", "-p1", "-d", str(folder), "--batch", "--forward", "--fuzz=0",
                               "--no-backup-if-mismatch", "--reject-file=-", "--input", str(patch.resolve())],
                              capture_output=True, text=True)
    except FileNotFoundError as error:
        raise HarnessError(f"patch cannot run: {error}") from None
    said = done.stdout + done.stderr
    # An offset means that the netlist moved under the patch, so the case no longer names its own line
    if done.returncode != 0 or "succeeded at" in said:
        raise HarnessError(f"{patch.name} does not apply cleanly to {folder}:\n{said}")
    return folder


def mutant(folder, name):
    """The built netlists in a folder of their own, with one change to r2r_opamp."""
    copies(folder)
    if name in MUTANTS:
        pattern, replacement = MUTANTS[name]
        path = folder / "r2r_opamp.spice"
        text, count = re.subn(pattern, replacement, path.read_text())
        if count != 1:
            raise HarnessError(f"{name} matches {count} lines of {path.name}")
        path.write_text(text)
    elif name:
        apply(HERE / f"{name}.patch", folder)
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
    # Each run keeps its own folder beside its configuration, because signoff empties the folder first
    # and parallel cases of one netlist would share build/signoff/NAME.sim.BENCH
    out = path.parent / f"{path.stem}.sim.{bench}.{corner}"
    done = subprocess.run(["signoff", "sim", str(path), bench, "--corner", corner, "--schematic", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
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

def listed(name, reason):
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"listed miss bench:survivor_{name}: {reason}")


# Each mutant meets every row of the specification today, which makes it a listed miss. Each case runs
# the row or check that comes nearest to catching it, at the corner where the mutant leaves the least margin.
SURVIVORS = [
    pytest.param("pullup_gate_on_nsw", "startup", "ss_cold", "startup", "startup_us", id="pullup_gate_on_nsw",
                 marks=listed("pullup_gate_on_nsw", "MS2A's gate on nsw starts the block 1.05 us after the ramp "
                              "at ss_cold against 0.55 us as built, inside the 20 us row")),
    pytest.param("ms2f_standard_vt", "startup", "ss_cold", "startup", "startup_us", id="ms2f_standard_vt",
                 marks=listed("ms2f_standard_vt", "MS2F at standard threshold starts the block 0.85 us after the "
                              "ramp at ss_cold against 0.55 us as built, inside the 20 us row")),
    pytest.param("ms2f_gate_on_tn2", "startup", "ss_cold", "startup", "startup_us", id="ms2f_gate_on_tn2",
                 marks=listed("ms2f_gate_on_tn2", "MS2F's gate on tn2 starts the block 1.0 us after the ramp at "
                              "ss_cold against 0.55 us as built, inside the 20 us row")),
    pytest.param("mcvbabn_gate_on_nsu1", "startup", "sf_cold", "startup", "startup_us", id="mcvbabn_gate_on_nsu1",
                 marks=listed("mcvbabn_gate_on_nsu1", "MCVBABN's gate on nsu1 starts the block 1.85 us after the "
                              "ramp at sf_cold against 0.35 us as built, inside the 20 us row")),
    pytest.param("cg2_two_units", "cmsweep", "ss_cold", "gbw", "gbw_min_mhz", id="cg2_two_units",
                 marks=listed("cg2_two_units", "CG2 at two units lowers the GBW to 2.150 MHz at ss_cold against "
                              "2.221 MHz as built, over the 2 MHz limit")),
]

MARGIN_SURVIVORS = [
    pytest.param("mfvbpc_l2", "fs_hot", "mp6", id="mfvbpc_l2",
                 marks=listed("mfvbpc_l2", "MFVBPC at L = 2 um leaves MP6 54.0 mV from triode at fs_hot against "
                              "131.4 mV as built, over the margins check's 50 mV")),
]


def status(done, row):
    """The status of one row on the output of signoff sim, met or missed."""
    found = {match[1]: match[2] for match in map(ROW.match, done.stdout.splitlines()) if match}
    if found.get(row) not in ("met", "missed"):
        raise HarnessError(f"row {row} is {found.get(row, 'not printed')}\n{done.stdout}{done.stderr}")
    return found[row]


def margins_log(path, corner, folder):
    """One corner of the margins bench with its ngspice log, as make margins keeps it."""
    done = simulate(path, "margins", corner)
    where = re.search(r"runs in (\S+)", done.stdout)
    if done.returncode != 0 or not where:
        raise HarnessError(done.stdout + done.stderr)
    log = folder / f"sim_margins_{corner}.txt"
    log.write_text(done.stdout + (ROOT / where[1] / "margins" / corner / "run.log").read_text())
    return log


def test_a_mutant_past_the_iq_row_is_caught(tmp_path):
    path = config(tmp_path, mutant(tmp_path / "vsw_sink_eight", "vsw_sink_eight"))
    assert binding_rows(path, "supply", "ff_hot") == {"iq": "missed"}


@pytest.mark.parametrize("name, bench, corner, row, figure", SURVIVORS)
def test_a_row_misses_on_the_surviving_mutant(tmp_path, name, bench, corner, row, figure):
    path = config(tmp_path, mutant(tmp_path / name, name))
    done = simulate(path, bench, corner)
    verdict = status(done, row)
    values = figures(done, bench, corner)
    if figure not in values:
        raise HarnessError(f"no {figure}\n{done.stdout}{done.stderr}")
    assert verdict == "missed", f"row {row} is met on {name} at {corner}: {figure} = {values[figure]:g}"


@pytest.mark.parametrize("name, corner, device", MARGIN_SURVIVORS)
def test_the_margins_check_misses_on_the_surviving_mutant(tmp_path, capsys, name, corner, device):
    path = config(tmp_path, mutant(tmp_path / name, name))
    log = margins_log(path, corner, tmp_path)
    try:
        _, read = margins.read_run(log)
    except margins.MarginError as error:
        raise HarnessError(str(error)) from None
    if not PENDING.is_file():
        raise HarnessError(f"{PENDING} is missing")

    # The check reads the project's own pending list, where the P pair's misses at fs_hot are listed
    code = margins.main([str(log), "--out", str(tmp_path / "margins.md"), "--pending", str(PENDING)])
    printed = capsys.readouterr()
    said = [line for line in (printed.out + printed.err).splitlines() if line.startswith("margins check")]
    assert code == 1, (f"the margins check passes {name} at {corner}: {device}_mv = {read[device][0]:.1f} "
                       f"(limit {margins.LIMIT_MV})\n" + "\n".join(said))


# CASES OF THE SURVIVORS

NAMES = [case.values[0] for case in SURVIVORS + MARGIN_SURVIVORS]


@pytest.mark.parametrize("name", NAMES)
def test_each_case_changes_one_line_of_the_built_netlist(tmp_path, name):
    folder = mutant(tmp_path / name, name)
    changed = [path.name for path in sorted(NETLISTS.glob("*.spice"))
               if (folder / path.name).read_text() != path.read_text()]
    assert changed == ["r2r_opamp.spice"]
    built = (NETLISTS / "r2r_opamp.spice").read_text().splitlines()
    mutated = (folder / "r2r_opamp.spice").read_text().splitlines()
    assert len(mutated) == len(built)
    assert sum(old != new for old, new in zip(built, mutated)) == 1
    assert (HERE / f"{name}.patch").read_text().startswith("# ")


def spoil(folder, patch, how):
    """A copy of the built netlists and of one patch, with the patch no longer fitting them."""
    copies(folder)
    netlist = folder / "r2r_opamp.spice"
    lines = patch.read_text().splitlines(keepends=True)
    removed = next(line[1:] for line in lines if line.startswith("-") and not line.startswith("---"))
    if how == "stale":
        netlist.write_text(netlist.read_text().replace(removed, removed.replace(" W=2 ", " W=3 ")))
    elif how == "shifted":
        first, rest = netlist.read_text().split("\n", 1)
        netlist.write_text(f"{first}\n* one line more\n{rest}")
    elif how == "applied twice":
        apply(patch, folder)
    elif how == "cut short":
        lines = lines[:-2]
    elif how == "garbled":
        lines = [re.sub(r"^@@ -(\d+),(\d+) \+(\d+),(\d+) @@", r"@@ -\1,\2 +\3,9 @@", line) for line in lines]
    elif how == "other file":
        lines = [line.replace("r2r_opamp.spice", "nothing.spice") for line in lines]
    elif how == "only the comment":
        lines = lines[:1]
    copy = folder.parent / patch.name
    if how != "missing":
        copy.write_text("".join(lines))
    return copy


@pytest.mark.parametrize("how", ["stale", "shifted", "applied twice", "cut short", "garbled", "other file",
                                 "only the comment", "missing"])
def test_a_patch_that_does_not_apply_cleanly_is_a_harness_error(tmp_path, how):
    patch = spoil(tmp_path / "netlist", HERE / "ms2f_standard_vt.patch", how)
    with pytest.raises(HarnessError):
        apply(patch, tmp_path / "netlist")


# THE FOLLOWER AWAY FROM MID-SUPPLY
# cmsweep holds the output at mid-supply. With out_frac the same deck holds
# it elsewhere, and a follower whose output sits at 1.3 V has less margin.

def output_at_1_3_v(out):
    done = subprocess.run(["signoff", "sim", str(PROJECT.relative_to(ROOT)), "cmsweep", "--corner", "ff_hot",
                           "--schematic", "--at", "out_frac=0.8667", "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True)
    values = figures(done, "cmsweep", "ff_hot out_frac=0.8667")
    if "pm_min_deg" not in values or "gain_min_db" not in values:
        raise HarnessError(done.stdout + done.stderr)
    return values


def test_the_phase_margin_holds_with_the_output_at_1_3_v(tmp_path):
    values = output_at_1_3_v(tmp_path)
    limit = next(row["min"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "pm")
    assert values["pm_min_deg"] >= limit, values
