"""Cross-section capacitance against closed forms and the kit's stack"""

import os
import pathlib
import re
import time

import numpy as np
import pytest

from budrf.capacitance import (EPSILON0, Dielectric, Mesh, Strip, capacitance_matrix, default_stack_path,
                                read_stack, row_capacitance)
from budrf.inductance import relative_error, within

from budrf.ground import hammerstad_jensen, line_capacitance
from microstrip_forms import wheeler

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FOLDED = ([8.0, 4.0, 2.0], [2.0, 2.0])


@pytest.fixture(scope="module")
def stack():
    return read_stack()


@pytest.fixture(scope="module")
def folded(stack):
    start = time.perf_counter()
    row = row_capacitance(*FOLDED, stack=stack)
    seconds = time.perf_counter() - start
    print(f"folded strip 8/4/2 um at 2 um gaps: {row} in {seconds:.2f} s")
    return row, seconds


def print_row(label, row):
    print(f"{label}: coupling {', '.join(f'{value:.3f}' for value in row.coupling)} aF/um, "
          f"ground {', '.join(f'{value:.3f}' for value in row.ground)} aF/um")


# Kit stack
def klayout_heights():
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    text = (pdk / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "d25" / "sg13g2_beol.lyd25").read_text()
    heights = {name: float(value) for name, value in re.findall(r'name:\s*"(\w+)",\s*zstart:\s*([-\d.]+)', text)}
    assert heights, "no zstart in the kit's KLayout stack"
    return heights


def test_stack_keeps_both_top_oxides(stack):
    names = [layer.name for layer in stack.dielectrics]
    print(f"dielectrics from the bottom up: {names}")
    lower, upper = [layer for layer in stack.dielectrics if layer.name == "oxTopMetal2"]
    metal = stack.conductor("TopMetal2")
    assert (lower.thickness, upper.thickness) == (1.5, 1.5)
    assert metal.bottom == lower.bottom and metal.top == pytest.approx(upper.top)
    above = stack.dielectrics[names.index("nitTop")]
    assert above.bottom == pytest.approx(metal.top) and above.permittivity == 6.6 and above.thickness == 0.4
    assert names[-1] == "air"


def test_heights_match_the_klayout_stack(stack):
    klayout = klayout_heights()
    for name in ("TopMetal2", "TopMetal1", "Metal5", "Metal4", "Metal3", "Metal2"):
        print(f"{name}: ITF {stack.conductor(name).bottom:.3f} um, KLayout {klayout[name]:.3f} um")
        assert stack.conductor(name).bottom == pytest.approx(klayout[name], abs=1e-9)

    # Metal1 sits one nitride layer higher in the ITF than in the KLayout stack
    nitride = next(layer for layer in stack.dielectrics if layer.name == "nitride")
    offset = stack.conductor("Metal1").bottom - klayout["Metal1"]
    print(f"Metal1: ITF {stack.conductor('Metal1').bottom:.3f} um, KLayout {klayout['Metal1']:.3f} um, "
          f"nitride {nitride.thickness} um")
    assert offset == pytest.approx(nitride.thickness, abs=1e-9)


# Microstrip against closed forms
SHEET = 10.0
MICROSTRIP_TOLERANCE = 0.01


@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_microstrip_matches_closed_forms(ratio):
    layers = [Dielectric("sheet", SHEET, 4.1), Dielectric("air", SHEET, 1.0, SHEET)]
    solved = capacitance_matrix([Strip(0.0, ratio * SHEET, SHEET, 0.0)], layers, 0.0)[0, 0]
    for name, form in (("Hammerstad-Jensen", hammerstad_jensen), ("Wheeler", wheeler)):
        impedance, effective = form(ratio, 4.1)
        reference = line_capacitance(impedance, effective)
        print(f"w/h {ratio}: solved {solved * 1e12:.3f} pF/m, {name} {reference * 1e12:.3f} pF/m "
              f"(Z0 {impedance:.2f} ohm, eps_eff {effective:.3f}), off by {relative_error(solved, reference):.2%}")
        assert within(solved, reference, MICROSTRIP_TOLERANCE)


# Parallel-plate limit
def test_wide_plate_close_to_ground_is_eps_w_over_h():
    solved = capacitance_matrix([Strip(0.0, 400.0, 1.0, 0.0)], [Dielectric("oxide", 50.0, 4.1)], 0.0)[0, 0]
    plate = EPSILON0 * 4.1 * 400.0 / 1.0
    print(f"400 um plate 1 um over ground: solved {solved * 1e12:.1f} pF/m, eps w/h {plate * 1e12:.1f} pF/m")
    assert plate < solved
    assert within(solved, plate, 0.02)


# Mesh and walls
def test_halving_the_cells_converges(stack):
    rows = [row_capacitance(*FOLDED, stack=stack, mesh=Mesh(refine=refine)) for refine in (1, 2, 4)]
    values = [np.array(row.coupling + row.ground) for row in rows]
    for refine, row in zip((1, 2, 4), rows):
        print_row(f"cells split in {refine}", row)
    coarse = np.abs(values[1] / values[0] - 1)
    fine = np.abs(values[2] / values[1] - 1)
    print(f"change at the first halving {np.max(coarse):.3%}, at the second {np.max(fine):.3%}")
    assert np.all(coarse < 0.01)
    assert np.all(fine < coarse)


def test_walls_twice_as_far_change_little(stack, folded):
    near, _ = folded
    far = row_capacitance(*FOLDED, stack=stack, mesh=Mesh(side_distance=2000.0, top_distance=2000.0))
    print_row("walls at 1000 um", near)
    print_row("walls at 2000 um", far)
    change = np.abs(np.array(far.coupling + far.ground) / np.array(near.coupling + near.ground) - 1)
    print(f"largest change {np.max(change):.4%}")
    assert np.all(change < 0.001)


# Ordering, symmetry and signs
def test_narrower_gap_couples_more_in_either_order(stack):
    forward = row_capacitance([8.0, 4.0, 2.0], [2.0, 4.0], stack=stack)
    backward = row_capacitance([2.0, 4.0, 8.0], [4.0, 2.0], stack=stack)
    print_row("gaps 2 then 4 um", forward)
    print_row("gaps 4 then 2 um", backward)
    assert forward.coupling[0] > forward.coupling[1]
    assert backward.coupling[1] > backward.coupling[0]
    assert np.allclose(backward.matrix, forward.matrix[::-1, ::-1], rtol=1e-6, atol=0)


def test_matrix_is_symmetric_with_maxwell_signs(folded):
    row, _ = folded
    matrix = row.matrix
    print(f"Maxwell matrix (pF/m):\n{matrix * 1e12}")
    assert np.max(np.abs(matrix - matrix.T)) <= 1e-9 * np.max(np.abs(matrix))
    assert np.all(matrix[~np.eye(3, dtype=bool)] < 0)
    assert np.all(matrix.sum(axis=1) > 0)
    assert row.ground == pytest.approx(list(matrix.sum(axis=1) * 1e12))


# Bad stack files
def test_missing_stack_file_fails(tmp_path, monkeypatch):
    with pytest.raises(FileNotFoundError):
        read_stack(tmp_path / "nokit.itf")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    print(f"stack looked for at {default_stack_path()}")
    with pytest.raises(FileNotFoundError):
        row_capacitance([2.0, 2.0], [2.0])


def test_garbled_stack_file_fails():
    with pytest.raises(ValueError, match="line 9"):
        read_stack(CASES / "stack_garbled.itf")


@pytest.mark.parametrize("old, new, message", [
    ("THICKNESS=3.0    WMIN=2.0", "THICKNESS=three WMIN=2.0", "not a number"),
    ("ER=6.6  }", "ER=6.6  ", "not a TECHNOLOGY"),
    ("ER=6.6  }", "ER=6.6 LOSS=0.01 }", "unknown keys"),
    ("ER=6.6  }", "}", "lacks"),
    ("THICKNESS=0.4    ER=6.6", "THICKNESS=-0.4    ER=6.6", "zero or above"),
    ("DIELECTRIC air ", "CONDUCTOR cap {THICKNESS=1.0}\nDIELECTRIC air ", "no dielectric above"),
    ("CONDUCTOR Metal5 ", "CONDUCTOR Metal4 ", "given twice"),
    ("FROM=TopMetal1 TO=TopMetal2", "FROM=TopMetal9 TO=TopMetal2", "unknown conductor"),
    ("TECHNOLOGY = sg13g2", "TECHNOLOGY sg13g2", "not a TECHNOLOGY"),
])
def test_altered_kit_line_fails(tmp_path, old, new, message):
    text = default_stack_path().read_text()
    assert text.count(old) == 1, f"the kit's stack no longer holds {old!r}"
    path = tmp_path / "altered.itf"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=message) as error:
        read_stack(path)
    print(error.value)


# Bad rows
def test_unknown_conductor_fails(stack):
    with pytest.raises(ValueError, match="Metal9"):
        row_capacitance([2.0, 2.0], [2.0], layer="Metal9", stack=stack)


@pytest.mark.parametrize("widths, gaps", [
    ([0.0, 2.0], [2.0]),
    ([2.0, -2.0], [2.0]),
    ([2.0, 2.0], [0.0]),
    ([2.0, 2.0], [-1.0]),
    ([2.0, 2.0], [2.0, 2.0]),
    ([], []),
    ([2.0, float("nan")], [2.0]),
])
def test_bad_widths_or_gaps_fail(stack, widths, gaps):
    with pytest.raises(ValueError):
        row_capacitance(widths, gaps, stack=stack)


@pytest.mark.parametrize("second", [Strip(2.0, 4.0, 11.23, 3.0), Strip(4.0, 4.0, 11.23, 3.0), Strip(1.0, 1.0, 12.0, 1.0)])
def test_overlapping_strips_fail(stack, second):
    with pytest.raises(ValueError, match="overlap"):
        capacitance_matrix([Strip(0.0, 4.0, 11.23, 3.0), second], stack.dielectrics, 1.5)
