import itertools
import math

import numpy as np

from .tables import COLUMNS, TableError, read_table

CURVE = ["device", "l_um", "vsb", "vds", "temp"]
TOLERANCE = 1e-9                     # relative and absolute, for a query on a grid value

# Below about 1 pA/um the models return currents down to 1e-33 A, whose gm/ID
# is numerical noise, so the lookups start each curve above this density
MIN_ID_W = 1e-12                     # A/um

# Sampled on a curve, the per-width ones divided by the row's w_um
INTENSIVE = ["gm_id", "gm_gds", "ft", "gamma", "fco", "ef", "vth", "vdsat"]
PER_WIDTH = {"gm_w": "gm", "gds_w": "gds", "gmb_w": "gmb", "cgg_w": "cgg", "cgd_w": "cgd", "cdg_w": "cdg",
             "cdd_w": "cdd", "sid_w": "sid", "sfl_1k_w": "sfl_1k"}
SAMPLED = ["vgs", "id_w", *INTENSIVE, *PER_WIDTH]
QUANTITIES = SAMPLED + ["sid_gm"]

VGS = SAMPLED.index("vgs")
ID_W = SAMPLED.index("id_w")
GM_ID = SAMPLED.index("gm_id")


class LookupRangeError(ValueError):
    pass


def _close(value, point):
    return math.isclose(value, point, rel_tol=TOLERANCE, abs_tol=TOLERANCE)


def _crossings(values, target):
    """Every (index, fraction) where the piecewise-linear curve through
    values equals target."""
    difference = values - target
    sign = np.sign(difference)
    found = [(int(index), 0.0) for index in np.flatnonzero(sign == 0)]
    for index in np.flatnonzero(sign[:-1] * sign[1:] < 0):
        fraction = difference[index] / (difference[index] - difference[index + 1])
        found.append((int(index), float(fraction)))
    return sorted(found)


def _sample(values, index, fraction):
    """Every quantity at a point between two rows, linear in VGS.

    id_w is taken on a log scale, the scale on which predict inverts it, so
    that predict and design give back each other's VGS on a grid curve.
    """
    lower = values[index]
    if fraction == 0.0:
        return lower.copy()
    upper = values[index + 1]
    point = lower + fraction * (upper - lower)
    point[ID_W] = math.exp(math.log(lower[ID_W]) + fraction * (math.log(upper[ID_W]) - math.log(lower[ID_W])))
    return point


class CornerTable:
    """gm/ID lookups in the table of one process corner."""

    def __init__(self, frame, header=None):
        self.header = dict(header or {})
        self.process = self.header.get("process", "unnamed")
        self.rows = len(frame)
        missing = [column for column in COLUMNS if column not in frame.columns]
        if missing:
            raise TableError(f"the {self.process} table lacks the columns {', '.join(missing)}")

        # Curves as contiguous row ranges
        frame = frame.sort_values(CURVE + ["vgs"], kind="mergesort", ignore_index=True)
        repeated = frame.duplicated(CURVE + ["vgs"])
        if repeated.any():
            row = frame[repeated].iloc[0]
            raise TableError(f"{self._curve_name(tuple(row[CURVE]))} holds VGS = {row['vgs']:g} V more than once")
        width = frame["w_um"].to_numpy(dtype=float)
        columns = [frame[name].to_numpy(dtype=float) for name in ["vgs", "id_w", *INTENSIVE]]
        columns += [frame[name].to_numpy(dtype=float) / width for name in PER_WIDTH.values()]
        self._values = np.column_stack(columns)
        keys = frame[CURVE]
        starts = np.flatnonzero((keys != keys.shift()).any(axis=1).to_numpy())
        stops = np.append(starts[1:], len(frame))
        self._curves = {}
        self._conducting_parts = {}       # curve key -> its conducting rows, the sizer asks each curve often
        self._log_densities = {}          # curve key -> log of id_w over those rows
        self._predicted = {}              # query -> point, since the sizer repeats most of its queries
        for key, start, stop in zip(keys.iloc[starts].itertuples(index=False, name=None), starts, stops):
            key = (str(key[0]), *map(float, key[1:]))
            self._curves[key] = slice(int(start), int(stop))

        # Axes of each device, which must cover a full grid
        self._axes = {}
        for device in sorted({key[0] for key in self._curves}):
            held = [key for key in self._curves if key[0] == device]
            axes = {name: tuple(sorted({key[position] for key in held}))
                    for position, name in enumerate(CURVE) if position}
            for combination in itertools.product(*axes.values()):
                if (device, *combination) not in self._curves:
                    raise TableError(f"the {self.process} table has no curve for "
                                     f"{self._curve_name((device, *combination))}")
            self._axes[device] = axes

    @classmethod
    def load(cls, path):
        frame, header = read_table(path)
        return cls(frame, header)

    @property
    def devices(self):
        return list(self._axes)

    def axes(self, device):
        """Grid values of l_um, vsb, vds and temp for one device."""
        self._check_device(device)
        return dict(self._axes[device])

    # LOOKUPS

    def design(self, device, l_um, vds, vsb, temp, gm_id):
        """Operating point at a gm/ID on the strong-inversion side of the peak."""
        if not math.isfinite(gm_id):
            raise LookupRangeError(f"gm_id = {gm_id} S/A is not a number")
        return self._combine(self._neighbours(device, l_um, vds, vsb, temp),
                             lambda key: self._design_curve(key, gm_id))

    def predict(self, device, l_um, vds, vsb, temp, id_w):
        """Operating point at a current density (A/um)."""
        if not (math.isfinite(id_w) and id_w > 0):
            raise LookupRangeError(f"id_w = {id_w} A/um is not a positive current density")
        query = (device, l_um, vds, vsb, temp, id_w)
        if query not in self._predicted:
            point = self._combine(self._neighbours(device, l_um, vds, vsb, temp),
                                  lambda key: self._predict_curve(key, id_w))
            self._predicted[query] = tuple(point.values())
        return dict(zip(QUANTITIES, self._predicted[query]))

    def peak(self, device, l_um, vds, vsb, temp):
        """Highest gm/ID of the curve and the VGS where it is reached."""
        total = np.zeros(2)
        for key, weight in self._neighbours(device, l_um, vds, vsb, temp):
            values = self._conducting(key)
            top = values[int(np.argmax(values[:, GM_ID]))]
            total += weight * np.array([top[GM_ID], top[VGS]])
        return {"gm_id": float(total[0]), "vgs": float(total[1])}

    # CURVES

    def _design_curve(self, key, gm_id):
        values = self._conducting(key)
        top = int(np.argmax(values[:, GM_ID]))
        peak, peak_vgs = values[top, GM_ID], values[top, VGS]
        if gm_id > peak:
            raise LookupRangeError(f"gm_id = {gm_id:g} S/A is above the peak of {peak:.4g} S/A "
                                   f"(at VGS = {peak_vgs:.3g} V) on {self._curve_name(key)}")
        branch = values[top:]
        lowest = int(np.argmin(branch[:, GM_ID]))
        if gm_id < branch[lowest, GM_ID]:
            raise LookupRangeError(f"gm_id = {gm_id:g} S/A is below the lowest reached on the strong-inversion side, "
                                   f"{branch[lowest, GM_ID]:.4g} S/A at VGS = {branch[lowest, VGS]:.3g} V, "
                                   f"on {self._curve_name(key)}")
        found = _crossings(branch[:, GM_ID], gm_id)
        if len(found) != 1:
            raise LookupRangeError(f"gm_id = {gm_id:g} S/A is reached at {len(found)} VGS values above the peak "
                                   f"on {self._curve_name(key)}, where gm/ID does not fall monotonically")
        index, fraction = found[0]
        return self._checked(key, _sample(branch, index, fraction))

    def _predict_curve(self, key, id_w):
        values = self._conducting(key)
        if key not in self._log_densities:
            self._log_densities[key] = (values[:, ID_W].min(), values[:, ID_W].max(), np.log(values[:, ID_W]))
        low, high, log_densities = self._log_densities[key]
        if not low <= id_w <= high:
            raise LookupRangeError(f"id_w = {id_w:.4g} A/um is outside the {low:.4g} to {high:.4g} A/um "
                                   f"reached on {self._curve_name(key)}")
        found = _crossings(log_densities, math.log(id_w))
        if len(found) != 1:
            raise LookupRangeError(f"id_w = {id_w:.4g} A/um is reached at {len(found)} VGS values "
                                   f"on {self._curve_name(key)}, where the current does not rise monotonically")
        index, fraction = found[0]
        return self._checked(key, _sample(values, index, fraction))

    def _conducting(self, key):
        """The top part of a curve, above the last row without a finite gm/ID
        or a current density of at least MIN_ID_W."""
        if key in self._conducting_parts:
            return self._conducting_parts[key]
        values = self._values[self._curves[key]]
        usable = np.isfinite(values[:, GM_ID]) & (values[:, ID_W] >= MIN_ID_W)
        if not usable[-1]:
            raise TableError(f"{self._curve_name(key)} carries no current at its top VGS")
        unusable = np.flatnonzero(~usable)
        part = values[unusable[-1] + 1:] if unusable.size else values
        self._conducting_parts[key] = part
        return part

    def _checked(self, key, point):
        for name, value in zip(SAMPLED, point):
            if not math.isfinite(value):
                raise LookupRangeError(f"{name} is {value} at VGS = {point[VGS]:.4g} V on "
                                       f"{self._curve_name(key)}, so no value can be returned there")
        return point

    def _combine(self, neighbours, lookup):
        total = np.zeros(len(SAMPLED))
        for key, weight in neighbours:
            total += weight * lookup(key)
        result = {name: float(value) for name, value in zip(SAMPLED, total)}
        result["sid_gm"] = result["sid_w"] / result["gm_w"]
        if not math.isfinite(result["sid_gm"]):
            raise LookupRangeError(f"sid_gm is {result['sid_gm']} at VGS = {result['vgs']:.4g} V")
        return result

    # GRID

    def _neighbours(self, device, l_um, vds, vsb, temp):
        """Curves around a query and their trilinear weights, in log L."""
        self._check_device(device)
        temp = self._temperature(device, temp)
        lengths = self._bracket(device, "l_um", l_um, "um", logarithmic=True)
        sources = self._bracket(device, "vsb", vsb, "V")
        drains = self._bracket(device, "vds", vds, "V")
        neighbours = []
        for (length, length_weight), (source, source_weight), (drain, drain_weight) in \
                itertools.product(lengths, sources, drains):
            neighbours.append(((device, length, source, drain, temp), length_weight * source_weight * drain_weight))
        return neighbours

    def _bracket(self, device, name, value, unit, logarithmic=False):
        axis = self._axes[device][name]
        if not math.isfinite(value):
            raise LookupRangeError(f"{name} = {value} {unit} is not a number")
        low, high = axis[0], axis[-1]
        if (value < low and not _close(value, low)) or (value > high and not _close(value, high)):
            raise LookupRangeError(f"{name} = {value:g} {unit} is outside the table's {low:g} to {high:g} {unit} "
                                   f"for {device} ({self.process})")
        for point in axis:
            if _close(value, point):
                return [(point, 1.0)]
        upper = next(index for index, point in enumerate(axis) if point > value)
        below, above = axis[upper - 1], axis[upper]
        scale = math.log if logarithmic else float
        fraction = (scale(value) - scale(below)) / (scale(above) - scale(below))
        return [(below, 1.0 - fraction), (above, fraction)]

    def _temperature(self, device, temp):
        for point in self._axes[device]["temp"]:
            if _close(temp, point):
                return point
        tabled = ", ".join(f"{point:g}" for point in self._axes[device]["temp"])
        raise LookupRangeError(f"temp = {temp:g} C is not a tabled temperature ({tabled}) "
                               f"for {device} ({self.process})")

    def _check_device(self, device):
        if device not in self._axes:
            raise LookupRangeError(f"device '{device}' is not in the {self.process} table, "
                                   f"which holds {', '.join(self._axes)}")

    def _curve_name(self, key):
        device, l_um, vsb, vds, temp = key
        return f"{device} L = {l_um:g} um, VDS = {vds:g} V, VSB = {vsb:g} V, {temp:g} C ({self.process})"
