import math
from dataclasses import dataclass

from ..characterise.lookup import LookupRangeError

FINGER_W_UM = 2.0
N_LVT = "nfet_01v8_lvt"
P_LVT = "pfet_01v8_lvt"
N_STD = "nfet_01v8"
P_STD = "pfet_01v8"
NATIVE = "nfet_03v3_nvt"


class SizingError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    l_um: float
    fingers: int
    role: str

    @property
    def pmos(self):
        return self.model.startswith("pfet")

    @property
    def w_um(self):
        return FINGER_W_UM * self.fingers


GRID_VDS = (0.1, 1.2)
GRID_VSB = (0.0, 1.2)


def clamp_vds(value):
    """The tables hold VDS from 0.1 to 1.2 V. A device outside is predicted
    at the nearest end, and operating_point marks the point off the grid."""
    return min(max(value, GRID_VDS[0]), GRID_VDS[1])


def off_grid(vds, vsb):
    """What of a bias lies outside the tables, for the sizing report."""
    found = []
    if not GRID_VDS[0] <= vds <= GRID_VDS[1]:
        found.append(f"VDS {vds:.3f} V")
    if not GRID_VSB[0] <= vsb <= GRID_VSB[1]:
        found.append(f"VSB {vsb:.3f} V")
    return found


def table_device(device):
    """The device of the tables that a device is looked up in."""
    return device.model


def _predict(table, device, density, vds, vsb, temp):
    """The prediction lookup, with gds taken on a log scale between the
    two tabled VDS values around vds. Near saturation gds falls by a
    factor of several between grid points, and a linear blend of the two
    reads it several times high."""
    vds = clamp_vds(vds)
    model = table_device(device)
    grid = table.axes(model)["vds"]
    point = table.predict(model, device.l_um, vds, vsb, temp, density)
    below = max((value for value in grid if value <= vds + 1e-9), default=None)
    above = min((value for value in grid if value >= vds - 1e-9), default=None)
    if below is None or above is None or above - below < 1e-9:
        return point
    low = table.predict(model, device.l_um, below, vsb, temp, density)
    high = table.predict(model, device.l_um, above, vsb, temp, density)
    fraction = (vds - below) / (above - below)
    point["gds_w"] = math.exp((1 - fraction) * math.log(low["gds_w"]) + fraction * math.log(high["gds_w"]))
    point["gm_gds"] = point["gm_w"] / point["gds_w"]
    return point


def operating_point(table, device, current, vds, vsb, temp):
    """Small-signal values of a device at a drain current (A), from the
    prediction lookup by current density. A VDS or VSB outside the tables is
    taken at the nearest end and listed under off_grid."""
    density = current / device.w_um
    try:
        point = _predict(table, device, density, vds, min(max(vsb, GRID_VSB[0]), GRID_VSB[1]), temp)
    except LookupRangeError as error:
        raise SizingError(f"{device.name} ({device.model}, L = {device.l_um:g} um, {device.fingers} fingers) "
                          f"at {current * 1e6:.3g} uA: {error}") from None
    width = device.w_um
    return {
        "id": current, "vds": vds, "vsb": vsb, "vgs": point["vgs"], "gm_id": point["gm_id"],
        "gm": point["gm_w"] * width, "gds": point["gds_w"] * width, "gmb": point["gmb_w"] * width,
        "cgg": point["cgg_w"] * width, "cgd": point["cgd_w"] * width, "cdd": point["cdd_w"] * width,
        "vdsat": point["vdsat"],
        "gamma": point["gamma"], "fco": point["fco"], "ef": point["ef"], "sid": point["sid_w"] * width,
        "gm_gds": point["gm_gds"], "off_grid": off_grid(vds, vsb),
    }


# BIAS CORE

def diode_point(table, device, current, vsb, temp):
    """A diode-connected device, its VDS equal to its VGS."""
    point = operating_point(table, device, current, 0.6, vsb, temp)
    for _ in range(3):
        point = operating_point(table, device, current, point["vgs"], vsb, temp)
    return point


def core_branches(table, devices, pmos_current, resistance, vdd, temp):
    """The constant-gm core with pmos_current in MB3, MB2 and R. Returns
    the current of the other branch (MB4 into the MB1 diode) and the loop's
    residual, VGS1 - VGS2 - I R, which is zero at the solution.

    MB4 mirrors MB3 at a different VDS, so the two branches differ by the
    devices' output conductance. MB4's current follows from the VSG that
    MB3 sets, through the local gm/ID at MB4's own VDS."""
    mb1, mb2, mb3, mb4 = (devices[name] for name in ("MB1", "MB2", "MB3", "MB4"))
    vsg3 = diode_point(table, mb3, pmos_current, 0.0, temp)["vgs"]
    nmos_current = pmos_current
    for _ in range(3):
        vgs1 = diode_point(table, mb1, nmos_current, 0.0, temp)["vgs"]
        mirror = operating_point(table, mb4, pmos_current, vdd - vgs1, 0.0, temp)
        nmos_current = pmos_current * math.exp(mirror["gm_id"] * (vsg3 - mirror["vgs"]))
    vgs1 = diode_point(table, mb1, nmos_current, 0.0, temp)["vgs"]
    drop = pmos_current * resistance
    vgs2 = operating_point(table, mb2, pmos_current, vdd - vsg3 - drop, drop, temp)["vgs"]
    return nmos_current, vgs1 - vgs2 - drop


def core_currents(table, devices, resistance, vdd, temp, low=0.2e-6, high=4e-6):
    """(NMOS branch, PMOS branch) currents of the core at a corner."""
    if core_branches(table, devices, low, resistance, vdd, temp)[1] < 0 or \
            core_branches(table, devices, high, resistance, vdd, temp)[1] > 0:
        raise SizingError(f"the bias core has no solution between {low * 1e6:g} and {high * 1e6:g} uA")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if core_branches(table, devices, middle, resistance, vdd, temp)[1] > 0:
            low = middle
        else:
            high = middle
    pmos_current = math.sqrt(low * high)
    return core_branches(table, devices, pmos_current, resistance, vdd, temp)[0], pmos_current


def core_resistance(table, devices, current, vdd, temp):
    """R that puts current in the core's PMOS branch at tt."""
    resistance = 50e3
    for _ in range(40):
        nmos_current, residual = core_branches(table, devices, current, resistance, vdd, temp)
        updated = resistance + residual / current
        if abs(updated - resistance) < 1.0:
            break
        resistance = updated
    if not 1e3 < resistance < 1e6:
        raise SizingError(f"the bias core needs R = {resistance:.3g} Ohm for {current * 1e6:g} uA")
    return resistance
