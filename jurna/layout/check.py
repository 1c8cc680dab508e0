import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import layers as ly
from .access import AccessError, access_points

CENTROID_LIMIT_NM = 5


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class DeviceKey:
    kind: str                 # NMOS or PMOS
    gate: str
    diffusions: frozenset     # one or two net names
    units: int = field(default=1, compare=False)   # the device's part of its match's ratio

    def __post_init__(self):
        if self.kind not in ("NMOS", "PMOS"):
            raise CheckError(f"device kind {self.kind!r} is neither NMOS nor PMOS")
        if not isinstance(self.gate, str) or not self.gate:
            raise CheckError(f"gate net {self.gate!r} is not a net name")
        if isinstance(self.diffusions, str):
            raise CheckError(f"diffusions {self.diffusions!r} must be one or two net names, "
                             "not a string")
        try:
            names = frozenset(self.diffusions)
        except TypeError:
            names = frozenset()
        if not 1 <= len(names) <= 2 or not all(isinstance(n, str) and n for n in names):
            raise CheckError(f"diffusions {self.diffusions!r} must be one or two net names")
        object.__setattr__(self, "diffusions", names)
        if isinstance(self.units, bool) or not isinstance(self.units, int) or self.units < 1:
            raise CheckError(f"units {self.units!r} must be a whole number of at least 1")

    def __str__(self):
        sides = " and ".join(sorted(self.diffusions))
        return f"{self.kind}, gate {self.gate}, diffusions {sides}"


@dataclass
class Finger:
    kind: str                 # NMOS or PMOS
    gate: str
    source: str
    drain: str
    box: kdb.Box
    area: int                 # nm2
    centre: tuple             # gate-area centroid, nm
    vertical: bool            # source and drain lie left and right of the gate

    @property
    def dummy(self):
        return self.gate == self.source == self.drain

    @property
    def key(self):
        return DeviceKey(self.kind, self.gate, frozenset((self.source, self.drain)))


@dataclass
class Result:
    cell: str
    failures: list = field(default_factory=list)
    # A pair's offset is keyed (A, B) and holds A - B, a match's is keyed
    # (first, other) and holds other - first, each as its failure text reads.
    offsets: dict = field(default_factory=dict)     # name pair -> (dx, dy) in nm
    areas: dict = field(default_factory=dict)       # name pair -> (first, other) gate area in nm2, ratio
    centroids: dict = field(default_factory=dict)   # gate net or device -> (x, y) in nm
    matches: list = None                            # device names of each match
    access: dict = None                             # net -> its access points, when judged

    @property
    def worst_offset(self):
        return max((max(abs(dx), abs(dy)) for dx, dy in self.offsets.values()), default=0.0)


# EXTRACTION

def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot be read as GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(tops)}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise CheckError(f"{path}: database unit {layout.dbu} um, expected 0.001 um")
    return layout, tops[0]


def extract(layout, top):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def polygons(spec, name):
        return l2n.make_polygon_layer(layout.layer(*spec), name)

    def labels(spec, name):
        return l2n.make_text_layer(layout.layer(*spec), name)

    diff = polygons(ly.DIFF, "diff")
    tap = polygons(ly.TAP, "tap")
    poly = polygons(ly.POLY, "poly")
    licon = polygons(ly.LICON, "licon")
    li = polygons(ly.LI, "li")
    mcon = polygons(ly.MCON, "mcon")
    met1 = polygons(ly.MET1, "met1")
    via1 = polygons(ly.VIA1, "via1")
    met2 = polygons(ly.MET2, "met2")
    nsdm = polygons(ly.NSDM, "nsdm")
    psdm = polygons(ly.PSDM, "psdm")
    nwell = polygons(ly.NWELL, "nwell")
    li_text = labels(ly.LI_LABEL, "li_text")
    met1_text = labels(ly.MET1_LABEL, "met1_text")
    met2_text = labels(ly.MET2_LABEL, "met2_text")

    ndiff = (diff & nsdm) - nwell
    pdiff = (diff & psdm) & nwell
    ngate = ndiff & poly
    pgate = pdiff & poly
    nsd = ndiff - poly
    psd = pdiff - poly
    l2n.register(ngate, "ngate")
    l2n.register(pgate, "pgate")
    l2n.register(nsd, "nsd")
    l2n.register(psd, "psd")

    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("NMOS"),
                        {"SD": nsd, "G": ngate, "P": poly})
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("PMOS"),
                        {"SD": psd, "G": pgate, "P": poly})

    for layer in (nsd, psd, tap, poly):
        l2n.connect(layer, licon)
    for a, b in ((licon, li), (li, mcon), (mcon, met1), (met1, via1), (via1, met2)):
        l2n.connect(a, b)
    for layer in (nsd, psd, tap, poly, licon, li, mcon, met1, via1, met2):
        l2n.connect(layer)
    l2n.connect(li, li_text)
    l2n.connect(met1, met1_text)
    l2n.connect(met2, met2_text)
    l2n.extract_netlist()

    fingers = []
    for kind, gate_layer, sd_layer in (("NMOS", ngate, nsd), ("PMOS", pgate, psd)):
        for gate in gate_layer.merged().each():
            at = inner_point(gate)
            gate_net = l2n.probe_net(poly, at)
            strips = list(sd_layer.interacting(kdb.Region(gate)).merged().each())
            sides = [l2n.probe_net(sd_layer, inner_point(strip)) for strip in strips]
            if gate_net is None or len(sides) != 2 or None in sides:
                raise CheckError(f"{kind} gate at {gate.bbox()} nm does not extract "
                                 "with one gate net and two diffusion nets")
            box = gate.bbox()
            beside = all(s.bbox().right <= box.left or s.bbox().left >= box.right
                         for s in strips)
            fingers.append(Finger(kind, _net_name(gate_net), _net_name(sides[0]),
                                  _net_name(sides[1]), box, gate.area(),
                                  centroid(gate), beside))

    devices = sum(1 for circuit in l2n.netlist().each_circuit()
                  for _ in circuit.each_device())
    if devices != len(fingers):
        raise CheckError(f"{devices} devices extracted against {len(fingers)} gate shapes")
    layers = {name: flat(layout, top, spec).merged() for name, spec in
              (("tap", ly.TAP), ("li", ly.LI), ("met1", ly.MET1), ("nsdm", ly.NSDM),
               ("psdm", ly.PSDM), ("nwell", ly.NWELL))}
    return fingers, layers


def flat(layout, top, spec):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*spec)))


def _net_name(net):
    return net.expanded_name()


def inner_point(polygon):
    box = polygon.bbox()
    if polygon.inside(box.center()):
        return box.center()
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point_hull())
    return kdb.Point(sum(p.x for p in points) // len(points),
                     sum(p.y for p in points) // len(points))


def centroid(polygon):
    points = list(polygon.each_point_hull())
    area2 = cx = cy = 0
    for a, b in zip(points, points[1:] + points[:1]):
        cross = a.x * b.y - b.x * a.y
        area2 += cross
        cx += (a.x + b.x) * cross
        cy += (a.y + b.y) * cross
    if area2 == 0:
        raise CheckError(f"gate at {polygon.bbox()} has no area")
    return cx / (3 * area2), cy / (3 * area2)


# JUDGEMENT

def check_gds(path, matches=None, access=False):
    layout, top = load(path)
    return judge(layout, top, matches, access)


def judge(layout, top, matches=None, access=False):
    """The cell's matches, end dummies and guard rings, and with access the
    met2 corridor of each of its nets."""
    result = Result(top.name)
    if matches is not None:
        check_matches(matches)
        result.matches = [list(match) for match in matches]
    if access:
        corridors(top, result)
    fingers, layers = extract(layout, top)
    if not fingers:
        result.failures.append("no transistor found")
        return result

    if matches is None:
        if not pair_centroids(fingers, result):
            return result
    else:
        match_centroids(fingers, matches, result)

    rings = tap_rings(layers)
    rows = rows_by_ring(fingers, rings, result)
    if matches is not None:
        foreign_gates(rows, matches, result)
    end_dummies(rows, result)
    guard_rings(fingers, rings, layers, result)
    return result


def check_matches(matches):
    if not isinstance(matches, list):
        raise CheckError(f"matches must be a list, not {type(matches).__name__}")
    for match in matches:
        if not isinstance(match, dict) or len(match) < 2:
            raise CheckError(f"a match needs two or more named devices, got {match!r}")
        seen = {}
        for name, key in match.items():
            if not isinstance(name, str) or not name:
                raise CheckError(f"device name {name!r} is not a name")
            if not isinstance(key, DeviceKey):
                raise CheckError(f"{name} is given as {key!r}, not as a DeviceKey")
            if key in seen:
                raise CheckError(f"{seen[key]} and {name} name the same device ({key})")
            seen[key] = name


def gate_centroid(fingers):
    area = sum(f.area for f in fingers)
    return (sum(f.area * f.centre[0] for f in fingers) / area,
            sum(f.area * f.centre[1] for f in fingers) / area)


def over_limit(dx, dy):
    return abs(dx) > CENTROID_LIMIT_NM or abs(dy) > CENTROID_LIMIT_NM


def pair_centroids(fingers, result):
    kinds = {finger.kind for finger in fingers}
    if len(kinds) != 1:
        result.failures.append(f"one pair holds one device type, found {sorted(kinds)}")
        return False

    # Sides by gate net
    sides = {}
    for finger in fingers:
        if not finger.dummy:
            sides.setdefault(finger.gate, []).append(finger)
    if len(sides) != 2:
        result.failures.append(f"expected two gate nets in the pair, found {len(sides)}: "
                               f"{', '.join(sorted(sides))}")
        return False
    for net, members in sides.items():
        result.centroids[net] = gate_centroid(members)
    first, second = sorted(sides)
    areas = [sum(f.area for f in sides[net]) for net in (first, second)]
    if areas[0] != areas[1]:
        result.failures.append(f"gate area of {first} is {areas[0] / 1e6:g} um2 and of "
                               f"{second} {areas[1] / 1e6:g} um2")
    dx = result.centroids[first][0] - result.centroids[second][0]
    dy = result.centroids[first][1] - result.centroids[second][1]
    result.offsets[(first, second)] = (dx, dy)
    if over_limit(dx, dy):
        result.failures.append(f"centroid of {first} lies {dx:+.1f} nm, {dy:+.1f} nm from "
                               f"{second}, over {CENTROID_LIMIT_NM} nm")
    return True


def match_centroids(fingers, matches, result):
    devices = {}
    for finger in fingers:
        if not finger.dummy:
            devices.setdefault(finger.key, []).append(finger)

    for match in matches:
        centres = {}
        for name, key in match.items():
            if key in devices:
                centres[name] = result.centroids[name] = gate_centroid(devices[key])
            else:
                result.failures.append(f"{name} ({key}) is not found in the GDS"
                                       f"{found_instead(devices, key)}")

        # Offsets and gate areas against the first device
        first, *others = match
        if first not in centres:
            continue
        for name in others:
            if name not in centres:
                continue
            dx = centres[name][0] - centres[first][0]
            dy = centres[name][1] - centres[first][1]
            result.offsets[(first, name)] = (dx, dy)
            if over_limit(dx, dy):
                result.failures.append(f"centroid of {name} lies {dx:+.1f} nm, {dy:+.1f} nm "
                                       f"from {first}, over {CENTROID_LIMIT_NM} nm")
        gate_areas(devices, match, first, [name for name in others if name in centres], result)


def gate_areas(devices, match, first, others, result):
    """Each device's gate area against the first device's in the match's
    ratio. A miss of one finger's area or more fails."""
    members = [first] + others
    finger = min(f.area for name in members for f in devices[match[name]])
    area = {name: sum(f.area for f in devices[match[name]]) for name in members}
    for name in others:
        expected = area[first] * match[name].units / match[first].units
        ratio = f"{match[first].units}:{match[name].units}"
        result.areas[(first, name)] = (area[first], area[name], ratio)
        if abs(area[name] - expected) >= finger:
            result.failures.append(
                f"gate area of {name} is {area[name] / 1e6:g} um2, where its ratio {ratio} to {first} "
                f"({area[first] / 1e6:g} um2) asks {expected / 1e6:g} um2, a miss of one finger "
                f"({finger / 1e6:g} um2) or more")


def foreign_gates(rows, matches, result):
    """A finger in a row of a match whose gate net is no gate of that
    match's devices, such as a finger whose gate contact is gone."""
    for number, row in enumerate(rows, start=1):
        present = [match for match in matches
                   if any(finger.key in match.values() for finger in row if not finger.dummy)]
        if not present:
            continue
        gates = {key.gate for match in present for key in match.values()}
        names = " and ".join("/".join(match) for match in present)
        for finger in row:
            if not finger.dummy and finger.gate not in gates:
                x, y = finger.centre
                result.failures.append(f"row {number}: the finger at x {x / 1000:.3f} um, "
                                       f"y {y / 1000:.3f} um has gate {finger.gate}, which no "
                                       f"device of {names} has")


def found_instead(devices, key):
    sides = sorted(" and ".join(sorted(other.diffusions)) for other in devices
                   if other.kind == key.kind and other.gate == key.gate)
    if not sides:
        return f", no {key.kind} finger has gate {key.gate}"
    return f", gate {key.gate} holds {key.kind} between {'; '.join(sides)}"


def rows_by_ring(fingers, rings, result):
    """Every row of fingers, each sorted left to right, ring by ring."""
    groups = {}
    for finger in fingers:
        groups.setdefault(ring_of(rings, finger.box), []).append(finger)
    ordered = sorted(groups.values(), key=lambda group: (min(f.box.left for f in group),
                                                          -max(f.box.top for f in group)))
    rows = []
    for group in ordered:
        for row in rows_of(group, result):
            rows.append(sorted(row, key=lambda f: f.centre[0]))
    return rows


def end_dummies(rows, result):
    for number, row in enumerate(rows, start=1):
        for end, finger in (("left", row[0]), ("right", row[-1])):
            if not finger.dummy:
                result.failures.append(f"row {number} ends without a dummy on the "
                                       f"{end} (gate {finger.gate} at {finger.box})")


def rows_of(fingers, result):
    rows = []
    for finger in sorted(fingers, key=lambda f: -f.box.top):
        if not finger.vertical:
            result.failures.append(f"gate at {finger.box} is not drawn vertically")
            return []
        for row in rows:
            if finger.box.bottom < row[0].box.top and row[0].box.bottom < finger.box.top:
                row.append(finger)
                break
        else:
            rows.append([finger])
    return rows


def guard_rings(fingers, rings, layers, result):
    # NMOS in p+ tap rings
    p_rings = [ring for ring in rings if ring[0] == "p+ tap"]
    held = {}
    outside = []
    for finger in fingers:
        if finger.kind == "NMOS":
            index = ring_of(p_rings, finger.box)
            if index is None:
                outside.append(finger)
            else:
                held.setdefault(index, []).append(finger)
    if outside:
        result.failures.append(f"guard ring (p+ tap) is not one closed ring around the group "
                               f"({len(outside)} NMOS fingers lie outside every p+ tap ring)")
    for index, members in held.items():
        metal_over(p_rings[index], members, layers, result)

    # PMOS in n-wells, one n+ tap ring a well
    n_rings = [ring for ring in rings if ring[0] == "n+ tap"]
    pmos = [finger for finger in fingers if finger.kind == "PMOS"]
    placed = 0
    for well in layers["nwell"].each():
        members = [finger for finger in pmos if well.inside(finger.box.center())]
        if not members:
            continue
        placed += len(members)
        well_region = kdb.Region(well)
        own = [ring for ring in n_rings
               if (kdb.Region(ring[1]) - well_region).is_empty()
               and surrounds(ring[1], members)]
        if not own:
            result.failures.append(f"guard ring (n+ tap) is not one closed ring around the "
                                   f"group in the n-well at {well.bbox()} "
                                   f"({len(members)} PMOS fingers)")
            continue
        inner = min(own, key=lambda ring: max(hole_around(ring[1], f.box) for f in members))
        metal_over(inner, members, layers, result)
    if placed != len(pmos):
        result.failures.append(f"{len(pmos) - placed} PMOS fingers lie in no n-well")


def corridors(top, result):
    try:
        found, missing = access_points(top)
    except AccessError as error:
        result.failures.append(f"no access points: {error}")
        return
    result.access = found
    for net, reasons in missing.items():
        result.failures.append(f"net {net} has no clear met2 corridor from a side-wire end to the outline: "
                               + "; ".join(reasons))


def tap_rings(layers):
    rings = []
    for label, implant in (("p+ tap", "psdm"), ("n+ tap", "nsdm")):
        for polygon in (layers["tap"] & layers[implant]).merged().each():
            if polygon.holes():
                rings.append((label, polygon))
    return rings


def ring_of(rings, box):
    """Index of the ring with the smallest hole around box, None if no ring holds it."""
    best = None
    for index, (_, polygon) in enumerate(rings):
        area = hole_around(polygon, box)
        if area is not None and (best is None or area < best[0]):
            best = (area, index)
    return None if best is None else best[1]


def metal_over(ring, members, layers, result):
    label, polygon = ring
    for layer in ("li", "met1"):
        over = (layers[layer] & kdb.Region(polygon)).merged()
        if not any(surrounds(piece, members) for piece in over.each()):
            result.failures.append(f"guard ring ({label}) at {polygon.bbox()} has no closed "
                                   f"{layer} over it")


def surrounds(polygon, fingers):
    return all(hole_around(polygon, finger.box) is not None for finger in fingers)


def hole_around(polygon, box):
    areas = []
    for hole in range(polygon.holes()):
        inside = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
        if (kdb.Region(box) - inside).is_empty():
            areas.append(inside.area())
    return min(areas, default=None)


# REPORT

def run(paths, matches_for=None):
    matches_for = matches_for or {}
    lines = []
    results = []
    failed = False
    for path in paths:
        try:
            layout, top = load(path)
            # A cell of placed groups is judged where its groups stand. Their
            # corridors then carry the block's wiring, so only a flat group's
            # corridors are judged.
            flat_cell = top.child_cells() == 0
            if not flat_cell:
                top.flatten(True)
            result = judge(layout, top, matches_for.get(top.name), access=flat_cell)
        except CheckError as error:
            lines.append(f"FAIL {path}: {error}")
            failed = True
            continue
        results.append(result)
        lines.extend(offset_lines(result))
        for failure in result.failures:
            lines.append(f"FAIL {result.cell}: {failure}")
        if not result.failures:
            lines.append(f"pass {result.cell}: {pass_scope(result)}")
        failed = failed or bool(result.failures)

    # Matches given for a cell that was never checked
    checked = {result.cell for result in results}
    for cell in matches_for:
        if cell not in checked:
            lines.append(f"FAIL {cell}: matches are given but no GDS of this cell was checked")
            failed = True

    if results:
        worst = max(results, key=lambda r: r.worst_offset)
        lines.append(f"worst centroid offset: {worst.worst_offset:.1f} nm in {worst.cell}")
    if not paths:
        lines.append("FAIL no GDS given")
        failed = True
    lines.append("LAYOUT CHECK FAIL" if failed else "LAYOUT CHECK PASS")
    return not failed, lines, results


def offset_lines(result):
    if result.matches is None:
        return [f"{result.cell}: centroid offset {first} against {second}: "
                f"dx {dx:+.1f} nm, dy {dy:+.1f} nm"
                for (first, second), (dx, dy) in result.offsets.items()]
    lines = []
    for number, names in enumerate(result.matches, start=1):
        first = names[0]
        for name in names[1:]:
            if (first, name) in result.offsets:
                dx, dy = result.offsets[(first, name)]
                lines.append(f"{result.cell} match {number}: centroid offset {name} against "
                             f"{first}: dx {dx:+.1f} nm, dy {dy:+.1f} nm")
            if (first, name) in result.areas:
                first_area, area, ratio = result.areas[(first, name)]
                lines.append(f"{result.cell} match {number}: gate area {name} {area / 1e6:g} um2 "
                             f"against {first} {first_area / 1e6:g} um2, ratio {ratio}")
    return lines


def pass_scope(result):
    if result.matches is None:
        scope = "centroids and gate areas, end dummies and guard ring"
    elif not result.matches:
        scope = "no matches, end dummies and guard rings"
    else:
        count = len(result.matches)
        matched = "1 match" if count == 1 else f"{count} matches"
        scope = f"centroids and gate areas of {matched}, gate nets in their rows, end dummies and guard rings"
    if result.access is None:
        return scope
    count = len(result.access)
    points = sum(len(found) for found in result.access.values())
    return f"{scope}, and a clear met2 corridor to the outline for each of {count} nets ({points} access points)"


def read_matches(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such matches file")
    try:
        data = json.loads(path.read_bytes(), object_pairs_hook=unique_keys)
    except (ValueError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot be read as JSON ({error})") from None
    if not isinstance(data, dict):
        raise CheckError(f"{path}: expected an object from cell name to its matches")

    matches_for = {}
    for cell, matches in data.items():
        if not isinstance(matches, list):
            raise CheckError(f"{path}: the matches of {cell} are not a list")
        matches_for[cell] = []
        for match in matches:
            if not isinstance(match, dict):
                raise CheckError(f"{path}: a match of {cell} is not an object of devices")
            keys = {}
            for name, spec in match.items():
                try:
                    keys[name] = device_key(spec)
                except CheckError as error:
                    raise CheckError(f"{path}: {cell} {name}: {error}") from None
            matches_for[cell].append(keys)
        try:
            check_matches(matches_for[cell])
        except CheckError as error:
            raise CheckError(f"{path}: {cell}: {error}") from None
    return matches_for


def device_key(spec):
    if not isinstance(spec, dict) or set(spec) != {"kind", "gate", "diffusions", "units"}:
        raise CheckError(f"expected kind, gate, diffusions and units, got {spec!r}")
    diffusions = spec["diffusions"]
    if not isinstance(diffusions, list) or not 1 <= len(diffusions) <= 2:
        raise CheckError(f"diffusions must be a list of one or two nets, got {diffusions!r}")
    return DeviceKey(spec["kind"], spec["gate"], diffusions, spec["units"])


def unique_keys(pairs):
    data = {}
    for key, value in pairs:
        if key in data:
            raise ValueError(f"{key!r} is given twice")
        data[key] = value
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurna.layout.check")
    parser.add_argument("gds", nargs="*")
    parser.add_argument("--matches", help="JSON file from cell name to its matches")
    parser.add_argument("--report")
    args = parser.parse_args(argv)
    try:
        matches_for = read_matches(args.matches) if args.matches else None
    except CheckError as error:
        ok, lines = False, [f"FAIL {error}", "LAYOUT CHECK FAIL"]
    else:
        ok, lines, _ = run(args.gds, matches_for)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
