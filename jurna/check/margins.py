import argparse
import math
import re
import sys
from pathlib import Path

from ..sizer.corners import SpecError, load_limits

# in the order that the margins bench prints them
DEVICES = ("mn1", "mn2", "mp1", "mp2", "mpt", "mps", "mnm2", "mp3", "mp4", "mp5", "mp6",
           "mn3", "mn4", "mn5", "mn6", "mpo", "mno")
LIMIT_MV = 50
SUMMARY = re.compile(r"^margins (?P<where>\S+)( [^:]*)?: (?P<figures>.+?)(?: and (?P<more>\d+) more)?$")
SUMMARY_ITEM = re.compile(r"^(\w+)=(\S+)$")
PRINTED = re.compile(r"^(\w+) = (\S+)$")
ERROR = re.compile(r"^Error\b.*$", re.MULTILINE)

# signoff rounds the summary line to five significant digits
AGREEMENT = 1e-4


class MarginError(ValueError):
    pass


def names():
    """Every figure that the margins bench must print."""
    return [f"{device}_{unit}" for device in DEVICES for unit in ("mv", "cm")] + ["least_mv"]


def number(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise MarginError(f"{path}: {name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise MarginError(f"{path}: {name} = {text} is not finite")
    return value


def read_run(path):
    """The corner and the least margin (mV) and its common mode (V) of each device, from one run log.

    A run log is the output of signoff sim followed by the run's ngspice log. signoff shows only
    the first figures on its summary line, so every figure is read from the ngspice log and the
    summary line must agree with it.
    """
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path} is missing")
    text = path.read_text()
    lines = text.splitlines()

    summaries = [match for match in map(SUMMARY.match, lines) if match]
    if len(summaries) != 1:
        raise MarginError(f"{path}: expected one line of margins figures from signoff sim, found {len(summaries)}")
    summary = summaries[0]
    errors = ERROR.findall(text)
    if errors:
        raise MarginError(f"{path}: the bench stopped, {errors[0]}")

    # ngspice log
    printed = {}
    for match in map(PRINTED.match, lines):
        if not match:
            continue
        if match[1] in printed:
            raise MarginError(f"{path}: {match[1]} is printed twice")
        printed[match[1]] = number(path, match[1], match[2])
    if not printed:
        raise MarginError(f"{path}: holds no ngspice log after the summary line")
    missing = [name for name in names() if name not in printed]
    if missing:
        raise MarginError(f"{path}: no {', '.join(missing)}")

    # summary line against the log
    shown = summary["figures"].split(", ")
    for item in shown:
        pair = SUMMARY_ITEM.match(item.strip())
        if not pair:
            raise MarginError(f"{path}: cannot read '{item}'")
        value = number(path, pair[1], pair[2])
        if pair[1] not in printed or not math.isclose(value, printed[pair[1]], rel_tol=AGREEMENT, abs_tol=1e-12):
            raise MarginError(f"{path}: {pair[1]} = {pair[2]} on the summary line is not in the ngspice log "
                              f"that follows it")
    if len(shown) + int(summary["more"] or 0) != len(printed):
        raise MarginError(f"{path}: the summary line counts {len(shown) + int(summary['more'] or 0)} figures "
                          f"and the ngspice log holds {len(printed)}")

    margins = {device: (printed[f"{device}_mv"], printed[f"{device}_cm"]) for device in DEVICES}
    least = min(mv for mv, _ in margins.values())
    if not math.isclose(printed["least_mv"], least, rel_tol=1e-9, abs_tol=1e-9):
        raise MarginError(f"{path}: least_mv = {printed['least_mv']:g} is not the least device margin ({least:g})")
    return summary["where"], margins


def check_corners(runs, corners):
    """Every corner of the limits file once, with each common mode inside its supply."""
    where = [corner for corner, _ in runs]
    twice = sorted({corner for corner in where if where.count(corner) > 1})
    if twice:
        raise MarginError(f"{', '.join(twice)} is given twice")
    if corners is None:
        return
    missing = [name for name in corners if name not in where]
    unknown = [name for name in where if name not in corners]
    if missing:
        raise MarginError(f"no run at {', '.join(missing)}")
    if unknown:
        raise MarginError(f"{', '.join(unknown)} is no corner of the limits")
    for corner, margins in runs:
        for device, (_, cm) in margins.items():
            if not 0 <= cm <= corners[corner] * (1 + 1e-9):
                raise MarginError(f"{corner}: {device}_cm = {cm:g} lies outside 0 to {corners[corner]:g} V")


def leasts(runs):
    """Each device's least margin over the corners, as (mV, corner, cm)."""
    found = {}
    for corner, margins in runs:
        for device, (mv, cm) in margins.items():
            if device not in found or mv < found[device][0]:
                found[device] = (mv, corner, cm)
    return found


def report(runs, least, netlist):
    worst = min(DEVICES, key=lambda device: least[device][0])
    mv, corner, cm = least[worst]
    short = [device for device in DEVICES if least[device][0] < LIMIT_MV]
    lines = ["# Saturation margins", "",
             f"The margins bench sweeps the input common mode of the follower from 0 to the supply, "
             f"with the output held at mid-supply, and reads VDS - VDSAT of every device in the signal path "
             f"(VSD - |VDSAT| for PMOS) at each operating point. A pair device, the switch MPS and the mirror "
             f"output MNM2 count only while their pair carries at least a tenth of the tail current. "
             f"Every device must keep {LIMIT_MV} mV at every corner. Simulated by signoff sim on the {netlist}. "
             f"Written by python -m jurna.check.margins.", ""]
    if short:
        lines.append(f"FAIL: {', '.join(device.upper() for device in short)} "
                     f"{'falls' if len(short) == 1 else 'fall'} under {LIMIT_MV} mV.")
    else:
        lines.append(f"PASS: every device keeps {LIMIT_MV} mV.")
    lines += ["", f"The least margin is {mv:.1f} mV, {worst.upper()} at {corner} with the common mode at {cm:g} V.",
              "", "| Device | Least (mV) | Corner | Common mode (V) |", "|---|---|---|---|"]
    for device in DEVICES:
        mv, corner, cm = least[device]
        lines.append(f"| {device.upper()} | {mv:.1f} | {corner} | {cm:g} |")

    lines += ["", "## Each corner", "", "Least margin in mV over the sweep.", "",
              "| Device | " + " | ".join(corner for corner, _ in runs) + " |",
              "|---|" + "---|" * len(runs)]
    for device in DEVICES:
        lines.append(f"| {device.upper()} | " + " | ".join(f"{margins[device][0]:.1f}" for _, margins in runs) + " |")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurna.check.margins")
    parser.add_argument("runs", nargs="+", help="signoff sim output of the margins bench with its ngspice log, "
                                                "one per corner")
    parser.add_argument("--out", required=True)
    parser.add_argument("--limits", help="needs a run at each of its corners")
    parser.add_argument("--netlist", default="schematic (the block is not laid out yet)")
    parser.add_argument("--pending", default="signoff/pending", help="listed misses, bench:margins_DEVICE")
    args = parser.parse_args(argv)
    try:
        corners = None
        if args.limits:
            corners = {corner.name: corner.vdd for corner in load_limits(args.limits).corners}
        runs = [read_run(path) for path in args.runs]
        check_corners(runs, corners)
    except (MarginError, SpecError, OSError) as error:
        print(f"margins check: FAIL, {error}", file=sys.stderr)
        return 1

    least = leasts(runs)
    text = report(runs, least, args.netlist)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    short = [device for device in DEVICES if least[device][0] < LIMIT_MV]
    try:
        listed = listed_rows(args.pending)
    except MarginError as error:
        print(f"margins check: FAIL, {error}", file=sys.stderr)
        return 1
    unlisted = []
    for device in short:
        mv, corner, cm = least[device]
        words = (f"{device.upper()} keeps {mv:.1f} mV at {corner} with the common mode at {cm:g} V, "
                 f"under {LIMIT_MV} mV")
        if pending_key(device) in listed:
            print(f"margins check: listed miss {pending_key(device)}: {words}")
        else:
            unlisted.append(device)
            print(f"margins check: FAIL, {words}, and {pending_key(device)} is not a row of {args.pending}",
                  file=sys.stderr)
    for key in sorted(listed):
        device = key[len(PENDING_PREFIX):]
        if device not in DEVICES:
            unlisted.append(key)
            print(f"margins check: FAIL, the row {key} names no device of the check", file=sys.stderr)
        elif device not in short:
            print(f"margins check: met, {key} is listed but {device.upper()} now keeps {least[device][0]:.1f} mV; "
                  "the row can go")
    return 1 if unlisted else 0


PENDING_PREFIX = "bench:margins_"


def pending_key(device):
    return f"{PENDING_PREFIX}{device}"


def listed_rows(path):
    """The margins rows of the pending list. A missing list fails."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"the pending list {path} is missing")
    return {line.split()[0] for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#") and line.split()[0].startswith(PENDING_PREFIX)}


if __name__ == "__main__":
    sys.exit(main())
