"""Substrate guard ring"""

import klayout.db as db
import pytest

from budrf import layers
from budrf.kitrules import rule
from budrf.primitives import DBU, box, new_layout
from budrf.primitives.guard_ring import GuardRing


def drawn(ring):
    layout = new_layout()
    cell = layout.create_cell("ring")
    ring.draw(layout, cell)
    return {name: db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
            for name, layer in (("activ", layers.ACTIV), ("psd", layers.PSD), ("cont", layers.CONT),
                                ("metal1", layers.METAL1))}


def test_ring_is_closed_round_its_contents():
    ring = GuardRing((0, 0, 20, 10), width=1.0, clearance=0.5)
    shapes = drawn(ring)
    print(f"outer {ring.outer}, inner {ring.inner}")
    for name in ("activ", "metal1"):
        region = shapes[name]
        assert region.count() == 1, f"{name} is not one closed ring"
        assert [polygon.holes() for polygon in region.each()] == [1]
        assert region.bbox() == box(*ring.outer)
    hole = db.Region(box(*ring.inner))
    assert (shapes["activ"] & hole).is_empty()


def test_contacts_reach_every_part_of_the_tie():
    ring = GuardRing((0, 0, 40, 30), width=1.0)
    shapes = drawn(ring)
    reach = round(rule("LU_d") / DBU)
    uncovered = shapes["activ"] - shapes["cont"].sized(reach)
    print(f"{shapes['cont'].count()} contacts")
    assert uncovered.is_empty()


def test_contacts_are_on_the_grid_and_spaced():
    shapes = drawn(GuardRing((0.003, 0.007, 13.013, 7.021), width=1.135))
    grid = round(0.005 / DBU)
    for polygon in shapes["cont"].each():
        bbox = polygon.bbox()
        assert all(value % grid == 0 for value in (bbox.left, bbox.bottom, bbox.right, bbox.top)), bbox
    assert shapes["cont"].space_check(round(rule("Cnt_b") / DBU)).is_empty()


def test_enclosures():
    shapes = drawn(GuardRing((0, 0, 10, 10)))
    assert (shapes["cont"] - shapes["activ"].sized(-round(rule("Cnt_c") / DBU))).is_empty()
    assert (shapes["activ"] - shapes["psd"].sized(-round(rule("pSD_c") / DBU))).is_empty()


@pytest.mark.parametrize("around, width, clearance", [
    ((0, 0, 10, 10), 0.29, 1.0),
    ((0, 0, 10, 10), 1.0, 0.2),
    ((10, 0, 0, 10), 1.0, 1.0),
])
def test_bad_rings_are_refused(around, width, clearance):
    with pytest.raises(ValueError):
        GuardRing(around, width=width, clearance=clearance)


def test_narrowest_ring_is_drawn():
    GuardRing((0, 0, 10, 10), width=0.30, clearance=0.21)


def test_ring_round_a_cell():
    layout = new_layout()
    cell = layout.create_cell("contents")
    cell.shapes(layout.layer(*layers.METAL1)).insert(box(1, 2, 5, 4))
    ring = GuardRing.around_cell(cell, width=0.5, clearance=0.25)
    print(f"inner {ring.inner}")
    assert ring.inner == pytest.approx((0.75, 1.75, 5.25, 4.25))
    with pytest.raises(ValueError):
        GuardRing.around_cell(layout.create_cell("empty"))
