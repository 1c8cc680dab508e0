import cmath
import math
from dataclasses import dataclass

import numpy as np

from .design import STARTUP_STACK, diode_drop, resistor_ohms, switch_margins
from .devices import SizingError, core_currents, diode_point, operating_point

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
LOWEST_VDS = 0.1                     # V, the tables' first VDS row
KELVIN = 273.15
STATES = ("p_only", "handover", "n_only")     # common modes of 0 V, the switch's hand-over and 1.5 V
NOISE_FREQUENCIES = (1e3, 1e5)

# Devices whose noise the model refers to the input, each with the device
# whose operating point it shares
NOISE_DEVICES = {"MP1": "MP1", "MP2": "MP1", "MN1": "MN1", "MN2": "MN1",
                 "MP3": "MP3", "MP4": "MP4", "MN3": "MN3", "MN4": "MN4"}


# BIAS

def current_at_vgs(table, device, vgs, vds, vsb, temp):
    """Drain current at a gate voltage, by bisection on the prediction lookup."""
    low, high = 1e-10 * device.w_um, 1e-4 * device.w_um
    for _ in range(40):
        middle = math.sqrt(low * high)
        try:
            found = operating_point(table, device, middle, vds, vsb, temp)["vgs"]
        except SizingError:
            found = None
        if found is None:
            high = middle
        elif found < vgs:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ONE CORNER

class CornerModel:
    """Operating points of every device at one corner and switch state,
    with the figures that follow from them."""

    def __init__(self, design, table, passives, corner, capacitance, gate_capacitance=0.0):
        self.design = design
        self.table = table
        self.corner = corner
        self.temp = corner.temp
        self.vdd = corner.vdd
        self.resistance = resistor_ohms(passives, corner.res, corner.temp, design.resistor)
        self.capacitance = capacitance
        self.gate_capacitance = gate_capacitance        # from the output to each output gate
        self.wiring = dict(design.wiring)
        self.unit_n, self.unit_p = core_currents(table, design.devices, self.resistance, self.vdd, self.temp)
        self.points = {}
        self.off_grid = {}
        self._diodes = {}
        self._solve_bias()

    def wire(self, net):
        """The floorplan's estimate of a net's wiring capacitance, F."""
        return self.wiring.get(net, 0.0)

    def op(self, name, current, vds, vsb):
        return operating_point(self.table, self.design[name], current, vds, vsb, self.temp)

    def mirrored(self, name, nominal, vds):
        """Current of a mirror output of the core at its own VDS. It shares
        the gate voltage of the core's diode, which sits at a lower VDS, so
        it carries its nominal current raised by the drop in the VGS that
        the nominal current needs at the higher VDS."""
        reference = self.points["MB3"] if self.design[name].pmos else self.points["MB1"]
        point = self.op(name, nominal, vds, 0.0)
        return nominal * math.exp(point["gm_id"] * (reference["vgs"] - point["vgs"]))

    def unit_of(self, name):
        """Core branch current that a mirror device copies."""
        return self.unit_p if self.design[name].pmos else self.unit_n

    def diode(self, name, current, vsb):
        """A diode-connected device, whose VDS is its own VGS.

        Below the tables' lowest VDS of 0.1 V the device is in weak
        inversion, where the drain current falls by (1 - exp(-VDS / UT)).
        The diode then needs more VGS than the 0.1 V row gives, and the
        row's current is scaled by that factor until VGS settles.
        """
        key = (name, current, vsb)
        if key in self._diodes:
            return self._diodes[key]
        point = diode_point(self.table, self.design[name], current, vsb, self.temp)
        if point["vgs"] < LOWEST_VDS:
            thermal = BOLTZMANN * (self.temp + KELVIN) / CHARGE
            full = 1 - math.exp(-LOWEST_VDS / thermal)
            # The drain's own pull on the barrier, from the first two VDS rows
            # at this current, carried on linearly below the grid
            barrier = (point["vgs"] - self.op(name, current, 2 * LOWEST_VDS, vsb)["vgs"]) / LOWEST_VDS
            vgs = LOWEST_VDS
            for _ in range(60):
                factor = (1 - math.exp(-max(vgs, 1e-3) / thermal)) / full
                row = self.op(name, current / factor, LOWEST_VDS, vsb)["vgs"]
                updated = row + max(barrier, 0.0) * (LOWEST_VDS - vgs)
                if abs(updated - vgs) < 1e-5:
                    break
                vgs = 0.5 * (vgs + updated)
            point = dict(self.op(name, current / factor, LOWEST_VDS, vsb), vgs=vgs, vds=vgs, id=current,
                         off_grid=[])
        self._diodes[key] = point
        return point

    def _solve_bias(self):
        unit_n, unit_p, vdd = self.unit_n, self.unit_p, self.vdd
        points = self.points
        points["MB1"] = self.diode("MB1", unit_n, 0.0)
        points["MB3"] = self.diode("MB3", unit_p, 0.0)
        points["MB4"] = self.op("MB4", unit_n, vdd - points["MB1"]["vgs"], 0.0)
        # Sources and sinks sit at the drain voltage that the cascodes leave them
        for name, units in self.design.units.items():
            if name in points or name == "MB2":
                continue
            points[name] = self.op(name, units * self.unit_of(name), 0.3, 0.0)
        voltages = {}
        for net, names in self.design.diodes.items():
            feeder = self.design.feeders[net]
            stack = [self.design[name] for name in names]
            drop = diode_drop(self.table, stack, self.design.units[feeder] * self.unit_of(feeder), self.temp)
            voltages[net] = vdd - drop if stack[0].pmos else drop
        self.vbnc, self.vbpc, self.vsw = voltages["vbnc"], voltages["vbpc"], voltages["vsw"]
        # Start-up pull-up: the stack carries about the current of one of
        # its devices at full gate drive over the count of devices
        self.startup_current = current_at_vgs(self.table, self.design["MS2A"], vdd, vdd, 0.0,
                                              self.temp) / STARTUP_STACK
        # The PMOS class-AB stack runs on an NMOS sink, the NMOS one on a PMOS source
        units = self.design.units
        self.stack_p = units["MNDS"] * unit_n
        self.stack_n = units["MPDS"] * unit_p
        # The stack feeders see far more VDS than the core's diodes
        for _ in range(2):
            vbabp = vdd - self.diode("MPD1", self.stack_p, 0.0)["vgs"] - self.diode("MPD2", self.stack_p, 0.0)["vgs"]
            first = self.diode("MND1", self.stack_n, 0.0)["vgs"]
            vbabn = first + self.diode("MND2", self.stack_n, first)["vgs"]
            self.stack_p = self.mirrored("MNDS", units["MNDS"] * unit_n, vbabp)
            self.stack_n = self.mirrored("MPDS", units["MPDS"] * unit_p, vdd - vbabn)
        self.tail = units["MPT"] * unit_p
        self.bottom = units["MN4"] * unit_n
        self.handover = self._handover()

    def _handover(self):
        """Common mode where the switch takes half the tail."""
        source = self.vsw + self.op("MPS", self.tail / 2, 0.4, 0.0)["vgs"]
        return source - self.op("MP1", self.tail / 4, 0.4, min(max(self.vdd - source, 0.0), 1.2))["vgs"]

    # SWITCH STATES

    def state(self, name):
        """Pair currents per device and the input common mode in a switch
        state, named or given as a common mode in volts."""
        half = self.tail / 2
        if not isinstance(name, str):
            return self._split(float(name))
        return {"p_only": (half, 0.0, 0.0), "handover": (half / 2, half / 2, self.handover),
                "n_only": (0.0, half, self.vdd)}[name]

    def _split(self, common):
        """The switch's share of the tail at a common mode, where the source
        node that it sets meets the one that the P pair sets."""
        vdd, tail = self.vdd, self.tail

        def excess(taken):
            """The switch's source node less the P pair's; the pair's well
            is at VDD, so its VSB follows the node that it sets."""
            switch = self.vsw + self.op("MPS", taken, 0.4, 0.0)["vgs"]
            vsg = self.op("MP1", (tail - taken) / 2, 0.4, 0.6)["vgs"]
            for _ in range(12):
                vsg = self.op("MP1", (tail - taken) / 2, 0.4, min(max(vdd - common - vsg, 0.0), 1.2))["vgs"]
            return switch - common - vsg

        low, high = 1e-3 * tail, (1 - 1e-3) * tail
        if excess(low) > 0:
            return (tail - low) / 2, low / 2, common
        if excess(high) < 0:
            return (tail - high) / 2, high / 2, common
        for _ in range(40):
            middle = (low + high) / 2
            if excess(middle) > 0:
                high = middle
            else:
                low = middle
        taken = (low + high) / 2
        return (tail - taken) / 2, taken / 2, common

    def stage(self, state):
        """Every operating point of the signal path in one switch state."""
        vdd = self.vdd
        p_current, n_current, common = self.state(state)
        cascode = self.bottom - p_current
        top = cascode + n_current
        points = {}

        # Output quiescent current: split the floating current until the PMOS
        # and NMOS translinear loops agree
        vsg_d1 = self.diode("MPD1", self.stack_p, 0.0)["vgs"]
        vsg_d2 = self.diode("MPD2", self.stack_p, 0.0)["vgs"]
        vgs_d1 = self.diode("MND1", self.stack_n, 0.0)["vgs"]
        vgs_d2 = self.diode("MND2", self.stack_n, vgs_d1)["vgs"]
        low, high = 0.05, 0.95
        for _ in range(25):
            share = (low + high) / 2
            vsg_out = vsg_d1 + vsg_d2 - self.op("MPAB", share * cascode, 0.3, 0.0)["vgs"]
            vgs_out = vgs_d1 + vgs_d2 - self.op("MNAB", (1 - share) * cascode, 0.3, vgs_d1)["vgs"]
            i_p = current_at_vgs(self.table, self.design["MPO"], vsg_out, vdd / 2, 0.0, self.temp)
            i_n = current_at_vgs(self.table, self.design["MNO"], vgs_out, vdd / 2, 0.0, self.temp)
            if i_p > i_n:
                low = share
            else:
                high = share
        output = math.sqrt(i_p * i_n)
        points["MPO"] = self.op("MPO", output, vdd / 2, 0.0)
        points["MNO"] = self.op("MNO", output, vdd / 2, 0.0)
        vsg_out, vgs_out = points["MPO"]["vgs"], points["MNO"]["vgs"]
        floating = vdd - vsg_out - vgs_out
        points["MPAB"] = self.op("MPAB", share * cascode, floating, 0.0)
        points["MNAB"] = self.op("MNAB", (1 - share) * cascode, floating, vgs_out)

        # Summing stage: the cascode biases set the source nodes
        top_node = vdd - 0.2
        for _ in range(3):
            vsg_cascode = self.op("MP6", cascode, max(top_node - (vdd - vsg_out), 0.1),
                                  vdd - top_node)["vgs"]
            top_node = min(self.vbpc + vsg_cascode, vdd - 0.05)
        bottom_node = 0.2
        for _ in range(3):
            vgs_cascode = self.op("MN6", cascode, max(vgs_out - bottom_node, 0.1), bottom_node)["vgs"]
            bottom_node = max(self.vbnc - vgs_cascode, 0.05)
        points["MP4"] = self.op("MP4", top, vdd - top_node, 0.0)
        points["MN4"] = self.op("MN4", self.bottom, bottom_node, 0.0)
        points["MP6"] = self.op("MP6", cascode, top_node - (vdd - vsg_out), vdd - top_node)
        points["MN6"] = self.op("MN6", cascode, vgs_out - bottom_node, bottom_node)
        # The mirror side sits at the same currents, and both its cascodes
        # drain into the mirror's gate x1, one VSG of MP3 below VDD
        points["MP3"] = self.op("MP3", top, vdd - top_node, 0.0)
        points["MN3"] = self.op("MN3", self.bottom, bottom_node, 0.0)
        x1 = vdd - points["MP3"]["vgs"]
        points["MP5"] = self.op("MP5", cascode, max(top_node - x1, 0.1), vdd - top_node)
        points["MN5"] = self.op("MN5", cascode, max(x1 - bottom_node, 0.1), bottom_node)

        # Pairs at the common mode of the state
        if p_current:
            # The P pair's well is at VDD, so its VSB is VDD less its source
            vsg = self.op("MP1", p_current, 0.4, 0.6)["vgs"]
            for _ in range(3):
                well = min(max(vdd - common - vsg, 0.0), 1.2)
                vsg = self.op("MP1", p_current, 0.4, well)["vgs"]
            points["MP1"] = self.op("MP1", p_current, common + vsg - bottom_node, well)
        if n_current:
            vgs = self.op("MN1", n_current, 0.4, 0.2)["vgs"]
            for _ in range(3):
                source = max(common - vgs, 0.0)
                vgs = self.op("MN1", n_current, 0.4, source)["vgs"]
            points["MN1"] = self.op("MN1", n_current, top_node - source, source)
        self.off_grid[state] = {name: point["off_grid"] for name, point in points.items() if point["off_grid"]}
        return points

    # FIGURES

    def figures(self, state):
        points = self.stage(state)
        pair_p, pair_n = points.get("MP1"), points.get("MN1")
        gm_p = pair_p["gm"] if pair_p else 0.0
        gm_n = pair_n["gm"] if pair_n else 0.0
        mpo, mno = points["MPO"], points["MNO"]

        wire = self.wire

        def side(source, cascode, pair, miller):
            """A cascode's source node: its current source, the pair's drain, its wire and a Miller capacitor."""
            return Side(points[cascode], points[source]["gds"] + (pair["gds"] if pair else 0.0),
                        points[source]["cdd"] + points[cascode]["cgg"] + (pair["cdd"] if pair else 0.0)
                        + wire(self.design[source].drain), miller)

        loop = LoopModel(
            gm_p=gm_p, gm_n=gm_n,
            top=side("MP4", "MP6", pair_n, self.capacitance / 2),
            bottom=side("MN4", "MN6", pair_p, self.capacitance / 2),
            gate_cap=(mpo["cgg"] + mno["cgg"] + points["MP6"]["cdd"] + points["MN6"]["cdd"]
                      + wire(self.design["MPO"].gate) + wire(self.design["MNO"].gate)),
            feedthrough=mpo["cgd"] + mno["cgd"] + 2 * self.gate_capacitance,
            gm_out=mpo["gm"] + mno["gm"],
            g_out=mpo["gds"] + mno["gds"] + 1 / self.corner.rload,
            load=self.corner.cload + mpo["cdd"] + mno["cdd"] + wire(self.design["MPO"].drain),
            mirror=Mirror(
                top=side("MP3", "MP5", pair_n, 0.0),
                bottom=side("MN3", "MN5", pair_p, 0.0),
                gate=points["MP3"], copy=points["MP4"],
                capacitance=(points["MP3"]["cgg"] + points["MP4"]["cgg"] + points["MP5"]["cdd"]
                             + points["MN5"]["cdd"]
                             + sum(map(wire, {self.design["MP3"].gate, self.design["MN5"].drain})))))
        gain = abs(loop.response(0.0))
        gbw, phase_margin = loop.crossing()
        return {"state": state, "gm_in": gm_p + gm_n, "gain_db": 20 * math.log10(gain), "gbw_hz": gbw,
                "pm_deg": phase_margin, "gain_hand_gbw": (gm_p + gm_n) / (2 * math.pi * self.capacitance),
                "output_ua": mpo["id"] * 1e6, "points": points, "noise": self.noise(points, gm_p + gm_n)}

    def noise(self, points, gm_in):
        """Input-referred density (V^2/Hz) at each frequency and each device's
        share, in the ef form and in the letter's 4kT gamma / gm (1 + fco / f).
        A pair's second device and the mirror's input share the operating
        point of their twins."""
        kelvin = self.temp + KELVIN
        shares = {}
        for name, twin in NOISE_DEVICES.items():
            point = points.get(twin)
            if point is None:
                continue
            shares[name] = {}
            for frequency in NOISE_FREQUENCIES:
                thermal = point["sid"]
                flicker = (point["fco"] / frequency) ** point["ef"]
                letter = 4 * BOLTZMANN * kelvin * point["gamma"] * point["gm"] * (1 + point["fco"] / frequency)
                shares[name][frequency] = {"ef_form": thermal * (1 + flicker) / gm_in ** 2,
                                           "letter_form": letter / gm_in ** 2}
        totals = {frequency: sum(share[frequency]["ef_form"] for share in shares.values())
                  for frequency in NOISE_FREQUENCIES}
        return {"total": totals, "shares": shares}

    def stacks(self):
        """Spare voltage of every stack at this corner (positive fits)."""
        vdd = self.vdd
        spares = {}
        d1 = self.diode("MPD1", self.stack_p, 0.0)
        d2 = self.diode("MPD2", self.stack_p, 0.0)
        sink = self.points["MNDS"]
        spares["class-AB PMOS stack"] = vdd - d1["vgs"] - d2["vgs"] - sink["vdsat"]
        n1 = self.diode("MND1", self.stack_n, 0.0)
        n2 = self.diode("MND2", self.stack_n, n1["vgs"])
        source = self.points["MPDS"]
        spares["class-AB NMOS stack"] = vdd - n1["vgs"] - n2["vgs"] - source["vdsat"]

        spares.update(switch_margins(self.op, vdd, self.vsw, self.tail))
        return spares

@dataclass
class Side:
    """One folded-cascode path: its cascode, the conductance and capacitance
    at the cascode's source, and the Miller capacitor on that node."""
    cascode: dict
    conductance: float
    capacitance: float
    miller: float


@dataclass
class Mirror:
    """The mirror side of the summing stage: the cascode sources tn1 and
    bn1, and the mirror's gate x1, into which both cascodes drain.
    Half of each pair's signal reaches the output only through the mirror,
    whose gate carries the large mirror devices."""
    top: Side
    bottom: Side
    gate: dict                        # MP3, the mirror's input device
    copy: dict                        # MP4, its output into tn2
    capacitance: float                # at x1


@dataclass
class LoopModel:
    """Small-signal nodal model of the two-stage loop: the two cascode
    source nodes, the joined output gates and the output. Each Miller
    capacitor runs from the output to a cascode source. The dominant pole,
    the output pole and the cascode-node poles follow from solving it, so
    the crossing needs no formula such as gm_in / (2 pi Cm)."""
    gm_p: float
    gm_n: float
    top: Side
    bottom: Side
    gate_cap: float
    feedthrough: float
    gm_out: float
    g_out: float
    load: float
    mirror: Mirror | None = None

    def response(self, frequency):
        s = 2j * math.pi * frequency
        # Unknowns: top source, bottom source, gates, output, and with the
        # mirror side tn1, bn1 and x1
        size = 4 if self.mirror is None else 7
        matrix = np.zeros((size, size), dtype=complex)

        def cascode_path(source, drain, side):
            cascode = side.cascode
            gm = cascode["gm"] + cascode["gmb"]
            gds = cascode["gds"]
            matrix[source, source] += side.conductance + s * side.capacitance + s * side.miller + gm + gds
            matrix[source, drain] -= gds
            matrix[drain, source] -= gm + gds
            matrix[drain, drain] += gds

        for index, side in enumerate((self.top, self.bottom)):
            cascode_path(index, 2, side)
            matrix[index, 3] -= s * side.miller
            matrix[3, index] -= s * side.miller
            matrix[3, 3] += s * side.miller
        matrix[2, 2] += s * (self.gate_cap + self.feedthrough)
        matrix[2, 3] -= s * self.feedthrough
        matrix[3, 2] += self.gm_out - s * self.feedthrough
        matrix[3, 3] += self.g_out + s * (self.load + self.feedthrough)

        # The N pair drives the top sources, the P pair the bottom ones, both
        # the same way round. Without the mirror side the whole signal goes
        # into the output side.
        if self.mirror is None:
            currents = np.array([self.gm_n, self.gm_p, 0.0, 0.0], dtype=complex)
            return np.linalg.solve(matrix, currents)[3]
        mirror = self.mirror
        cascode_path(4, 6, mirror.top)
        cascode_path(5, 6, mirror.bottom)
        matrix[6, 6] += s * mirror.capacitance
        matrix[4, 6] += mirror.gate["gm"]
        matrix[0, 6] += mirror.copy["gm"]
        currents = np.array([self.gm_n, self.gm_p, 0.0, 0.0, -self.gm_n, -self.gm_p, 0.0], dtype=complex) / 2
        return np.linalg.solve(matrix, currents)[3]

    def crossing(self):
        reference = self.response(0.0)
        return loop_crossing(lambda frequency: self.response(frequency) / reference * abs(reference))


def loop_crossing(response, low=1.0, high=1e10):
    """0 dB frequency of a falling loop gain and its phase margin."""
    if abs(response(low)) < 1:
        raise SizingError("the loop gain is below 0 dB at 1 Hz")
    if abs(response(high)) > 1:
        raise SizingError("the loop gain does not fall below 0 dB")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(response(middle)) > 1:
            low = middle
        else:
            high = middle
    frequency = math.sqrt(low * high)
    # Unwrapped along a log sweep from the low end, so that a phase past
    # -180 degrees reads as a negative margin
    previous = response(1.0)
    phase = math.degrees(cmath.phase(previous))
    for point in np.geomspace(1.0, frequency, 400)[1:]:
        value = response(point)
        phase += math.degrees(cmath.phase(value / previous))
        previous = value
    return frequency, 180 + phase


def supply_current(model, state):
    """Quiescent current from VDD in one switch state."""
    design = model.design
    # The class-AB stacks carry the currents that their feeders give at their
    # own VDS, MPD1's from an NMOS sink and MPDS's from VDD
    sources = sum(units for name, units in design.units.items()
                  if design[name].pmos and name != "MPDS") * model.unit_p + model.stack_n
    # MPD1 and every PMOS diode pass currents that NMOS sinks set
    diodes = model.stack_p + sum(design.units[design.feeders[net]] for net, names in design.diodes.items()
                                 if design[names[0]].pmos) * model.unit_n
    points = model.stage(state)
    summing = 2 * points["MP4"]["id"]
    return sources + diodes + summing + points["MPO"]["id"] + model.startup_current

