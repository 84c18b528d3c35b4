"""Own checks of LU.b and the wide-line spacing rules"""

import argparse
import math
import pathlib
import sys

import klayout.db as db

from . import kitrules, layers

NSD_BLOCK = (7, 21)
METAL3 = (30, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# Name each rule with its layer and the key of its space (the keys of width and run add _w and _cr)
SPACINGS = [
    ("M1.e", layers.METAL1, "M1_e"),
    ("M1.f", layers.METAL1, "M1_f"),
    ("M2.e", layers.METAL2, "Mn_e"),
    ("M2.f", layers.METAL2, "Mn_f"),
    ("M3.e", METAL3, "Mn_e"),
    ("M3.f", METAL3, "Mn_f"),
    ("M4.e", METAL4, "Mn_e"),
    ("M4.f", METAL4, "Mn_f"),
    ("M5.e", layers.METAL5, "Mn_e"),
    ("M5.f", layers.METAL5, "Mn_f"),
    ("TM2.bR", layers.TOPMETAL2, "TM2_bR"),
]
RULES = ["LU.b"] + [name for name, _, _ in SPACINGS]

# Set the corners of the circle that grows a tie
CIRCLE_POINTS = 256


class CheckError(Exception):
    pass


def rule_values(kit="ihp-sg13g2"):
    """The kit's rule values by name, with every key that the checks need."""
    path = kitrules.PDK_ROOT / kit / kitrules.RULE_VALUES
    try:
        values = kitrules.rule_table(kit)
    except (OSError, ValueError, KeyError) as error:
        raise CheckError(f"cannot read the rule values {path}: {error}") from error
    keys = ["LU_b"] + [key + suffix for _, _, key in SPACINGS for suffix in ("", "_w", "_cr")]
    missing = [key for key in dict.fromkeys(keys) if key not in values]
    if missing:
        raise CheckError(f"{path} has no {', '.join(missing)}")
    return values


def read_top(path):
    """The layout of a GDS and its single top cell, flattened."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: has {len(tops)} top cells, not one")
    tops[0].flatten(True)
    return layout, tops[0]


def circle(radius, points=CIRCLE_POINTS):
    """A polygon inscribed in a circle, with corners on both axes."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])


def latchup(shapes, limit):
    """The parts of N+ Activ in PWell that lie farther than limit (dbu) from every pSD tie."""
    no_pwell = shapes(NWELL) + shapes(PWELL_BLOCK)
    activ = shapes(layers.ACTIV) - no_pwell
    n_plus = activ - shapes(layers.PSD) - shapes(NSD_BLOCK)
    ties = activ & shapes(layers.PSD)

    # Grow every tie by a circle, so the reach is Euclidean
    reach = ties.minkowski_sum(circle(limit)).merged()
    return n_plus - reach


def facing_run(pair):
    """Length over which the two edges of a pair face each other, in dbu."""
    first, second = pair.first, pair.second
    length = first.length()
    along = sorted(((point.x - first.p1.x) * first.dx() + (point.y - first.p1.y) * first.dy()) / length
                   for point in (second.p1, second.p2))
    return min(length, along[1]) - max(0, along[0])


def wide_spacing(metal, space, width, run, excluded=None):
    """Gaps narrower than space (dbu) beside a line wider than width over a run longer than run."""
    half = width // 2
    wide = (metal - excluded if excluded is not None else metal).sized(-half).sized(half)
    pairs = metal.separation_check(wide, space)
    close = db.EdgePairs()
    for pair in pairs.each():
        if facing_run(pair) > run:
            close.insert(pair)

    # Merge each gap's markers, which come once from either side when both lines are wide
    return close.polygons().merged()


def check(path, values):
    """Violations of every rule in one GDS, as lists of places in um."""
    layout, top = read_top(path)

    def shapes(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    def dbu(value):
        return round(float(value) / layout.dbu)

    found = {"LU.b": latchup(shapes, dbu(values["LU_b"]))}
    for name, layer, key in SPACINGS:
        excluded = shapes(layers.IND) if name == "TM2.bR" else None
        found[name] = wide_spacing(shapes(layer), dbu(values[key]), dbu(values[key + "_w"]),
                                   dbu(values[key + "_cr"]), excluded)
    return {name: [(box.center().x * layout.dbu, box.center().y * layout.dbu)
                   for box in (polygon.bbox() for polygon in region.each())]
            for name, region in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m budrf.rules", description=__doc__)
    parser.add_argument("gds", nargs="+", help="GDS files, each with one top cell")
    arguments = parser.parse_args(argv)

    try:
        values = rule_values()
    except CheckError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    violations = read = 0
    unread = []
    for path in arguments.gds:
        try:
            found = check(path, values)
        except CheckError as error:
            print(f"rules: {error}", file=sys.stderr)
            unread.append(path)
            continue
        read += 1
        for name in RULES:
            places = " ".join(f"({x:.3f}, {y:.3f})" for x, y in found[name])
            print(f"{path} {name}: {len(found[name])}" + (f" at {places}" if places else ""))
            violations += len(found[name])

    print(f"rules: {violations} violations in {read} files" + (f", {len(unread)} not read" if unread else ""))
    return 1 if violations or unread else 0


if __name__ == "__main__":
    sys.exit(main())
