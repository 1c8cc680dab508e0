from pathlib import Path

from ..layout.group import GroupError, junction_text
from ..layout.groups import ONE_TO_ONE, block_junctions
from ..layout.resistor import resistor_spec, segment_lines
from .design import check_matches, design_data
from .devices import FINGER_W_UM, SizingError

PORTS = "VDD VSS INP INN OUT"
PAIR_DEVICES = {"pair_n": ("MN1", "MN2"), "pair_p": ("MP1", "MP2")}


def device_line(device, junction):
    return (f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} "
            f"sky130_fd_pr__{device.model} W={FINGER_W_UM:g} L={device.l_um:g} mult={device.fingers} "
            f"m={device.fingers} {junction_text(junction)}")


def junctions(design):
    """AD, AS, PD and PS of every finger from the row generator's plan, so
    that the schematic carries the junction capacitance of the layout."""
    check_matches(design, ONE_TO_ONE)
    try:
        return block_junctions(design_data(design)["devices"])
    except GroupError as error:
        raise SizingError(f"junction areas: {error}") from None


def pair_cells(design):
    """The two input pairs as the pair generator draws them."""
    cells = {}
    for cell, (first, second) in PAIR_DEVICES.items():
        a, b = design[first], design[second]
        cells[cell] = {"device": a.model, "l_um": a.l_um, "fingers": a.fingers, "body": "VSS" if cell == "pair_n"
                       else "BODY"}
        if (a.model, a.l_um, a.fingers) != (b.model, b.l_um, b.fingers):
            raise ValueError(f"{cell}: its two sides differ")
    return cells


def amplifier_lines(design, title):
    """The r2r_opamp subcircuit: kit devices only, the pairs as their cells."""
    lines = [f"* {title}", f".subckt r2r_opamp {PORTS}"]
    paired = {name for names in PAIR_DEVICES.values() for name in names}
    areas = junctions(design)
    n1, p1 = design["MN1"], design["MP1"]
    # pair ports: INP INN DP DN TAIL body
    lines.append(f"Xpair_n INP INN {n1.drain} {design['MN2'].drain} {n1.source} VSS pair_n")
    lines.append(f"Xpair_p INP INN {p1.drain} {design['MP2'].drain} {p1.source} {p1.body} pair_p")
    for device in design.devices.values():
        if device.name not in paired:
            lines.append(device_line(device, areas[device.name]))
    try:
        lines += segment_lines(resistor_spec(design.resistor))
    except GroupError as error:
        raise SizingError(str(error)) from None
    # The summing node comes first because LVS reads the first terminal as the top plate (capm), which the
    # Miller array puts on the summing node. The kit's model is symmetric, so the simulation does not change.
    for capacitor in design.capacitors:
        lines.append(f"X{capacitor['name']} {capacitor['bottom']} {capacitor['top']} sky130_fd_pr__cap_mim_m3_1 "
                     f"W={capacitor['w_um']:g} L={capacitor['l_um']:g} m={capacitor['count']}")
    lines.append(".ends r2r_opamp")
    return lines


def write_netlist(design, path, title):
    """The amplifier alone. Its pair cells are written by the pair generator
    from the same sizing.json, into the same folder."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = amplifier_lines(design, title)
    temporary = path.with_name(f".{path.name}.tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)
    return path
