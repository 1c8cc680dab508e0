import itertools
import math
from dataclasses import dataclass, field

from ..layout.group import GroupError
from ..layout.resistor import ResistorSpec, drawn_size, resistor_spec
from .devices import (FINGER_W_UM, N_LVT, N_STD, NATIVE, P_LVT, P_STD, Device, SizingError, core_currents,
                      core_resistance, operating_point)

SIZING_TEMP = 27
SIZING_PROCESS = "tt"

# BUDGET AT TT
UNIT = 1e-6                          # bias core branch current; every mirror is a whole number of it
K = 4                                # beta multiplier ratio
TAIL_UNITS = 16
BOTTOM_UNITS = 14                    # each folded-cascode bottom sink
AB_STACK_UNITS = 4                   # each class-AB bias stack
OUTPUT_UA = 32.0                     # quiescent current of the output pair

# CHOICES
SOURCE_L = {"p": 2.0, "n": 4.0}      # current-source families
PER_UNIT = {"p": 4, "n": 3}          # fingers a unit of current
TOP_L, TOP_DENSITY = 1.0, 0.07e-6   # summing mirror, A/um at its largest current
TOP_MODEL = P_STD
MIRROR_L, MIRROR_DENSITY = 2.0, 0.5e-6     # tail switch mirror
CASCODE_L = {"p": 2.0, "n": 2.0}
CASCODE_DENSITY = {"p": 0.045e-6, "n": 0.25e-6}
AB_P_L, AB_P_DENSITY = 0.35, 0.15e-6      # floating class-AB PMOS
AB_N_L, AB_N_DENSITY = 0.8, 0.5e-6       # floating class-AB native NMOS
OUTPUT_L = {"p": 1.0, "n": 0.5}
OUTPUT_REPLICA_P = 2                 # fingers of the PMOS output replica
OUTPUT_N = N_LVT                     # low threshold, so the floating devices between the output gates keep some VDS when cold
PAIR_N_L, PAIR_P_L = 2.0, 2.0
PAIR_N_DENSITY, PAIR_P_DENSITY = 0.125e-6, 0.05e-6
STACK_SPARE = 0.05                   # volts that every stack must leave at every corner
STARTUP_L = 8.0
STARTUP_STACK = 6                    # series pull-up devices, about 1 uA at 1.5 V
DECOUPLING_L = 8.0                   # MOS capacitors on the biases, about 0.13 pF a finger
DECOUPLING_FINGERS = {"vbnc": 60, "vbpc": 60, "vbabp": 40, "vbabn": 40}


@dataclass
class Design:
    devices: dict = field(default_factory=dict)
    resistor: dict = field(default_factory=dict)
    capacitor: dict = field(default_factory=dict)
    capacitors: list = field(default_factory=list)
    units: dict = field(default_factory=dict)        # device -> bias units it carries at tt
    diodes: dict = field(default_factory=dict)       # bias net -> its diode stack
    feeders: dict = field(default_factory=dict)      # bias net -> the mirror that feeds it
    wiring: dict = field(default_factory=dict)       # net -> the floorplan's wiring estimate, F
    wiring_effect: dict = field(default_factory=dict)  # corner -> predictions without and with the estimate

    def add(self, device, units=None):
        if device.name in self.devices:
            raise SizingError(f"device {device.name} is drawn twice")
        self.devices[device.name] = device
        if units is not None:
            self.units[device.name] = units
        return device

    def __getitem__(self, name):
        return self.devices[name]


# SIZING.JSON
DEVICE_FIELDS = ("model", "drain", "gate", "source", "body", "l_um", "fingers", "role")


def design_data(design):
    """The sizes and currents of a design as sizing.json holds them."""
    return {
        "devices": {name: {"model": device.model, "w_um": device.w_um,
                           **{field: getattr(device, field) for field in DEVICE_FIELDS if field != "model"}}
                    for name, device in design.devices.items()},
        "units": dict(design.units),
        "diodes": dict(design.diodes),
        "feeders": dict(design.feeders),
        "resistor": dict(design.resistor),
        "capacitor": dict(design.capacitor),
        "capacitors": [dict(capacitor) for capacitor in design.capacitors],
        "wiring": dict(design.wiring),
    }


def design_from_data(data, source="sizing.json"):
    """The design that design_data wrote, for a prediction of the design as
    built. A missing or garbled entry raises SizingError."""
    def part(key, kind):
        value = data.get(key) if isinstance(data, dict) else None
        if not isinstance(value, kind):
            raise SizingError(f"{source} holds no {key}")
        return value

    design = Design()
    try:
        for name, entry in part("devices", dict).items():
            fingers = entry["fingers"]
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                raise SizingError(f"{source}: {name} has {fingers!r} fingers")
            l_um = float(entry["l_um"])
            if not (math.isfinite(l_um) and l_um > 0):
                raise SizingError(f"{source}: {name} has L = {entry['l_um']!r}")
            design.add(Device(name, str(entry["model"]), str(entry["drain"]), str(entry["gate"]),
                              str(entry["source"]), str(entry["body"]), l_um, fingers, str(entry["role"])))
        for name, units in part("units", dict).items():
            if name not in design.devices or not isinstance(units, (int, float)) or not units > 0:
                raise SizingError(f"{source}: the bias units {units!r} of {name} name no device or no current")
            design.units[name] = units
        design.diodes = {net: list(names) for net, names in part("diodes", dict).items()}
        design.feeders = dict(part("feeders", dict))
        design.resistor = checked_resistor(part("resistor", dict), source)
        design.capacitor = dict(part("capacitor", dict))
        design.capacitors = [dict(capacitor) for capacitor in part("capacitors", list)]
        # A sizing written before the wiring estimate carries none
        wiring = data.get("wiring", {})
        if not isinstance(wiring, dict) or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                and value >= 0 for value in wiring.values()):
            raise SizingError(f"{source}: the wiring estimate is garbled")
        design.wiring = {str(net): float(value) for net, value in wiring.items()}
    except (KeyError, TypeError, ValueError) as error:
        if isinstance(error, SizingError):
            raise
        raise SizingError(f"{source} is garbled: {type(error).__name__} {error}") from None
    named = [name for names in design.diodes.values() for name in names] + list(design.feeders.values())
    unknown = [name for name in named if name not in design.devices]
    if unknown:
        raise SizingError(f"{source}: the bias stacks name {', '.join(unknown)}, which are no devices")
    return design


def _pmos(name, drain, gate, source, body, l_um, fingers, role, model=P_LVT):
    return Device(name, model, drain, gate, source, body, l_um, fingers, role)


def _nmos(name, drain, gate, source, body, l_um, fingers, role, model=N_LVT):
    return Device(name, model, drain, gate, source, body, l_um, fingers, role)


def _even4(count):
    return max(4, 4 * math.ceil(count / 4))


def _even(count):
    """Finger count of one device of a 1:1 match. Two odd counts cannot
    share a gate centroid in any rectangle of fingers."""
    return max(2, 2 * math.ceil(count / 2))


def check_matches(design, matches):
    """Refuses an odd finger count in a 1:1 match, naming the device."""
    for match in matches:
        members = [design.devices[name] for name in match if name in design.devices]
        counts = {device.fingers for device in members}
        if len(members) == len(match) and len(counts) == 1:
            odd = [device for device in members if device.fingers % 2]
            if odd:
                raise SizingError(f"{odd[0].name} has {odd[0].fingers} fingers, an odd count in its 1:1 match "
                                  f"with {', '.join(name for name in match if name != odd[0].name)}, so the two "
                                  "cannot share a centroid")


def size(tables, passives, spec, corners):
    """Sizes at tt and 27 C, chosen once. Every other corner is predicted
    with them (predict.py)."""
    table = tables[SIZING_PROCESS]
    temp = SIZING_TEMP
    design = Design()
    vdd = spec["vdd"]

    # BIAS CORE
    # A fixed number of fingers a unit in each source family, so every mirror
    # ratio is a finger count
    design.add(_nmos("MB1", "vbn", "vbn", "VSS", "VSS", SOURCE_L["n"], PER_UNIT["n"], "bias core diode"), 1)
    design.add(_nmos("MB2", "vbp", "vbn", "nr", "VSS", SOURCE_L["n"], K * PER_UNIT["n"], "bias core, degenerated"), 1)
    design.add(_pmos("MB3", "vbp", "vbp", "VDD", "VDD", SOURCE_L["p"], PER_UNIT["p"], "bias core PMOS diode"), 1)
    design.add(_pmos("MB4", "vbn", "vbp", "VDD", "VDD", SOURCE_L["p"], PER_UNIT["p"], "bias core PMOS mirror"), 1)
    resistance = core_resistance(table, design.devices, UNIT, vdd, temp)
    design.resistor = split_resistor(passives, resistance, temp)

    # START-UP
    # The pull-up is a series stack of long PMOS devices with their gates at
    # VSS, so it holds ns high whatever the bias does. While the core is dead
    # MS1 then feeds the NMOS diode from vbp. Once the core runs, MS3 sinks
    # several times the pull-up's current and turns MS1 off. A pull-up
    # mirrored from vbp would be off in the dead state, where vbp sits at VDD.
    design.add(_nmos("MS1", "vbp", "ns", "vbn", "VSS", 1.0, 1, "start-up injector"))
    for index, (drain, source) in enumerate(startup_stack_nets()):
        design.add(_pmos(f"MS2{'ABCDEFGH'[index]}", drain, "VSS", source, "VDD", STARTUP_L, 1, "start-up pull-up"))
    design.add(_nmos("MS3", "ns", "vbn", "VSS", "VSS", 1.0, 4, "start-up release"))

    # INPUT STAGE
    tail = TAIL_UNITS * UNIT
    design.add(_pmos("MPT", "sp", "vbp", "VDD", "VDD", SOURCE_L["p"], TAIL_UNITS * PER_UNIT["p"], "input tail"), TAIL_UNITS)
    pair_p = _even4(tail / 2 / PAIR_P_DENSITY / FINGER_W_UM)
    pair_n = _even4(tail / 2 / PAIR_N_DENSITY / FINGER_W_UM)
    design.add(_pmos("MP1", "bn2", "INP", "sp", "VDD", PAIR_P_L, pair_p, "P pair, INP"))
    design.add(_pmos("MP2", "bn1", "INN", "sp", "VDD", PAIR_P_L, pair_p, "P pair, INN"))
    design.add(_nmos("MN1", "tn2", "INP", "sn", "VSS", PAIR_N_L, pair_n, "N pair, INP"))
    design.add(_nmos("MN2", "tn1", "INN", "sn", "VSS", PAIR_N_L, pair_n, "N pair, INN"))
    design.add(_pmos("MPS", "nsw", "vsw", "sp", "sp", PAIR_P_L, pair_p, "current switch"))
    mirror = _even(round(tail / MIRROR_DENSITY / FINGER_W_UM))
    design.add(_nmos("MNM1", "nsw", "nsw", "VSS", "VSS", MIRROR_L, mirror, "switch mirror diode"))
    design.add(_nmos("MNM2", "sn", "nsw", "VSS", "VSS", MIRROR_L, mirror, "switch mirror output"))

    # SUMMING STAGE
    # Fixed sinks below and a cascoded mirror on top. The P pair's current
    # then never passes the NMOS sinks, whose gamma is twice the PMOS one.
    # Both cascodes of the mirror side drain into the mirror's gate x1. The
    # sinks and the mirror already fix that branch's current, and x1 sits one
    # VSG of MP3 below VDD, where a floating source on the class-AB biases
    # would leave its PMOS cut off and its native NMOS in triode.
    bottom = BOTTOM_UNITS * UNIT
    most = bottom + tail / 2             # top current with the N pair on
    middle = bottom - tail / 4           # cascode current halfway between the pair states
    top_fingers = _even(round(most / TOP_DENSITY / FINGER_W_UM))
    cascode_p = _even(round(middle / CASCODE_DENSITY["p"] / FINGER_W_UM))
    cascode_n = _even(round(middle / CASCODE_DENSITY["n"] / FINGER_W_UM))
    design.add(_pmos("MP3", "tn1", "x1", "VDD", "VDD", TOP_L, top_fingers, "summing mirror input", TOP_MODEL))
    design.add(_pmos("MP4", "tn2", "x1", "VDD", "VDD", TOP_L, top_fingers, "summing mirror output", TOP_MODEL))
    design.add(_pmos("MP5", "x1", "vbpc", "tn1", "VDD", CASCODE_L["p"], cascode_p, "top cascode"))
    design.add(_pmos("MP6", "xp", "vbpc", "tn2", "VDD", CASCODE_L["p"], cascode_p, "top cascode"))
    design.add(_nmos("MN3", "bn1", "vbn", "VSS", "VSS", SOURCE_L["n"], BOTTOM_UNITS * PER_UNIT["n"], "bottom sink"),
               BOTTOM_UNITS)
    design.add(_nmos("MN4", "bn2", "vbn", "VSS", "VSS", SOURCE_L["n"], BOTTOM_UNITS * PER_UNIT["n"], "bottom sink"),
               BOTTOM_UNITS)
    design.add(_nmos("MN5", "x1", "vbnc", "bn1", "VSS", CASCODE_L["n"], cascode_n, "bottom cascode"))
    design.add(_nmos("MN6", "yn", "vbnc", "bn2", "VSS", CASCODE_L["n"], cascode_n, "bottom cascode"))

    # CLASS-AB CONTROL
    ab_p = max(1, round(middle / 2 / AB_P_DENSITY / FINGER_W_UM))
    ab_n = max(1, round(middle / 2 / AB_N_DENSITY / FINGER_W_UM))
    design.add(_pmos("MPAB", "yn", "vbabp", "xp", "xp", AB_P_L, ab_p, "class-AB control"))
    design.add(_nmos("MNAB", "xp", "vbabn", "yn", "VSS", AB_N_L, ab_n, "class-AB control", NATIVE))

    # OUTPUT AND ITS BIAS STACKS
    # Each stack replicates one output device and one floating device, so the
    # output carries the stack current times the finger ratio
    stack = AB_STACK_UNITS * UNIT
    ratio = round(OUTPUT_UA * 1e-6 / stack)
    stack_p = max(1, round(stack / (AB_P_DENSITY * FINGER_W_UM)))
    stack_n = max(1, round(stack / (AB_N_DENSITY * FINGER_W_UM)))
    design.add(_pmos("MPO", "OUT", "xp", "VDD", "VDD", OUTPUT_L["p"], ratio * OUTPUT_REPLICA_P, "output PMOS"))
    design.add(_nmos("MNO", "OUT", "yn", "VSS", "VSS", OUTPUT_L["n"], ratio, "output NMOS", OUTPUT_N))
    design.add(_pmos("MPD1", "nd1", "nd1", "VDD", "VDD", OUTPUT_L["p"], OUTPUT_REPLICA_P,
                     "class-AB stack, output replica"))
    design.add(_pmos("MPD2", "vbabp", "vbabp", "nd1", "nd1", AB_P_L, stack_p, "class-AB stack, control replica"))
    design.add(_nmos("MNDS", "vbabp", "vbn", "VSS", "VSS", SOURCE_L["n"], AB_STACK_UNITS * PER_UNIT["n"], "class-AB stack sink"),
               AB_STACK_UNITS)
    design.add(_nmos("MND1", "nd2", "nd2", "VSS", "VSS", OUTPUT_L["n"], 1, "class-AB stack, output replica", OUTPUT_N))
    design.add(_nmos("MND2", "vbabn", "vbabn", "nd2", "VSS", AB_N_L, stack_n, "class-AB stack, control replica",
                     NATIVE))
    design.add(_pmos("MPDS", "vbabn", "vbp", "VDD", "VDD", SOURCE_L["p"], AB_STACK_UNITS * PER_UNIT["p"], "class-AB stack source"),
               AB_STACK_UNITS)

    # CASCODE AND SWITCH BIAS
    # Each bias is a diode stack fed from the other rail by a mirror of the
    # core, chosen to sit inside its window at every corner
    windows = bias_windows(tables, passives, design, corners, vdd)
    design.diodes, design.feeders = {}, {}
    for name, net, models, role in (("MNCB", "vbnc", (N_LVT, N_STD), "vbnc diode"),
                                    ("MPCB", "vbpc", (P_LVT, P_STD), "vbpc diode"),
                                    ("MSW", "vsw", (N_LVT, N_STD, P_LVT, P_STD), "switch bias diode")):
        # vbpc must follow the output PMOS's gate at hot corners, so its
        # stack may start from a replica of that device
        replicas = [(P_LVT, OUTPUT_L["p"], fingers) for fingers in (1, 2, 4)] if net == "vbpc" else []
        stack, units = pick_diode(tables, corners, windows, name, net, models, role, vdd, replicas)
        feeder = f"MF{net.upper()}"
        if stack[0].pmos:
            design.add(_nmos(feeder, net, "vbn", "VSS", "VSS", SOURCE_L["n"], units * PER_UNIT["n"],
                             f"{net} bias sink"), units)
        else:
            design.add(_pmos(feeder, net, "vbp", "VDD", "VDD", SOURCE_L["p"], units * PER_UNIT["p"],
                             f"{net} bias source"), units)
        design.feeders[net] = feeder
        design.diodes[net] = [device.name for device in stack]
        for device in stack:
            design.add(device)

    # BIAS DECOUPLING
    # The biases of the cascodes and the class-AB control come from diodes
    # of a few microamperes. Without a capacitor, the large gates on them let
    # them follow their sources at 20 to 40 MHz, and the follower rings near
    # 0.5 V. Every bias sits 0.7 V or more above VSS, so NMOS capacitors to
    # VSS stay inverted at every corner. PMOS ones to VDD would sit near their
    # threshold at fs_hot and lose most of their value. The switch bias vsw
    # has none, because no bench needed it: without it every corner still
    # settles and the phase margin rises by about 1 degree, and only the
    # overshoot of a 0.5 V step grows, by up to 1.6 points.
    for net, fingers in DECOUPLING_FINGERS.items():
        design.add(_nmos(f"MC{net.upper()}", "VSS", net, "VSS", "VSS", DECOUPLING_L, fingers, f"{net} decoupling"))

    # COMPENSATION
    # The count of unit capacitors per path follows from the GBW target (run.py)
    design.capacitor = {"w_um": CAP_SIDE_UM, "l_um": CAP_SIDE_UM, "count": None}
    return design


# CORE RESISTOR
RESISTOR = {"name": "R1", "plus": "nr", "minus": "VSS", "body": "VSS", "w_um": 1.41}
MOST_SEGMENTS = 40
SEGMENT_GRID_UM = 0.005


def segment_length(passives, ohms, temp):
    """L of one segment of ohms at tt. Every instance of the kit's
    resistor carries its own head, which the tabled resistance holds."""
    head = passives.resistance("nom", temp, RESISTOR["w_um"], 0.0)
    per_um = passives.resistance("nom", temp, RESISTOR["w_um"], 1.0) - head
    return round((ohms - head) / per_um / SEGMENT_GRID_UM) * SEGMENT_GRID_UM


def split_resistor(passives, resistance, temp):
    """R1 as equal straight segments in series, as many as draw the
    nearest square group. A bent body would be read 2 W longer for each
    bend, so the layout draws straight segments, and each brings a head."""
    best = None
    for count in range(1, MOST_SEGMENTS + 1):
        length = segment_length(passives, resistance / count, temp)
        if length <= 0:
            break
        width, height = drawn_size(ResistorSpec(**RESISTOR, l_um=length, segments=count))
        skew = abs(math.log(width / height))
        if best is None or skew < best[0]:
            best = (skew, count, length)
    if best is None:
        raise SizingError(f"R1 of {resistance:.0f} Ohm is shorter than one head of res_high_po")
    _, count, length = best
    return {**RESISTOR, "l_um": length, "segments": count, "ohms_tt": resistance}


def resistor_ohms(passives, res_corner, temp, resistor):
    """R1 at a resistor corner and temperature, every segment with its head."""
    return resistor["segments"] * passives.resistance(res_corner, temp, resistor["w_um"], resistor["l_um"])


def checked_resistor(entry, source="sizing.json"):
    try:
        resistor_spec(entry)
    except GroupError as error:
        raise SizingError(f"{source}: {error}") from None
    ohms = entry.get("ohms_tt")
    if isinstance(ohms, bool) or not isinstance(ohms, (int, float)) or not (math.isfinite(ohms) and ohms > 0):
        raise SizingError(f"{source}: the resistor entry is garbled: ohms_tt = {ohms!r}")
    return dict(entry)


def startup_stack_nets():
    """(drain, source) of each pull-up device, from VDD down to ns."""
    nets = ["VDD"] + [f"nsu{index}" for index in range(1, STARTUP_STACK)] + ["ns"]
    return [(nets[index + 1], nets[index]) for index in range(STARTUP_STACK)]


MARGIN = 0.03                        # volts above a saturation voltage in the bias windows
SAT_MARGIN = 0.05                    # the P pair and the sinks at the bottom node, the margins check's floor


def bias_windows(tables, passives, design, corners, vdd):
    """At every corner, the range of each bias voltage that keeps the summing
    stage and the pairs in saturation and the hand-over between the pairs.

    The output gates are taken from the class-AB replicas, and the core
    current from the resistor at the corner."""
    windows = {}
    for corner in corners:
        table = tables[corner.process]
        temp = corner.temp
        resistance = resistor_ohms(passives, corner.res, temp, design.resistor)
        unit_n, unit_p = core_currents(table, design.devices, resistance, vdd, temp)
        windows.setdefault("unit", {})[corner.name] = (unit_n, unit_p)
        tail = TAIL_UNITS * unit_p
        bottom = BOTTOM_UNITS * unit_n

        def op(name, current, vds, vsb, table=table, temp=temp):
            return operating_point(table, design[name], current, vds, vsb, temp)

        # The PMOS stack runs on an NMOS sink, the NMOS stack on a PMOS source
        xp = vdd - op("MPD1", AB_STACK_UNITS * unit_n, 0.6, 0.0)["vgs"]
        xp = vdd - op("MPD1", AB_STACK_UNITS * unit_n, vdd - xp, 0.0)["vgs"]
        yn = op("MND1", AB_STACK_UNITS * unit_p, 0.6, 0.0)["vgs"]
        yn = op("MND1", AB_STACK_UNITS * unit_p, yn, 0.0)["vgs"]
        middle = bottom - tail / 4

        # Bottom node: the MN4 sink below, the P pair at 0 V above
        source_p = op("MP1", tail / 2, 0.3, 1.0)["vgs"]
        pair_p = op("MP1", tail / 2, 0.3, min(vdd - source_p, 1.2))
        sink = op("MN4", bottom, 0.3, 0.0)
        cascode_n = op("MN6", middle, 0.4, 0.25)
        # The cascode's VGS sets the bottom node from vbnc. With the P pair
        # on, the cascode carries least and the node sits highest, which is
        # the P pair's worst case. With it off, the cascode carries the whole
        # sink and the node sits lowest, which is the sink's.
        least = op("MN6", bottom - tail / 2, 0.4, 0.25)
        most = op("MN6", bottom, 0.4, 0.2)
        low = sink["vdsat"] + SAT_MARGIN + most["vgs"]
        high = min(pair_p["vgs"] - pair_p["vdsat"] - SAT_MARGIN + least["vgs"],
                   yn - cascode_n["vdsat"] - MARGIN + cascode_n["vgs"])
        windows.setdefault("vbnc", {})[corner.name] = (low, high)

        # Top node: the mirror above at its largest current, below it the
        # cascodes (MP5 down to the mirror's gate at its least current) and
        # the N pair at 1.5 V
        mirror_most = op("MP4", bottom + tail / 2, 0.3, 0.0)
        mirror_least = op("MP3", bottom - tail / 2, 0.3, 0.0)
        cascode_p = op("MP6", middle, 0.4, 0.25)
        pair_n = op("MN1", tail / 2, 0.3, 0.9)
        tail_n = vdd - pair_n["vgs"]
        x1 = vdd - mirror_least["vgs"]
        low = max(xp, x1) + cascode_p["vdsat"] + MARGIN
        low = max(low, tail_n + pair_n["vdsat"] + MARGIN)
        high = vdd - mirror_most["vdsat"] - MARGIN
        windows.setdefault("vbpc", {})[corner.name] = (low - cascode_p["vgs"], high - cascode_p["vgs"])

        # Switch: a margin function rather than a window, because the
        # hand-over moves with the P pair's well bias
        windows.setdefault("vsw", {})[corner.name] = (
            lambda vsw, op=op: min(switch_margins(op, vdd, vsw, tail).values()))
    return windows


def switch_margins(op, vdd, vsw, tail):
    """Where the current switch hands the tail over, against where the
    pairs run, at one corner. op gives a device's operating point at a
    current. The hand-over is the common mode at which the switch carries
    half the tail. It must lie above the common mode where the N pair's
    source leaves the mirror its saturation voltage, and below the one
    where the P pair's source leaves the tail its own. At the top of the
    common mode the switch must carry the whole tail."""
    mirror = op("MNM2", tail, 0.2, 0.0)
    source_tail = op("MPT", tail, 0.3, 0.0)
    source = vsw + op("MPS", tail / 2, 0.4, 0.0)["vgs"]
    handover = source - op("MP1", tail / 4, 0.4, min(max(vdd - source, 0.0), 1.2))["vgs"]
    n_on = op("MN1", tail / 4, 0.4, mirror["vdsat"])["vgs"] + mirror["vdsat"]
    p_end = vdd - source_tail["vdsat"] - op("MP1", tail / 4, 0.4, source_tail["vdsat"])["vgs"]
    return {"hand-over above the N pair's start": handover - n_on,
            "hand-over below the P pair's end": p_end - handover,
            "switch on at 1.5 V": vdd - source_tail["vdsat"] - vsw - op("MPS", tail, 0.4, 0.0)["vgs"]}


def diode_stacks(tables, name, net, models, role, replicas=()):
    """Candidate stacks: one diode, two equal ones, or a replica of another
    device (by model, L and fingers) below a second diode of any kind."""
    for model in models:
        pmos = model.startswith("pfet")
        rail = "VDD" if pmos else "VSS"
        middle = f"{net}_m"
        for l_um, fingers in itertools.product(tables["tt"].axes(model)["l_um"], (1, 2, 4, 8, 16)):
            yield [Device(name, model, net, net, rail, rail, l_um, fingers, role)]
            yield [Device(f"{name}A", model, middle, middle, rail, rail, l_um, fingers, role),
                   Device(f"{name}B", model, net, net, middle, rail, l_um, fingers, role)]
            for replica_model, replica_l, replica_fingers in replicas:
                if replica_model.startswith("pfet") == pmos:
                    yield [Device(f"{name}A", replica_model, middle, middle, rail, rail, replica_l, replica_fingers,
                                  role),
                           Device(f"{name}B", model, net, net, middle, rail, l_um, fingers, role)]


def pick_diode(tables, corners, windows, name, net, models, role, vdd, replicas=()):
    """The diode stack and whole number of bias units whose voltage at every
    corner sits deepest inside that corner's window. PMOS diodes hang from
    VDD."""
    best = None
    for stack in diode_stacks(tables, name, net, models, role, replicas):
        pmos = stack[0].pmos
        for units in (1, 2, 3, 4):
            worst = None
            try:
                for corner in corners:
                    # A PMOS diode hangs on an NMOS sink of the core, and the other way round
                    unit_n, unit_p = windows["unit"][corner.name]
                    unit = unit_n if pmos else unit_p
                    drop = diode_drop(tables[corner.process], stack, units * unit, corner.temp)
                    voltage = vdd - drop if pmos else drop
                    window = windows[net][corner.name]
                    if callable(window):
                        margin = window(voltage) - STACK_SPARE
                    else:
                        low, high = window
                        margin = min(voltage - low, high - voltage)
                    worst = margin if worst is None else min(worst, margin)
            except SizingError:
                continue
            # Within 10 mV of the deepest, the stack with the least current wins
            if best is None or worst > best[0] + 0.01 or (worst > best[0] - 0.01 and units < best[2]):
                best = (worst, stack, units)
    if best is None:
        raise SizingError(f"no diode stack biases {net}")
    if best[0] < 0:
        raise SizingError(f"bias {net}: the best diode stack misses its window by {-best[0] * 1e3:.0f} mV "
                          "at one corner")
    return best[1], best[2]


def diode_drop(table, stack, current, temp):
    """Voltage across a stack of diodes carrying current, the upper one
    with its source lifted by the lower."""
    total = 0.0
    for device in stack:
        vgs = operating_point(table, device, current, 0.6, total, temp)["vgs"]
        vgs = operating_point(table, device, current, vgs, total, temp)["vgs"]
        total += vgs
    return total


CAP_SIDE_UM = 20.0
