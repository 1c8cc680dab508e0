import datetime
import os
import time
import re
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit
from . import deck, passives
from .grid import VGS_MAX, VGS_STEP, WIDTH_TEMP, WIDTH_VDS, describe_width
from .tables import COLUMNS, TableError, attach_noise, derive, noise_frame, op_frame, write_table

SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

# ngspice allocates and frees large blocks for every noise analysis. Without
# these, glibc hands them back to the kernel each time and the page clearing
# that follows triples the time of the noise runs.
MALLOC = "glibc.malloc.mmap_threshold=4294967295:glibc.malloc.trim_threshold=4294967295"

# The second circuit of a corner run, with the width check's wide devices
WIDTH_DECK = "width.sp"

# A line of the log that ngspice prints when an analysis or command fails
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|too many args|no such (vector|variable|plot)|"
                     r"not (yet )?supported|aborted|singular matrix|timestep too small|"
                     r"could not find|unknown (subckt|model|parameter)|no writable|can't find")


class RunError(RuntimeError):
    pass


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise RunError(f"ngspice --version did not name a version (exit {result.returncode})")
    return match.group(1)


def run_ngspice(folder, lines):
    """Writes deck.sp in folder and runs it in batch. Any error line or a
    non-zero exit raises, naming the first failure from the log."""
    folder = Path(folder)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    environment = dict(os.environ, GLIBC_TUNABLES=MALLOC, OMP_NUM_THREADS="1")
    log = folder / "run.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, env=environment)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    text = log.read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise RunError(f"ngspice reported an error in {log}: {failures[0]}")
    if result.returncode != 0:
        raise RunError(f"ngspice exited with status {result.returncode}; see {log}")
    return text


def commit_name():
    """Commit and tree state of the checkout that holds this code."""
    root = Path(__file__).resolve().parents[2]
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git tree"
    return f"commit {commit}{' with local changes' if dirty else ''}"


def run_name(command="make tables"):
    """Names the run that made a file: command, commit, tree state and UTC time."""
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    name = commit_name()
    return f"{command} {'at ' if name.startswith('commit') else ''}{name}, {stamp}"


def corner_tables(grid, process, out_folder, run_folder, instances=None, wide=None):
    """Runs one process corner and writes out_folder/PROCESS.parquet, with
    the passive rows of that corner in its header, and the wide devices of
    the width check, which run in the same process, to
    out_folder/width/PROCESS.parquet. By default the whole grid and every
    wide device run; given a list of instances, those run with the wide
    devices of wide, if any. Returns the paths written.

    Once both tables are written the raw files go, because they take
    about 670 MB a corner. The decks, log and run time stay. A corner that
    fails keeps its whole run folder."""
    if instances is None:
        instances, wide = grid.instances(), grid.width_instances()
    wide = wide or []
    simulate_corner(grid, process, run_folder, instances, wide)
    paths = [build_table(grid, process, out_folder, run_folder, instances)]
    if wide:
        paths.append(build_width_table(grid, process, Path(out_folder) / "width", run_folder, wide))
    remove_raw(run_folder)
    return paths


def remove_raw(run_folder):
    for path in Path(run_folder).glob("*.raw"):
        path.unlink()


def simulate_corner(grid, process, run_folder, instances, wide=()):
    """One ngspice process: the table's circuit at every temperature and
    VDS, then, if wide is given, the wide devices of the width check as a
    second circuit (width.sp) at the check's one temperature and VDS.

    The wide devices are needed in one of the table's passes only. In the
    table's circuit they would run in all of them and add about 60% to its
    ngspice time. The second circuit reads the model cards once more, which
    takes about a second.
    """
    if process not in grid.processes:
        raise RunError(f"process '{process}' is not one of {', '.join(grid.processes)}")
    model_cards, _ = kit.model_section(process, passives.CORNER[process], grid.kit, grid.models)
    run_folder = Path(run_folder)
    if run_folder.exists():
        shutil.rmtree(run_folder)
    run_folder.mkdir(parents=True)

    sweep = (grid.sweep_min(), VGS_MAX, VGS_STEP)
    passive_cards, passive_lines = passives.cards(process)
    lines = deck.netlist(f"jurna characterisation, process {process}", model_cards, instances, passive_cards)
    after = list(passives.capacitor_lines(process))
    if wide:
        if WIDTH_TEMP not in grid.temperatures or WIDTH_VDS not in grid.vds:
            raise RunError(f"the width check's {WIDTH_TEMP} C and VDS = {WIDTH_VDS} V are not both on the grid")
        width_lines = deck.netlist(f"jurna width check, process {process}", model_cards, wide)
        (run_folder / WIDTH_DECK).write_text("\n".join(width_lines + [".end"]) + "\n")
        after += deck.second_circuit(WIDTH_DECK, wide, WIDTH_TEMP, WIDTH_VDS, sweep, grid.noise_vgs(), "width")
    lines += deck.control(instances, grid.temperatures, grid.vds, sweep, grid.noise_vgs(), passive_lines, after)
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(run_folder, lines)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (run_folder / "seconds").write_text(f"{time.monotonic() - started:.1f} {cpu:.1f}\n")


def build_table(grid, process, out_folder, run_folder, instances):
    """The table of one corner from the raw files of its run."""
    run_folder = Path(run_folder)
    frames = []
    for temp in grid.temperatures:
        for number, vds in enumerate(grid.vds):
            op = op_frame(instances, temp, vds, run_folder / f"dc_{temp}_{number}.raw", grid.vgs_min)
            noise = noise_frame(instances, temp, vds, run_folder / f"noise_{temp}_{number}.raw", grid.noise_vgs())
            frames.append(attach_noise(op, noise))
    frame = derive(pd.concat(frames, ignore_index=True))[COLUMNS]
    check_frame(frame, instances, len(grid.vds) * len(grid.temperatures))

    header = _header(grid, process, run_folder)
    header["grid"] = grid.describe()
    path = Path(out_folder) / f"{process}.parquet"
    write_table(frame, path, header)
    return path


def build_width_table(grid, process, out_folder, run_folder, instances):
    """The table of the width check's wide devices, at its one VDS and
    temperature, from the raw files of the corner's second circuit."""
    run_folder = Path(run_folder)
    op = op_frame(instances, WIDTH_TEMP, WIDTH_VDS, run_folder / "dc_width.raw", grid.vgs_min)
    noise = noise_frame(instances, WIDTH_TEMP, WIDTH_VDS, run_folder / "noise_width.raw", grid.noise_vgs())
    frame = derive(attach_noise(op, noise))[COLUMNS]
    check_frame(frame, instances, 1)
    header = _header(grid, process, run_folder)
    header["grid"] = describe_width(grid)
    path = Path(out_folder) / f"{process}.parquet"
    write_table(frame, path, header)
    return path


def _header(grid, process, run_folder):
    _, model_files = kit.model_section(process, passives.CORNER[process], grid.kit, grid.models)
    return {
        "kit": grid.kit,
        "kit_path": str(kit.kit_root(grid.kit)),
        "models": grid.models,
        "model_hash": kit.file_hash(model_files),
        "process": process,
        "passives": passives.CORNER[process],
        "passive_rows": passives.collect(run_folder, process, grid.temperatures),
        "ngspice": ngspice_version(),
        "columns": COLUMNS,
        "run": run_name(),
        "ngspice_seconds": _seconds(run_folder),
    }


def _seconds(run_folder):
    """Wall and CPU seconds of the corner's ngspice run."""
    try:
        wall, cpu = (float(word) for word in (run_folder / "seconds").read_text().split())
    except (OSError, ValueError):
        raise RunError(f"{run_folder} has no record of its ngspice run") from None
    return {"wall": wall, "cpu": cpu}


def check_frame(frame, instances, curves_per_instance):
    """Every instance, VDS and temperature is in the table, with finite DC
    values and a positive drain current from its first on-state point."""
    expected = len(instances) * curves_per_instance
    found = frame.groupby(["device", "l_um", "w_um", "fingers", "vsb", "vds", "temp"]).ngroups
    if found != expected:
        raise TableError(f"the table holds {found} curves where {expected} were run")
    for column in ("id", "gm", "gds", "cgg"):
        if not np.isfinite(frame[column]).all():
            raise TableError(f"column {column} holds values that are not finite")
    on = frame[frame["vgs"] >= 1.0]
    if (on["id"] <= 0).any():
        bad = on[on["id"] <= 0].iloc[0]
        raise TableError(f"{bad['device']} L = {bad['l_um']} um conducts no current at VGS = {bad['vgs']} V: "
                         "the sense of the sweep is wrong")
