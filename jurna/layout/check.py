import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import layers as ly

CENTROID_LIMIT_NM = 5


class CheckError(Exception):
    pass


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


@dataclass
class Result:
    cell: str
    failures: list = field(default_factory=list)
    offsets: dict = field(default_factory=dict)     # gate net pair -> (dx, dy) in nm
    centroids: dict = field(default_factory=dict)   # gate net -> (x, y) in nm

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
    rings = {name: flat(layout, top, spec).merged() for name, spec in
             (("tap", ly.TAP), ("li", ly.LI), ("met1", ly.MET1), ("nsdm", ly.NSDM),
              ("psdm", ly.PSDM))}
    return fingers, rings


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

def check_gds(path):
    layout, top = load(path)
    result = Result(top.name)
    fingers, rings = extract(layout, top)
    if not fingers:
        result.failures.append("no transistor found")
        return result

    kinds = {finger.kind for finger in fingers}
    if len(kinds) != 1:
        result.failures.append(f"one pair holds one device type, found {sorted(kinds)}")
        return result
    kind = kinds.pop()

    # Sides by gate net
    sides = {}
    for finger in fingers:
        if not finger.dummy:
            sides.setdefault(finger.gate, []).append(finger)
    if len(sides) != 2:
        result.failures.append(f"expected two gate nets in the pair, found {len(sides)}: "
                               f"{', '.join(sorted(sides))}")
        return result
    for net, members in sides.items():
        area = sum(f.area for f in members)
        result.centroids[net] = (sum(f.area * f.centre[0] for f in members) / area,
                                 sum(f.area * f.centre[1] for f in members) / area)
    first, second = sorted(sides)
    areas = [sum(f.area for f in sides[net]) for net in (first, second)]
    if areas[0] != areas[1]:
        result.failures.append(f"gate area of {first} is {areas[0] / 1e6:g} um2 and of "
                               f"{second} {areas[1] / 1e6:g} um2")
    dx = result.centroids[first][0] - result.centroids[second][0]
    dy = result.centroids[first][1] - result.centroids[second][1]
    result.offsets[(first, second)] = (dx, dy)
    if abs(dx) > CENTROID_LIMIT_NM or abs(dy) > CENTROID_LIMIT_NM:
        result.failures.append(f"centroid of {first} lies {dx:+.1f} nm, {dy:+.1f} nm from "
                               f"{second}, over {CENTROID_LIMIT_NM} nm")

    # Rows end in dummies
    for number, row in enumerate(rows_of(fingers, result), start=1):
        row.sort(key=lambda f: f.centre[0])
        for end, finger in (("left", row[0]), ("right", row[-1])):
            if not finger.dummy:
                result.failures.append(f"row {number} ends without a dummy on the {end} "
                                       f"(gate {finger.gate})")

    # Guard ring
    group = kdb.Box()
    for finger in fingers:
        group += finger.box
    implant = rings["psdm"] if kind == "NMOS" else rings["nsdm"]
    tap = (rings["tap"] & implant).merged()
    label = "p+ tap" if kind == "NMOS" else "n+ tap"
    ring = [p for p in tap.each() if encloses(p, group)]
    if not ring:
        result.failures.append(f"guard ring ({label}) is not one closed ring around the group")
    else:
        ring_region = kdb.Region(ring[0])
        for layer in ("li", "met1"):
            over = (rings[layer] & ring_region).merged()
            if not any(encloses(p, group) for p in over.each()):
                result.failures.append(f"guard ring ({label}) has no closed {layer} over it")
    return result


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


def encloses(polygon, box):
    for hole in range(polygon.holes()):
        inside = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
        if (kdb.Region(box) - inside).is_empty():
            return True
    return False


# REPORT

def run(paths):
    lines = []
    results = []
    failed = False
    for path in paths:
        try:
            result = check_gds(path)
        except CheckError as error:
            lines.append(f"FAIL {path}: {error}")
            failed = True
            continue
        results.append(result)
        for (first, second), (dx, dy) in result.offsets.items():
            lines.append(f"{result.cell}: centroid offset {first} against {second}: "
                         f"dx {dx:+.1f} nm, dy {dy:+.1f} nm")
        for failure in result.failures:
            lines.append(f"FAIL {result.cell}: {failure}")
        if not result.failures:
            lines.append(f"pass {result.cell}: centroids, end dummies and guard ring")
        failed = failed or bool(result.failures)
    if results:
        worst = max(results, key=lambda r: r.worst_offset)
        lines.append(f"worst centroid offset: {worst.worst_offset:.1f} nm in {worst.cell}")
    if not paths:
        lines.append("FAIL no GDS given")
        failed = True
    lines.append("LAYOUT CHECK FAIL" if failed else "LAYOUT CHECK PASS")
    return not failed, lines, results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurna.layout.check")
    parser.add_argument("gds", nargs="*")
    parser.add_argument("--report")
    args = parser.parse_args(argv)
    ok, lines, _ = run(args.gds)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
