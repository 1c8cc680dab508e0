import argparse
import csv
import hashlib
import json
import math
import re
import sys
import tomllib
import traceback
from dataclasses import dataclass
from pathlib import Path

from ..sizer.corners import SpecError, load_limits
from .repredict import PredictionError, repredict
from .shares import SHARE_FLOOR, SharesError, check_sum, pairs, read_simulated

# values.csv row -> sizing.json key and unit
FIGURES = {
    "gbw": ("gbw_mhz", "MHz"),
    "noise_1k": ("noise_1k_nv", "nV/rtHz"),
    "noise_100k": ("noise_100k_nv", "nV/rtHz"),
}
NOISE_ROWS = {1e3: "noise_1k", 1e5: "noise_100k"}
WORST_IS_LOWEST = {"gbw": True, "noise_1k": False, "noise_100k": False}

COLUMNS = ["row", "where", "value", "unit", "netlist"]
KINDS = {
    "schematic": "Schematic figures: the block is not laid out yet.",
    "layout": "Extracted figures: the block is laid out and extracted.",
}
VERDICTS = {"PASS", "OPEN", "PARTIAL", "FAIL"}   # those that signoff writes into report.json
PENDING_KEY = re.compile(r"study:(.+)_prediction_(.+)")
SHARE_FIGURE = re.compile(r"share_(1k|100k)_(.+)")
SHARE_CORNER = "tt"
EXTRACTED_ROW = "check:prediction_extracted"
RESOLUTION = 1e-6                    # errors are compared at this resolution, in % or dB
AGREEMENT = 1e-9                     # relative, between report.json and values.csv
FAILURES = {
    "unlisted": ("unlisted miss", "unlisted misses"),
    "alone": ("device in one list only", "devices in one list only"),
    "extracted": ("schematic check without its pending row", "schematic checks without their pending row"),
    "met": ("met listed row", "met listed rows"),
    "unknown": ("unknown listed row", "unknown listed rows"),
}


class CheckError(ValueError):
    pass


@dataclass(frozen=True)
class Bars:
    gbw_pct: float
    noise_db: float


@dataclass(frozen=True)
class Value:
    value: float
    unit: str
    kind: str
    source: str                      # file and line


@dataclass
class Comparison:
    corner: str
    figure: str
    predicted: float
    simulated: float
    unit: str
    error: float                     # % for gbw, dB for noise
    passed: bool
    result: str = ""

    @property
    def key(self):
        return pending_key(self.figure, self.corner)

    def shown_error(self):
        if self.figure == "gbw":
            return f"{self.predicted / self.simulated:.4f} ({self.error:+.1f}%)"
        return f"{self.error:+.2f} dB"


def pending_key(figure, corner):
    return f"study:{figure}_prediction_{corner}"


# INPUTS

def number(text, what):
    """A figure must be one finite positive number."""
    if not isinstance(text, (str, int, float)) or isinstance(text, bool):
        raise CheckError(f"{what} is garbled: {text!r} is not a number")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CheckError(f"{what} is garbled: {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise CheckError(f"{what} is garbled: {text!r} is not a finite positive number")
    return value


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"the {what} {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"the {what} {path} is garbled: {error}") from None
    if not isinstance(data, dict):
        raise CheckError(f"the {what} {path} is garbled: it holds no JSON object")
    return data


def load_bars(spec_path):
    path = Path(spec_path)
    if not path.is_file():
        raise CheckError(f"the specification {path} is missing")
    try:
        section = tomllib.loads(path.read_text()).get("prediction")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"the specification {path} cannot be read: {error}") from None
    if not isinstance(section, dict):
        raise CheckError(f"the specification {path} has no [prediction]")
    try:
        bars = Bars(float(section["gbw_max_error_pct"]), float(section["noise_max_error_db"]))
        frequencies = [float(frequency) for frequency in section["noise_frequencies_hz"]]
    except KeyError as error:
        raise CheckError(f"[prediction] of {path} lacks {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise CheckError(f"[prediction] of {path} is garbled: {error}") from None
    if sorted(frequencies) != sorted(NOISE_ROWS):
        raise CheckError(f"[prediction] of {path} names the noise frequencies {frequencies}, and the check "
                         "compares the rows noise_1k and noise_100k only")
    if not (bars.gbw_pct > 0 and bars.noise_db > 0):
        raise CheckError(f"[prediction] of {path} holds a bar that is not positive")
    return bars


def read_sizing(path):
    """The run that wrote sizing.json and the design that it holds."""
    data = read_json(path, "sizing")
    run = data.get("run")
    if not isinstance(run, dict) or not isinstance(run.get("run"), str):
        raise CheckError(f"the sizing {path} names no run")
    return run["run"], data


def predicted(prediction, corners):
    """{(figure, corner): value} at every required corner."""
    found = {}
    for corner in corners:
        for figure, (key, _) in FIGURES.items():
            if (figure, corner) not in prediction.figures:
                raise CheckError(f"the prediction lacks {key} at {corner}")
            found[figure, corner] = number(prediction.figures[figure, corner],
                                           f"the prediction {key} at {corner}")
    return found


def read_report(path):
    data = read_json(path, "report")
    verdict = data.get("verdict")
    if verdict is None:
        raise CheckError(f"the report {path} lacks its verdict")
    if verdict not in VERDICTS:
        raise CheckError(f"the report {path} is garbled: its verdict {verdict!r} is none of {', '.join(sorted(VERDICTS))}")
    figures = data.get("figures")
    if not isinstance(figures, dict):
        raise CheckError(f"the report {path} lacks its figures")
    inputs = data.get("inputs", {})
    if not isinstance(inputs, dict):
        raise CheckError(f"the report {path} is garbled: its inputs are no JSON object")
    return verdict, figures, inputs


def tie_to_sizing(netlist_path, run_name, inputs, report_path):
    """The sizer writes the netlist beside sizing.json and names its run on
    the title line. A sizer run after signoff leaves the report on an older
    netlist, and the comparison would then mix two designs."""
    path = Path(netlist_path)
    if not path.is_file():
        raise CheckError(f"the netlist {path} is missing")
    data = path.read_bytes()
    title = data.split(b"\n", 1)[0].decode(errors="replace").strip()
    if not title.endswith(f"in the run {run_name}"):
        raise CheckError(f"the netlist {path} was not written by the sizing run {run_name}; its title line is '{title}'")
    names = [name for name in inputs if (Path.cwd() / name).resolve() == path.resolve()]
    if not names:
        raise CheckError(f"the report {report_path} names no input {path}, so its run cannot be tied to the sizing")
    if inputs[names[0]] != hashlib.sha256(data).hexdigest():
        raise CheckError(f"the report {report_path} simulated another netlist than {path}, which the sizing run "
                         f"{run_name} wrote; run signoff again")


def read_values(paths, corners_known):
    """{(figure, corner): Value} of the compared rows of every file. Rows
    that the check does not compare are read for their shape only."""
    values = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise CheckError(f"the values file {path} is missing")
        try:
            lines = list(csv.reader(path.read_text().splitlines()))
        except (csv.Error, UnicodeDecodeError) as error:
            raise CheckError(f"the values file {path} cannot be read: {error}") from None
        if not lines or lines[0] != COLUMNS:
            raise CheckError(f"the values file {path} does not begin with the columns {','.join(COLUMNS)}")
        for number_of_line, fields in enumerate(lines[1:], start=2):
            source = f"{path}:{number_of_line}"
            if len(fields) != len(COLUMNS):
                raise CheckError(f"{source} holds {len(fields)} fields, not {len(COLUMNS)}: {','.join(fields)}")
            row, where, text, unit, kind = fields
            if row not in FIGURES:
                continue
            if unit != FIGURES[row][1]:
                raise CheckError(f"{source}: {row} is in {unit!r}, not {FIGURES[row][1]}")
            if where not in corners_known:
                raise CheckError(f"{source}: {row} at {where!r} names no corner of the sizing")
            if kind not in KINDS:
                raise CheckError(f"{source}: the netlist {kind!r} is neither schematic nor layout")
            value = Value(number(text, f"{row} at {where} ({source})"), unit, kind, source)
            earlier = values.get((row, where))
            if earlier and (earlier.value, earlier.kind) != (value.value, value.kind):
                raise CheckError(f"{row} at {where} is given twice with different values: {earlier.value:g} "
                                 f"({earlier.kind}, {earlier.source}) and {value.value:g} ({value.kind}, {source})")
            values.setdefault((row, where), value)
    return values


def simulated(values, corners):
    """{(figure, corner): Value} at every required corner, of one netlist kind."""
    missing = [f"{figure} at {corner}" for corner in corners for figure in FIGURES if (figure, corner) not in values]
    if missing:
        raise CheckError(f"no simulated value of {', '.join(missing)}")
    found = {(figure, corner): values[figure, corner] for corner in corners for figure in FIGURES}
    kinds = sorted({value.kind for value in found.values()})
    if len(kinds) > 1:
        raise CheckError("the values mix schematic and extracted figures; compare one kind at a time")
    return found


def agree_with_report(values, report_figures, report_path):
    """values.csv must be the one that the report's run wrote: the worst of
    each compared row must be the report's figure."""
    for figure in FIGURES:
        members = [value for (row, _), value in values.items() if row == figure]
        kind = members[0].kind
        name = f"spec.{figure}" + ".schematic" * (kind == "schematic")
        if name not in report_figures:
            raise CheckError(f"the report {report_path} lacks the figure {name}")
        reported = number(report_figures[name], f"the figure {name} in {report_path}")
        pick = min if WORST_IS_LOWEST[figure] else max
        worst_value = pick(value.value for value in members)
        if abs(worst_value - reported) > AGREEMENT * abs(reported):
            raise CheckError(f"the report {report_path} gives {name} = {reported:g} but the values beside it "
                             f"give {worst_value:g}; they are not from one run")


# COMPARISON

def error_of(figure, predicted_value, simulated_value):
    if figure == "gbw":
        return 100.0 * (predicted_value / simulated_value - 1.0)
    return 20.0 * math.log10(predicted_value / simulated_value)


def within(error, bar):
    """An error passes at up to the bar, compared at RESOLUTION, so that an
    error of exactly the bar is not lost to rounding."""
    return round(abs(error) / RESOLUTION) <= round(bar / RESOLUTION)


def compare(predictions, values, corners, bars):
    comparisons = []
    for corner in corners:
        for figure in FIGURES:
            model, measured = predictions[figure, corner], values[figure, corner].value
            error = error_of(figure, model, measured)
            bar = bars.gbw_pct if figure == "gbw" else bars.noise_db
            comparisons.append(Comparison(corner, figure, model, measured, FIGURES[figure][1], error,
                                          within(error, bar)))
    return comparisons


def compare_shares(prediction, simulated, bars):
    """Each device's share of the input noise against the simulation's, in
    dB, and the devices that carry SHARE_FLOOR in one list and are missing
    from the other."""
    compared, alone = pairs(prediction.shares, prediction.totals, simulated)
    comparisons = []
    for label, device, model, measured in compared:
        error = 20.0 * math.log10(model / measured) if model > 0 and measured > 0 else math.inf
        comparisons.append(Comparison(SHARE_CORNER, f"share_{label}_{device}", model, measured, "nV/rtHz", error,
                                      within(error, bars.noise_db)))
    return comparisons, alone


def family(figure):
    """Shares are ranked together, apart from the three whole figures."""
    return "share" if SHARE_FIGURE.fullmatch(figure) else figure


def worst(comparisons, figure):
    """The comparison of largest error magnitude; the first on a tie."""
    members = [comparison for comparison in comparisons if family(comparison.figure) == figure]
    return max(members, key=lambda comparison: abs(comparison.error)) if members else None


# PENDING ROWS

def listed_keys(pending_path):
    """Every key of the pending list."""
    path = Path(pending_path)
    if not path.is_file():
        raise CheckError(f"the pending list {path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise CheckError(f"the pending list {path} cannot be read: {error}") from None
    keys = set()
    for line in text.splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            keys.add(words[0])
    return keys


def known_row(figure, corner, corners_known):
    if SHARE_FIGURE.fullmatch(figure):
        return corner == SHARE_CORNER
    return figure in FIGURES and corner in corners_known


def gate(comparisons, pending_path, corners_known, kind="schematic", alone=()):
    """Lines for the log and whether the check holds: every miss must be a
    listed study row, and a listed row that is now met must go. While the
    figures are schematic ones, the pending list must say so."""
    keys = listed_keys(pending_path) if pending_path else set()
    listed = {key for key in keys if PENDING_KEY.fullmatch(key)}
    compared = {comparison.key: comparison for comparison in comparisons}
    lines, failures = [], dict.fromkeys(FAILURES, 0)
    where = f"is not a row of {pending_path}" if pending_path else "no pending list was given"
    for comparison in comparisons:
        if comparison.passed:
            comparison.result = "pass"
        elif comparison.key in listed:
            comparison.result = "listed miss"
            lines.append(f"listed miss: {comparison.key}")
        else:
            comparison.result = "MISS"
            failures["unlisted"] += 1
            lines.append(f"MISS NOT LISTED: {comparison.key} misses and {where}")
    lone_keys = set()
    for label, device, holder, fraction in alone:
        other = "prediction" if holder == "simulation" else "simulation"
        key = pending_key(f"share_{label}_{device}", SHARE_CORNER)
        lone_keys.add(key)
        text = (f"{device} carries {100 * fraction:.1f}% of the {holder}'s noise power at {label}, "
                f"and the {other} has no share for it")
        if key in listed:
            lines.append(f"listed miss: {key}: {text}")
        else:
            failures["alone"] += 1
            lines.append(f"ONE LIST ONLY: {text}; {key} {where}")
    for key in sorted(listed):
        figure, corner = PENDING_KEY.fullmatch(key).groups()
        if key in lone_keys:
            continue
        if not known_row(figure, corner, corners_known):
            failures["unknown"] += 1
            lines.append(f"UNKNOWN ROW: {key} names no figure and corner of the check")
        elif key not in compared and SHARE_FIGURE.fullmatch(figure):
            failures["met"] += 1
            lines.append(f"MET: {key} is listed but the device carries under {100 * SHARE_FLOOR:g}% of the noise "
                         "power in both lists; remove the row")
        elif key not in compared:
            lines.append(f"listed, not compared in this run: {key}")
        elif compared[key].passed:
            failures["met"] += 1
            compared[key].result = "met, remove the row"
            lines.append(f"MET: {key} is listed but the figure now agrees; remove the row")
    if kind == "schematic" and EXTRACTED_ROW not in keys:
        failures["extracted"] += 1
        lines.append(f"NOT LISTED: the figures are schematic figures, so {EXTRACTED_ROW} must stand in the pending list")
    elif kind == "layout" and EXTRACTED_ROW in keys:
        failures["met"] += 1
        lines.append(f"MET: {EXTRACTED_ROW} is listed but the figures are extracted ones; remove the row")
    return lines, {reason: count for reason, count in failures.items() if count}


# REPORT

def table(comparisons):
    header = ["corner", "figure", "predicted", "simulated", "ratio or dB", "result"]
    rows = [[comparison.corner, comparison.figure, f"{comparison.predicted:.4g} {comparison.unit}",
             f"{comparison.simulated:.4g} {comparison.unit}", comparison.shown_error(), comparison.result]
            for comparison in comparisons]
    return header, rows


def summary_lines(comparisons, bars):
    lines = []
    for figure in FIGURES:
        chosen = worst(comparisons, figure)
        if chosen is None:
            continue
        members = [comparison for comparison in comparisons if comparison.figure == figure]
        missed = sum(not comparison.passed for comparison in members)
        bar = f"{bars.gbw_pct:g}%" if figure == "gbw" else f"{bars.noise_db:g} dB"
        lines.append(f"worst {figure}: {chosen.shown_error()} at {chosen.corner}, "
                     f"{missed} of {len(members)} corners past {bar}")
    chosen = worst(comparisons, "share")
    if chosen is not None:
        members = [comparison for comparison in comparisons if family(comparison.figure) == "share"]
        missed = sum(not comparison.passed for comparison in members)
        lines.append(f"worst share: {chosen.shown_error()} for {chosen.figure} at {chosen.corner}, "
                     f"{missed} of {len(members)} shares past {bars.noise_db:g} dB")
    return lines


def text_report(heading, comparisons, bars, gate_lines, verdict):
    header, rows = table(comparisons)
    widths = [max(len(str(line[column])) for line in [header] + rows) for column in range(len(header))]
    lines = list(heading)
    for line in [header] + rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    return lines + summary_lines(comparisons, bars) + gate_lines + [verdict]


def markdown_report(heading, comparisons, bars, gate_lines, verdict):
    header, rows = table(comparisons)
    lines = ["# Prediction check", "", heading[0], ""] + [f"- {line}" for line in heading[1:]] + [""]
    lines += ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines += [""] + [f"- {line}" for line in summary_lines(comparisons, bars) + gate_lines] + ["", verdict]
    return "\n".join(lines) + "\n"


# COMMAND

def run(args):
    bars = load_bars(args.spec)
    run_name, sizing = read_sizing(args.sizing)
    try:
        corners_known = [corner.name for corner in load_limits(args.limits).corners]
    except SpecError as error:
        raise CheckError(str(error)) from None
    if args.report:
        corners = corners_known
        verdict, report_figures, inputs = read_report(args.report)
        tie_to_sizing(args.netlist, run_name, inputs, args.report)
        value_paths = [Path(args.report).parent / "spec" / "values.csv"]
    else:
        corners = list(dict.fromkeys(name for entry in args.corners for name in entry.split(",") if name))
        if not corners:
            raise CheckError("--corners names no corner")
        unknown = [name for name in corners if name not in corners_known]
        if unknown:
            raise CheckError(f"{', '.join(unknown)} is no corner of {args.limits}")
        value_paths = [Path(path) for path in args.values]
    values = read_values(value_paths, corners_known)
    chosen = simulated(values, corners)
    if args.report:
        agree_with_report(values, report_figures, args.report)
    try:
        shares = read_simulated(args.shares)
        check_sum(shares)
    except SharesError as error:
        raise CheckError(str(error)) from None
    try:
        prediction = repredict(sizing, args.tables, args.limits, corners, shares.common_mode, SHARE_CORNER)
    except PredictionError as error:
        raise CheckError(str(error)) from None
    models = predicted(prediction, corners)

    kind = next(iter(chosen.values())).kind
    heading = [KINDS[kind],
               f"predictions: the design of {args.sizing} (run {run_name}), predicted again from {args.tables}"]
    if args.report:
        heading.append(f"report: {args.report} (verdict {verdict})")
    heading += [f"simulated: {path}" for path in value_paths]
    heading.append(f"noise shares: {args.shares} at {SHARE_CORNER}, a common mode of {shares.common_mode:g} V, "
                   "on the schematic")
    if args.report:
        heading.append(f"netlist: {args.netlist}, written by the sizing run and simulated in the report's run")
    else:
        heading.append("netlist: not tied to the sizing run, as signoff sim writes no report")
    heading.append(f"bars: GBW within {bars.gbw_pct:g}% and noise within {bars.noise_db:g} dB, "
                   f"from {args.spec}; shares compared where a device carries {100 * SHARE_FLOOR:g}% of the "
                   "noise power in either list")

    comparisons = compare(models, chosen, corners, bars)
    share_comparisons, alone = compare_shares(prediction, shares, bars)
    comparisons += share_comparisons
    gate_lines, failures = gate(comparisons, args.pending, corners_known, kind, alone)
    return heading, comparisons, bars, gate_lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurna.check")
    parser.add_argument("--spec", default="specs/r2r_opamp.toml")
    parser.add_argument("--sizing", default="build/sizing.json")
    parser.add_argument("--netlist", default="build/netlist/r2r_opamp.spice",
                        help="the sizer's netlist, which the report must name among its inputs")
    parser.add_argument("--tables", default="build/tables", help="the corner tables that the design is predicted from")
    parser.add_argument("--limits", default="signoff/r2r_opamp.limits.toml", help="the corners")
    parser.add_argument("--shares", required=True,
                        help="the run folder of the noise_shares bench at tt (its run.log and post.log)")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--report", help="report.json of signoff run; values.csv is read beside it")
    source.add_argument("--values", nargs="+", help="values.csv files of signoff sim")
    parser.add_argument("--corners", nargs="+", help="corners to compare with --values, with commas or spaces")
    parser.add_argument("--pending", help="the pending list, whose study rows may hold misses")
    parser.add_argument("--out", help="markdown report")
    args = parser.parse_args(argv)
    if args.values and not args.corners:
        parser.error("--values needs --corners")
    if args.report and args.corners:
        parser.error("--corners goes with --values; with --report every corner of the sizing is compared")

    try:
        heading, comparisons, bars, gate_lines, failures = run(args)
    except (CheckError, OSError) as error:
        return cannot_run(args, str(error))
    except Exception as error:
        # A fault of the check itself still ends in one plain line, with the trace below it
        code = cannot_run(args, f"the check crashed: {type(error).__name__}: {error}")
        traceback.print_exc()
        return code

    verdict = "prediction check: PASS"
    if failures:
        verdict = "prediction check: FAIL, " + ", ".join(f"{count} {FAILURES[reason][count > 1]}"
                                                         for reason, count in failures.items())
    print("\n".join(text_report(heading, comparisons, bars, gate_lines, verdict)))
    if args.out:
        write_out(args.out, markdown_report(heading, comparisons, bars, gate_lines, verdict))
    return 1 if failures else 0


def cannot_run(args, reason):
    message = f"prediction check: FAIL, cannot run: {reason}"
    print(message, file=sys.stderr)
    if args.out:
        write_out(args.out, f"# Prediction check\n\n{message}\n")
    return 2


def write_out(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


if __name__ == "__main__":
    sys.exit(main())
