"""Planted cases of the own rule checks"""

import dataclasses
import math
import pathlib
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}

# Take the limits from the statement of work, in um: space, width, run, neighbour width, wide line length, pitch
SPACING_LIMITS = {
    "e": {"M1": (0.22, 0.30, 1.0, 0.2, 5.0, 10.0), "Mn": (0.24, 0.39, 1.0, 0.2, 5.0, 10.0)},
    "f": {"M1": (0.60, 10.0, 10.0, 0.2, 20.0, 30.0), "Mn": (0.60, 10.0, 10.0, 0.2, 20.0, 30.0)},
}
TM2_LIMITS = (5.0, 5.0, 50.0, 2.0, 100.0, 30.0)
LATCHUP_LIMIT = 20.0
LATCHUP_PITCH = 100.0

# Step past a limit by these
WIDTH_STEP = 0.01
RUN_STEP = 0.1
SPACE_STEP = 0.005


# Name a case, its rule and file, the window (um) that holds its markers, and each checker's verdict
@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    rule: str
    gds: str
    window: tuple
    script: bool
    kit: bool
    drawn: str
    shapes: tuple = dataclasses.field(repr=False, default=())


def spacing_cases(rule, layer, stem, limits, marked=False):
    """A case just past the limit, and one at the limit of space, width and run."""
    space, width, run, neighbour, length, pitch = limits
    variants = [
        ("past", width + WIDTH_STEP, run + RUN_STEP, space - SPACE_STEP, True),
        ("at space", width + WIDTH_STEP, run + RUN_STEP, space, False),
        ("at width", width, run + RUN_STEP, space - SPACE_STEP, False),
        ("at run", width + WIDTH_STEP, run, space - SPACE_STEP, False),
    ]
    if marked:
        variants.append(("past, in IND", width + WIDTH_STEP, run + RUN_STEP, space - SPACE_STEP, False))
    cases = []
    for index, (kind, line_width, line_run, line_space, flagged) in enumerate(variants):
        bottom = index * pitch
        start = (length - line_run) / 2
        top = bottom + line_width + line_space + neighbour
        shapes = [(layer, (0, bottom, length, bottom + line_width)),
                  (layer, (start, bottom + line_width + line_space, start + line_run, top))]
        drawn = f"width {line_width:g} um, run {line_run:g} um, space {line_space:g} um"
        if kind.endswith("in IND"):
            shapes.append((IND, (-1, bottom - 1, length + 1, top + 1)))
            drawn += ", both lines in IND"
        cases.append(Case(f"{rule} {kind}", rule, stem, (-1, bottom - 1, length + 1, top + 1),
                          flagged, flagged, drawn, tuple(shapes)))
    return cases


def latchup_case(name, index, n_plus, drawn, script, kit):
    """A 1 by 4 um pSD tie whose right edge lies on x = 0, and an N+ Activ box beside it."""
    bottom = index * LATCHUP_PITCH
    left, low, right, high = n_plus
    shapes = ((ACTIV, (-1, bottom - 2, 0, bottom + 2)),
              (PSD, (-1.1, bottom - 2.1, 0.1, bottom + 2.1)),
              (ACTIV, (left, bottom + low, right, bottom + high)))
    window = (left - 0.5, bottom + low - 0.5, right + 0.5, bottom + high + 0.5)
    return Case(name, "LU.b", "lu_b", window, script, kit, drawn, shapes)


def latchup_cases():
    """N+ Activ on either side of the limit, a strip across it, and a box off the axis."""
    limit = LATCHUP_LIMIT
    angle = math.radians(22.5)
    corner = (grid((limit + 0.5) * math.cos(angle)), grid(2 + (limit + 0.5) * math.sin(angle)))
    return [
        latchup_case("LU.b past", 0, (limit + 0.1, -1, limit + 0.4, 1),
                     f"N+ Activ 0.3 by 2 um, {limit + 0.1:g} um from the tie", True, True),
        latchup_case("LU.b inside", 1, (limit - 0.4, -1, limit - 0.1, 1),
                     f"N+ Activ 0.3 by 2 um, its far edge {limit - 0.1:g} um from the tie", False, False),
        latchup_case("LU.b long strip", 2, (limit / 2, -1, 2 * limit, 1),
                     f"N+ Activ from {limit / 2:g} to {2 * limit:g} um from the tie", True, False),
        latchup_case("LU.b off axis", 3, (corner[0], corner[1], corner[0] + 0.3, corner[1] + 0.3),
                     f"N+ Activ 0.3 by 0.3 um, {limit + 0.5:g} um from the tie's corner at 22.5 degrees", True, False),
    ]


def grid(value):
    """A value on the 5 nm grid."""
    return round(value / 0.005) * 0.005


def all_cases():
    cases = latchup_cases()
    for kind in ("e", "f"):
        cases += spacing_cases(f"M1.{kind}", METALS["M1"], f"m1_{kind}", SPACING_LIMITS[kind]["M1"])
        for level in range(2, 6):
            cases += spacing_cases(f"M{level}.{kind}", METALS[f"M{level}"], f"m{level}_{kind}",
                                   SPACING_LIMITS[kind]["Mn"])
    cases += spacing_cases("TM2.bR", METALS["TM2"], "tm2_br", TM2_LIMITS, marked=True)
    return cases


CASES = all_cases()


def draw(folder, cases=CASES):
    """Write one GDS for each rule, with its cases far apart, and return the paths by file stem."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for stem in dict.fromkeys(case.gds for case in cases):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(stem)
        for case in cases:
            if case.gds == stem:
                for layer, box in case.shapes:
                    top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        paths[stem] = folder / f"{stem}.gds"
        layout.write(str(paths[stem]))
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_cases.py FOLDER")
    for stem, path in draw(sys.argv[1]).items():
        print(f"wrote {path}")
