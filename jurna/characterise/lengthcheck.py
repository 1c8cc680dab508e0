import argparse
import json
import math
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .. import kit
from . import deck, passives
from .grid import VGS_MAX, VGS_STEP, GridError, Instance, load_grid
from .lookup import MIN_ID_W, CornerTable, LookupRangeError, _crossings
from .raw import RawError
from .run import RunError, run_name, run_ngspice
from .tables import COLUMNS, TableError, attach_noise, derive, noise_frame, op_frame, read_table
from .widthcheck import GM_ID_STEP, WidthCheckError, error_pct, listed_keys, targets, within, worst

FIGURES = {"gm_id": "gm/ID", "gm_gds": "gm/gds", "sid_gm": "S_id/gm", "flicker_thermal": "flicker/thermal at 1 kHz"}
PROCESS = "tt"
TEMP = 27
L_GRID_UM = 0.005
PENDING_PREFIX = "study:length_"
DC_FILE = f"dc_{TEMP}_0.raw"
NOISE_FILE = f"noise_{TEMP}_0.raw"
RUN_FILES = ("deck.sp", ".spiceinit", "run.log", DC_FILE, NOISE_FILE)


class LengthCheckError(ValueError):
    pass


@dataclass
class Point:
    device: str
    l_um: float
    interval: tuple | None           # tabled lengths either side, None at a tabled length
    gm_id: float
    figure: str
    table: float | None = None       # prediction at the simulated ID/W
    simulated: float | None = None
    error_pct: float | None = None   # (table - simulated) / simulated, in percent
    id_w: float | None = None        # A/um
    vgs: float | None = None
    reason: str = ""                 # why the point has no error
    outside: bool = False            # the simulated device does not reach this gm/ID
    crossing: int = 0                # which of the VGS values that reach this gm/ID


def check_lengths(tabled):
    """One length inside each interval of the tabled ones, at the geometric
    mean of its ends on the 5 nm grid."""
    found = []
    for low, high in zip(tabled[:-1], tabled[1:]):
        length = round(round(math.sqrt(low * high) / L_GRID_UM) * L_GRID_UM, 6)
        if not low < length < high:
            raise LengthCheckError(f"the interval {low:g} to {high:g} um holds no length of the "
                                   f"{L_GRID_UM * 1e3:g} nm grid")
        found.append((length, (low, high)))
    return found


def instances(table, w_um, vsb):
    """The check's devices: every interval length and, beside them, every
    tabled length, where the lookup returns the table's own curve."""
    found = []
    for device in table.devices:
        tabled = table.axes(device)["l_um"]
        lengths = [(length, interval) for length, interval in check_lengths(tabled)]
        lengths += [(length, None) for length in tabled]
        for length, interval in lengths:
            found.append((Instance(f"x{len(found)}", device, length, vsb, None, w_um), interval))
    return found


# SIMULATION

def simulate(devices, folder, kit_name, models, vds, vgs_min, sweep, noise_vgs):
    """One ngspice process: a DC sweep of VGS and a .noise at every VGS of
    noise_vgs, the characterisation's pass at 27 C and one VDS. Returns
    the rows in the table's columns."""
    model_cards, _ = kit.model_section(PROCESS, passives.CORNER[PROCESS], kit_name, models)
    lines = deck.netlist(f"jurna length check, process {PROCESS}", model_cards, devices)
    lines += deck.control(devices, [TEMP], [vds], sweep, noise_vgs)

    # Old results must not stand in for a run that writes none
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in RUN_FILES:
        (folder / name).unlink(missing_ok=True)
    run_ngspice(folder, lines)
    return read_run(devices, folder, vds, vgs_min, noise_vgs)


def read_run(devices, folder, vds, vgs_min, noise_vgs):
    folder = Path(folder)
    op = op_frame(devices, TEMP, vds, folder / DC_FILE, vgs_min)
    noise = noise_frame(devices, TEMP, vds, folder / NOISE_FILE, noise_vgs)
    return derive(attach_noise(op, noise))[COLUMNS].reset_index(drop=True)


# COMPARISON

def figures(result):
    return {"gm_id": result["gm_id"], "gm_gds": result["gm_gds"], "sid_gm": result["sid_gm"],
            "flicker_thermal": result["sfl_1k_w"] / result["sid_w"]}


def strong_branch(frame, device, l_um):
    """VGS, gm/ID and ID/W of a simulated curve from its gm/ID peak to its
    top VGS, over the rows that the lookups use."""
    curve = frame[(frame["device"] == device) & np.isclose(frame["l_um"], l_um)].sort_values("vgs")
    values = curve[["vgs", "gm_id", "id_w"]].to_numpy(dtype=float)
    usable = np.isfinite(values[:, 1]) & (values[:, 2] >= MIN_ID_W)
    unusable = np.flatnonzero(~usable)
    if unusable.size:
        values = values[unusable[-1] + 1:]
    if not len(values):
        raise LengthCheckError(f"the simulated {device} at L = {l_um:g} um carries no current")
    return values[int(np.argmax(values[:, 1])):]


def crossings(branch, gm_id):
    """VGS and ID/W wherever the branch passes gm_id, linear in VGS and
    with ID/W on a log scale, as the lookups sample a curve."""
    found = []
    for index, fraction in _crossings(branch[:, 1], gm_id):
        lower = branch[index]
        upper = branch[min(index + 1, len(branch) - 1)]
        vgs = lower[0] + fraction * (upper[0] - lower[0])
        id_w = math.exp(math.log(lower[2]) + fraction * (math.log(upper[2]) - math.log(lower[2])))
        found.append((vgs, id_w))
    return found


def compare(table, frame, simulated, device, l_um, interval, vds, vsb, gm_id_range):
    """Every point of one device and length: the table's prediction at the
    simulated ID/W against the simulated device, whose rows are frame and
    whose lookups are simulated. Where gm/ID falls and rises again above
    its peak, a gm/ID is reached more than once and each is a point."""
    points = []
    branch = strong_branch(frame, device, l_um)
    low, high = branch[:, 1].min(), branch[0, 1]
    for gm_id in targets(gm_id_range):
        if not low <= gm_id <= high:
            for figure in FIGURES:
                points.append(Point(device, l_um, interval, gm_id, figure, outside=True,
                                    reason=f"the simulated device reaches {low:.4g} to {high:.4g} S/A on its "
                                           "strong-inversion side"))
            continue
        for crossing, (vgs, id_w) in enumerate(crossings(branch, gm_id)):
            made = [Point(device, l_um, interval, gm_id, figure, id_w=id_w, vgs=vgs, crossing=crossing)
                    for figure in FIGURES]
            points += made
            try:
                measured = figures(simulated.predict(device, l_um, vds, vsb, TEMP, id_w))
            except LookupRangeError as error:
                for point in made:
                    point.reason = f"simulated: {error}"
                continue
            try:
                predicted = figures(table.predict(device, l_um, vds, vsb, TEMP, id_w))
            except LookupRangeError as error:
                for point in made:
                    point.simulated = measured[point.figure]
                    point.reason = f"table: {error}"
                continue
            for point in made:
                point.simulated, point.table = measured[point.figure], predicted[point.figure]
                try:
                    point.error_pct = error_pct(point.table, point.simulated)
                except WidthCheckError as error:
                    point.reason = str(error)
    return points


def failing(point, limit_pct):
    return not point.outside and not within(point.error_pct, limit_pct)


@dataclass
class Summary:
    device: str
    l_um: float
    interval: tuple | None
    worst: dict                      # figure -> Point or None
    points: int                      # gm/ID targets reached, once for each VGS that reaches them
    failing: int                     # over the limit, or reached without an error
    unreached: int                   # reached without an error
    outside: int                     # targets the simulated device does not reach
    checked: tuple | None            # gm/ID span with an error
    first_reason: str

    @property
    def passed(self):
        return self.failing == 0 and self.points > 0


def summarise(points, limit_pct):
    groups = {}
    for point in points:
        groups.setdefault((point.device, point.l_um, point.interval), []).append(point)
    summaries = []
    for (device, l_um, interval), members in groups.items():
        reached = {(point.gm_id, point.crossing) for point in members if not point.outside}
        bad = {(point.gm_id, point.crossing) for point in members if failing(point, limit_pct)}
        unreached = {(point.gm_id, point.crossing) for point in members
                     if not point.outside and point.error_pct is None}
        outside = {point.gm_id for point in members if point.outside}
        compared = [point.gm_id for point in members if point.error_pct is not None]
        reasons = [point.reason for point in members if point.reason and not point.outside]
        summaries.append(Summary(
            device, l_um, interval,
            {figure: worst([point for point in members if point.figure == figure]) for figure in FIGURES},
            len(reached), len(bad), len(unreached), len(outside),
            (min(compared), max(compared)) if compared else None, reasons[0] if reasons else ""))
    return summaries


def device_worst(summaries, device):
    """The worst point of a device over its lengths and figures."""
    return worst([point for summary in summaries if summary.device == device
                  for point in summary.worst.values() if point is not None])


# THE PENDING LIST

def pending_key(device):
    return f"{PENDING_PREFIX}{device}"


def _lengths(values):
    values = [f"{value:g}" for value in values]
    return values[0] if len(values) == 1 else f"{', '.join(values[:-1])} and {values[-1]}"


def pending_reason(summaries, device, limit_pct, report_path):
    """The reason of a device's study row, with its worst point."""
    members = sorted((summary for summary in summaries if summary.device == device), key=lambda item: item.l_um)
    missed = [summary.l_um for summary in members if not summary.passed]
    held = [summary.l_um for summary in members if summary.passed and summary.interval is not None]
    tabled = all(summary.passed for summary in members if summary.interval is None)
    point = device_worst(summaries, device)
    text = f"the prediction lookup misses the {limit_pct:g}% limit at L = {_lengths(missed)} um"
    if point is not None:
        text += (f", worst {FIGURES[point.figure]} {point.error_pct:+.1f}% (L = {point.l_um:g} um, "
                 f"{point.gm_id:g} S/A)")
    if tabled:
        text += ", and holds at every tabled length"
        if held:
            text += f" and at {_lengths(held)} um"
    return f"{text} ({report_path})"


def gate(summaries, pending_path, limit_pct, report_path="build/reports/length_check.md"):
    """Lines for the log and whether the check holds: every device that
    misses must be a listed study row, and a listed row must still miss."""
    listed = listed_keys(pending_path)
    devices = sorted({summary.device for summary in summaries})
    missed = sorted({summary.device for summary in summaries if not summary.passed})
    lines, holds = [], True
    for device in missed:
        key = pending_key(device)
        if key in listed:
            lines.append(f"listed miss: {key}")
        else:
            holds = False
            lines.append(f"MISS NOT LISTED: {key} misses and is not a row of {pending_path}, whose row would read")
            lines.append(f"{key}  {pending_reason(summaries, device, limit_pct, report_path)}")
    for key in sorted(key for key in listed if key.startswith(PENDING_PREFIX)):
        if key not in {pending_key(device) for device in devices}:
            holds = False
            lines.append(f"UNKNOWN ROW: {key} names no device of the check")
        elif key not in {pending_key(device) for device in missed}:
            holds = False
            lines.append(f"MET BUT LISTED: {key} is listed but every point now passes, so the row must go")
    return lines, holds


# REPORT

def _error(point):
    if point is None:
        return "-"
    return f"{point.error_pct:+.2f}% at {point.gm_id:g} S/A"


def _span(span):
    return "none" if span is None else f"{span[0]:g} to {span[1]:g}"


def _rows(summaries, intervals=True):
    head = "| device | interval (um) | L (um) | " if intervals else "| device | L (um) | "
    lines = [head + " | ".join(FIGURES.values()) + " | failing points | gm/ID compared (S/A) | result |",
             "|---|---|" + "---|" * (len(FIGURES) + 3 + intervals)]
    for summary in summaries:
        failing_text = f"{summary.failing} of {summary.points}"
        notes = []
        if summary.unreached:
            notes.append(f"{summary.unreached} without an error")
        if summary.outside:
            notes.append(f"{summary.outside} not reached by the device")
        if notes:
            failing_text += f" ({', '.join(notes)})"
        cells = [_error(summary.worst[figure]) for figure in FIGURES]
        first = f"| {summary.device} | "
        if intervals:
            first += f"{summary.interval[0]:g} to {summary.interval[1]:g} | "
        lines.append(first + f"{summary.l_um:g} | " + " | ".join(cells)
                     + f" | {failing_text} | {_span(summary.checked)} | {'pass' if summary.passed else 'MISS'} |")
    return lines


def safe_lengths(summaries):
    """Per device, the lengths where every figure holds and those that miss."""
    found = {}
    for summary in sorted(summaries, key=lambda item: (item.device, item.l_um)):
        safe, missed = found.setdefault(summary.device, ([], []))
        (safe if summary.passed else missed).append(summary.l_um)
    return found


def report(summaries, limit_pct, header, bias, w_um, run, seconds):
    order = sorted(summaries, key=lambda item: (item.device, item.l_um))
    lines = ["# Length check", "",
             f"Written by jurna/characterise/lengthcheck.py in the run {run}.", "",
             f"Table read: `{PROCESS}.parquet` from `{header.get('run', '?')}`, models "
             f"{header.get('model_hash', '?')[:12]}. The ngspice run and the reading of its results took "
             f"{seconds:.1f} s.", "",
             f"Every device of the table is simulated as a single W = {w_um:g} um finger at one length inside each "
             f"interval between tabled lengths (the geometric mean of its ends on the {L_GRID_UM * 1e3:g} nm "
             f"grid) and at every tabled length, at {PROCESS}, {TEMP} C, VDS = {bias['vds']:g} V and "
             f"VSB = {bias['vsb']:g} V. At each gm/ID from the simulated curve, in {GM_ID_STEP:g} S/A steps, the "
             "table's prediction lookup is made at the simulated ID/W and the error is (table - simulated) / "
             f"simulated. The limit is {limit_pct:g}% at every point. A gm/ID that the simulated device does "
             "not reach on its strong-inversion side is left out and counted. A point that it reaches but "
             "either side cannot look up fails with its reason.", "",
             "## Between tabled lengths", ""]
    lines += _rows([summary for summary in order if summary.interval is not None])
    lines += ["", "## At the tabled lengths", ""]
    lines += _rows([summary for summary in order if summary.interval is None], intervals=False)
    lines += ["", "## Safe to design at", "",
              f"Lengths at which the prediction lookup holds within {limit_pct:g}% for every figure.", "",
              "| device | safe (um) | missed (um) | worst |", "|---|---|---|---|"]
    for device, (safe, missed) in safe_lengths(summaries).items():
        point = device_worst(summaries, device)
        where = "-" if point is None else (f"{FIGURES[point.figure]} {point.error_pct:+.2f}% at L = "
                                           f"{point.l_um:g} um, {point.gm_id:g} S/A")
        lines.append(f"| {device} | {', '.join(f'{value:g}' for value in safe) or 'none'} | "
                     f"{', '.join(f'{value:g}' for value in missed) or 'none'} | {where} |")
    reasons = [summary for summary in order if summary.first_reason]
    if reasons:
        lines += ["", "First point of each length that fails without an error:", ""]
        lines += [f"- {summary.device}, L = {summary.l_um:g} um: {summary.first_reason}" for summary in reasons]
    return "\n".join(lines) + "\n"


# CHECK

def check_models(header, path):
    if header.get("process") != PROCESS:
        raise TableError(f"table {path} holds process '{header.get('process')}', not '{PROCESS}'")
    _, files = kit.model_section(PROCESS, passives.CORNER[PROCESS], header.get("kit", "sky130"),
                                 header.get("models", kit.LIBRARY))
    if header.get("model_hash") != kit.file_hash(files):
        raise LengthCheckError(f"table {path} was made from other model files than the kit holds now")


def run_check(grid, tables, run_folder):
    """Every point of the check, the table's header and the ngspice seconds."""
    if grid.width is None:
        raise LengthCheckError("the specification has no [width_check] for the check's gm/ID range and limit")
    path = Path(tables) / f"{PROCESS}.parquet"
    frame, header = read_table(path)
    check_models(header, path)
    table = CornerTable(frame, header)
    vds, vsb = grid.bias_point["vds"], grid.bias_point["vsb"]
    planned = instances(table, grid.w_um, vsb)
    if not planned:
        raise LengthCheckError(f"table {path} holds no device to check")
    devices = [device for device, _ in planned]
    started = time.monotonic()
    rows = simulate(devices, run_folder, header.get("kit", "sky130"), header.get("models", kit.LIBRARY),
                    vds, grid.vgs_min, (grid.sweep_min(), VGS_MAX, VGS_STEP), grid.vgs())
    seconds = time.monotonic() - started
    simulated = CornerTable(rows, {"process": f"simulated {PROCESS}"})
    points = []
    for device, interval in planned:
        points += compare(table, rows, simulated, device.device, device.l_um, interval, vds, vsb,
                          grid.width.gm_id_range)
    return points, header, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurna.characterise.lengthcheck")
    parser.add_argument("--spec", default="specs/r2r_opamp.toml")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="build/reports/length_check.md")
    parser.add_argument("--runs", default="build/lengthcheck")
    args = parser.parse_args(argv)
    try:
        grid = load_grid(args.spec)
        listed_keys(args.pending)
        points, header, seconds = run_check(grid, args.tables, args.runs)
        limit = grid.width.max_error_pct
        summaries = summarise(points, limit)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(report(summaries, limit, header, grid.bias_point, grid.w_um,
                                   run_name("make lengthcheck"), seconds))
        out.with_suffix(".json").write_text(json.dumps(
            [dict(asdict(summary), passed=summary.passed) for summary in summaries], indent=1) + "\n")
        lines, holds = gate(summaries, args.pending, limit, args.out)
    except (GridError, TableError, LengthCheckError, WidthCheckError, LookupRangeError, RunError, RawError,
            kit.KitError, OSError) as error:
        print(f"lengthcheck: cannot run: {error}", file=sys.stderr)
        return 2
    for summary in sorted(summaries, key=lambda item: (item.device, item.l_um)):
        cells = "  ".join(f"{FIGURES[figure]} {'-' if point is None else f'{point.error_pct:+.2f}%'}"
                          for figure, point in summary.worst.items())
        print(f"{'pass' if summary.passed else 'MISS'}  {summary.device:14} L = {summary.l_um:<6g} {cells}  "
              f"failing {summary.failing}/{summary.points}")
    print("\n".join(lines))
    print(f"lengthcheck: report {out}")
    if not holds:
        print("lengthcheck: FAIL, the pending list does not match the misses", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
