"""rppd bias resistor"""

import pathlib
import re

import pytest

import benchrun

from budrf.primitives.resistor import BiasResistor, schematic_netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "resistor.sp"
SCHEMATIC = ROOT / "netlists" / "bias_resistor.spice"
MODELS = benchrun.MODELS


# Kit values, read from the model files
def kit_values():
    """rppd's typical sheet resistance, head resistance and the two width biases."""
    corners = (MODELS / "cornerRES.lib").read_text(encoding="latin-1")
    section = re.search(r"^\.LIB\s+res_typ\s*$(.*?)^\.ENDL\s+res_typ", corners, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert section, "no res_typ section in cornerRES.lib"
    sheet = re.search(r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)", section.group(1), re.MULTILINE | re.IGNORECASE)
    assert sheet, "no rsh_rppd in res_typ"

    library = (MODELS / "resistors_mod.lib").read_text(encoding="latin-1")
    subcircuit = re.search(r"^\.subckt rppd 1 2 bn$(.*?)^\.ends rppd", library, re.MULTILINE | re.DOTALL)
    assert subcircuit, "no rppd subcircuit in resistors_mod.lib"
    text = subcircuit.group(1)
    head = re.search(r"\+rzspec=(\S+)", text)
    weff = re.search(r"\+weff=w\+(\S+)", text)
    xw = re.search(r"^\+xw=(\S+)", text, re.MULTILINE)
    assert head and weff and xw, "rzspec, weff or the card's xw is missing from rppd"
    return {"sheet": float(sheet.group(1)), "head": float(head.group(1)),
            "bias": float(weff.group(1)) + float(xw.group(1)) * 1e-6}


def hand_ohm(segments, w_um, l_um, kit):
    """Each segment's body at the sheet resistance over its biased width, and a head at each end."""
    w, l = w_um * 1e-6, l_um * 1e-6
    return segments * (kit["sheet"] * l / (w + kit["bias"]) + 2 * kit["head"] / w)


# Segments and schematic
def test_two_kohm_is_four_500_ohm_segments():
    resistor = BiasResistor()
    print(f"{resistor.segments} segments, l = {resistor.l} um, {resistor.drawn_ohm:.2f} ohm")
    assert resistor.segments == 4
    assert resistor.l == pytest.approx(1.675)
    assert resistor.drawn_ohm == pytest.approx(2000, rel=0.001)


@pytest.mark.parametrize("resistance, segments", [(500, 1), (1000, 2), (2000, 4), (2001, 5), (1999, 4)])
def test_segment_count_rounds_up(resistance, segments):
    assert BiasResistor(resistance=resistance).segments == segments


def test_too_short_a_segment_is_refused():
    with pytest.raises(ValueError):
        BiasResistor(resistance=100, unit=500)


def test_each_segment_is_its_own_instance():
    lines = [line for line in schematic_netlist().splitlines() if line.startswith("X")]
    print("\n".join(lines))
    assert len(lines) == 4
    assert lines[0].split()[1] == "PLUS" and lines[-1].split()[2] == "MINUS"
    for first, second in zip(lines, lines[1:]):
        assert first.split()[2] == second.split()[1]
    assert all(line.split()[4] == "rppd" for line in lines)


def test_schematic_is_current():
    assert SCHEMATIC.read_text() == schematic_netlist()


# Bench against the hand value
def test_bench_matches_hand_value(tmp_path):
    kit = kit_values()
    resistor = BiasResistor()
    hand = hand_ohm(resistor.segments, resistor.w, resistor.l, kit)
    output = benchrun.run_bench(BENCH, tmp_path, [SCHEMATIC], [(MODELS / "cornerRES.lib", "res_typ")])
    measured = benchrun.read_figure(output, "resistance_ohm")
    print(f"kit: {kit}; bench {measured:.2f} ohm, hand {hand:.2f} ohm, ratio {measured / hand:.5f}")
    assert measured == pytest.approx(hand, rel=0.002)


@pytest.mark.parametrize("ratio", [2.0, 0.5, 1.01, 0.99])
def test_tolerance_catches_a_wrong_value(ratio):
    kit = kit_values()
    hand = hand_ohm(4, 1.0, 1.675, kit)
    assert hand * ratio != pytest.approx(hand, rel=0.002)


@pytest.mark.parametrize("text", ["", "resistance_ohm = \n", "resistance_ohm = inf\n", "resistance_ohm = x\n"])
def test_bad_output_is_refused(text):
    with pytest.raises(ValueError):
        benchrun.read_figure(text, "resistance_ohm")
