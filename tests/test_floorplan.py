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
    sizes = {name: (1000, 1000) for column in floorplan.COLUMNS for name in column}
    nets = {name: {"a"} for name in sizes}
    with pytest.raises(FloorplanError, match="missing miller, decap|missing decap, miller"):
        floorplan.arrange(sizes, nets)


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
