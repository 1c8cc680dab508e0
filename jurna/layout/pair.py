from dataclasses import dataclass

from .layers import GRID
from .group import FINGER_W_UM, DeviceSpec, GroupError, GroupSpec, build_group, group_cell, write_cells
from .group import schematic as group_schematic

PORTS = ["INP", "INN", "DP", "DN", "TAIL"]


class PairError(GroupError):
    pass


@dataclass
class PairSpec:
    name: str
    device: str
    l_um: float
    fingers: int                    # per side
    body: str
    w_um: float = FINGER_W_UM
    kit: str = "sky130"


def check_spec(spec):
    if spec.device not in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        raise PairError(f"{spec.name}: the pair generator draws nfet_01v8_lvt or "
                        f"pfet_01v8_lvt, not {spec.device}")
    if spec.w_um != FINGER_W_UM:
        raise PairError(f"{spec.name}: fingers are drawn at the tabled width of "
                        f"{FINGER_W_UM} um, not {spec.w_um} um")
    l_nm = spec.l_um * 1000
    if abs(l_nm - GRID * round(l_nm / GRID)) > 1e-6:
        raise PairError(f"{spec.name}: L = {spec.l_um} um is off the {GRID} nm grid")
    if isinstance(spec.fingers, bool) or not isinstance(spec.fingers, int) or spec.fingers < 2 or spec.fingers % 2:
        raise PairError(f"{spec.name}: {spec.fingers} fingers a side cannot share a centroid; "
                        "give an even count")


def group_spec(spec):
    """The pair as a group of two matched devices, XA on INP and XB on INN
    in its schematic."""
    check_spec(spec)
    devices = [DeviceSpec("A", spec.device, spec.l_um, spec.fingers, "DP", "INP", "TAIL", spec.body),
               DeviceSpec("B", spec.device, spec.l_um, spec.fingers, "DN", "INN", "TAIL", spec.body)]
    return GroupSpec(spec.name, devices, [["A", "B"]], PORTS + [spec.body], spec.kit)


def build_pair(spec):
    return build_group(group_spec(spec))


def schematic(spec):
    return group_schematic(group_spec(spec), "jurna.layout.pair")


def pair_cell(spec):
    return group_cell(group_spec(spec), "jurna.layout.pair")


def write_pair(spec, gds_dir, spice_dir):
    return write_cells([pair_cell(spec)], gds_dir, spice_dir)[0]
