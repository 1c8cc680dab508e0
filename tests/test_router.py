import klayout.db as kdb
import pytest

from jurna.layout import layers as ly
from jurna.layout.router import (METALS, PITCH, VIAS, WIDE, Router, RouterError, RoutingError, metal_capacitance)

P = PITCH
EVERYWHERE = (-10 * P, -10 * P, 100 * P, 100 * P)


def centre(ix, iy):
    return ix * P, iy * P


def only_met1(router):
    for layer in ("met2", "met3", "met4"):
        router.keepout(layer, EVERYWHERE)


def lengths(result):
    return {layer: value for layer, value in result.length_um.items() if value}


# GEOMETRY CHECKS

def draw(router, extra=()):
    layout = ly.new_layout()
    canvas = ly.Canvas(layout, "routed")
    router.draw(canvas)
    for spec, box in extra:
        canvas.box(spec, *box)
    return layout, canvas.cell


def region(layout, cell, spec, merged=True):
    shapes = kdb.Region(cell.begin_shapes_rec(layout.layer(*spec)))
    return shapes.merged() if merged else shapes


def inside(box, metal):
    return (kdb.Region(box) - metal).is_empty()


def rule_errors(layout, cell):
    """Width, spacing, wide spacing and area of every metal, and size,
    spacing and enclosure of every via, measured on the drawn cell."""
    errors = []
    metals = {}
    for metal in METALS:
        shapes = region(layout, cell, metal.gds)
        metals[metal.name] = shapes
        if shapes.width_check(metal.width).count():
            errors.append(f"{metal.name} width")
        if shapes.space_check(metal.space).count():
            errors.append(f"{metal.name} spacing")
        huge = shapes.sized(-WIDE // 2).sized(WIDE // 2) & shapes
        if not huge.is_empty() and huge.separation_check(shapes.not_interacting(huge), metal.wide_space).count():
            errors.append(f"{metal.name} wide spacing")
        errors += [f"{metal.name} area {polygon.area()}" for polygon in shapes.each() if polygon.area() < metal.area]
    for index, via in enumerate(VIAS):
        cuts = region(layout, cell, via.gds, merged=False)
        if cuts.space_check(via.space).count():
            errors.append(f"{via.name} spacing")
        lower, upper = metals[METALS[index].name], metals[METALS[index + 1].name]
        for cut in cuts.each():
            box = cut.bbox()
            if box.width() != via.size or box.height() != via.size:
                errors.append(f"{via.name} size at {box}")
            for metal, (every, opposite) in ((lower, via.lower), (upper, via.upper)):
                if not inside(box.enlarged(every, every), metal):
                    errors.append(f"{via.name} enclosure {every} at {box}")
                if not (inside(box.enlarged(opposite, every), metal) or inside(box.enlarged(every, opposite), metal)):
                    errors.append(f"{via.name} enclosure {opposite} on two opposite sides at {box}")
    return errors


def touching(first, second):
    overlap_x = min(first[2], second[2]) - max(first[0], second[0])
    overlap_y = min(first[3], second[3]) - max(first[1], second[1])
    return overlap_x >= 0 and overlap_y >= 0 and max(overlap_x, overlap_y) > 0


def connected(result, terminals, shapes=()):
    """Whether a net's wires, pads, cuts and own shapes join all its terminals."""
    items = [(layer, box) for layer, boxes in result.shapes.items() for box in boxes] + list(shapes)
    cuts = [(pair, box) for pair, box in result.vias]
    parent = list(range(len(items) + len(cuts)))

    def root(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    for first in range(len(items)):
        for second in range(first + 1, len(items)):
            if items[first][0] == items[second][0] and touching(items[first][1], items[second][1]):
                parent[root(first)] = root(second)
    for number, (pair, box) in enumerate(cuts):
        for item, (layer, other) in enumerate(items):
            holds = other[0] <= box[0] and other[1] <= box[1] and box[2] <= other[2] and box[3] <= other[3]
            if layer in pair and holds:
                parent[root(len(items) + number)] = root(item)
    found = set()
    for terminal in terminals:
        roots = set()
        for item in terminal:
            if len(item) == 3:
                layer, ix, iy = item
                x, y = centre(ix, iy)
                roots |= {root(number) for number, (other_layer, box) in enumerate(items)
                          if other_layer == layer and box[0] <= x <= box[2] and box[1] <= y <= box[3]}
            else:
                roots |= {root(number) for number, other in enumerate(items)
                          if other[0] == item[0] and touching(other[1], item[1])}
        if not roots:
            return False
        found.add(min(roots))
    return len(found) == 1


def shorts(results, own=None):
    own = own or {}
    layers = {}
    for name, result in results.items():
        for layer, boxes in result.shapes.items():
            shapes = kdb.Region()
            for box in boxes + [box for other_layer, box in own.get(name, ()) if other_layer == layer]:
                shapes.insert(kdb.Box(*box))
            layers.setdefault(layer, []).append((name, shapes.merged()))
    found = []
    for layer, nets in layers.items():
        for first in range(len(nets)):
            for second in range(first + 1, len(nets)):
                if not nets[first][1].interacting(nets[second][1]).is_empty():
                    found.append((layer, nets[first][0], nets[second][0]))
    return found


def cell_with(shapes):
    layout = ly.new_layout()
    canvas = ly.Canvas(layout, "case")
    for spec, box in shapes:
        canvas.box(spec, *box)
    return layout, canvas.cell


def test_rule_check_finds_spacing_just_under_the_rule():
    def apart_by(gap):
        return [(ly.MET1, (0, 0, 1000, 300)), (ly.MET1, (0, 300 + gap, 1000, 600 + gap))]
    assert rule_errors(*cell_with(apart_by(135))) == ["met1 spacing"]
    assert rule_errors(*cell_with(apart_by(140))) == []


def test_rule_check_finds_enclosure_just_under_the_rule():
    def via_in(along):
        return [(ly.MET1, (-75 - along, -150, 75 + along, 150)), (ly.MET2, (-150, -160, 150, 160)),
                (ly.VIA1, (-75, -75, 75, 75))]
    assert rule_errors(*cell_with(via_in(80))) == ["via1 enclosure 85 on two opposite sides at (-75,-75;75,75)"]
    assert rule_errors(*cell_with(via_in(85))) == []


# ONE NET

def test_straight_net_has_its_length_and_no_via():
    router = Router((0, 0), (20, 10))
    router.add_net("A", [[("met1", 2, 3)], [("met1", 12, 3)]], 0)
    result = router.route()["A"]
    assert lengths(result) == {"met1": pytest.approx(10 * 0.46)}
    assert result.via_count == 0 and result.vias == []
    assert result.shapes["met1"] == [(2 * P - 150, 3 * P - 150, 12 * P + 150, 3 * P + 150)]
    # Magic's default met1 to substrate: 25.78 aF/um2 and 40.57 aF/um
    area, perimeter = 0.3 * 4.9, 2 * (0.3 + 4.9)
    assert result.capacitance == pytest.approx((area * 25.78 + perimeter * 40.57) * 1e-18)


def test_detour_around_one_obstacle():
    router = Router((0, 0), (20, 10))
    x, y = centre(8, 3)
    router.block("met1", (x - 100, y - 100, x + 100, y + 100))
    router.add_net("A", [[("met1", 2, 3)], [("met1", 14, 3)]], 0)
    result = router.route()["A"]
    # The obstacle takes node (8, 3) only, so the wire steps one track aside
    # and back on met1 (2 x 4) rather than through two vias (2 x 8).
    along, aside = (14 - 2) * 0.46, 2 * 0.46
    assert lengths(result) == {"met1": pytest.approx(along + aside)}
    assert result.via_count == 0


def test_net_between_two_layers_has_one_via():
    router = Router((0, 0), (20, 12))
    router.add_net("A", [[("met1", 2, 2)], [("met2", 10, 8)]], 0)
    result = router.route()["A"]
    assert result.via_count == 1
    assert [pair for pair, _ in result.vias] == [("met1", "met2")]
    assert lengths(result) == {"met1": pytest.approx(8 * 0.46), "met2": pytest.approx(6 * 0.46)}


def test_net_from_met1_to_met4_has_three_vias():
    router = Router((0, 0), (20, 12))
    router.add_net("A", [[("met1", 2, 2)], [("met4", 10, 8)]], 0)
    result = router.route()["A"]
    assert result.via_count == 3
    assert sorted(pair for pair, _ in result.vias) == [("met1", "met2"), ("met2", "met3"), ("met3", "met4")]
    assert rule_errors(*draw(router)) == []


def test_net_with_no_path_stops_with_its_name():
    router = Router((0, 0), (20, 10))
    for metal in METALS:
        router.keepout(metal.name, (8 * P, -P, 9 * P, 11 * P))
    router.add_net("LONELY", [[("met1", 2, 3)], [("met1", 14, 3)]], 0)
    with pytest.raises(RoutingError, match="net LONELY has no path") as caught:
        router.route()
    assert caught.value.net == "LONELY"


def test_blocked_terminal_stops_with_its_name():
    router = Router((0, 0), (20, 10))
    x, y = centre(14, 3)
    router.block("met1", (x - 100, y - 100, x + 100, y + 100))
    router.add_net("CUT", [[("met1", 2, 3)], [("met1", 14, 3)]], 0)
    with pytest.raises(RoutingError, match=r"net CUT .* cover terminal 2 at met1 \(14, 3\)"):
        router.route()


# SPACING

def met3_wire_at(y):
    router = Router((0, 0), (20, 10))
    router.block("met3", (0, y - 150, 12 * P, y + 150), net="A")
    router.add_net("B", [[("met3", 2, 0)], [("met3", 10, 0)]], 0)
    return router


def test_met3_wires_on_neighbouring_tracks_are_refused():
    router = met3_wire_at(P)
    assert not router.is_free("B", ("met3", 5, 0))
    with pytest.raises(RoutingError, match="net B"):
        router.route()


def test_met3_wires_two_tracks_apart_are_accepted():
    router = met3_wire_at(2 * P)
    assert router.is_free("B", ("met3", 5, 0))
    result = router.route()["B"]
    assert lengths(result) == {"met3": pytest.approx(8 * 0.46)}


def mim_plate_at(distance):
    """A met3 bottom plate whose lower edge lies distance nm above the top
    edge of a met3 wire on row 0."""
    router = Router((0, 0), (20, 10))
    bottom = 150 + distance
    plate = kdb.Box(0, bottom, 12 * P, bottom + 2000)
    router.block("met3", plate, net="PLATE")
    router.keepout("met3", plate.enlarged(1200, 1200))
    router.add_net("B", [[("met3", 2, 0)], [("met3", 10, 0)]], 0)
    return router


def test_met3_wire_1_19_um_from_a_mim_plate_is_refused():
    router = mim_plate_at(1190)
    assert not router.is_free("B", ("met3", 5, 0))
    with pytest.raises(RoutingError, match="net B"):
        router.route()


def test_met3_wire_1_2_um_from_a_mim_plate_is_accepted():
    router = mim_plate_at(1200)
    assert router.is_free("B", ("met3", 5, 0))
    assert lengths(router.route()["B"]) == {"met3": pytest.approx(8 * 0.46)}


def test_wide_net_keeps_spacing_to_its_neighbour():
    router = Router((0, 0), (20, 10))
    only_met1(router)
    router.add_net("N", [[("met1", 0, 3)], [("met1", 12, 3)]], 0)
    router.add_net("W", [[("met1", 0, 0)], [("met1", 12, 0)]], 1, width=600, taper=0)
    router.add_net("S", [[("met1", 14, 2)], [("met1", 18, 2)]], 2)
    results = router.route()

    # A 600 nm wire on row 2 would come within 10 nm of N on row 3, and a
    # 300 nm one 160 nm.
    assert not router.is_free("W", ("met1", 5, 2))
    assert router.is_free("S", ("met1", 5, 2))
    wide = kdb.Region([kdb.Box(*box) for box in results["W"].shapes["met1"]]).merged()
    narrow = kdb.Region([kdb.Box(*box) for box in results["N"].shapes["met1"]]).merged()
    assert wide.width_check(600).is_empty()
    assert wide.separation_check(narrow, 140).is_empty()
    assert rule_errors(*draw(router)) == []


def access_between_neighbours(taper):
    """A wide net whose terminal node on met2 stands between two stubs of
    other nets on the next tracks."""
    router = Router((0, 0), (20, 40))
    stubs = [("met2", (x * P - 150, -2000, x * P + 150, 2 * P + 150)) for x in (9, 11)]
    for (layer, box), owner in zip(stubs, ("LEFT", "RIGHT")):
        router.block(layer, box, net=owner)
    router.add_net("VSS", [[("met2", 10, 2)], [("met2", 10, 30)]], 0, width=1000, taper=taper)
    return router, stubs


def test_wide_net_without_a_taper_cannot_land_between_neighbours():
    router, _ = access_between_neighbours(0)
    with pytest.raises(RoutingError, match="net VSS .* cover terminal 1"):
        router.route()


def test_wide_net_lands_narrow_between_neighbours_and_widens_past_its_taper():
    router, stubs = access_between_neighbours(4)
    result = router.route()["VSS"]
    widths = {x2 - x1 for x1, y1, x2, y2 in result.shapes["met2"]}
    assert widths == {300, 1000}
    narrow = [(y1, y2) for x1, y1, x2, y2 in result.shapes["met2"] if x2 - x1 == 300]
    assert sorted(narrow) == [(2 * P - 150, 6 * P + 150), (26 * P - 150, 30 * P + 150)]
    assert lengths(result) == {"met2": pytest.approx(28 * 0.46)}
    assert rule_errors(*draw(router, extra=[(ly.MET2, box) for _, box in stubs])) == []


def test_via_pads_keep_spacing_to_the_wires_beside_them():
    router = Router((0, 0), (20, 10))
    router.block("met2", (5 * P - 150, 3 * P - 150, 5 * P + 150, 8 * P), net="F")
    router.block("met3", (10 * P + 600, -150, 10 * P + 900, 2 * P + 150), net="F")
    router.add_net("S", [[("met1", 0, 0)], [("met1", 2, 0)]], 0)

    # The via2 pad reaches 185 nm along met2, 125 nm short of the wire one
    # track up, and the via1 pad 160 nm, 150 nm short.
    assert not router.is_free("S", ("met2", 5, 2), up=True)
    assert router.is_free("S", ("met1", 5, 2), up=True)
    assert router.is_free("S", ("met2", 5, 0), up=True)

    # The met3 pads reach 365 nm along met3, so a met3 wire 600 nm from the
    # node leaves room for the wire but not for a via2 or via3 there.
    assert router.is_free("S", ("met3", 10, 0))
    assert not router.is_free("S", ("met2", 10, 0), up=True)
    assert not router.is_free("S", ("met3", 10, 0), up=True)
    assert router.is_free("S", ("met2", 9, 0), up=True)
    assert router.is_free("S", ("met3", 8, 0), up=True)


def wide_block_below_row_2(height):
    """A block of no net whose top edge lies 200 nm below the wires of row 2."""
    router = Router((0, 0), (20, 10))
    top = 2 * P - 150 - 200
    router.block("met1", (0, top - height, 12 * P, top))
    router.add_net("A", [[("met1", 14, 8)], [("met1", 18, 8)]], 0)
    return router


def test_metal_wider_than_3_um_takes_the_wide_spacing():
    router = wide_block_below_row_2(3010)
    assert not router.is_free("A", ("met1", 5, 2))
    assert router.is_free("A", ("met1", 5, 3))


def test_metal_3_um_wide_takes_the_normal_spacing():
    router = wide_block_below_row_2(3000)
    assert router.is_free("A", ("met1", 5, 2))


def test_short_met3_wire_is_lengthened_to_the_minimum_area():
    router = Router((0, 0), (20, 10))
    router.add_net("A", [[("met3", 4, 2)], [("met3", 5, 2)]], 0)
    result = router.route()["A"]
    assert lengths(result) == {"met3": pytest.approx(0.46)}
    assert sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in result.shapes["met3"]) >= 240000
    assert rule_errors(*draw(router)) == []


def test_own_metal_close_to_the_path_is_bridged():
    router = Router((0, 0), (20, 10))
    own = (5 * P + 150 + 100, -150, 8 * P, 150)
    router.block("met3", own, net="A")
    router.add_net("A", [[("met3", 0, 0)], [("met3", 5, 0)]], 0)
    result = router.route()["A"]
    assert (5 * P + 150, -150, 5 * P + 250, 150) in result.shapes["met3"]
    assert rule_errors(*draw(router, extra=[(ly.MET3, own)])) == []


def test_own_metal_that_no_bridge_reaches_stops_the_net():
    router = Router((0, 0), (20, 10))
    corner = (5 * P + 150 + 60, 2 * P + 150 + 60)
    router.block("met1", (corner[0], corner[1], corner[0] + 300, corner[1] + 300), net="A")
    router.add_net("A", [[("met1", 0, 2)], [("met1", 5, 2)]], 0)
    with pytest.raises(RoutingError, match="net A .* own metal"):
        router.route()


# RIP-UP AND ORDER

def channels(rounds):
    """A wall on met1 with three channels (rows 2, 5 and 8). B and C end in
    pockets that open only onto rows 2 and 5. A, the most critical, takes
    row 2 first, so B rips it up into row 5 and C rips it up into row 8."""
    router = Router((0, 0), (15, 11), rounds=rounds)
    only_met1(router)
    for rows, pockets in (((0, 1), [("met1", 5, 1), ("met1", 9, 1)]), ((3, 4), [("met1", 5, 4), ("met1", 9, 4)]),
                          ((6, 7), []), ((9, 10), [])):
        router.keepout("met1", (3 * P - 10, rows[0] * P - 10, 11 * P + 10, rows[1] * P + 10), allow=pockets)
    router.add_net("A", [[("met1", 0, 2)], [("met1", 14, 2)]], 0)
    router.add_net("B", [[("met1", 5, 1)], [("met1", 9, 1)]], 1)
    router.add_net("C", [[("met1", 5, 4)], [("met1", 9, 4)]], 2)
    return router


def test_ripup_limit_one_round_short_stops_with_the_nets_left():
    with pytest.raises(RoutingError, match="unrouted C") as caught:
        channels(1).route()
    assert caught.value.net == "C"
    assert caught.value.blocking == ["A"]
    assert caught.value.unrouted == ["C"]


def test_ripup_limit_with_one_more_round_routes():
    router = channels(2)
    results = router.route()
    assert router.rounds_used == 2
    assert [results[name].ripups for name in "ABC"] == [2, 0, 0]
    assert lengths(results["B"]) == lengths(results["C"]) == {"met1": pytest.approx((4 + 2) * 0.46)}
    row_8 = [(x1, x2) for x1, y1, x2, y2 in results["A"].shapes["met1"] if (y1, y2) == (8 * P - 150, 8 * P + 150)]
    assert any(x1 < 3 * P and x2 > 11 * P for x1, x2 in row_8)
    assert shorts(results) == []
    assert rule_errors(*draw(router)) == []


def test_terminals_of_other_nets_are_kept_clear():
    router = Router((0, 0), (20, 10))
    only_met1(router)
    router.add_net("A", [[("met1", 0, 3)], [("met1", 12, 3)]], 0)
    router.add_net("B", [[("met1", 6, 3)], [("met1", 6, 7)]], 1)
    results = router.route()
    assert router.rounds_used == 0
    assert lengths(results["A"]) == {"met1": pytest.approx((12 + 2) * 0.46)}


def contested(order):
    router = Router((0, 0), (16, 8))
    only_met1(router)
    nets = {"LOW": ([[("met1", 1, 3)], [("met1", 12, 3)]], 3), "HIGH": ([[("met1", 2, 3)], [("met1", 11, 3)]], 1)}
    for name in order:
        terminals, criticality = nets[name]
        router.add_net(name, terminals, criticality)
    return router


def test_order_of_nets_does_not_depend_on_the_order_given():
    first, second = contested(["LOW", "HIGH"]), contested(["HIGH", "LOW"])
    results_first, results_second = first.route(), second.route()
    assert first.order == second.order
    assert first.order[0] == "HIGH"
    for name in ("LOW", "HIGH"):
        assert results_first[name].shapes == results_second[name].shapes
    assert results_first["HIGH"].shapes["met1"] == [(2 * P - 150, 3 * P - 150, 11 * P + 150, 3 * P + 150)]


# DRAWN GEOMETRY

def small_block():
    """Signal nets on every layer, a wide supply from a met4 rail, a MIM
    plate's keepouts and an obstacle of no net."""
    router = Router((0, 0), (40, 30))
    rail = ("met4", (0, 26 * P - 900, 40 * P, 26 * P + 900))
    plate = kdb.Box(20 * P, 6 * P, 30 * P, 14 * P)
    router.block("met3", plate, net="PLATE")
    router.keepout("met3", plate.enlarged(1200, 1200))
    router.keepout("met4", (22 * P, 6 * P, 28 * P, 14 * P))
    router.block("met2", (10 * P - 200, 10 * P - 200, 10 * P + 200, 16 * P + 200))
    terminals = {
        "VDD": [[rail], [("met1", 4, 4)], [("met2", 34, 3)]],
        "INP": [[("met2", 2, 12)], [("met2", 36, 12)]],
        "INN": [[("met2", 2, 13)], [("met2", 36, 13)]],
        "OUT": [[("met1", 6, 20)], [("met3", 34, 20)], [("met4", 18, 2)]],
        "BIAS": [[("met1", 8, 8)], [("met1", 9, 8)], [("met2", 12, 22)]],
    }
    router.add_net("VDD", terminals["VDD"], 4, width={"met1": 600, "met2": 1000, "met3": 1000, "met4": 1000})
    router.add_net("INP", terminals["INP"], 0)
    router.add_net("INN", terminals["INN"], 0)
    router.add_net("OUT", terminals["OUT"], 1, width={"met3": 600, "met4": 600})
    router.add_net("BIAS", terminals["BIAS"], 2)
    return router, terminals, rail, plate


@pytest.fixture(scope="module")
def block():
    router, terminals, rail, plate = small_block()
    results = router.route()
    return router, results, terminals, rail, plate


def test_drawn_block_keeps_the_kit_rules(block):
    router, _, _, rail, _ = block
    layout, cell = draw(router, extra=[(ly.MET4, rail[1])])
    assert rule_errors(layout, cell) == []


def test_drawn_block_keeps_met3_clear_of_the_plate(block):
    router, results, _, _, plate = block
    met3 = kdb.Region([kdb.Box(*box) for result in results.values() for box in result.shapes["met3"]])
    assert not met3.is_empty()
    assert (met3 & kdb.Region(plate.enlarged(1200, 1200))).is_empty()
    met4 = kdb.Region([kdb.Box(*box) for result in results.values() for box in result.shapes["met4"]])
    assert (met4 & kdb.Region(kdb.Box(22 * P, 6 * P, 28 * P, 14 * P))).is_empty()


def test_drawn_block_joins_every_terminal_without_shorts(block):
    _, results, terminals, rail, _ = block
    for name, result in results.items():
        assert connected(result, terminals[name], [rail] if name == "VDD" else []), name
    assert shorts(results, own={"VDD": [rail]}) == []


def test_drawn_block_reports_every_net(block):
    router, results, _, _, _ = block
    assert sorted(results) == ["BIAS", "INN", "INP", "OUT", "VDD"]
    for result in results.values():
        assert result.via_count >= 1 and result.capacitance > 0
    rows = router.report().splitlines()
    assert len(rows) == 2 + len(results)
    assert rows[2].startswith("| INN |")


def test_wide_net_draws_arrays_of_cuts(block):
    _, results, _, _, _ = block
    cuts = [box for pair, box in results["VDD"].vias if pair == ("met3", "met4")]
    assert cuts and results["VDD"].via_count < len(results["VDD"].vias)


# INPUT

def test_origin_off_the_track_grid_is_refused():
    with pytest.raises(RouterError, match="grid"):
        Router((100, 0), (10, 10))


def test_met3_node_on_an_odd_row_is_refused():
    router = Router((0, 0), (10, 10))
    with pytest.raises(RouterError, match="even iy"):
        router.add_net("A", [[("met3", 1, 1)], [("met3", 4, 2)]], 0)


def test_unknown_layer_and_bad_width_are_refused():
    router = Router((0, 0), (10, 10))
    with pytest.raises(RouterError, match="routing layer"):
        router.add_net("A", [[("met5", 1, 1)], [("met1", 4, 2)]], 0)
    with pytest.raises(RouterError, match="multiple of 10"):
        router.add_net("B", [[("met1", 1, 1)], [("met1", 4, 2)]], 0, width=305)
    with pytest.raises(RouterError, match="at least 300"):
        router.add_net("C", [[("met1", 1, 1)], [("met1", 4, 2)]], 0, width={"met3": 200})


def test_rounds_must_be_a_count():
    with pytest.raises(RouterError, match="count"):
        Router((0, 0), (10, 10), rounds=1.5)


# CAPACITANCE

def test_capacitance_of_the_kit():
    values = metal_capacitance()
    assert values["met2"] == (17.5, 37.76)
    assert values["met4"] == (8.42, 36.68)


def test_missing_technology_file_fails(tmp_path):
    with pytest.raises(RouterError, match="missing"):
        metal_capacitance(tmp_path / "nokit.tech")


def test_technology_file_without_metal4_fails(tmp_path):
    tech = tmp_path / "nokit.tech"
    lines = ["extract", " style ngspice variants (),(si)", " variants (),(si)"]
    lines += [f" defaultareacap allm{n} metal{n} 10\n defaultperimeter allm{n} metal{n} 20" for n in (1, 2, 3)]
    tech.write_text("\n".join(lines + ["end"]) + "\n")
    with pytest.raises(RouterError, match="defaultareacap of metal4, defaultperimeter of metal4"):
        metal_capacitance(tech)


def test_garbled_capacitance_fails(tmp_path):
    tech = tmp_path / "nokit.tech"
    lines = ["extract", " style ngspice", " variants *"]
    lines += [f" defaultareacap allm{n} metal{n} 10\n defaultperimeter allm{n} metal{n} 20" for n in (1, 2, 3)]
    lines += [" defaultareacap allm4 metal4 ten", " defaultperimeter allm4 metal4 20"]
    tech.write_text("\n".join(lines + ["end"]) + "\n")
    with pytest.raises(RouterError, match="cannot read"):
        metal_capacitance(tech)
