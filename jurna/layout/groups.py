import math

from .group import DeviceSpec, GroupError, GroupSpec, device_junctions
from .pair import PairSpec, group_spec as pair_group

# GROUPS OF R2R_OPAMP
# Device order sets the sections: a group's first match takes its middle
# rows. The bias group takes every device that no other group names and
# that is no MOS capacitor, and the decap group every MOS capacitor (drain,
# source and body on one net, the gate on another).
PAIRS = {"pair_n": ("MN1", "MN2"), "pair_p": ("MP1", "MP2")}
GROUPS = {
    "tail": ["MPT", "MPS"],
    "switch_mirror": ["MNM1", "MNM2"],
    "sum_top": ["MP3", "MP4", "MP5", "MP6"],
    "sum_bottom": ["MN3", "MN4", "MN5", "MN6"],
    "class_ab": ["MNAB", "MPAB"],
    "output": ["MPO", "MNO"],
}
BIAS, DECAP = "bias", "decap"
BLOCK = "r2r_opamp"
MATCHES = {
    "switch_mirror": [["MNM1", "MNM2"]],
    "sum_top": [["MP3", "MP4"], ["MP5", "MP6"]],
    "sum_bottom": [["MN3", "MN4"], ["MN5", "MN6"]],
    BIAS: [["MB3", "MB4"]],
}
RATIOS = {BIAS: [["MB1", "MB2"]]}
PACKED = {BIAS, DECAP, "class_ab", "output"}
ONE_TO_ONE = [list(pair) for pair in PAIRS.values()] + [match for matches in MATCHES.values() for match in matches]


def is_capacitor(entry):
    return entry["drain"] == entry["source"] == entry["body"] != entry["gate"]


def device_spec(name, entry):
    try:
        return DeviceSpec(name, str(entry["model"]), float(entry["l_um"]), entry["fingers"], str(entry["drain"]),
                          str(entry["gate"]), str(entry["source"]), str(entry["body"]))
    except (KeyError, TypeError, ValueError) as error:
        raise GroupError(f"device {name} is garbled in the sizing data ({type(error).__name__} {error})") from None


def group_specs(devices, kit="sky130"):
    """Every drawn group but the pairs, from sizing.json's devices."""
    specs = []
    named = {name for names in list(GROUPS.values()) + list(PAIRS.values()) for name in names}
    for group, names in GROUPS.items():
        missing = [name for name in names if name not in devices]
        if missing:
            raise GroupError(f"group {group}: the sizing data has no {', '.join(missing)}")
        specs.append(spec_of(group, names, devices, kit))
    try:
        rest = [name for name in devices if name not in named]
        decap = [name for name in rest if is_capacitor(devices[name])]
    except (KeyError, TypeError) as error:
        raise GroupError(f"the sizing data is garbled ({type(error).__name__} {error})") from None
    matched = [name for match in MATCHES[BIAS] + RATIOS[BIAS] for name in match]
    missing = [name for name in matched if name not in rest]
    if missing:
        raise GroupError(f"group {BIAS}: the sizing data has no {', '.join(missing)}")
    bias = matched + [name for name in rest if name not in decap and name not in matched]
    specs.append(spec_of(BIAS, bias, devices, kit))
    if decap:
        specs.append(spec_of(DECAP, decap, devices, kit))
    return specs


def spec_of(group, names, devices, kit):
    return GroupSpec(group, [device_spec(name, devices[name]) for name in names],
                     MATCHES.get(group, []) + RATIOS.get(group, []), None, kit, group in PACKED)


def pair_specs(pairs):
    return [PairSpec(name=name, **values) for name, values in pairs.items()]


def block_junctions(devices, kit="sky130"):
    """AD, AS, PD and PS of one finger of every device of the block. A
    device of a drawn group takes them from its group's rows, and any other
    from a row of its own as the row generator would draw it."""
    found = {}
    grouped = set()
    for spec in group_specs(devices, kit):
        found.update(device_junctions(spec))
        grouped |= {device.name for device in spec.devices}
    for cell, names in PAIRS.items():
        grouped |= set(names)
        first = device_spec(names[0], devices[names[0]])
        spec = pair_group(PairSpec(cell, first.model, first.l_um, first.fingers, first.body, kit=kit))
        values = device_junctions(spec)
        found[names[0]], found[names[1]] = values["A"], values["B"]
    for name, entry in devices.items():
        if name not in grouped:
            alone = GroupSpec(name, [device_spec(name, entry)], [], None, kit)
            found[name] = device_junctions(alone)[name]
    return found


# MATCHES FOR THE LAYOUT CHECK
def match_table(devices, pairs):
    """Each drawn cell's matches as the layout check reads them: a device
    is named by its kind, its gate net and its diffusion nets in the cell.
    The pairs' devices are named by their gates."""
    table = {}
    for spec in pair_specs(pairs):
        kind = "PMOS" if spec.device.startswith("pfet") else "NMOS"
        table[spec.name] = [{"INP": {"kind": kind, "gate": "INP", "diffusions": ["DP", "TAIL"], "units": 1},
                             "INN": {"kind": kind, "gate": "INN", "diffusions": ["DN", "TAIL"], "units": 1}}]
    for spec in group_specs(devices):
        entries = []
        for match in spec.matches:
            members = [spec.device(name) for name in match]
            common = math.gcd(*(device.fingers for device in members))
            entries.append({device.name: {"kind": "PMOS" if device.pmos else "NMOS", "gate": device.gate,
                                          "diffusions": sorted({device.drain, device.source}),
                                          "units": device.fingers // common}
                            for device in members})
        table[spec.name] = entries
    table[BLOCK] = block_matches(devices)
    return table


def block_matches(devices):
    """Every match of the block, each device named by the block's nets, as
    the layout check judges them where the groups stand in the block."""
    entries = []
    for match in [list(names) for names in PAIRS.values()] + [m for ms in MATCHES.values() for m in ms] + \
            [m for ms in RATIOS.values() for m in ms]:
        members = [device_spec(name, devices[name]) for name in match]
        common = math.gcd(*(device.fingers for device in members))
        entries.append({device.name: {"kind": "PMOS" if device.pmos else "NMOS", "gate": device.gate,
                                      "diffusions": sorted({device.drain, device.source}),
                                      "units": device.fingers // common}
                        for device in members})
    return entries
