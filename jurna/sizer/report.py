import json
import math
from pathlib import Path

from .design import design_data
from .netlist import pair_cells
from .predict import STATES
from .run import GATE_PATHS, ROWS, misses, stack_misses

STATE_NAMES = {"p_only": "0 V (P pair)", "handover": "hand-over (both)", "n_only": "1.5 V (N pair)"}


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def device_rows(design, results):
    tt = results["tt"]
    points = {}
    for state in ("p_only", "n_only"):
        for name, point in tt["states"][state]["points"].items():
            points.setdefault(name, point)
    points.update({name: point for name, point in tt["model"].points.items() if name not in points})
    rows = []
    for name, device in design.devices.items():
        point = points.get(name)
        if point is None:
            rows.append([name, device.model, f"{device.w_um:g}", f"{device.l_um:g}", device.fingers, device.role,
                         "-", "-", "-", "-", "-", "-"])
            continue
        rows.append([name, device.model, f"{device.w_um:g}", f"{device.l_um:g}", device.fingers, device.role,
                     f"{point['id'] * 1e6:.2f}", f"{point['gm_id']:.1f}", f"{point['gm'] * 1e6:.1f}",
                     f"{point['gm_gds']:.0f}", f"{point['vds']:.2f}", f"{point['vsb']:.2f}"])
    return rows


def summary(design, results, limits):
    """sizing.json: the sizes and the predictions at every corner."""
    corners = {}
    for name, result in results.items():
        corners[name] = {
            "unit_ua": result["unit_ua"],
            "gain_db": result["gain_db"], "gbw_mhz": result["gbw_mhz"], "pm_deg": result["pm_deg"],
            "noise_1k_nv": result["noise_1k_nv"], "noise_100k_nv": result["noise_100k_nv"],
            "iq_ua": result["iq_ua"], "iq_max_ua": result["iq_max_ua"],
            "stacks_v": result["stacks"],
            "off_grid": result["off_grid"],
            "states": {state: {"gain_db": figure["gain_db"], "gbw_mhz": figure["gbw_hz"] / 1e6,
                               "pm_deg": figure["pm_deg"], "gm_in_us": figure["gm_in"] * 1e6,
                               "noise_1k_nv": math.sqrt(figure["noise"]["total"][1e3]) * 1e9,
                               "noise_100k_nv": math.sqrt(figure["noise"]["total"][1e5]) * 1e9}
                       for state, figure in result["states"].items()},
        }
    return {**design_data(design), "pairs": pair_cells(design), "predictions": corners,
            "wiring_effect": dict(design.wiring_effect)}


def wiring_lines(design):
    if not design.wiring:
        return ["The sizing carries no wiring estimate."]
    lines = ["Each net between groups carries a met2 wire as long as the half-perimeter of the group centres "
             "that it joins in the floorplan. The loop model takes these on its nodes, and the Miller count and "
             "the predictions are made again with them once.", ""]
    lines += _table(["Net", "Wiring (fF)"], [[net, f"{value * 1e15:.2f}"] for net, value in
                                             sorted(design.wiring.items(), key=lambda item: -item[1])])
    if design.wiring_effect:
        lines += ["", "Lowest GBW and phase margin over the switch states, without and with the estimate:", ""]
        lines += _table(["Corner", "GBW without (MHz)", "GBW with (MHz)", "PM without (deg)", "PM with (deg)"],
                        [[corner, f"{effect['gbw_mhz'][0]:.3f}", f"{effect['gbw_mhz'][1]:.3f}",
                          f"{effect['pm_deg'][0]:.2f}", f"{effect['pm_deg'][1]:.2f}"]
                         for corner, effect in design.wiring_effect.items()])
    return lines


def gate_lines(gate, run):
    if gate is None:
        return ["The phase margin gate was not run (--no-pm-gate), so the margin was not simulated."]
    corners = gate["corners"]
    lines = [f"The loop model reads the phase margin high, and extraction will lower it further. The netlist of "
             f"the run {run} is therefore simulated on the schematic (cmsweep through signoff sim) at "
             f"{' and '.join(corners)}, with the output held at 0.2 V, at mid-supply and at 1.3 V, and the "
             "lowest margin of the three is taken. One Miller cell is added to each cascode path until the lowest "
             f"simulated margin is at least {gate['floor_deg']:g} deg. At most {gate['extra_cells']} cells are "
             "added. The predicted margin is the lowest over the switch states.", ""]
    header = ["Round", "Miller cells a path"]
    for corner in corners:
        header += [f"{corner} predicted (deg)", f"{corner} simulated (deg)"]
    rows = []
    for number, entry in enumerate(gate["rounds"]):
        row = [number, entry["count"]]
        for corner in corners:
            figures = entry["corners"][corner]
            simulated = figures["simulated_pm_deg"]
            row += [f"{figures['model_pm_deg']:.2f}", "-" if simulated is None else f"{simulated:.2f}"]
        rows.append(row)
    lines += _table(header, rows)
    if any("-" in row for row in rows):
        lines += ["", "A dash marks a corner whose simulation failed or was not reached."]
    if gate["passed"]:
        lines += ["", f"The netlist holds {gate['count']} Miller cells a path."]
    return lines


def write_report(path, design, results, limits, header, stopped=None, pm_gate=None):
    lines = ["# Sizing of r2r_opamp", "",
             f"Written by `make netlist` (jurna/sizer) in the run {header['run']}, from the tables "
             f"{', '.join(f'{process} {digest[:12]}' for process, digest in header['tables'].items())}.", ""]
    if stopped:
        lines += [f"**The sizer stopped: {stopped}. No netlist was written.**", ""]
    lines += ["## Devices at tt", "",
              "Currents, gm/ID, gm and gm/gds at tt and 27 C. The pairs and the summing stage are given at a "
              "common mode of 0 V, where the P pair runs, and the N pair at 1.5 V. A dash marks a device whose operating "
              "point is not predicted (the start-up devices, the bias diodes and the twin of a matched device).", ""]
    lines += _table(["Device", "Model", "W (um)", "L (um)", "Fingers", "Role", "ID (uA)", "gm/ID (S/A)",
                     "gm (uS)", "gm/gds", "VDS (V)", "VSB (V)"], device_rows(design, results))
    resistor = design.resistor
    gate_names = {name for name, _ in GATE_PATHS}
    cascode = [capacitor for capacitor in design.capacitors if capacitor["name"] not in gate_names]
    gate = [capacitor for capacitor in design.capacitors if capacitor["name"] in gate_names]
    lines += ["", f"The core resistor R1 is {resistor['segments']} straight segments of res_high_po in series, each "
              f"W = {resistor['w_um']:g} um and L = {resistor['l_um']:g} um with its own head "
              f"({resistor['ohms_tt'] / 1e3:.1f} kOhm together at tt). The Miller capacitors are "
              f"{len(cascode)} paths of {design.capacitor['count']} cap_mim_m3_1 cells of "
              f"{design.capacitor['w_um']:g} x {design.capacitor['l_um']:g} um to the cascode sources"
              + "".join(f", and {capacitor['name']} of {capacitor['w_um']:g} x {capacitor['l_um']:g} um to "
                        f"{capacitor['bottom']}" for capacitor in gate) + ".", ""]

    lines += ["## Predictions at every corner", ""]
    header_row = ["Corner", "Bias unit (uA)", "Gain (dB)", "GBW (MHz)", "PM (deg)", "Noise 1 kHz (nV/rtHz)",
                  "Noise 100 kHz (nV/rtHz)", "Iq P state (uA)", "Iq N state (uA)"]
    rows = []
    for name, result in results.items():
        rows.append([name, f"{result['unit_ua']:.2f}", f"{result['gain_db']:.1f}", f"{result['gbw_mhz']:.2f}",
                     f"{result['pm_deg']:.0f}", f"{result['noise_1k_nv']:.1f}", f"{result['noise_100k_nv']:.1f}",
                     f"{result['iq_ua']['p_only']:.0f}", f"{result['iq_ua']['n_only']:.0f}"])
    lines += _table(header_row, rows)
    limit_rows = []
    for row, (key, side) in ROWS.items():
        limit_rows.append([row, f"{side} {limits.bound(row, side):g}"])
    lines += ["", "Each figure is the worst over the common modes of 0 V, the switch's hand-over and 1.5 V. "
              "GBW is the 0 dB crossing of the loop model, not gm_in / (2 pi Cm).", ""]
    lines += _table(["Row", "Limit"], limit_rows)
    found = misses(results, limits)
    lines += ["", "Rows that the prediction misses:", ""]
    lines += [f"- {row}: {value:.4g} at {corner} against {bound:g}" for row, corner, value, bound in found] or ["- none"]

    lines += ["", "## Gain, GBW and phase margin over the common mode", ""]
    rows = []
    for name, result in results.items():
        for state in STATES:
            figure = result["states"][state]
            rows.append([name, STATE_NAMES[state], f"{figure['gm_in'] * 1e6:.0f}", f"{figure['gain_db']:.1f}",
                         f"{figure['gbw_hz'] / 1e6:.2f}", f"{figure['gain_hand_gbw'] / 1e6:.2f}",
                         f"{figure['pm_deg']:.0f}", f"{figure['output_ua']:.0f}"])
    lines += _table(["Corner", "Common mode", "gm_in (uS)", "Gain (dB)", "GBW (MHz)", "gm_in / (2 pi Cm) (MHz)",
                     "PM (deg)", "Output quiescent (uA)"], rows)

    lines += ["", "## Wiring estimate", ""] + wiring_lines(design)
    lines += ["", "## Phase margin on the schematic", ""] + gate_lines(pm_gate, header["run"])

    lines += ["", "## Stack budget", "",
              "Spare voltage of each stack at every corner. Every stack must keep 50 mV.", ""]
    names = list(next(iter(results.values()))["stacks"])
    rows = [[name] + [f"{results[corner]['stacks'][name] * 1e3:.0f}" for corner in results] for name in names]
    lines += _table(["Stack (mV)", *results], rows)
    short = stack_misses(results, 0.05)
    lines += [""] + ([f"- {name} at {corner}: {value * 1e3:.0f} mV" for corner, name, value in short]
                     or ["Every stack keeps 50 mV."])

    lines += ["", "## Operating points off the tables' grid", "",
              "Where a device's VDS or VSB lies outside the tables (VDS 0.1 to 1.2 V, VSB 0 to 1.2 V), its values "
              "are taken at the nearest end of the grid. These points carry that error.", ""]
    rows = [[corner, STATE_NAMES[state], name, ", ".join(what)]
            for corner, result in results.items() for state, devices in result["off_grid"].items()
            for name, what in devices.items()]
    lines += _table(["Corner", "Common mode", "Device", "Off the grid"], rows) if rows else ["None."]

    lines += ["", "## Noise shares at tt", "",
              "Input-referred share of each device, in the ef form "
              "4kT gamma / gm (1 + (fco / f)^ef) and in the letter's form 4kT gamma / gm (1 + fco / f).", ""]
    rows = []
    for state in ("p_only", "n_only"):
        noise = results["tt"]["states"][state]["noise"]
        for name, share in noise["shares"].items():
            rows.append([STATE_NAMES[state], name] +
                        [f"{math.sqrt(share[frequency][form]) * 1e9:.1f}" for frequency in (1e3, 1e5)
                         for form in ("ef_form", "letter_form")])
        rows.append([STATE_NAMES[state], "total"] +
                    [f"{math.sqrt(noise['total'][frequency]) * 1e9:.1f}" if form == "ef_form" else "-"
                     for frequency in (1e3, 1e5) for form in ("ef_form", "letter_form")])
    lines += _table(["Common mode", "Device", "1 kHz ef form", "1 kHz letter", "100 kHz ef form",
                     "100 kHz letter"], rows)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, default=float) + "\n")
    return path
