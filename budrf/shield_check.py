"""Ground shield check"""

import argparse
import dataclasses
import sys

import klayout.db as db

from . import layers
from .primitives.shield import DRAWN_PATTERN, PATTERNS
from .rules import CheckError, read_top

# The fingers are 2 um on a 3 um pitch and the narrowest run of the strip is 2 um wide. A 2 um run along the fingers
# can lie over a whole 1 um slot, and so can any piece with at least 2 um across the fingers, so half its area is
# the least that the drawn pattern leaves under a piece.
LEAST_COVER = 0.5

GROUND = "GND"

# Metals from Metal1 up, each with the cut to the next
METALS = (
    (layers.METAL1, layers.VIA1), (layers.METAL2, layers.VIA2), (layers.METAL3, layers.VIA3),
    (layers.METAL4, layers.VIA4), (layers.METAL5, layers.TOPVIA1), (layers.TOPMETAL1, layers.TOPVIA2),
    (layers.TOPMETAL2, None),
)

# Phrase of a cell whose strip has no Metal1 under it at all
NO_SHIELD = "no shield under the strip"


@dataclasses.dataclass
class Result:
    """What the check found in one cell: its figures, and a line for each failure."""

    cell: str
    pattern: str
    pieces: int = 0
    least: float = 0.0
    least_at: tuple = (0.0, 0.0)
    mean: float = 0.0
    shield_pieces: int = 0
    loops: int = 0
    fingers: int = 0
    covers: list = dataclasses.field(default_factory=list)
    failures: list = dataclasses.field(default_factory=list)

    def summary(self):
        x, y = self.least_at
        text = (f"{self.cell}: {self.pattern} shield, {self.pieces} strip pieces, least cover {self.least:.3f} "
                f"at ({x:.3f}, {y:.3f}) against {LEAST_COVER:.2f}, mean {self.mean:.3f}, "
                f"{self.shield_pieces} shield pieces joined to {GROUND}")
        if self.pattern == "across":
            return text + f", {self.loops} Metal1 loops under the strip"
        return text + f", {self.fingers} fingers joined at both ends"


def centre(box, dbu):
    return box.center().x * dbu, box.center().y * dbu


def shapes(layout, top, layer):
    """The merged shapes of a layer in a cell and below it."""
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def grounded(layout, top):
    """The Metal1 that joins a GND label through the metal and via stack, and the places where GND enters it."""
    metals = [shapes(layout, top, metal) for metal, _ in METALS]
    cuts = [shapes(layout, top, cut) if cut else db.Region() for _, cut in METALS]

    # Seed each metal with its pieces under a GND label on its text layer
    marks = []
    for metal, _ in METALS:
        found = db.Region()
        for item in top.begin_shapes_rec(layout.layer(metal[0], 25)).each():
            shape = item.shape()
            if shape.is_text() and shape.text_string == GROUND:
                point = item.trans() * shape.text_pos
                found.insert(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        marks.append(found)
    net = [region.interacting(found) for region, found in zip(metals, marks)]

    # Grow the net through the cuts until it stops
    while True:
        areas = [part.area() for part in net]
        for index in range(len(METALS) - 1):
            up = cuts[index].interacting(net[index])
            down = cuts[index].interacting(net[index + 1])
            net[index] = (net[index] + metals[index].interacting(down)).merged()
            net[index + 1] = (net[index + 1] + metals[index + 1].interacting(up)).merged()
        if [part.area() for part in net] == areas:
            break
    entries = marks[0] + cuts[0].interacting(net[1])
    return net[0], entries & net[0]


def strip_pieces(strip):
    """The strip's rectangles, as many as the convex decomposition needs."""
    pieces = []
    for polygon in strip.each():
        pieces += polygon.decompose_convex(db.Polygon.PO_any)
    return sorted((db.Region(piece) for piece in pieces), key=lambda region: (region.bbox().left, region.bbox().bottom))


def loops_under(metal, strip):
    """Holes of the Metal1 that lie under the strip.

    A hole whose extent holds the whole strip is a ring round it, such as a guard ring, and is left out. The fingers
    of a shield joined to such a ring make its hole reach in between them, so the test is on the hole's extent.
    """
    found = []
    extent = strip.bbox()
    for polygon in metal.each():
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            if extent.inside(hole.bbox()):
                continue
            if not (hole & strip).is_empty():
                found.append(hole.bbox())
    return found


def open_fingers(metal, entries, piece, dbu):
    """For a run along the fingers: None when no finger runs its whole length, else the fingers under it that a cut
    at the run's middle leaves without GND on one side."""
    box = piece.bbox()
    runs = [part.bbox() for part in (metal & piece).each() if part.bbox().height() == box.height()]
    if not runs:
        return None
    middle = box.center().y
    opened = []
    for run in runs:
        # Cut the finger across its whole width, which may reach past the run
        row = metal & db.Region(db.Box(box.left - 10 * box.width(), middle - 1, box.right + 10 * box.width(), middle + 1))
        finger = row.interacting(db.Region(run)).bbox()
        halves = (metal - db.Region(finger)).merged()
        for side in (db.Box(finger.left, middle - 2, finger.right, middle - 1),
                     db.Box(finger.left, middle + 1, finger.right, middle + 2)):
            if halves.interacting(db.Region(side)).interacting(entries).is_empty():
                opened.append(centre(run, dbu))
                break
    return opened


def check_cell(layout, top, pattern=DRAWN_PATTERN, least=LEAST_COVER):
    """Check the shield under every strip in a flattened cell; None for a cell with no inductor marker."""
    if pattern not in PATTERNS:
        raise CheckError(f"no shield pattern {pattern!r}; the patterns are {', '.join(PATTERNS)}")
    dbu = layout.dbu
    marker = shapes(layout, top, layers.IND)
    if marker.is_empty():
        return None
    strip = shapes(layout, top, layers.TOPMETAL2) & marker
    result = Result(top.name, pattern)
    if strip.is_empty():
        result.failures.append("no TopMetal2 inside the inductor marker")
        return result
    metal = shapes(layout, top, layers.METAL1)

    # Cover each piece
    pieces = strip_pieces(strip)
    covers = [((piece & metal).area() / piece.area(), piece) for piece in pieces]
    result.pieces = len(pieces)
    result.covers = [(cover, piece.bbox().transformed(db.CplxTrans(dbu))) for cover, piece in covers]
    result.mean = (strip & metal).area() / strip.area()
    result.least, worst = min(covers, key=lambda item: item[0])
    result.least_at = centre(worst.bbox(), dbu)
    if (strip & metal).is_empty():
        result.failures.append(NO_SHIELD)
        return result
    for cover, piece in covers:
        if cover < least - 1e-9:
            x, y = centre(piece.bbox(), dbu)
            result.failures.append(f"Metal1 covers {cover:.3f} of the strip piece at ({x:.3f}, {y:.3f}), "
                                   f"under the least share of {least:.2f}")

    # Join every shield piece to GND
    ground, entries = grounded(layout, top)
    shield = metal.interacting(strip)
    result.shield_pieces = shield.count()
    for piece in shield.each():
        if db.Region(piece).interacting(ground).is_empty():
            x, y = centre(piece.bbox(), dbu)
            result.failures.append(f"the shield piece at ({x:.3f}, {y:.3f}) is not joined to {GROUND}")

    # Hold the pattern
    if pattern == "across":
        loops = loops_under(metal, strip)
        result.loops = len(loops)
        for loop in loops:
            x, y = centre(loop, dbu)
            result.failures.append(f"a Metal1 loop at ({x:.3f}, {y:.3f}) lies under the strip, where the "
                                   f"{pattern} shield must block the image current")
    else:
        for piece in pieces:
            box = piece.bbox()
            if box.height() <= box.width():
                continue
            opened = open_fingers(metal, entries, piece, dbu)
            x, y = centre(box, dbu)
            if opened is None:
                result.failures.append(f"no Metal1 finger runs along the strip's run at ({x:.3f}, {y:.3f})")
                continue
            result.fingers += 1
            for fx, fy in opened:
                result.failures.append(f"the finger at ({fx:.3f}, {fy:.3f}) under the run at ({x:.3f}, {y:.3f}) "
                                       f"is not joined to {GROUND} at both ends")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m budrf.shield_check", description=__doc__)
    parser.add_argument("gds", nargs="+", help="GDS files, each with one top cell")
    parser.add_argument("--pattern", choices=PATTERNS, default=DRAWN_PATTERN, help="the shield pattern drawn")
    arguments = parser.parse_args(argv)

    failed = checked = 0
    for path in arguments.gds:
        try:
            layout, top = read_top(path)
            result = check_cell(layout, top, arguments.pattern)
        except CheckError as error:
            print(f"shield check: {error}", file=sys.stderr)
            failed += 1
            continue
        if result is None:
            print(f"{path}: no inductor marker, so no shield to check")
            continue
        checked += 1
        if result.failures:
            failed += 1
            for failure in result.failures:
                print(f"{path}: {failure}")
        else:
            print(f"{path}: {result.summary()}")

    print(f"shield check: {checked} cells with the inductor marker checked, {failed} failed")
    return 1 if failed or not checked else 0


if __name__ == "__main__":
    sys.exit(main())
