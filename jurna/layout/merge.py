"""Magic's RC extraction of a cell, merged to one instance a device.

Each group's terminals of a net are shorted to one node, and every other node
of the net's resistor network is eliminated exactly (star-mesh, the Kron
reduction of its conductance matrix), so the resistors left between the net's
group nodes and its port carry the wiring resistance between them, loops
included. Contracting every loop instead would short groups together, because
Magic's networks are loops almost throughout (in `signoff extract` of the bias
group at commit 78e9dcd, the VDD and VSS networks of 9,143 and 7,277 resistors
hold no bridge). The capacitance of an eliminated node, and a dummy finger's
terminals, move to the node of the same net that is nearest in wiring
resistance.
"""
import argparse
import heapq
import json
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .group import GroupError
from .groups import PAIRS, group_specs

KIT_PREFIX = "sky130_fd_pr__"
RESISTOR_MODEL = "sky130_fd_pr__res_high_po"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR_GROUP, MIM_GROUP = "r1", "miller"
LABEL = "__label"
SEPARATOR = "__"
TERMINALS = {"mos": 4, "resistor": 3, "mim": 2}
FINGER_PARAMS = {"mos": {"w", "l", "ad", "as", "pd", "ps"}, "resistor": {"l"}, "mim": {"w", "l"}}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
NODE_NAME = re.compile(r"[A-Za-z0-9_]+")


class MergeError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict              # lower-case keys, values as written
    where: str


@dataclass
class Extraction:
    cell: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)     # (name, a, b, ohms, value as written)
    capacitors: list = field(default_factory=list)    # (name, a, b, farads)


@dataclass
class Part:
    name: str                 # instance path, flattened with _
    kind: str                 # mos, resistor or mim
    model: str
    nets: tuple
    length: float
    group: str


# READING
def spice_value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise MergeError(f"{where}: {text!r} is no number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def spice_lines(path):
    """(where, text) for every line that is neither blank nor a comment,
    with continuation lines joined."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MergeError(f"cannot read {path}: {error}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"{path}:{number}: a continuation line with nothing to continue")
            where, before = lines[-1]
            lines[-1] = (where, before + " " + line[1:])
        else:
            lines.append((f"{path}:{number}", line))
    return lines


def read_device(tokens, where):
    positional, params = [], {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise MergeError(f"{where}: garbled parameter {token!r}")
            params[key.lower()] = value
        elif params:
            raise MergeError(f"{where}: {token!r} follows the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise MergeError(f"{where}: {tokens[0]} has no nodes and model")
    return Device(tokens[0], positional[:-1], positional[-1], params, where)


def read_extraction(path):
    extraction = None
    ended = False
    for where, line in spice_lines(path):
        tokens = line.split()
        head = tokens[0].lower()
        if ended and head != ".end":
            raise MergeError(f"{where}: {line!r} after .ends (one flat .subckt expected)")
        if head == ".subckt":
            if extraction or len(tokens) < 2:
                raise MergeError(f"{where}: one flat .subckt with a name expected")
            extraction = Extraction(tokens[1], tokens[2:])
        elif extraction is None:
            raise MergeError(f"{where}: {line!r} before the .subckt line")
        elif head == ".ends":
            ended = True
        elif head == ".end":
            if not ended:
                raise MergeError(f"{where}: .end before .ends")
        elif head[0] in "rc":
            if len(tokens) != 4:
                raise MergeError(f"{where}: expected {tokens[0][0]}NAME NODE NODE VALUE, got {line!r}")
            value = spice_value(tokens[3], where)
            if value < 0:
                raise MergeError(f"{where}: negative value {tokens[3]}")
            if head[0] == "r":
                extraction.resistors.append((tokens[0], tokens[1], tokens[2], value, tokens[3]))
            else:
                extraction.capacitors.append((tokens[0], tokens[1], tokens[2], value))
        elif head[0] == "x":
            extraction.devices.append(read_device(tokens, where))
        else:
            raise MergeError(f"{where}: cannot read {line!r}")
    if extraction is None or not ended:
        raise MergeError(f"{path}: no complete .subckt (a .subckt line and .ends)")
    return extraction


def read_subckts(path):
    subckts = {}
    current = None
    for where, line in spice_lines(path):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and current is None and len(tokens) >= 2:
            current = tokens[1]
            subckts[current] = (tokens[2:], [])
        elif head == ".ends" and current is not None:
            current = None
        elif head[0] == "x" and current is not None:
            subckts[current][1].append(read_device(tokens, where))
        elif head != ".end":
            raise MergeError(f"{where}: cannot read {line!r}")
    if current is not None:
        raise MergeError(f"{path}: .subckt {current} has no .ends")
    return subckts


def kind_of(model, where):
    if not model.startswith(KIT_PREFIX):
        return None
    if "fet" in model:
        return "mos"
    if model.startswith(RESISTOR_MODEL):
        return "resistor"
    if model == MIM_MODEL:
        return "mim"
    raise MergeError(f"{where}: {model} is no device that the merge knows (MOS, {RESISTOR_MODEL}, {MIM_MODEL})")


def extracted_model(kind, model, params, where):
    """The model name as Magic writes it: a res_high_po carries its width
    in the name (sky130_fd_pr__res_high_po_1p41)."""
    if kind != "resistor" or model != RESISTOR_MODEL:
        return model
    if "w" not in params:
        raise MergeError(f"{where}: {model} has no W")
    return f"{model}_{spice_value(params['w'], where):.2f}".replace(".", "p")


# SCHEMATIC
def device_groups(sizing_path):
    try:
        devices = json.loads(Path(sizing_path).read_text())["devices"]
        specs = group_specs(devices)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MergeError(f"cannot read the sizing data {sizing_path}: {error}") from None
    except (KeyError, TypeError):
        raise MergeError(f"{sizing_path} holds no devices") from None
    except GroupError as error:
        raise MergeError(f"{sizing_path}: {error}") from None
    return {device.name: spec.name for spec in specs for device in spec.devices}


def schematic_parts(schematic, netlists, cell, groups):
    """The ports of the schematic's cell and its devices, flattened."""
    subckts = read_subckts(schematic)
    if cell not in subckts:
        raise MergeError(f"{schematic} has no .subckt {cell}")
    parts = []

    def expand(name, nets, prefix, pair, stack):
        ports, devices = subckts[name]
        for device in devices:
            where = device.where
            mapped = [nets.get(node, f"{prefix}{node}") for node in device.nodes]
            path = f"{prefix}{device.name}"
            kind = kind_of(device.model, where)
            if kind is None:
                model = device.model
                if model in stack:
                    raise MergeError(f"{where}: {model} instantiates itself")
                if model not in subckts:
                    file = Path(netlists) / f"{model}.spice"
                    if not file.is_file():
                        raise MergeError(f"{where}: no subcircuit {model} in {schematic} or {file}")
                    subckts.update(read_subckts(file))
                    if model not in subckts:
                        raise MergeError(f"{where}: {file} has no .subckt {model}")
                inner = subckts[model][0]
                if len(inner) != len(mapped):
                    raise MergeError(f"{where}: {device.name} has {len(mapped)} nodes, {model} {len(inner)} ports")
                expand(model, dict(zip(inner, mapped)), f"{path}_", model if model in PAIRS else pair,
                       stack + [model])
                continue
            if len(mapped) != TERMINALS[kind]:
                raise MergeError(f"{where}: {device.name} has {len(mapped)} nodes, a {kind} {TERMINALS[kind]}")
            if "l" not in device.params:
                raise MergeError(f"{where}: {device.name} has no L")
            if kind == "resistor":
                group = RESISTOR_GROUP
            elif kind == "mim":
                group = MIM_GROUP
            elif pair:
                group = pair
            else:
                group = groups.get(device.name[1:] if device.name[:1] in "Xx" else device.name)
                if group is None:
                    raise MergeError(f"{where}: {device.name} is in no group of the sizing data")
            model = extracted_model(kind, device.model, device.params, where)
            parts.append(Part(path, kind, model, tuple(mapped), spice_value(device.params["l"], where), group))

    ports = subckts[cell][0]
    expand(cell, {port: port for port in ports}, "", None, [cell])
    return ports, parts


# MATCHING
def net_of(node):
    """The net of a node of Magic's RC netlist: the name before the first
    double underscore (NET__label0xt5, NET__a_120_n340t2, NET__w_5_6t1)."""
    return node.split(SEPARATOR, 1)[0]


def match_key(kind, model, length, nets):
    if kind == "mos":
        drain, gate, source, body = nets
        return kind, model, round(length, 4), gate, frozenset((drain, source)), body
    if kind == "resistor":
        return kind, model, round(length, 4), frozenset(nets[:2]), nets[2]
    return kind, model, round(length, 4), tuple(nets)


def match_fingers(devices, parts):
    """(finger, part) for every device line of the extraction; a dummy has
    no part."""
    index = defaultdict(list)
    for part in parts:
        index[match_key(part.kind, part.model, part.length, part.nets)].append(part)
    segments = defaultdict(list)
    for part in parts:
        if part.kind == "resistor":
            segments[(part.model, round(part.length, 4))].append(part)
    matched = []
    for device in devices:
        kind = kind_of(device.model, device.where)
        if kind is None:
            raise MergeError(f"{device.where}: {device.name} is a {device.model}, no device of the kit")
        if len(device.nodes) != TERMINALS[kind]:
            raise MergeError(f"{device.where}: {device.name} has {len(device.nodes)} nodes, a {kind} "
                             f"{TERMINALS[kind]}")
        missing = FINGER_PARAMS[kind] - set(device.params)
        extra = set(device.params) - FINGER_PARAMS[kind]
        if missing or extra:
            raise MergeError(f"{device.where}: {device.name} has parameters {sorted(device.params)}, "
                             f"expected {sorted(FINGER_PARAMS[kind])}")
        nets = tuple(net_of(node) for node in device.nodes)
        length = spice_value(device.params["l"], device.where)
        found = index.get(match_key(kind, device.model, length, nets), [])
        if kind == "resistor" and not found:
            # The segments of a chain keep the names Magic gives their inner
            # nodes, so a segment is known by its model and length alone.
            # The merge writes segments as drawn, so any one of them will do.
            found = segments.get((device.model, round(length, 4)), [])[:1]
        if len(found) > 1:
            raise MergeError(f"{device.where}: {device.name} matches {', '.join(p.name for p in found)} alike")
        if found:
            matched.append((device, kind, found[0]))
        elif kind == "mos" and nets[0] == nets[1] == nets[2]:
            matched.append((device, kind, None))
        else:
            raise MergeError(f"{device.where}: {device.name} ({device.model} l={device.params['l']}, nets "
                             f"{' '.join(nets)}) matches no device of the schematic")
    return matched


# REDUCTION
class Classes:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


def eliminate(graph, keep):
    """Star-mesh elimination of every node not in keep, least connected
    first. graph maps a node to its neighbours' conductances."""
    heap = [(len(neighbours), node) for node, neighbours in graph.items() if node not in keep]
    heapq.heapify(heap)
    while heap:
        degree, node = heapq.heappop(heap)
        if node not in graph or len(graph[node]) != degree:
            continue
        neighbours = list(graph.pop(node).items())
        total = sum(conductance for _, conductance in neighbours)
        for other, _ in neighbours:
            del graph[other][node]
        for index, (first, g_first) in enumerate(neighbours):
            for second, g_second in neighbours[index + 1:]:
                conductance = g_first * g_second / total
                graph[first][second] = graph[first].get(second, 0.0) + conductance
                graph[second][first] = graph[second].get(first, 0.0) + conductance
        for other, _ in neighbours:
            if other not in keep:
                heapq.heappush(heap, (len(graph[other]), other))


def nearest(graph, anchors):
    """The anchor nearest to every node of graph in resistance; a tie goes
    to the anchor of lower name."""
    found = {}
    heap = [(0.0, anchor, anchor) for anchor in anchors]
    heapq.heapify(heap)
    while heap:
        distance, anchor, node = heapq.heappop(heap)
        if node in found:
            continue
        found[node] = anchor
        for other, conductance in graph[node].items():
            if other not in found:
                heapq.heappush(heap, (distance + 1.0 / conductance, anchor, other))
    return found


@dataclass
class Reduction:
    mapping: dict             # every node to its node in the output
    resistors: list           # (a, b, ohms) of the reduced networks
    contracted: int = 0       # wiring resistors shorted inside a group


def reduce_nets(extraction, matched):
    terminal_groups = defaultdict(set)
    for device, _, part in matched:
        if part is not None:
            for node in device.nodes:
                terminal_groups[node].add(part.group)

    nodes = defaultdict(set)
    for port in extraction.ports:
        nodes[port].add(port)
    for device, _, _ in matched:
        for node in device.nodes:
            nodes[net_of(node)].add(node)
    anchored = set(extraction.ports)
    wiring = defaultdict(list)
    for _, first, second, ohms, _ in extraction.resistors:
        if net_of(first) == net_of(second):
            wiring[net_of(first)].append((first, second, ohms))
        else:
            anchored |= {first, second}
        nodes[net_of(first)].add(first)
        nodes[net_of(second)].add(second)
    for _, first, second, _ in extraction.capacitors:
        nodes[net_of(first)].add(first)
        nodes[net_of(second)].add(second)

    taken = set().union(*nodes.values()) if nodes else set()
    used = set()
    mapping, resistors, contracted = {}, [], 0
    for net in sorted(nodes):
        classes = Classes()
        members = nodes[net]
        for node in members:
            classes.find(node)
        by_group = defaultdict(list)
        for node in members:
            for group in terminal_groups.get(node, ()):
                by_group[group].append(node)
        for group_nodes in by_group.values():
            for node in group_nodes[1:]:
                classes.join(group_nodes[0], node)
        for first, second, ohms in wiring[net]:
            if ohms == 0:
                classes.join(first, second)

        # conductance graph of the classes
        graph = {classes.find(node): {} for node in members}
        for first, second, ohms in wiring[net]:
            first, second = classes.find(first), classes.find(second)
            if first == second:
                contracted += 1
                continue
            conductance = 1.0 / ohms
            graph[first][second] = graph[first].get(second, 0.0) + conductance
            graph[second][first] = graph[second].get(first, 0.0) + conductance

        anchors = {classes.find(node) for node in members
                   if node in terminal_groups or node in anchored}
        if not anchors:
            anchors = {classes.find(net if net in members else min(members))}
        components = pieces(graph)
        loose = [piece for piece in components if not piece & anchors]
        if loose:
            sample = ", ".join(sorted(min(loose, key=len))[:4])
            raise MergeError(f"net {net}: nodes {sample} reach no terminal or port through its resistors")
        if len(components) > 1:
            raise MergeError(f"net {net} falls apart into {len(components)} pieces in its resistor network")

        names = {}
        for anchor in sorted(anchors):
            group_members = [node for node in members if classes.find(node) == anchor]
            names[anchor] = node_name(net, group_members, terminal_groups, anchored, taken, used)
        closest = nearest(graph, anchors)
        for node in members:
            mapping[node] = names[closest[classes.find(node)]]

        eliminate(graph, anchors)
        for first in sorted(graph):
            for second, conductance in sorted(graph[first].items()):
                if first < second:
                    resistors.append((names[first], names[second], 1.0 / conductance))
    return Reduction(mapping, resistors, contracted)


def pieces(graph):
    seen, found = set(), []
    for start in sorted(graph):
        if start in seen:
            continue
        piece, stack = {start}, [start]
        while stack:
            for other in graph[stack.pop()]:
                if other not in piece:
                    piece.add(other)
                    stack.append(other)
        seen |= piece
        found.append(piece)
    return found


def node_name(net, members, terminal_groups, anchored, taken, used):
    """A port or a plain net name keeps its name; a group's node is
    NET__label_GROUP, which Magic's own names (NET__label<k>x...) never take."""
    if net in members:
        name = net
    else:
        groups = sorted(set().union(*(terminal_groups.get(node, set()) for node in members)))
        if groups:
            name = f"{net}{LABEL}_{'_'.join(groups)}"
        else:
            name = min(node for node in members if node in anchored) if anchored & set(members) else min(members)
    base, count = name, 1
    while name in used or (name in taken and name not in members):
        count += 1
        name = f"{base}_{count}"
    used.add(name)
    return name


# MERGING
def merged_devices(matched, parts, mapping):
    """Instance lines in the order of the schematic, dummies after them,
    then the MIM units and the resistor segments."""
    mos, mims, segments = defaultdict(list), defaultdict(list), []
    for device, kind, part in matched:
        nodes = [mapping[node] for node in device.nodes]
        params = device.params
        if kind == "resistor":
            segments.append((device, nodes))
            continue
        length = spice_value(params["l"], device.where)
        width = spice_value(params["w"], device.where)
        if kind == "mim":
            mims[(part.name, device.model, width, length, *nodes)].append(device)
            continue
        junction = [spice_value(params[key], device.where) for key in ("ad", "as", "pd", "ps")]
        drain, gate, source, body = nodes
        if part is not None and part.nets[0] != part.nets[2]:
            swap = net_of(device.nodes[0]) != part.nets[0]
        else:
            swap = drain > source
        if swap:
            drain, source = source, drain
            junction = [junction[1], junction[0], junction[3], junction[2]]
        name = part.name if part else ""
        mos[(name, device.model, width, length, drain, gate, source, body)].append((device, junction))

    order = {part.name: index for index, part in enumerate(parts)}
    used = {device.name for device, _, _ in matched if kind_of(device.model, device.where) == "resistor"}
    lines, counts = [], {"instances": 0, "dummies": 0, "mims": 0}

    def unique(name):
        base, count = name, 1
        while name in used:
            count += 1
            name = f"{base}_{count}"
        used.add(name)
        return name

    for key in sorted(mos, key=lambda key: (key[0] == "", order.get(key[0], 0), -len(mos[key]), key[4:])):
        name, model, _, _, drain, gate, source, body = key
        fingers = mos[key]
        first = fingers[0][0]
        means = [sum(values[index] for _, values in fingers) / len(fingers) for index in range(4)]
        count = len(fingers)
        lines.append(f"{unique(name or first.name)} {drain} {gate} {source} {body} {model} "
                     f"W={first.params['w']} L={first.params['l']} mult={count} m={count} "
                     f"AD={means[0]:.6g} AS={means[1]:.6g} PD={means[2]:.6g} PS={means[3]:.6g}")
        counts["instances"] += 1
        counts["dummies"] += not name
    for key in sorted(mims, key=lambda key: (order[key[0]], key[4:])):
        name, model, _, _, top, bottom = key
        first = mims[key][0]
        lines.append(f"{unique(name)} {top} {bottom} {model} W={first.params['w']} L={first.params['l']} "
                     f"m={len(mims[key])}")
        counts["mims"] += 1
    for device, nodes in segments:
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"{device.name} {' '.join(nodes)} {device.model} {params}")
    return lines, counts, len(segments)


def merge(extraction, ports, parts):
    missing = [port for port in ports if port not in extraction.ports]
    if missing:
        raise MergeError(f"the extraction of {extraction.cell} lacks the port(s) {' '.join(missing)}")
    extra = [port for port in extraction.ports if port not in ports]
    if extra:
        raise MergeError(f"the extraction of {extraction.cell} has port(s) {' '.join(extra)} "
                         "that the schematic does not")
    bad = sorted({node for device in extraction.devices for node in device.nodes}
                 | {node for element in extraction.resistors + extraction.capacitors for node in element[1:3]})
    bad = [node for node in bad if not NODE_NAME.fullmatch(node)]
    if bad:
        raise MergeError(f"node names that ngspice and netgen may not read: {' '.join(bad[:4])}")

    matched = match_fingers(extraction.devices, parts)
    reduction = reduce_nets(extraction, matched)
    mapping = reduction.mapping
    device_lines, counts, segments = merged_devices(matched, parts, mapping)

    # wiring and capacitance
    taken = {device.name for device in extraction.devices} | {line.split()[0] for line in device_lines}
    resistor_lines = []
    for name, first, second, ohms, value in extraction.resistors:
        if net_of(first) != net_of(second):
            taken.add(name)
            resistor_lines.append(f"{name} {mapping[first]} {mapping[second]} {value}")

    def fresh(prefix, count):
        while f"{prefix}{count}" in taken:
            count += 1
        return f"{prefix}{count}", count + 1

    number = 0
    for first, second, ohms in reduction.resistors:
        name, number = fresh("Rw", number)
        resistor_lines.append(f"{name} {first} {second} {ohms:.6g}")
    joined, dropped, dropped_farads = defaultdict(float), 0, 0.0
    for _, first, second, farads in extraction.capacitors:
        first, second = mapping[first], mapping[second]
        if first == second:
            dropped += 1
            dropped_farads += farads
        else:
            joined[tuple(sorted((first, second)))] += farads
    capacitor_lines = []
    number = 0
    for (first, second), farads in sorted(joined.items()):
        name, number = fresh("Cw", number)
        capacitor_lines.append(f"{name} {first} {second} {farads:.6g}")

    fingers = sum(kind == "mos" for _, kind, _ in matched)
    units = sum(kind == "mim" for _, kind, _ in matched)
    farads_in = sum(element[3] for element in extraction.capacitors)
    summary = {
        "fingers": fingers, "instances": counts["instances"], "dummy_instances": counts["dummies"],
        "mim_units": units, "mim_instances": counts["mims"], "resistor_segments": segments,
        "resistors_in": len(extraction.resistors), "resistors_out": len(resistor_lines),
        "contracted": reduction.contracted,
        "capacitors_in": len(extraction.capacitors), "capacitors_out": len(capacitor_lines),
        "capacitance_in_ff": farads_in * 1e15, "capacitance_out_ff": sum(joined.values()) * 1e15,
        "dropped": dropped, "dropped_ff": dropped_farads * 1e15,
    }
    body = [f".subckt {extraction.cell} {' '.join(ports)}"] + device_lines + resistor_lines + capacitor_lines
    body.append(f".ends {extraction.cell}")
    return body, summary


def header(cell, source, summary):
    return [
        f"* {cell}: merged by jurna.layout.merge from Magic's RC extraction {source}",
        f"* MOS fingers {summary['fingers']} in, instances {summary['instances']} out "
        f"({summary['dummy_instances']} of them dummies)",
        f"* MIM units {summary['mim_units']} in, instances {summary['mim_instances']} out, "
        f"resistor segments {summary['resistor_segments']} as extracted",
        f"* wiring resistors {summary['resistors_in']} in, {summary['resistors_out']} out "
        f"({summary['contracted']} shorted inside a group)",
        f"* capacitance {summary['capacitance_in_ff']:.4f} fF in, {summary['capacitance_out_ff']:.4f} fF out, "
        f"capacitors {summary['capacitors_in']} in, {summary['capacitors_out']} out, "
        f"{summary['dropped']} dropped ({summary['dropped_ff']:.4f} fF)",
    ]


def run(extracted, schematic, netlists, sizing, out):
    extraction = read_extraction(extracted)
    ports, parts = schematic_parts(schematic, netlists, extraction.cell, device_groups(sizing))
    body, summary = merge(extraction, ports, parts)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text("\n".join(header(extraction.cell, extracted, summary) + body) + "\n")
    partial.replace(out)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurna.layout.merge")
    parser.add_argument("--extracted", required=True, help="Magic's RC netlist of the cell")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--netlists", default="build/netlist", help="folder of the subcircuits' netlists")
    parser.add_argument("--sizing", default="build/sizing.json")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        summary = run(args.extracted, args.schematic, args.netlists, args.sizing, args.out)
    except MergeError as error:
        # A merged netlist left from an earlier run would be signed off in
        # place of this layout, so it goes too.
        Path(args.out).unlink(missing_ok=True)
        print(f"merge: {error}", file=sys.stderr)
        return 1
    print(f"merge: {args.out}: {summary['fingers']} fingers to {summary['instances']} instances, "
          f"{summary['resistors_in']} resistors to {summary['resistors_out']}, "
          f"{summary['capacitance_in_ff']:.2f} fF to {summary['capacitance_out_ff']:.2f} fF "
          f"({summary['dropped']} capacitors dropped)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
