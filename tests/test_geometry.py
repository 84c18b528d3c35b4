"""Folded strip-line geometry: deck sizes, outline and the reading of the tables"""

import klayout.db as db
import pytest

from budrf import extract, layers
from budrf.cells import folded_line_cell
from budrf.primitives import CORE_AREA_LIMIT_UM2, box, check_outline, new_layout, outline_area_um2
from budrf.primitives.folded_line import (READINGS, TABLE_I, TABLE_II, TABLE_III, Dimensions, FoldedLine, HalfTurnLine,
                                         MirroredLine, NestedLine, _sizes)

TABLES = {"Table I": TABLE_I, "Table II": TABLE_II, "Table III": TABLE_III}


def layer_region(cell, layout, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def deck_d(cell, layout):
    """d as the kit's deck measures it: the core's extent edges that neither touch a port nor meet an edge that does."""
    marker = layer_region(cell, layout, layers.IND)
    assert not marker.is_empty(), "the cell draws no inductor marker"
    core = ((layer_region(cell, layout, layers.TOPMETAL2) + layer_region(cell, layout, layers.TOPMETAL1)) & marker).merged()
    ports = (layer_region(cell, layout, layers.IND_PIN) & core).interacting(marker.edges())
    edges = core.extents().edges()
    kept = edges.not_interacting(edges.interacting(ports))
    return kept.length() * layout.dbu


# Deck sizes
@pytest.mark.parametrize("reading, sizes", [(MirroredLine, {"w": 2, "s": 2, "d": 64, "nr_r": 1}),
                                            (HalfTurnLine, {"w": 2, "s": 2, "d": 664, "nr_r": 1})])
def test_drawn_d_is_above_zero(reading, sizes):
    layout = new_layout()
    line = reading()
    cell = folded_line_cell(layout, line)
    # Measure d as the deck does, less the strips and gaps of the turns
    drawn = deck_d(cell, layout) - 2 * (sizes["nr_r"] - 1) * sizes["s"] - 2 * sizes["nr_r"] * sizes["w"]
    assert drawn > 0
    assert drawn == pytest.approx(line.deck_sizes()["d"])
    assert line.deck_sizes() == sizes


def test_chosen_reading_is_the_half_turn():
    assert FoldedLine is HalfTurnLine
    assert FoldedLine().deck_sizes() == {"w": 2, "s": 2, "d": 664, "nr_r": 1}


def test_nested_reading_d_matches_the_deck():
    layout = new_layout()
    cell = folded_line_cell(layout, NestedLine())
    sizes = NestedLine().deck_sizes()
    assert deck_d(cell, layout) - 2 * sizes["s"] - 4 * sizes["w"] == pytest.approx(sizes["d"])
    assert sizes == {"w": 2, "s": 2, "d": 56, "nr_r": 2}


def deck_ports(cell, layout):
    """The ports as the kit's deck finds them: each named pin's part inside the core that meets the marker's edges."""
    marker = layer_region(cell, layout, layers.IND)
    core = ((layer_region(cell, layout, layers.TOPMETAL2) + layer_region(cell, layout, layers.TOPMETAL1)) & marker).merged()
    ports = (layer_region(cell, layout, layers.IND_PIN) & core).interacting(marker.edges())
    texts = db.Texts(cell.begin_shapes_rec(layout.layer(*layers.IND_TEXT)))
    return {name: ports.interacting(texts.with_text(name, False)).count() for name in ("LA", "LB", "LC")}


@pytest.mark.parametrize("name", TABLES)
@pytest.mark.parametrize("reading", READINGS)
def test_deck_finds_each_port_by_its_name(reading, name):
    layout = new_layout()
    cell = folded_line_cell(layout, READINGS[reading](TABLES[name]))
    assert deck_ports(cell, layout) == {"LA": 1, "LB": 1, "LC": 1}


def test_label_off_the_marker_leaves_no_port():
    # A planted case: LA named at the centre of its pad, outside the marker, as Table III was first drawn
    layout = new_layout()
    line = HalfTurnLine(TABLE_III)
    cell = folded_line_cell(layout, line)
    texts = cell.shapes(layout.layer(*layers.IND_TEXT))
    for shape in list(texts.each()):
        if shape.text_string == "LA":
            texts.erase(shape)
    x1, y1, x2, y2 = line.port_rects()["LA"]
    texts.insert(db.Text("LA", db.Trans(db.Point(round((x1 + x2) / 2 * 1000), round((y1 + y2) / 2 * 1000)))))
    assert deck_ports(cell, layout)["LA"] == 0


def test_port_outside_the_marker_is_refused():
    with pytest.raises(ValueError, match="wholly outside"):
        HalfTurnLine().label_point("LA", (-34, 200, -26, 208))


def test_port_on_the_measured_edge_leaves_no_d():
    # A planted case: LC drawn down to the bottom edge hides it, as an earlier drawing did (the deck gave d = 0)
    layout = new_layout()
    cell = folded_line_cell(layout, MirroredLine())
    d = TABLE_I
    cell.shapes(layout.layer(*layers.IND_PIN)).insert(box(-d.Wf / 2, -d.Lb, d.Wf / 2, -d.Lb + 1))
    cell.shapes(layout.layer(*layers.IND)).insert(box(-d.Wf / 2, -d.Lb, d.Wf / 2, -d.La))
    assert deck_d(cell, layout) == 0


def test_table_iii_sizes():
    assert MirroredLine(TABLE_III).deck_sizes()["d"] == pytest.approx(64)
    assert MirroredLine(TABLE_II).deck_sizes()["d"] == pytest.approx(44)
    # Hand values: 4 (We + Wb) + 2 (2 Lb - La) - 2 w
    assert HalfTurnLine(TABLE_III).deck_sizes()["d"] == pytest.approx(4 * 34 + 2 * 270 - 4)
    assert HalfTurnLine(TABLE_II).deck_sizes()["d"] == pytest.approx(4 * 24 + 2 * 270 - 4)


def test_d_at_or_below_zero_is_refused():
    assert _sizes(2, 2, 5, 1)["d"] == pytest.approx(1)
    with pytest.raises(ValueError, match="above zero"):
        _sizes(2, 2, 4, 1)


# Each reading refuses a set that breaks it
@pytest.mark.parametrize("change, message", [
    ({"Wa": 0}, "above zero"),
    ({"Wg": -1}, "above zero"),
    ({"Wd": 21}, "one gap Wg apart"),
    ({"Wd": 19}, "one gap Wg apart"),
    ({"We": 27}, "one gap Wg apart"),
    ({"Wf": 2, "Wg": 4}, "one gap Wg apart"),
    ({"La": 4}, "longer than its fold"),
    ({"Lb": 258}, "grow outward"),
    ({"Lc": 262}, "grow outward"),
    ({"Wc": 1, "Wd": 5, "We": 11}, "clear the bottom folds"),
])
def test_mirrored_reading_refuses_a_broken_set(change, message):
    values = dict(TABLE_I.__dict__) | change
    with pytest.raises(ValueError, match=message):
        MirroredLine(Dimensions(**values))


@pytest.mark.parametrize("change, message", [
    ({"Wa": 0}, "above zero"),
    ({"Wd": 21}, "one gap Wg apart"),
    ({"Wd": 19}, "one gap Wg apart"),
    ({"We": 27}, "one gap Wg apart"),
    ({"Wf": 2, "Wg": 4}, "one gap Wg apart"),
    ({"Lb": 260}, "outer folds need height"),
    ({"Lb": 258}, "outer folds need height"),
    ({"La": 6, "Lb": 10, "Lc": 14}, "longer than its fold"),
    ({"Lc": 265}, "reach past the outer folds"),
    ({"Wc": 5, "Wd": 9, "We": 15}, "LC and the marker's hole"),
    ({"La": 40, "Lb": 44, "Lc": 50}, "marker's hole under the centre bar"),
])
def test_half_turn_reading_refuses_a_broken_set(change, message):
    values = dict(TABLE_I.__dict__) | change
    with pytest.raises(ValueError, match=message):
        HalfTurnLine(Dimensions(**values))


@pytest.mark.parametrize("change", [{"Lb": 261}, {"Lc": 266}, {"Wc": 6, "Wd": 10, "We": 16}])
def test_half_turn_reading_draws_the_sets_just_inside(change):
    # Just inside each bound: a 1 um outer fold, outer arms that end level with the folds, LC's hole with no margin
    values = dict(TABLE_I.__dict__) | change
    line = HalfTurnLine(Dimensions(**values))
    assert strip_region(line).count() == 1


@pytest.mark.parametrize("reading", [MirroredLine, HalfTurnLine])
def test_captions_of_fig_5_break_table_i(reading):
    # Fig. 5 fixes Wf = 2 um and Wg = 4 um; with Table I's offsets the inner and middle arms would overlap
    values = dict(TABLE_I.__dict__) | {"Wf": 2, "Wg": 4}
    with pytest.raises(ValueError, match=r"Wc \+ Wa \+ Wg = Wd"):
        reading.check(Dimensions(**values))


@pytest.mark.parametrize("change, message", [
    ({"Wd": 17}, "overlap"),
    ({"We": 25}, "overlap"),
    ({"Lb": 258}, "grow outward"),
    ({"Lc": 262}, "grow outward"),
])
def test_nested_reading_refuses_a_broken_set(change, message):
    values = dict(TABLE_I.__dict__) | change
    with pytest.raises(ValueError, match=message):
        NestedLine(Dimensions(**values))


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


# Readings of Tables I to III
def strip_region(line):
    region = db.Region()
    for rect in line.drawn_rects():
        region.insert(box(*rect))
    return region.merged()


def spaces(region, cut):
    """Gaps in um between the pieces of a region along a thin cut."""
    across = cut.width() > cut.height()
    boxes = [piece.bbox() for piece in (region & db.Region(cut)).each()]
    pieces = sorted((b.left, b.right) if across else (b.bottom, b.top) for b in boxes)
    return [round((second[0] - first[1]) * 0.001, 3) for first, second in zip(pieces, pieces[1:])]


def arm_length(region, x):
    """The drawn length of the arm whose centre line is at x, along a thin cut."""
    found = region & db.Region(box(x, -1000, x + 0.001, 1000))
    assert found.count() == 1, f"the cut at x = {x} meets {found.count()} pieces"
    return round(found.bbox().height() * 0.001, 3)


def longest_piece(region, x):
    """The bottom and top in um of the longest piece that a thin vertical cut at x meets."""
    found = [piece.bbox() for piece in (region & db.Region(box(x, -1000, x + 0.001, 1000))).each()]
    longest = max(found, key=lambda piece: piece.height())
    return round(longest.bottom * 0.001, 3), round(longest.top * 0.001, 3)


def facing_gaps(region, probe):
    """The distinct gaps in um between facing edges of a region closer than probe um."""
    pairs = region.space_check(int(round(probe * 1000)), False, db.Metrics.Projection)
    return sorted({round(pair.distance() * 0.001, 3) for pair in pairs.each()})


SYMMETRY = {"mirror": db.Trans(db.Trans.M90), "half_turn": db.Trans(db.Trans.R180)}


def mirrored(region):
    return region.transformed(SYMMETRY["mirror"])


def turned(region):
    return region.transformed(SYMMETRY["half_turn"])


@pytest.mark.parametrize("name", TABLES)
@pytest.mark.parametrize("reading", READINGS)
def test_each_reading_is_one_shape_with_the_symmetry_it_claims(reading, name):
    line = READINGS[reading](TABLES[name])
    region = strip_region(line)
    assert region.count() == 1
    for kind, transform in SYMMETRY.items():
        assert (region ^ region.transformed(transform)).is_empty() == (kind == line.symmetry), kind


@pytest.mark.parametrize("name", TABLES)
@pytest.mark.parametrize("reading", READINGS)
def test_every_facing_gap_is_wg(reading, name):
    d = TABLES[name]
    if reading == "nested" and name != "Table I":
        pytest.xfail("listed miss: the nested reading's bars sit 4 um apart in Tables II and III (doc/geometry.md)")
    gaps = facing_gaps(strip_region(READINGS[reading](d)), 3 * d.Wg)
    print(f"{reading}, {name}: facing gaps under {3 * d.Wg:g} um: {gaps}")
    assert gaps == [d.Wg]


def test_facing_gaps_catch_a_wider_gap():
    # A planted case: the outer arms of the half-turn reading moved out by 1 um leave a 3 um gap
    d = TABLE_I
    region = strip_region(HalfTurnLine(d))
    region += db.Region(box(-(d.We + d.Wb) - 1, -100, -(d.We + d.Wb), 100))
    region -= db.Region(box(-d.We - 1, -100, -d.We, 100))
    assert facing_gaps(region.merged(), 3 * d.Wg) == [2, 3]


@pytest.mark.parametrize("name", TABLES)
def test_mirrored_reading_of_the_tables(name):
    d = TABLES[name]
    region = strip_region(MirroredLine(d))
    arms = spaces(region, box(-(d.We + d.Wb) - 1, -d.La / 2, 0, -d.La / 2 + 0.001))
    lengths = [arm_length(region, -(d.Wc + d.Wa / 2)), arm_length(region, -(d.Wd + d.Wf / 2)),
               arm_length(region, -(d.We + d.Wb / 2))]
    print(f"{name}, mirrored: arms {arms} um apart, arms {lengths} um long, {2 * (d.We + d.Wb):g} um wide")
    # Three arms a side one gap apart, La to Lc the arms' lengths
    assert arms == [d.Wg, d.Wg]
    assert lengths == [d.La, d.Lb, d.Lc]


@pytest.mark.parametrize("name", TABLES)
def test_half_turn_reading_of_the_tables(name):
    d = TABLES[name]
    region = strip_region(HalfTurnLine(d))
    # Three arms on each side of the opening, one gap apart, on cuts above and below the centre bar
    left = spaces(region, box(-(d.We + d.Wb) - 1, d.La / 4, 0, d.La / 4 + 0.001))
    right = spaces(region, box(0, -d.La / 4, d.We + d.Wb + 1, -d.La / 4 + 0.001))
    # Two folds at each end, one gap apart, on a cut along the axis
    folds = spaces(region, box(0, -1000, 0.001, 1000))
    # La the inner pair's height, Lb a middle arm's length, Lc an outer arm's length
    inner_left, inner_right = longest_piece(region, -(d.Wc + d.Wa / 2)), longest_piece(region, d.Wc + d.Wa / 2)
    inner = inner_left[1] - inner_right[0]
    middle = longest_piece(region, d.Wd + d.Wf / 2)
    outer = longest_piece(region, -(d.We + d.Wb / 2))
    lengths = [inner, middle[1] - middle[0], outer[1] - outer[0]]
    print(f"{name}, half turn: arms {left} and {right} um apart, folds {folds} um apart, arms {lengths} um long")
    assert left == [d.Wg, d.Wg] and right == [d.Wg, d.Wg]
    assert folds[0] == d.Wg and folds[-1] == d.Wg
    assert lengths == [d.La, d.Lb, d.Lc]
    # The outer folds take the height that Lb - La leaves beside the gap
    assert outer[0] == -(2 * d.Lb - d.La) / 2 and inner_right[0] == -d.La / 2


@pytest.mark.parametrize("reading", [MirroredLine, HalfTurnLine])
def test_halves_are_equal_under_the_claimed_symmetry(reading):
    chain = [piece for piece in extract.pieces(reading()) if piece.name.startswith("s")]
    flip = -1 if reading.symmetry == "half_turn" else 1
    half = len(chain) // 2
    assert len(chain) == 2 * half
    for first, second in zip(chain[:half], reversed(chain[half:])):
        assert (first.length, first.width) == (second.length, second.width)
        assert first.start == (-second.end[0], flip * second.end[1])


def test_half_turn_halves_interleave():
    # Neighbouring arms belong to different halves: the runs of the first half alternate with the second's
    line = HalfTurnLine()
    d = line.dimensions
    runs = {run.name: run for run in line.runs()}
    first = {run.name for run in line.runs()[:5]}
    left = ["outer_left", "middle_left", "inner_left"]
    assert [name in first for name in left] == [True, False, True]
    assert [name in first for name in ("outer_right", "middle_right", "inner_right")] == [False, True, False]
    assert runs["middle_left"].start[0] == -(d.Wd + d.Wf / 2)


@pytest.mark.parametrize("name, bar_gaps", [("Table I", [2, 2]), ("Table II", [4, 4]), ("Table III", [4, 4])])
def test_nested_reading_of_the_tables(name, bar_gaps):
    d = TABLES[name]
    region = strip_region(NestedLine(d))
    arms = spaces(region, box(-(d.We + d.Wb) - 1, d.La / 2, 0, d.La / 2 + 0.001))
    bars = spaces(region, box(-0.5, -(d.Lc - d.La) - d.Wb - 1, 0.5, 1))
    print(f"{name}, nested: arms {arms} um apart, bars {bars} um apart")
    assert arms == [2, 2]
    assert bars == bar_gaps
    assert not (region ^ mirrored(region)).is_empty()


@pytest.mark.parametrize("dimensions, outline", [(TABLE_I, 96), (TABLE_II, 76), (TABLE_III, 96)])
def test_tables_leave_14_um_each_side_of_the_papers_outline(dimensions, outline):
    assert (outline - 2 * (dimensions.We + dimensions.Wb)) / 2 == 14


def test_ports_sit_on_the_outer_arms_in_the_chosen_reading():
    ports = FoldedLine().port_rects()
    d = TABLE_I
    assert ports["LA"][0] > -(d.We + d.Wb) and ports["LA"][2] < -d.We
    assert ports["LB"] == (-ports["LA"][2], -ports["LA"][3], -ports["LA"][0], -ports["LA"][1])
    assert ports["LC"][0] == -ports["LC"][2]


def test_ports_sit_on_the_outer_arms_in_the_mirrored_reading():
    ports = MirroredLine().port_rects()
    assert ports["LB"] == (-ports["LA"][2], ports["LA"][1], -ports["LA"][0], ports["LA"][3])
