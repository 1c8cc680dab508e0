import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Lengths (um) of the tables. pfet_01v8_lvt has no model below 0.35 um and
# nfet_03v3_nvt none above 0.9 um.
LENGTHS = {
    "nfet_01v8_lvt": (0.15, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0, 4.0, 8.0),
    "nfet_01v8": (0.15, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0),
    "pfet_01v8": (0.15, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0),
    "nfet_03v3_nvt": (0.5, 0.6, 0.8),
}
VSB = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)
VDS = (0.1, 0.2, 0.3, 0.45, 0.6, 0.75, 0.9, 1.2)
VGS_STEP = 0.01
NOISE_STEP = 0.025
VGS_MAX = 1.5
VGS_MIN = {"nfet_03v3_nvt": -0.6}
VGS_MIN_DEFAULT = -0.4
NOISE_FREQUENCIES = (1e3, 1e4)       # a decade apart, both read from every instance

# Diffusion of one finger in a row of shared strips: half a 0.32 um strip on each
# side, as the row generator draws it
STRIP_UM = 0.32

# Passives
RESISTOR = {"device": "res_high_po", "w_um": 1.0, "l_um": 20.0}
CAPACITOR = {"device": "cap_mim_m3_1", "w_um": 10.0, "l_um": 10.0}

# Width check: the architecture's bias points for the wide devices, which sit
# in the corner processes beside the table's instances
WIDTH_VSB = (0.0, 0.2)
WIDTH_VDS = 0.6
WIDTH_TEMP = 27


class GridError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    device: str
    l_um: float
    vsb: float
    vds: float | None       # None where the drain rail steps VDS
    w_um: float
    fingers: int = 1
    role: str = "table"

    @property
    def pmos(self):
        return self.device.startswith("pfet")


@dataclass(frozen=True)
class WidthCheck:
    """The locked figures of the width check."""
    w_um: float
    figures: tuple
    gm_id_range: tuple
    max_error_pct: float

    def variants(self, table_w_um):
        """Name and finger count of each wide variant: one finger of the full
        width, and fingers of the tabled width."""
        fingers = self.w_um / table_w_um
        if fingers < 2 or abs(fingers - round(fingers)) > 1e-9:
            raise GridError(f"the width check's W = {self.w_um:g} um is not a whole number (2 or more) "
                            f"of the tabled {table_w_um:g} um fingers")
        fingers = int(round(fingers))
        return {f"1x{self.w_um:g}um": 1, f"{fingers}x{table_w_um:g}um": fingers}


@dataclass
class Grid:
    kit: str
    models: str
    processes: list
    temperatures: list
    devices: list
    w_um: float
    bias_point: dict
    lengths: dict = field(default_factory=lambda: dict(LENGTHS))
    vsb: tuple = VSB
    vds: tuple = VDS
    width: WidthCheck | None = None

    def vgs_min(self, device):
        return VGS_MIN.get(device, VGS_MIN_DEFAULT)

    def sweep_min(self):
        return min(self.vgs_min(device) for device in self.devices)

    def vgs(self, step=VGS_STEP):
        count = int(round((VGS_MAX - self.sweep_min()) / step))
        return np.round(self.sweep_min() + step * np.arange(count + 1), 6)

    def noise_vgs(self):
        return self.vgs(NOISE_STEP)

    def instances(self):
        """One instance for every device, length and VSB. VDS is stepped on
        the drain rails, so an instance stands for a whole row of VDS."""
        found = []
        for device in self.devices:
            for l_um in self.lengths[device]:
                for vsb in self.vsb:
                    found.append(Instance(f"x{len(found)}", device, l_um, vsb, None, self.w_um))
        return found

    def width_instances(self):
        """The wide devices of the width check: every device and length at
        the check's VSB values, once for each variant. VDS is stepped on the
        drain rails as for the table's instances."""
        if self.width is None:
            return []
        found = []
        for variant, fingers in self.width.variants(self.w_um).items():
            for device in self.devices:
                for l_um in self.lengths[device]:
                    for vsb in WIDTH_VSB:
                        found.append(Instance(f"xw{len(found)}", device, l_um, vsb, None, self.width.w_um,
                                              fingers, role=variant))
        return found

    def describe(self):
        return {
            "devices": {device: list(self.lengths[device]) for device in self.devices},
            "vsb": list(self.vsb),
            "vds": list(self.vds),
            "vgs_step": VGS_STEP,
            "vgs_max": VGS_MAX,
            "vgs_min": {device: self.vgs_min(device) for device in self.devices},
            "noise_vgs_step": NOISE_STEP,
            "noise_frequencies": list(NOISE_FREQUENCIES),
            "temperatures": list(self.temperatures),
            "w_um": self.w_um,
        }


def describe_width(grid):
    """The width check's part of the grid, for the header of a width table."""
    return {
        "table_w_um": grid.w_um,
        "check_w_um": grid.width.w_um,
        "variants": grid.width.variants(grid.w_um),
        "devices": {device: list(grid.lengths[device]) for device in grid.devices},
        "vsb": list(WIDTH_VSB),
        "vds": WIDTH_VDS,
        "temp": WIDTH_TEMP,
    }


def load_grid(spec_path):
    path = Path(spec_path)
    try:
        spec = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise GridError(f"specification {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise GridError(f"specification {path} cannot be read: {error}") from None
    try:
        section = spec["characterisation"]
        grid = Grid(kit=spec.get("kit", "sky130"), models=section["models"],
                    processes=list(section["processes"]), temperatures=list(section["temperatures"]),
                    devices=list(section["devices"]), w_um=float(section["table_w_um"]),
                    bias_point=dict(section["bias_point"]))
    except KeyError as error:
        raise GridError(f"specification {path} has no {error.args[0]} in [characterisation]") from None
    if "width_check" in spec:
        section = spec["width_check"]
        try:
            low, high = (float(value) for value in section["gm_id_range"])
            grid.width = WidthCheck(w_um=float(section["check_w_um"]), figures=tuple(section["figures"]),
                                    gm_id_range=(low, high), max_error_pct=float(section["max_error_pct"]))
        except KeyError as error:
            raise GridError(f"specification {path} has no {error.args[0]} in [width_check]") from None
        except (TypeError, ValueError):
            raise GridError(f"specification {path} has a gm_id_range in [width_check] that is not two numbers") \
                from None
        grid.width.variants(grid.w_um)
    for device in grid.devices:
        if device not in LENGTHS:
            raise GridError(f"unknown device '{device}': the tables know {', '.join(LENGTHS)}")
    for name, value in grid.bias_point.items():
        axis = grid.vsb if name == "vsb" else grid.vds
        if not any(abs(value - point) < 1e-9 for point in axis):
            raise GridError(f"bias point {name} = {value} V is not on the grid")
    return grid
