"""Bar over a ground, image model against filaments"""

import json
import math
import os
import pathlib
import shutil
import subprocess
import sys
import time

import pytest

from budrf import ground, inductance
from budrf.ground import BarCase
from budrf.inductance import MICRON, MU0, Plane, Segment

from closed_forms import grover_pair

ROOT = pathlib.Path(__file__).resolve().parents[1]
FREQUENCY = 28e9
BAR = Segment((0.0, 0.0), (100.0, 0.0), 8.0, 3.0)
INDUCTANCE_TOLERANCE = 0.08
RESISTANCE_TOLERANCE = 0.20
SHIELD_TOLERANCE = 0.02


def timed(name, run):
    began = time.perf_counter()
    result = run()
    print(f"ground: {name}: {result} in {time.perf_counter() - began:.1f} s")
    return result


# Image plane
def test_image_mirrors_the_bar_below_metal1_and_runs_back():
    image = Plane().image(BAR)
    low, high = image.vertical_span()
    assert (low + high) / 2 == pytest.approx(2 * inductance.METAL1_TOP - (11.23 + 1.5))
    assert image.direction == -BAR.direction and image.length == BAR.length


def test_image_mutual_against_grover_filaments():
    # a long bar and its image 2 h apart, as two filaments
    long = Segment((0.0, 0.0), (2000.0, 0.0), 2.0, 3.0)
    distance = 2 * Plane().height(long)
    assert Plane().image_mutual(long, long) == pytest.approx(-grover_pair(2000.0, distance), rel=0.01)


def test_thin_wire_spread_is_one_over_two_pi_h():
    wire = Segment((0.0, 0.0), (100.0, 0.0), 0.01, 3.0)
    assert Plane().spread(wire) == pytest.approx(1 / (2 * math.pi * Plane().height(wire)), rel=1e-4)


def test_corner_frequency_by_hand():
    # 0.110 ohm/sq over 2 pi mu0 11.27 um is 1.236 GHz, and the slotted pattern's third less metal raises it
    assert Plane().corner_frequency(BAR) == pytest.approx(0.110 / (2 * math.pi * MU0 * 11.27 * MICRON), rel=1e-6)
    assert Plane().corner_frequency(BAR) == pytest.approx(1.236e9, rel=1e-3)
    assert Plane(fill=2 / 3).corner_frequency(BAR) == pytest.approx(1.5 * Plane().corner_frequency(BAR))


def test_plane_leaves_bars_across_its_strips_alone():
    vertical = Segment((0.0, 0.0), (0.0, 100.0), 8.0, 3.0)
    strips = Plane(axes=(1,))
    assert strips.image_mutual(BAR, BAR) == 0.0 and strips.loss(BAR) == 0.0
    assert strips.image_mutual(vertical, vertical) < 0 and strips.loss(vertical) > 0


def test_matrix_with_a_plane_stays_symmetric_and_lower():
    first, second = BAR, Segment((0.0, 20.0), (100.0, 20.0), 2.0, 2.0, "TopMetal1")
    bare = inductance.inductance_matrix([first, second])
    imaged = inductance.inductance_matrix([first, second], Plane())
    assert imaged[0, 1] == pytest.approx(imaged[1, 0])
    assert imaged[0, 0] < bare[0, 0] and imaged[1, 1] < bare[1, 1] and imaged[0, 1] < bare[0, 1]


@pytest.mark.parametrize("options", [dict(fill=0.0), dict(fill=1.5), dict(axes=()), dict(axes=(2,)), dict(top=float("nan"))])
def test_bad_plane_fails(options):
    with pytest.raises(ValueError):
        Plane(**options)


def test_bar_under_the_plane_fails():
    with pytest.raises(ValueError, match="above the plane"):
        Plane(top=20.0).height(BAR)


# Bar cases
def test_bar_cases_against_the_meshed_plate():
    bare = timed("(a) no plane, the model", lambda: ground.image_case(BAR, FREQUENCY))
    model = timed("(b) image plane, the model", lambda: ground.image_case(BAR, FREQUENCY, Plane()))
    plate = timed("(b) meshed Metal1 plate", lambda: ground.plate_case(BAR, FREQUENCY))
    height = Plane().height(BAR) - BAR.thickness / 2
    impedance, _ = ground.hammerstad_jensen(BAR.width / height, 1.0)
    print(f"ground: Hammerstad and Jensen, air line at w/h = {BAR.width / height:.3f}: "
          f"{impedance / 299792458.0 * BAR.length * MICRON * 1e12:.2f} pH, not gated")
    assert model.inductance < 0.6 * bare.inductance
    assert ground.agrees(model, plate, INDUCTANCE_TOLERANCE, RESISTANCE_TOLERANCE)


def test_slotted_plate_against_the_model_with_its_fill():
    model = timed("(b) slotted plane, the model", lambda: ground.image_case(BAR, FREQUENCY, Plane(fill=2 / 3)))
    plate = timed("(b) slotted Metal1 plate", lambda: ground.plate_case(BAR, FREQUENCY, finger=2.0, slot=1.0))
    assert ground.agrees(model, plate, INDUCTANCE_TOLERANCE, RESISTANCE_TOLERANCE)


@pytest.mark.parametrize("inductance_scale, resistance_scale, expected", [
    (1.079, 1.0, True), (1.081, 1.0, False), (0.921, 1.0, True), (0.919, 1.0, False),
    (1.0, 1.199, True), (1.0, 1.201, False), (1.0, 0.801, True), (1.0, 0.799, False)])
def test_a_case_just_past_each_tolerance_fails(inductance_scale, resistance_scale, expected):
    reference = BarCase(0.5, 40e-12)
    case = BarCase(0.5 * resistance_scale, 40e-12 * inductance_scale)
    assert ground.agrees(case, reference, INDUCTANCE_TOLERANCE, RESISTANCE_TOLERANCE) is expected


def test_drawn_shield_keeps_the_bar_alone():
    alone, _ = ground.shield_case(BAR, FREQUENCY, capacitance=0.0)
    assert alone.inductance == pytest.approx(inductance.self_inductance(BAR), rel=1e-9)
    for pattern, joined in (("across", "P1"), ("along", "P1"), ("along", "P2")):
        case, charging = timed(f"(c) fingers {pattern} the bar, joined at {joined}",
                               lambda: ground.shield_case(BAR, FREQUENCY, pattern, joined=joined))
        print(f"ground: charging current {charging:.2%} of the bar's, L {case.inductance / alone.inductance - 1:+.2%}")
        assert inductance.within(case.inductance, alone.inductance, SHIELD_TOLERANCE)
        assert charging < 0.02


def test_shorted_bar_against_the_line_formula():
    # A shorted line of L and C in all gives jwL (1 + w^2 L C / 3) to first order
    capacitance = ground.microstrip_capacitance(BAR.width, Plane().height(BAR))
    case, _ = ground.shield_case(BAR, FREQUENCY, sections=40)
    total_l, total_c = inductance.self_inductance(BAR), capacitance * BAR.length * MICRON
    omega = 2 * math.pi * FREQUENCY
    expected = total_l * (1 + omega ** 2 * total_l * total_c / 3)
    print(f"ground: shorted bar {case.inductance * 1e12:.3f} pH against {expected * 1e12:.3f} pH by hand")
    assert case.inductance == pytest.approx(expected, rel=0.001)


@pytest.mark.parametrize("options, message", [
    (dict(pattern="diagonal"), "pattern"), (dict(sections=1), "sections"), (dict(joined="P3"), "joined")])
def test_shield_case_refuses_bad_options(options, message):
    with pytest.raises(ValueError, match=message):
        ground.shield_case(BAR, FREQUENCY, **options)


@pytest.mark.parametrize("frequency", [0.0, -1e9, float("nan"), "28e9"])
def test_bad_frequency_fails(frequency):
    with pytest.raises(ValueError):
        ground.plate_case(BAR, frequency)


def test_conductors_along_different_axes_fail():
    with pytest.raises(ValueError, match="one axis"):
        ground.conductor_impedance([[BAR], [Segment((0.0, 0.0), (0.0, 100.0), 2.0, 0.42, "Metal1")]], FREQUENCY,
                                   [(2, 2), (1, 1)])


# The extraction's grounds
def test_extraction_writes_the_image_and_the_loss_into_the_series_branch():
    from budrf import extract

    found = extract.branch_pieces([("line", (0.0, 0.0), (0.0, 100.0), 8.0, "TopMetal2", 0.0)])
    bar = found[0].segment
    bare = extract.branch_parameters(found)
    for ground in ("plane", "along"):
        plane = extract.ground_plane(ground)
        imaged = extract.branch_parameters(found, plane=plane)
        print(f"ground: {ground}: series {bare['l_s00'] * 1e12:.2f} to {imaged['l_s00'] * 1e12:.2f} pH, "
              f"{bare['r_s00']:.4f} to {imaged['r_s00']:.4f} ohm")
        assert imaged["r_s00"] - bare["r_s00"] == pytest.approx(plane.loss(bar), rel=1e-9)
        assert imaged["l_s00"] - bare["l_s00"] == pytest.approx(plane.image_mutual(bar, bar), rel=1e-9)


def test_grounds_name_their_planes():
    from budrf import extract

    assert extract.ground_plane("across") is None
    assert extract.ground_plane("plane") == Plane()
    along = extract.ground_plane("along")
    assert along.axes == (1,) and along.fill == pytest.approx(2 / 3)
    assert along.sheet_resistance() == pytest.approx(0.110 * 3 / 2)
    with pytest.raises(ValueError, match="no ground"):
        extract.ground_plane("solid")


# Planted image of the wrong sense
IMAGE_CASE = """
import json
from budrf import ground
from budrf.inductance import Plane, Segment
bar = Segment((0.0, 0.0), (100.0, 0.0), 8.0, 3.0)
case = ground.image_case(bar, 28e9, Plane())
print(json.dumps([case.resistance, case.inductance]))
"""


def test_planted_image_of_the_wrong_sense_fails_the_plate(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "budrf", copy / "budrf", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(ROOT / "tests" / "faults" / "image_same_sense.patch")],
                   check=True)
    environment = dict(os.environ, PYTHONPATH=str(copy), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    result = subprocess.run([sys.executable, "-c", IMAGE_CASE], cwd=copy, env=environment, capture_output=True,
                            text=True, check=True, timeout=600)
    resistance, value = json.loads(result.stdout.strip().splitlines()[-1])
    plate = ground.plate_case(BAR, FREQUENCY)
    print(f"ground: planted image of the wrong sense gives {value * 1e12:.2f} pH against the plate's "
          f"{plate.inductance * 1e12:.2f} pH")
    assert not ground.agrees(BarCase(resistance, value), plate, INDUCTANCE_TOLERANCE, RESISTANCE_TOLERANCE)


def test_filter_extraction_refuses_a_ground_it_is_not_drawn_over():
    from budrf import extract

    with pytest.raises(SystemExit):
        extract.main(["build/gds/filter.gds", "unused.spice", "--cell", "filter", "--library", "unused.spice",
                      "--ground", "plane"])
