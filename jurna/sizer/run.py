import math

from ..layout.groups import ONE_TO_ONE
from .design import CAP_SIDE_UM, check_matches, size
from .devices import SizingError
from .predict import STATES, CornerModel, supply_current

GBW_MARGIN = 1.25                    # on the GBW limit at the slowest corner: the 15% bar of the prediction check and the unmodelled hand-over dip
MILLER_PATHS = (("CM1", "tn2"), ("CM2", "bn2"))


GATE_PATHS = (("CG1", "xp"), ("CG2", "yn"))
GATE_CAP_SIDE_UM = 11.0              # about 0.25 pF from the output to each output gate


def miller_capacitors(count):
    """The cascode Miller paths, and a small capacitor from the output to
    each output gate. Without the latter the loop gain of a follower that
    sources a few hundred microamperes peaks near 0 dB at 30 to 40 MHz at
    fs_hot, and the follower falls into a limit cycle after a step."""
    cascode = [{"name": name, "top": "OUT", "bottom": node, "w_um": CAP_SIDE_UM, "l_um": CAP_SIDE_UM, "count": count}
               for name, node in MILLER_PATHS]
    gate = [{"name": name, "top": "OUT", "bottom": node, "w_um": GATE_CAP_SIDE_UM, "l_um": GATE_CAP_SIDE_UM,
             "count": 1} for name, node in GATE_PATHS]
    return cascode + gate


def gate_capacitance(passives, corner_name, design):
    """The output-to-gate capacitance of one output device, the mean of the
    two gate paths."""
    return sum(_capacitance(passives, corner_name, design, name) for name, _ in GATE_PATHS) / len(GATE_PATHS)


def capacitance(passives, corner_name, design):
    """Total Miller capacitance at a capacitor corner."""
    return sum(_capacitance(passives, corner_name, design, name) for name, _ in MILLER_PATHS)


def _capacitance(passives, corner_name, design, name):
    found = [capacitor for capacitor in design.capacitors if capacitor["name"] == name]
    if len(found) != 1:
        raise SizingError(f"the design holds {len(found)} capacitors named {name}")
    capacitor = found[0]
    return capacitor["count"] * passives.capacitance(corner_name, capacitor["w_um"], capacitor["l_um"])


def predict_all(design, tables, passives, limits, names=None):
    """Figures of every corner and switch state with the design's sizes, or
    of the named corners only."""
    results = {}
    for corner in limits.corners:
        if names is not None and corner.name not in names:
            continue
        model = CornerModel(design, tables[corner.process], passives, corner,
                            capacitance(passives, corner.cap, design), gate_capacitance(passives, corner.cap, design))
        states = {state: model.figures(state) for state in STATES}
        results[corner.name] = {
            "model": model,
            "states": states,
            "unit_ua": model.unit_p * 1e6,
            "gain_db": min(figure["gain_db"] for figure in states.values()),
            "gbw_mhz": min(figure["gbw_hz"] for figure in states.values()) / 1e6,
            "pm_deg": min(figure["pm_deg"] for figure in states.values()),
            "noise_1k_nv": max(math.sqrt(figure["noise"]["total"][1e3]) for figure in states.values()) * 1e9,
            "noise_100k_nv": max(math.sqrt(figure["noise"]["total"][1e5]) for figure in states.values()) * 1e9,
            "iq_ua": {state: supply_current(model, state) * 1e6 for state in ("p_only", "n_only")},
            "stacks": model.stacks(),
            "off_grid": model.off_grid,
        }
        results[corner.name]["iq_max_ua"] = max(results[corner.name]["iq_ua"].values())
    return results


def choose_miller(design, tables, passives, limits):
    """Whole unit capacitors per path so that the lowest predicted GBW over
    every corner and common mode meets the limit with GBW_MARGIN."""
    target = GBW_MARGIN * limits.bound("gbw", "min") * 1e6
    count = 4
    for _ in range(12):
        design.capacitor["count"] = count
        design.capacitors = miller_capacitors(count)
        lowest = min(result["gbw_mhz"] for result in predict_all(design, tables, passives, limits).values()) * 1e6
        better = max(1, math.floor(count * lowest / target))
        if better == count:
            break
        count = better
    return count


# ROWS THAT THE SIZER PREDICTS
ROWS = {
    "gain": ("gain_db", "min"),
    "gbw": ("gbw_mhz", "min"),
    "pm": ("pm_deg", "min"),
    "noise_100k": ("noise_100k_nv", "max"),
    "iq": ("iq_max_ua", "max"),
}


def worst(results, key, side):
    """The corner with the lowest (min rows) or highest (max rows) figure."""
    pick = min if side == "min" else max
    name = pick(results, key=lambda corner: results[corner][key])
    return name, results[name][key]


def misses(results, limits):
    """Rows whose worst corner misses its limit: (row, corner, figure, limit)."""
    found = []
    for row, (key, side) in ROWS.items():
        bound = limits.bound(row, side)
        corner, value = worst(results, key, side)
        failed = value < bound if side == "min" else value > bound
        if failed:
            found.append((row, corner, value, bound))
    return found


def stack_misses(results, spare):
    return [(corner, name, value) for corner, result in results.items()
            for name, value in result["stacks"].items() if value < spare]


def run_sizer(tables, passives, limits, vdd):
    design = size(tables, passives, {"vdd": vdd}, limits.corners)
    check_matches(design, ONE_TO_ONE)
    choose_miller(design, tables, passives, limits)
    results = predict_all(design, tables, passives, limits)
    return design, results


def check(results, limits, spare):
    """Raises when the prediction misses a row or a stack lacks its spare,
    naming every such row with its worst corner and figure."""
    found = [f"row {row}: best figure {value:.4g} at {corner} against the limit {bound:g}"
             for row, corner, value, bound in misses(results, limits)]
    found += [f"stack budget: {name} leaves {value * 1e3:.0f} mV at {corner}, under {spare * 1e3:.0f} mV"
              for corner, name, value in stack_misses(results, spare)]
    if found:
        raise SizingError("; ".join(found))
