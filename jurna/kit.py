import os
import re
from functools import lru_cache
from pathlib import Path

KITS = {"sky130": "sky130A"}
MODEL_FILE = "libs.tech/combined/continuous/models_fet.spice"


class KitError(ValueError):
    pass


def kit_root(kit="sky130"):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}': known kits are {', '.join(sorted(KITS))}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    root = Path(pdk_root) / KITS[kit]
    if not root.is_dir():
        raise KitError(f"kit '{kit}' is not installed at {root}")
    return root


@lru_cache(maxsize=None)
def _model_text(path):
    return Path(path).read_text()


def length_bins(device, w_um, kit="sky130"):
    """L ranges (um) of the kit's model bins that hold a finger of width w_um."""
    path = kit_root(kit) / MODEL_FILE
    if not path.is_file():
        raise KitError(f"model file {path} is missing")
    text = _model_text(str(path))
    name = f"sky130_fd_pr__{device}"
    start = re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.M)
    if not start:
        raise KitError(f"device '{device}' has no model in {path}")
    end = text.index(".ends", start.end())
    block = text[start.end():end]

    # Bins are [lmin, lmax) by [wmin, wmax) in metres, as ngspice selects them
    bins = set()
    for match in re.finditer(
            r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s*\n?\+?\s*wmax\s*=\s*(\S+)",
            block):
        lmin, lmax, wmin, wmax = (float(v) * 1e6 for v in match.groups())
        if wmin - 1e-9 <= w_um < wmax - 1e-9:
            bins.add((round(lmin, 4), round(lmax, 4)))
    if not bins:
        raise KitError(f"{device} has no model bin for W = {w_um} um")
    return _merge(sorted(bins))


def _merge(bins):
    merged = []
    for low, high in bins:
        if merged and low <= merged[-1][1] + 1e-9:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def check_length(device, l_um, w_um, kit="sky130"):
    ranges = length_bins(device, w_um, kit)
    for low, high in ranges:
        if low - 1e-9 <= l_um < high - 1e-9:
            return
    spans = ", ".join(f"{low:g} to {high:g} um" for low, high in ranges)
    raise KitError(f"{device} has no model at L = {l_um:g} um and W = {w_um:g} um: "
                   f"the kit's bins cover L from {spans}")
