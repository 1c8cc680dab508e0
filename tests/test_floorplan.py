import klayout.db as kdb
import pytest

from jurna.layout import floorplan
from jurna.layout.floorplan import (FloorplanError, Placed, check_inside, check_overlaps, half_perimeters,
                                    met2_per_um, outline)

GRID = 5


# OVERLAPS

@pytest.mark.parametrize("first, second", [("sum_top", "pair_n"), ("pair_n", "sum_top")])
def test_groups_that_overlap_by_one_grid_step_fail_with_both_names(first, second):
    left = Placed(first, 0, 0, 10000, 8000)
    right = Placed(second, 10000 - GRID, 0, 6000, 8000)
    with pytest.raises(FloorplanError, match=f"groups {first} and {second} overlap"):
        check_overlaps([left, right])


def test_groups_that_touch_do_not_overlap():
    check_overlaps([Placed("sum_top", 0, 0, 10000, 8000), Placed("pair_n", 10000, 0, 6000, 8000)])


def test_a_group_outside_the_outline_fails_with_its_name():
    placed = {"tail": Placed("tail", 0, 0, 10000, 8000), "bias": Placed("bias", 20000, 0, 5000, 5000)}
    block = outline(placed)
    check_inside(placed, block)
    narrow = kdb.Box(block.left, block.bottom, 25000 - GRID, block.top)
    with pytest.raises(FloorplanError, match="group bias leaves the outline"):
        check_inside(placed, narrow)


def test_an_unknown_or_missing_group_fails():
    boxes = {name: kdb.Box(0, 0, 1000, 1000) for name in floorplan.wanted() if name not in ("decap", "miller")}
    with pytest.raises(FloorplanError, match="missing decap, miller"):
        floorplan.arrange(boxes)
    boxes.update(decap=kdb.Box(0, 0, 1000, 1000), miller=kdb.Box(0, 0, 1000, 1000), extra=kdb.Box(0, 0, 10, 10))
    with pytest.raises(FloorplanError, match="unknown extra"):
        floorplan.arrange(boxes)


# ARRANGEMENT

def box_of(width, height, left=-1235, bottom=-2345):
    return kdb.Box(left, bottom, left + width, bottom + height)


def boxes_as_built():
    """The groups' boxes of the build of commit 78e9dcd (build/reports/placement.md), each with its lower
    left corner off the track grid."""
    sizes = {"bias": (48640, 140960), "sum_top": (157710, 46160), "class_ab": (21430, 15710),
             "output": (18140, 19640), "pair_n": (67430, 21150), "switch_mirror": (45930, 12190),
             "tail": (60620, 41990), "pair_p": (86100, 33710), "r1": (26120, 25020), "sum_bottom": (136710, 46050),
             "decap": (188090, 58800), "miller": (69400, 68000)}
    return {name: box_of(*size) for name, size in sizes.items()}


def test_groups_move_by_whole_met3_tracks():
    boxes = boxes_as_built()
    for name, item in floorplan.arrange(boxes).items():
        assert (item.x - boxes[name].left) % floorplan.STEP == 0, name
        assert (item.y - boxes[name].bottom) % floorplan.STEP == 0, name


def test_only_the_miller_array_lies_over_another_group():
    placed = floorplan.arrange(boxes_as_built())
    assert placed["miller"].box.overlaps(placed["decap"].box)
    floorplan.check_overlaps(placed.values())
    with pytest.raises(FloorplanError, match="groups decap and miller overlap"):
        floorplan.check_overlaps(placed.values(), allowed={})


def test_the_outline_of_the_built_groups_keeps_within_its_ratio():
    placed = floorplan.arrange(boxes_as_built())
    block = outline(placed)
    check_inside(placed, block)
    assert floorplan.check_ratio(placed, block) <= 1.5


# 1000 um2 of groups in an outline of 1500 um2 is just at the limit, and one
# of 1500.1 um2 just past it.
def test_a_ratio_just_past_the_limit_fails():
    placed = {"a": Placed("a", 0, 0, 10000, 100000)}
    floorplan.check_ratio(placed, kdb.Box(0, 0, 15000, 100000))
    with pytest.raises(FloorplanError, match="1.500 times|1.501 times"):
        floorplan.check_ratio(placed, kdb.Box(0, 0, 15001, 100000))


# HALF-PERIMETERS

# Two groups: A of 10 x 8 um at the origin, centre (5, 4) um, and B of 6 x 4
# um at (30, -20) um, centre (33, -18) um. Net n joins them: 28 um across and
# 22 um down, 50 um. Net m lies in A alone and VDD is a rail, so neither is
# estimated.
def test_half_perimeter_of_two_groups_by_hand():
    placed = {"A": Placed("A", 0, 0, 10000, 8000), "B": Placed("B", 30000, -20000, 6000, 4000)}
    nets = {"A": {"n", "m", "VDD"}, "B": {"n", "VDD"}}
    assert half_perimeters(placed, nets) == {"n": pytest.approx(50.0)}


# Magic's default extraction style gives met2 17.5 aF/um2 to the substrate
# and 37.76 aF/um of fringe on each edge. A wire 0.3 um wide then carries
# 5.25 + 75.52 = 80.77 aF/um.
def test_met2_capacitance_by_hand():
    assert met2_per_um() == pytest.approx(80.77e-18, rel=1e-6)


def test_a_missing_technology_file_fails(tmp_path):
    with pytest.raises(FloorplanError, match="missing"):
        met2_per_um(tmp_path)
