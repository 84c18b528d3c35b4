"""Patterned ground shield patterns"""

import klayout.db as db
import pytest

from budrf import layers, rules
from budrf.blocks.filter import FilterLayout
from budrf.build import save_cell
from budrf.cells import folded_line_cell, shield_rect
from budrf.kitrules import rule
from budrf.netlist import read_design
from budrf.primitives import DBU, box, new_layout
from budrf.primitives.folded_line import FoldedLine
from budrf.primitives.shield import GroundShield

RECT = (-38.0, -137.0, 38.0, 137.0)


def metal1(cell, layout):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers.METAL1))).merged()


def drawn(shield, ties=False):
    layout = new_layout()
    cell = layout.create_cell("shield")
    shield.draw(layout, cell)
    if ties:
        shield.draw_ties(layout, cell)
    return layout, cell


# The "along" pattern
def test_along_fingers_join_both_rails():
    shield = GroundShield(RECT, pattern="along")
    layout, cell = drawn(shield)
    region = metal1(cell, layout)
    fingers, rails = shield.fingers(), shield.rails()
    print(f"along: {len(fingers)} fingers, rails {rails}, {region.count()} Metal1 polygon")
    assert region.count() == 1
    assert len(rails) == 2 and len(shield.spines()) == 2
    bottom, top = (db.Region(box(*rail)) for rail in rails)
    for finger in fingers:
        x1, y1, x2, y2 = finger
        low_end = db.Region(box(x1, y1, x2, y1 + DBU))
        high_end = db.Region(box(x1, y2 - DBU, x2, y2))
        assert not (low_end & bottom).is_empty(), f"finger {finger} misses the bottom rail"
        assert not (high_end & top).is_empty(), f"finger {finger} misses the top rail"


def test_along_ring_is_closed_round_the_fingers():
    shield = GroundShield(RECT, pattern="along")
    ring = db.Region()
    for rect in shield.rails() + shield.spines():
        ring.insert(box(*rect))
    ring.merge()
    print(f"along ring: {ring.count()} polygon with {[polygon.holes() for polygon in ring.each()]} holes")
    assert ring.count() == 1
    assert [polygon.holes() for polygon in ring.each()] == [1]
    assert ring.bbox() == box(*RECT)


def test_along_fingers_keep_the_metal1_rules():
    shield = GroundShield(RECT, pattern="along")
    layout, cell = drawn(shield)
    region = metal1(cell, layout)
    width, space = rule("M1_a"), rule("M1_e")
    narrow = region.width_check(round(width / DBU))
    close = region.space_check(round(space / DBU))
    print(f"along Metal1: {narrow.count()} under {width} um wide, {close.count()} under {space} um apart")
    assert narrow.is_empty() and close.is_empty()

    # Keep every finger and slot at their drawn widths
    fingers = shield.fingers()
    assert all(x2 - x1 == pytest.approx(2.0) for x1, _, x2, _ in fingers)
    gaps = [b[0] - a[2] for a, b in zip(fingers, fingers[1:])]
    assert gaps == pytest.approx([1.0] * len(gaps))
    assert fingers[0][0] - shield.spines()[0][2] >= 1.0
    assert shield.spines()[1][0] - fingers[-1][2] >= 1.0


def test_along_ties_lie_under_both_spines():
    shield = GroundShield(RECT, pattern="along")
    layout, cell = drawn(shield, ties=True)
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*layers.ACTIV))).merged()
    spines = db.Region()
    for rect in shield.spines():
        spines.insert(box(*rect))
    print(f"along ties: {activ.count()} Activ areas under {len(shield.spines())} spines")
    assert activ.count() == 2
    assert (activ ^ spines.merged()).is_empty()


def test_along_folded_line_keeps_the_project_rules(tmp_path):
    layout = new_layout()
    cell = folded_line_cell(layout, pattern="along")
    path = save_cell(cell, tmp_path / "folded_line.gds")
    found = rules.check(path, rules.rule_values())
    counts = {name: len(places) for name, places in found.items()}
    print(f"along folded_line, own rules: {counts}")
    assert not any(counts.values())


def test_along_filter_joins_its_ground_to_the_rails():
    layout = new_layout()
    drawing = FilterLayout(read_design(), pattern="along")
    cell = drawing.draw(layout, ("strip", "shield", "midpoint", "feed", "ground"))
    region = metal1(cell, layout)
    bottom, top = drawing.shield.rails()
    stacks = [drawing.ground_stack, (-drawing.ground_stack[2], -drawing.ground_stack[3],
                                     -drawing.ground_stack[0], -drawing.ground_stack[1])]
    print(f"along filter: {region.count()} Metal1 polygon, rails {bottom} and {top}")
    assert region.count() == 1
    for stack in stacks:
        assert region.interacting(db.Region(box(*stack))).count() == 1
    assert drawing.shield_ends() == (bottom, top)


# The "across" default
def test_across_is_the_default():
    rect = shield_rect(FoldedLine())
    default, across = GroundShield(rect), GroundShield(rect, pattern="across")
    first, second = (metal1(cell, layout) for layout, cell in (drawn(default), drawn(across)))
    print(f"across: {len(default.fingers())} fingers, {first.count()} Metal1 polygon")
    assert (first ^ second).is_empty()
    assert default.rails() == [] and default.spines() == [default.spine_rect]


def test_across_cells_are_unchanged_by_default():
    first, second = new_layout(), new_layout()
    default = metal1(folded_line_cell(first), first)
    across = metal1(folded_line_cell(second, pattern="across"), second)
    print(f"folded_line Metal1: {default.count()} polygons by default, {across.count()} across")
    assert (default ^ across).is_empty()

    design = read_design()
    parts = ("strip", "shield", "midpoint", "feed", "ground")
    first, second = new_layout(), new_layout()
    default = metal1(FilterLayout(design).draw(first, parts), first)
    across = metal1(FilterLayout(design, pattern="across").draw(second, parts), second)
    print(f"filter Metal1: {default.count()} polygons by default, {across.count()} across")
    assert (default ^ across).is_empty()


# The model's figures
@pytest.mark.parametrize("pattern", ["across", "along"])
def test_fill_is_two_thirds_by_default(pattern):
    shield = GroundShield(RECT, pattern=pattern)
    print(f"{pattern}: fill {shield.fill:.4f}, axes {shield.axes}")
    assert shield.fill == pytest.approx(2 / 3)
    assert shield.axes == ((1,) if pattern == "along" else ())


@pytest.mark.parametrize("pattern, rect", [("across", (0.0, 0.0, 10.0, 1.5)), ("across", (0.0, 0.0, 2.0, 10.0)),
                                           ("along", (0.0, 0.0, 6.5, 10.0)), ("along", (0.0, 0.0, 20.0, 4.0))])
def test_rect_too_small_is_refused(pattern, rect):
    print(f"{pattern} in {rect}: refused")
    with pytest.raises(ValueError, match="no shield finger fits"):
        GroundShield(rect, pattern=pattern).fingers()


def test_unknown_pattern_is_refused():
    print("pattern 'diagonal': refused")
    with pytest.raises(ValueError, match="no shield pattern"):
        GroundShield(RECT, pattern="diagonal")
