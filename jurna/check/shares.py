import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..sizer.netlist import PAIR_DEVICES

LABELS = ("1k", "100k")
SHARE_FLOOR = 0.05                   # of the total noise power, below which a device is not compared
SUM_DB = 0.5                         # the elements' shares against the simulated total
TOTALS = {"cm_v": None, "vn_1k_nv": "1k", "vn_100k_nv": "100k"}
ELEMENT = re.compile(r"vn_(1k|100k)_nv_([a-z0-9_]+) = (\S+)")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
BENCH_PREFIX = "bench_"


class SharesError(ValueError):
    pass


@dataclass
class Simulated:
    common_mode: float
    totals: dict                     # label -> nV/rtHz
    shares: dict                     # (label, element) -> nV/rtHz at the input
    source: str


def _value(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SharesError(f"{what} is garbled: {text!r} is not a number") from None
    if not (math.isfinite(value) and value >= 0):
        raise SharesError(f"{what} is garbled: {text!r} is not a finite number of at least 0")
    return value


def device_name(element):
    """The sizing's name of an element that the bench names by its
    instance path: pair_n_a is the first device of pair_n, mp3 is MP3."""
    if element.startswith(BENCH_PREFIX):
        return element
    for cell, devices in PAIR_DEVICES.items():
        for letter, device in zip("ab", devices):
            if element == f"{cell}_{letter}":
                return device
    return element.upper()


def read_simulated(folder):
    """The noise_shares bench's run at one corner: the deck's own figures
    from run.log and each element's share from the post script's log."""
    folder = Path(folder)
    run_log, post_log = folder / "run.log", folder / "post.log"
    for path in (run_log, post_log):
        if not path.is_file():
            raise SharesError(f"the noise_shares output {path} is missing")

    printed = {}
    for line in run_log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match and match[1] in TOTALS:
            if match[1] in printed:
                raise SharesError(f"{run_log} prints {match[1]} more than once")
            printed[match[1]] = _value(match[2], f"{match[1]} in {run_log}")
    missing = [name for name in TOTALS if name not in printed]
    if missing:
        raise SharesError(f"{run_log} prints no {', '.join(missing)}")
    totals = {label: printed[name] for name, label in TOTALS.items() if label}
    if not all(value > 0 for value in totals.values()):
        raise SharesError(f"{run_log} gives a total noise of 0")

    shares = {}
    for line in post_log.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = ELEMENT.fullmatch(line.strip())
        if not match:
            raise SharesError(f"{post_log}: unreadable line {line.strip()!r}")
        label, element = match[1], device_name(match[2])
        if (label, element) in shares:
            raise SharesError(f"{post_log} gives the share of {element} at {label} more than once")
        shares[label, element] = _value(match[3], f"the share of {element} at {label} in {post_log}")
    for label in LABELS:
        if not any(key[0] == label for key in shares):
            raise SharesError(f"{post_log} gives no share at {label}")
    return Simulated(printed["cm_v"], totals, shares, str(folder))


def check_sum(simulated):
    """The elements' shares, added as powers, must give the deck's total."""
    for label in LABELS:
        power = sum(value ** 2 for (where, _), value in simulated.shares.items() if where == label)
        error = 10 * math.log10(power / simulated.totals[label] ** 2) if power > 0 else -math.inf
        if not abs(error) <= SUM_DB:
            raise SharesError(f"the shares of {simulated.source} at {label} add up to {math.sqrt(power):.4g} "
                              f"nV/rtHz, {error:+.2f} dB from the simulated total of "
                              f"{simulated.totals[label]:.4g} nV/rtHz, past {SUM_DB:g} dB")


def carried(value, total):
    """Whether a share carries at least SHARE_FLOOR of the total power, at
    the check's resolution."""
    return round((value / total) ** 2 / 1e-9) >= round(SHARE_FLOOR / 1e-9)


def pairs(predicted_shares, predicted_totals, simulated):
    """(label, device, predicted, simulated) for every device that carries
    at least SHARE_FLOOR in either list, and the devices found in one list
    only, as (label, device, which list holds it, its share of that list)."""
    compared, alone = [], []
    for label in LABELS:
        names = sorted({device for where, device in predicted_shares if where == label}
                       | {device for where, device in simulated.shares if where == label})
        for device in names:
            model = predicted_shares.get((label, device))
            measured = simulated.shares.get((label, device))
            heavy_model = model is not None and carried(model, predicted_totals[label])
            heavy_measured = measured is not None and carried(measured, simulated.totals[label])
            if not (heavy_model or heavy_measured):
                continue
            if model is None:
                alone.append((label, device, "simulation", (measured / simulated.totals[label]) ** 2))
            elif measured is None:
                alone.append((label, device, "prediction", (model / predicted_totals[label]) ** 2))
            else:
                compared.append((label, device, model, measured))
    return compared, alone
