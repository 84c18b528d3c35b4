"""MIM capacitor bench and hand value"""

import pathlib
import re

import pytest

import benchrun

from budrf.primitives.mim import CELL_SIDE, MimCapacitor, schematic_netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "mim.sp"
SCHEMATIC = ROOT / "netlists" / "mim_capacitor.spice"
MODELS = benchrun.MODELS
TOLERANCE = 0.05
FIGURE = "capacitance_ff"


# Kit coefficients
def kit_coefficients():
    """The area and perimeter coefficients of cmim_core at the typical corner.

    The area one is the parameter cap_carea of section cap_typ in cornerCAP.lib. The perimeter one is CJSW on the
    model card cmim_core in capacitors_mod.lib.
    """
    corners = (MODELS / "cornerCAP.lib").read_text()
    section = re.search(r"^\.LIB\s+cap_typ\s*$(.*?)^\.ENDL\s+cap_typ", corners, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert section, "no cap_typ section in cornerCAP.lib"
    area = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", section.group(1), re.MULTILINE | re.IGNORECASE)
    assert area, "no cap_carea in the cap_typ section"

    card = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", (MODELS / "capacitors_mod.lib").read_text(),
                     re.MULTILINE | re.IGNORECASE)
    assert card, "no cmim_core model card in capacitors_mod.lib"
    perimeter = re.search(r"\bCJSW\s*=\s*(\S+)", card.group(1), re.IGNORECASE)
    assert perimeter, "no CJSW on cmim_core"
    return float(area.group(1)), float(perimeter.group(1))


def hand_capacitance_ff(w, l, area, perimeter):
    """ngspice's capacitor model, C = CJ W L + 2 CJSW (W + L).

    The kit's cap_cmim divides w and l by sf = 1e-6 before they reach cmim_core, so W and L are numbers of um and
    the coefficients act as F/um2 and F/um.
    """
    return (area * w * l + 2 * perimeter * (w + l)) * 1e15


# Bench output
def read_capacitance(text):
    return benchrun.read_figure(text, FIGURE)


def agrees(measured, expected, tolerance=TOLERANCE):
    return abs(measured - expected) <= tolerance * abs(expected)


def run_bench(deck, folder):
    return benchrun.run_bench(deck, folder, [SCHEMATIC], [(MODELS / "cornerCAP.lib", "cap_typ")])


# Cell and schematic
def test_schematic_is_current():
    assert SCHEMATIC.read_text() == schematic_netlist()


def test_cell_is_about_100_ff():
    area, perimeter = kit_coefficients()
    hand = hand_capacitance_ff(CELL_SIDE, CELL_SIDE, area, perimeter)
    print(f"hand value for {CELL_SIDE} um x {CELL_SIDE} um: {hand:.3f} fF")
    assert abs(hand - 100) < 1


def test_netlist_line_uses_the_kit_subcircuit():
    line = MimCapacitor(w=8.11, l=8.11).netlist("C1", ("PLUS", "MINUS"))
    assert line == "XC1 PLUS MINUS cap_cmim w=8.11u l=8.11u m=1"


# Bench against the hand value
def test_bench_matches_hand_value(tmp_path):
    area, perimeter = kit_coefficients()
    hand = hand_capacitance_ff(CELL_SIDE, CELL_SIDE, area, perimeter)
    measured = read_capacitance(run_bench(BENCH, tmp_path))
    print(f"bench {measured:.3f} fF, hand {hand:.3f} fF, ratio {measured / hand:.4f}")
    assert agrees(measured, hand)


@pytest.mark.parametrize("ratio, expected", [
    (1.0, True),
    (1.049, True),
    (0.951, True),
    (1.051, False),
    (0.949, False),
    (2.0, False),
    (0.5, False),
])
def test_tolerance_edges(ratio, expected):
    area, perimeter = kit_coefficients()
    hand = hand_capacitance_ff(CELL_SIDE, CELL_SIDE, area, perimeter)
    assert agrees(hand * ratio, hand) is expected


# Output that must not pass
def test_good_output_is_read():
    assert read_capacitance((CASES / "mim_output_good.txt").read_text()) == pytest.approx(99.95575)


@pytest.mark.parametrize("case", [
    "mim_output_missing.txt",
    "mim_output_complex.txt",
    "mim_output_truncated.txt",
    "mim_output_nan.txt",
])
def test_bad_output_is_refused(case):
    with pytest.raises(ValueError):
        read_capacitance((CASES / case).read_text())


def test_broken_bench_fails(tmp_path):
    with pytest.raises((RuntimeError, ValueError)):
        read_capacitance(run_bench(CASES / "mim_bench_broken.sp", tmp_path))
