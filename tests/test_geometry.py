"""Folded strip-line geometry: deck sizes and outline"""

import types

import klayout.db as db
import pytest

from budrf import layers
from budrf.cells import folded_line_cell
from budrf.primitives import CORE_AREA_LIMIT_UM2, box, check_outline, new_layout, outline_area_um2
from budrf.primitives.folded_line import TABLE_I, TABLE_II, TABLE_III, Dimensions, FoldedLine, deck_sizes


def marker_width(cell, layout):
    """The width of the inductor marker's bounding box, in um."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layers.IND)))
    assert not region.is_empty(), "the cell draws no inductor marker"
    return region.bbox().width() * layout.dbu


# Deck sizes
def test_drawn_d_is_above_zero():
    layout = new_layout()
    cell = folded_line_cell(layout)
    sizes = deck_sizes(FoldedLine(TABLE_I))
    # Measure d as the deck does: the marker's bottom edge less the turns' strips and gaps
    drawn = marker_width(cell, layout) - 2 * (sizes["nr_r"] - 1) * sizes["s"] - 2 * sizes["nr_r"] * sizes["w"]
    assert drawn > 0
    assert drawn == pytest.approx(sizes["d"])
    assert sizes == {"w": 2, "s": 2, "d": 56, "nr_r": 2}


def test_table_iii_sizes():
    assert deck_sizes(FoldedLine(TABLE_III))["d"] == pytest.approx(56)


def test_d_at_or_below_zero_is_refused():
    # Bypass Dimensions.check, which refuses every nesting that could give such a d
    flat = Dimensions(Wa=2, Wb=2, Wc=0.5, Wd=1, We=1.5, Wf=2, Wg=0.5, La=258, Lb=262, Lc=268)
    with pytest.raises(ValueError, match="above zero"):
        deck_sizes(types.SimpleNamespace(dimensions=flat))


@pytest.mark.parametrize("change, message", [
    ({"Wa": 0}, "above zero"),
    ({"Wg": -1}, "above zero"),
    ({"Wd": 17}, "overlap"),
    ({"We": 25}, "overlap"),
    ({"Lb": 258}, "grow outward"),
    ({"Lc": 262}, "grow outward"),
])
def test_bad_dimensions_are_refused(change, message):
    values = dict(TABLE_I.__dict__) | change
    with pytest.raises(ValueError, match=message):
        Dimensions(**values).check()


# Outline against the core area limit
def drawing(width, height):
    """A layout with one TopMetal2 box; the caller keeps the layout, which owns the cell."""
    layout = new_layout()
    cell = layout.create_cell("probe")
    cell.shapes(layout.layer(*layers.TOPMETAL2)).insert(box(0, 0, width, height))
    return layout, cell


def test_limit_is_the_specification():
    assert CORE_AREA_LIMIT_UM2 == 28400


def test_area_at_the_limit_passes():
    _, cell = drawing(100, 284)
    assert check_outline(cell) == pytest.approx(28400)


def test_area_just_over_the_limit_is_refused():
    _, cell = drawing(100, 284.01)
    assert outline_area_um2(cell) == pytest.approx(28401)
    with pytest.raises(ValueError, match="28401.0 um2"):
        check_outline(cell)


def test_papers_outline_is_refused():
    _, cell = drawing(96, 296)
    with pytest.raises(ValueError):
        check_outline(cell)


def test_outline_counts_every_layer():
    layout, cell = drawing(100, 280)
    cell.shapes(layout.layer(*layers.IND)).insert(box(0, 280, 1, 284.01))
    with pytest.raises(ValueError):
        check_outline(cell)


def test_empty_drawing_is_refused():
    layout = new_layout()
    with pytest.raises(ValueError, match="draws nothing"):
        check_outline(layout.create_cell("empty"))


def test_folded_line_fits():
    layout = new_layout()
    area = check_outline(folded_line_cell(layout))
    assert 20000 < area < CORE_AREA_LIMIT_UM2


# Reading of Tables I to III, fixed from the text before the notch of the model is run
def drawn_gaps(dimensions):
    """Gaps in um between the drawn runs: left arms outer to inner, and bars outer to inner."""
    line = FoldedLine(dimensions)
    strip = db.Region()
    for rect in line.drawn_rects():
        strip.insert(box(*rect))
    strip.merge()
    scale = 0.001

    def spaces(cut):
        across = cut.width() > cut.height()
        boxes = [piece.bbox() for piece in (strip & db.Region(cut)).each()]
        pieces = sorted((b.left, b.right) if across else (b.bottom, b.top) for b in boxes)
        return [round((second[0] - first[1]) * scale, 3) for first, second in zip(pieces, pieces[1:])]

    d = dimensions
    # Cut across the left arms halfway up, and across the bars on the axis
    arms = spaces((box(-(d.We + d.Wb) - 1, d.La / 2, 0, d.La / 2 + 0.001)))
    bars = spaces((box(-0.5, -(d.Lc - d.La) - d.Wb - 1, 0.5, 1)))
    return arms, bars


@pytest.mark.parametrize("name, dimensions, arm_gaps, bar_gaps, width", [
    ("Table I", TABLE_I, [2, 2], [2, 2], 68),
    ("Table II", TABLE_II, [2, 2], [4, 4], 48),
    ("Table III", TABLE_III, [2, 2], [4, 4], 68),
])
def test_reading_of_the_tables(name, dimensions, arm_gaps, bar_gaps, width):
    arms, bars = drawn_gaps(dimensions)
    print(f"{name}: arms {arms} um apart, bars {bars} um apart, {2 * (dimensions.We + dimensions.Wb):g} um wide")
    assert arms == arm_gaps
    assert bars == bar_gaps
    assert 2 * (dimensions.We + dimensions.Wb) == width


@pytest.mark.parametrize("dimensions, outline", [(TABLE_I, 96), (TABLE_II, 76), (TABLE_III, 96)])
def test_tables_leave_14_um_each_side_of_the_papers_outline(dimensions, outline):
    assert (outline - 2 * (dimensions.We + dimensions.Wb)) / 2 == 14


def test_reading_is_not_mirror_symmetric():
    line = FoldedLine(TABLE_I)
    ports = line.port_rects()
    # LA sits on the outer left arm and LB on the inner right arm
    assert ports["LA"][0] < -TABLE_I.We and TABLE_I.Wc <= ports["LB"][0] < TABLE_I.Wd
