"""Own extraction: Magic's output and the midpoint line model"""

import os
import pathlib
import re

import pytest

from budrf import extract
from budrf.primitives.folded_line import TABLE_I, FoldedLine
from closed_forms import grover_bar

ROOT = pathlib.Path(__file__).resolve().parents[1]


# Magic's capacitors
def test_capacitors_are_read():
    text = "* magic\n.subckt folded_line P1 P2\nC0 P1 GND 12.5f\nC1 s00 s11 0.7fF\n.ends\n"
    assert extract.read_capacitors(text) == [("P1", "GND", pytest.approx(12.5e-15)), ("s00", "s11", pytest.approx(0.7e-15))]


@pytest.mark.parametrize("text, message", [
    ("", "no capacitor"),
    ("* only a comment\n.end\n", "no capacitor"),
    ("C0 P1 GND\n", "capacitor line"),
    ("C0 P1 GND twelve\n", "cannot read"),
    ("C0 P1 GND 12.5f\nR0 P1 P2 3\n", "not a capacitor"),
])
def test_garbled_magic_output_fails(text, message):
    with pytest.raises(ValueError, match=message):
        extract.read_capacitors(text)


def test_unknown_net_fails():
    found = extract.pieces(FoldedLine(TABLE_I))
    capacitors = [(piece.net, "GND", 1e-15) for piece in found] + [("stray", "GND", 1e-15)]
    with pytest.raises(ValueError, match="stray"):
        extract.model(found, capacitors, {})


def test_piece_without_ground_fails():
    found = extract.pieces(FoldedLine(TABLE_I))
    capacitors = [(piece.net, "GND", 1e-15) for piece in found if piece.net != "s03"]
    with pytest.raises(ValueError, match="s03"):
        extract.model(found, capacitors, {})


# Midpoint line against Grover's formula
def model_value(text, key):
    match = re.search(rf"^\+ {key}=(\S+)$", text, re.MULTILINE)
    assert match, f"no {key} in the model"
    return float(match.group(1))


def test_midpoint_line_matches_hand_values():
    text = extract.midpoint_line_model(40, 4)
    assert text.startswith(".subckt inductor2 la lb sub ")
    # Hand values: 23.80 pH by Grover, and 10 squares at the typical 11 mohm of TopMetal2
    assert grover_bar(40, 4, 3) == pytest.approx(23.80e-12, rel=2e-3)
    assert model_value(text, "l_s00") == pytest.approx(grover_bar(40, 4, 3), rel=0.01)
    assert model_value(text, "r_s00") == pytest.approx(10 * 0.011, rel=0.01)


def test_midpoint_line_doubles_with_length():
    short, long = (model_value(extract.midpoint_line_model(length, 4), "l_s00") for length in (40, 80))
    assert 2.0 < long / short < 2.5


@pytest.mark.parametrize("length, width", [(0, 4), (40, 0), (-40, 4)])
def test_bad_midpoint_line_fails(length, width):
    with pytest.raises(ValueError, match="above zero"):
        extract.straight_line(length, width)


def test_models_scale_every_resistor_with_metal():
    text = (ROOT / "models" / "inductors.lib").read_text()
    resistors = [line for line in text.splitlines() if line.startswith("R")]
    assert resistors, "the models hold no resistor"
    assert all(line.endswith("*metal_scale}") for line in resistors)
    assert text.count(".subckt inductor3 ") == 1 and text.count(".subckt inductor2 ") == 1


# Coupling capacitance against Magic's sidewall rule by hand
def sidewall_af_per_um(gap):
    """Magic's nominal TopMetal2 sidewall capacitance at a gap, from the kit's extraction rules."""
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    rules = (pdk / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()
    match = re.search(r"^\s*defaultsidewall\s+allm7\s+metal7\s+(\S+)\s+(\S+)\s*$", rules, re.MULTILINE)
    assert match, "no TopMetal2 sidewall rule in the kit's Magic rules"
    return float(match.group(1)) / (gap + float(match.group(2)))


def facing_length_um(d):
    """The length over which neighbouring runs face each other across a gap Wg, from the reading of Table I."""
    # Inner and middle arms, the left pair stopping under the left fold
    inner_middle = (d.La + d.Wa) + (d.La - d.Wa)
    # Middle and outer arms, the right pair stopping under the right fold
    middle_outer = d.Lb + (d.Lb + d.Wf)
    # Bars, each over the length of the inner one of the pair
    bars = 2 * (d.Wc + d.Wa) + 2 * (d.Wd + d.Wf)
    return inner_middle + middle_outer + bars


def test_coupling_matches_hand_value():
    text = (ROOT / "models" / "inductors.lib").read_text()
    coupling = sum(float(value) for value in re.findall(r"^\+ c_\w+=(\S+)$", text, re.MULTILINE))
    hand = facing_length_um(TABLE_I) * sidewall_af_per_um(TABLE_I.Wg) * 1e-18
    print(f"coupling: model {coupling * 1e15:.2f} fF, hand {hand * 1e15:.2f} fF")
    assert coupling == pytest.approx(hand, rel=0.1)


# Ground capacitance shared between the terminals
def test_ground_sharing_keeps_the_total():
    found = extract.pieces(FoldedLine(TABLE_I))
    nets = sorted({piece.net for piece in found})
    capacitors = [(net, "GND", (index + 1) * 1e-15) for index, net in enumerate(nets)]
    result = extract.model(found, capacitors, {})
    assert sum(result.ground.values()) == pytest.approx(sum(c for _, _, c in capacitors))
    assert sum(result.piece_ground.values()) == pytest.approx(sum(c for _, _, c in capacitors))


@pytest.mark.parametrize("loaded, heavier", [("s00", "la"), ("s17", "lb")])
def test_ground_goes_to_the_nearer_end(loaded, heavier):
    found = extract.pieces(FoldedLine(TABLE_I))
    capacitors = [(piece.net, "GND", (10e-15 if piece.net == loaded else 1e-18)) for piece in found]
    result = extract.model(found, capacitors, {})
    other = "lb" if heavier == "la" else "la"
    print(f"ground with {loaded} loaded: {result.ground}")
    assert result.ground[heavier] > 5 * result.ground[other]
