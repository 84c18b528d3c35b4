"""Ground shield check on the drawn cells and on planted cases"""

import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from budrf import layers, shield_check
from budrf.build import save_cell
from budrf.cells import folded_line_cell, shield_rect
from budrf.primitives import box, new_layout, um
from budrf.primitives.folded_line import FoldedLine
from budrf.primitives.shield import GroundShield
from budrf.rules import read_top

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"

# A strip piece 10 um wide and 30 um long, over fingers 2 um wide on a 3 um pitch from a spine at the left
PIECE = (0.0, 0.0, 10.0, 30.0)
SPINE = (-6.0, -1.0, -4.0, 32.0)


def run_cli(*arguments):
    result = subprocess.run([sys.executable, "-m", "budrf.shield_check", *map(str, arguments)], cwd=ROOT,
                            env=dict(os.environ), capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result


def planted(tmp_path, name, strip, metal1, marker=None, label=(-5.0, 0.0)):
    """A cell with an inductor marker over TopMetal2 rects, Metal1 rects and a GND label on Metal1."""
    layout = new_layout()
    cell = layout.create_cell(name)
    for rect in strip:
        cell.shapes(layout.layer(*layers.TOPMETAL2)).insert(box(*rect))
    region = db.Region()
    for rect in metal1:
        region.insert(box(*rect))
    cell.shapes(layout.layer(*layers.METAL1)).insert(region.merged())
    marker = marker or (min(r[0] for r in strip) - 1, min(r[1] for r in strip) - 1,
                        max(r[2] for r in strip) + 1, max(r[3] for r in strip) + 1)
    cell.shapes(layout.layer(*layers.IND)).insert(box(*marker))
    if label:
        cell.shapes(layout.layer(*layers.METAL1_TEXT)).insert(db.Text("GND", um(label[0]), um(label[1])))
    return save_cell(cell, tmp_path / f"{name}.gds")


def comb(y1, y2, x2=12.0, finger=2.0, slot=1.0, spine=SPINE):
    """A spine with fingers from it to x2, the first finger's bottom at y1."""
    rects = [spine]
    y = y1
    while y + finger <= y2 + 1e-9:
        rects.append((spine[2], y, x2, y + finger))
        y += finger + slot
    return rects


def checked(path, pattern="across"):
    layout, top = read_top(path)
    return shield_check.check_cell(layout, top, pattern)


# Drawn cells
@pytest.mark.parametrize("name", ["filter", "folded_line"])
def test_drawn_cells_pass(name):
    result = run_cli(BUILT / f"{name}.gds")
    assert result.returncode == 0
    assert shield_check.NO_SHIELD not in result.stdout
    assert "least cover 0.500" in result.stdout and "joined to GND" in result.stdout


def test_cell_without_marker_is_named_and_passes_alone_only_with_a_marked_cell(tmp_path):
    layout = new_layout()
    cell = layout.create_cell("plain")
    cell.shapes(layout.layer(*layers.METAL1)).insert(box(0, 0, 5, 5))
    path = save_cell(cell, tmp_path / "plain.gds")
    alone = run_cli(path)
    assert alone.returncode == 1 and "no inductor marker" in alone.stdout
    beside = run_cli(path, BUILT / "folded_line.gds")
    assert beside.returncode == 0


def test_along_pattern_passes_on_the_strip(tmp_path):
    layout = new_layout()
    path = save_cell(folded_line_cell(layout, pattern="along"), tmp_path / "folded_line.gds")
    result = checked(path, "along")
    print(result.summary(), result.failures)
    assert not result.failures and result.fingers > 0


# Coverage against a hand count
def test_cover_matches_a_hand_count_of_fingers(tmp_path):
    path = planted(tmp_path, "count", [PIECE], comb(0.0, 30.0))
    result = checked(path)
    fingers = [rect for rect in comb(0.0, 30.0)[1:] if rect[3] > PIECE[1] and rect[1] < PIECE[3]]
    hand = len(fingers) * 2.0 * 10.0 / (10.0 * 30.0)
    print(f"{len(fingers)} fingers by hand: {hand:.4f}; check: {result.least:.4f}")
    assert len(fingers) == 10 and result.least == pytest.approx(hand, abs=1e-9)
    assert not result.failures


def test_cover_of_the_drawn_strip_matches_the_shield_fingers():
    layout, top = read_top(BUILT / "folded_line.gds")
    result = shield_check.check_cell(layout, top)
    cover, piece = max(result.covers, key=lambda item: item[1].height())
    left, bottom, right, top_edge = piece.left, piece.bottom, piece.right, piece.top

    # Count the primitive's own fingers across the longest run
    shield = GroundShield(shield_rect(FoldedLine()))
    overlap = sum(max(0.0, min(f[3], top_edge) - max(f[1], bottom)) for f in shield.fingers()
                  if f[0] <= left and f[2] >= right)
    hand = overlap / (top_edge - bottom)
    print(f"run {piece}: check {cover:.5f}, hand count {hand:.5f}")
    assert cover == pytest.approx(hand, abs=1e-6)


# Planted failures
def test_cover_just_under_the_share_fails(tmp_path):
    # A 2 um run along the fingers with 1.02 um of slot under it, and the same with 1.00 um
    run = [(0.0, 1.0, 10.0, 3.0)]
    under = planted(tmp_path, "under", run, [SPINE, (-4.0, -1.0, 12.0, 1.0), (-4.0, 2.02, 12.0, 4.0)])
    at = planted(tmp_path, "at", run, [SPINE, (-4.0, -1.0, 12.0, 1.0), (-4.0, 2.0, 12.0, 4.0)])
    low, even = checked(under), checked(at)
    print(low.failures, even.summary())
    assert low.least == pytest.approx(0.49) and any("under the least share" in text for text in low.failures)
    assert even.least == pytest.approx(0.5) and not even.failures


@pytest.mark.parametrize("order", ["low first", "low second"])
def test_least_cover_is_the_least_in_either_order(tmp_path, order):
    # Two runs side by side, one over a full comb and one over a sparse comb
    full = [(-4.0, y, 4.5, y + 2.0) for y in range(0, 30, 3)]
    sparse = [(5.5, y, 14.0, y + 1.0) for y in range(0, 30, 3)]
    runs = [(0.0, 0.0, 4.0, 30.0), (6.0, 0.0, 10.0, 30.0)]
    if order == "low second":
        left, right = full, sparse
    else:
        left = [(-4.0, y, 4.5, y + 1.0) for y in range(0, 30, 3)]
        right = [(5.5, y, 14.0, y + 2.0) for y in range(0, 30, 3)]
    bridge = [(4.0, -2.0, 6.0, 31.0)]
    path = planted(tmp_path, "two", runs, [SPINE] + left + right + bridge, label=(-5.0, 0.0))
    result = checked(path)
    expected_x = 8.0 if order == "low second" else 2.0
    print(order, result.least, result.least_at, [f"{c:.3f}" for c, _ in result.covers])
    assert result.least_at[0] == pytest.approx(expected_x)
    assert result.least == pytest.approx(min(c for c, _ in result.covers))
    assert max(c for c, _ in result.covers) > result.least + 0.2


def test_piece_cut_from_ground_fails(tmp_path):
    rects = comb(0.0, 30.0)
    x1, y1, x2, y2 = rects[5]
    rects[5] = (x1 + 1.0, y1, x2, y2)
    result = checked(planted(tmp_path, "cut", [PIECE], rects))
    print(result.failures)
    assert result.shield_pieces == 2
    assert any("not joined to GND" in text for text in result.failures)


def test_loop_under_the_strip_fails(tmp_path):
    # Join two fingers at their far end, closing the slot between them under the strip
    rects = comb(0.0, 30.0) + [(10.0, 3.0, 12.0, 8.0)]
    shorter = comb(0.0, 30.0, x2=10.0) + [(10.0, 3.0, 12.0, 8.0)]
    result = checked(planted(tmp_path, "loop", [PIECE], shorter))
    print(result.failures)
    assert result.loops == 1 and any("loop" in text for text in result.failures)
    assert not checked(planted(tmp_path, "open", [PIECE], rects[:-1])).failures


def test_ring_round_the_strip_is_no_loop(tmp_path):
    ring = [(-8.0, -3.0, 14.0, -2.0), (-8.0, 32.0, 14.0, 33.0), (-8.0, -3.0, -7.0, 33.0), (13.0, -3.0, 14.0, 33.0),
            (-7.0, 0.0, -6.0, 1.0)]
    result = checked(planted(tmp_path, "ring", [PIECE], comb(0.0, 30.0) + ring))
    print(result.summary(), result.failures)
    assert not result.failures and result.loops == 0


def test_marker_without_shield_fails(tmp_path):
    path = planted(tmp_path, "bare", [PIECE], [SPINE])
    result = run_cli(path)
    assert result.returncode == 1 and shield_check.NO_SHIELD in result.stdout


def test_along_finger_open_at_one_end_fails(tmp_path):
    layout = new_layout()
    cell = folded_line_cell(layout, pattern="along")

    # Cut the Metal1 of one finger under the tallest run, just under the top rail
    metal = layout.layer(*layers.METAL1)
    region = db.Region(cell.begin_shapes_rec(metal)).merged()
    layout_path = save_cell(cell, tmp_path / "along.gds")
    _, run = max(checked(layout_path, "along").covers, key=lambda item: item[1].height())
    top = region.bbox().top
    band = db.Region(db.Box(um(run.left), top - um(10), um(run.right), top - um(10) + 2))
    finger = sorted((part.bbox() for part in (region & band).each()), key=lambda found: found.left)[0]
    cell.shapes(metal).clear()
    cell.shapes(metal).insert(region - db.Region(db.Box(finger.left, top - um(4), finger.right, top - um(3))))
    result = checked(save_cell(cell, tmp_path / "open_finger.gds"), "along")
    print(result.failures)
    assert len(result.failures) == 1 and "not joined to GND at both ends" in result.failures[0]


@pytest.mark.parametrize("content", [None, b"not a GDS file"])
def test_missing_or_unreadable_gds_fails(tmp_path, content):
    path = tmp_path / "broken.gds"
    if content is not None:
        path.write_bytes(content)
    result = run_cli(path)
    assert result.returncode == 1
    assert "shield check:" in result.stderr
