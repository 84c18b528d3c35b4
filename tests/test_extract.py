"""Own extraction: Magic's output and the midpoint line model"""

import os
import pathlib
import re

import numpy as np
import pytest

from budrf import extract
from budrf.primitives.folded_line import TABLE_I, FoldedLine, MirroredLine, NestedLine
from closed_forms import grover_bar

ROOT = pathlib.Path(__file__).resolve().parents[1]


# Magic's capacitors
def test_capacitors_are_read():
    text = "* magic\n.subckt folded_line P1 P2\nC0 P1 GND 12.5f\nC1 s00 s11 0.7fF\n.ends\n"
    assert extract.read_capacitors(text) == [("P1", "GND", pytest.approx(12.5e-15, rel=1e-9, abs=0)), ("s00", "s11", pytest.approx(0.7e-15, rel=1e-9, abs=0))]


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


def row_per_um(coupling=90e-18, ground=40e-18):
    """A stand-in row solver: each neighbouring pair couples by a fixed amount per um, the far ones not at all."""
    def solve(widths, gaps):
        count = len(widths)
        matrix = np.zeros((count, count))
        for i in range(count - 1):
            matrix[i, i + 1] = matrix[i + 1, i] = -coupling
        for i in range(count):
            matrix[i, i] = ground - matrix[i].sum()
        return matrix
    return solve


def test_unknown_net_fails():
    found = extract.pieces(FoldedLine(TABLE_I))
    capacitors = [(piece.net, "GND", 1e-15) for piece in found] + [("stray", "GND", 1e-15)]
    with pytest.raises(ValueError, match="stray"):
        extract.capacitances(found, capacitors, {}, row_per_um())


def test_piece_without_ground_fails():
    found = extract.pieces(FoldedLine(TABLE_I))
    capacitors = [(piece.net, "GND", 1e-15) for piece in found if piece.net != "s03"]
    with pytest.raises(ValueError, match="s03"):
        extract.capacitances(found, capacitors, {}, row_per_um())


# Midpoint line against Grover's formula
def model_value(text, key):
    match = re.search(rf"^\+ {key}=(\S+)$", text, re.MULTILINE)
    assert match, f"no {key} in the model"
    return float(match.group(1))


def test_midpoint_line_matches_hand_values():
    text = extract.midpoint_line_model(40, 4)
    assert text.startswith(".subckt inductor2 la lb sub ")
    # Hand values: 23.80 pH by Grover, and 10 squares at the typical 11 mohm of TopMetal2
    assert grover_bar(40, 4, 3) == pytest.approx(23.80e-12, rel=2e-3, abs=0)
    low_frequency = sum(model_value(text, key) for key in ("l_s00", "ls1_s00", "ls2_s00"))
    print(f"midpoint line: {low_frequency * 1e12:.2f} pH at low frequency, {model_value(text, 'l_s00') * 1e12:.2f} pH in series")
    assert low_frequency == pytest.approx(grover_bar(40, 4, 3), rel=0.03, abs=0)
    assert model_value(text, "l_s00") < low_frequency
    assert model_value(text, "r_s00") == pytest.approx(10 * 0.011, rel=0.01)


def test_midpoint_line_doubles_with_length():
    short, long = (model_value(extract.midpoint_line_model(length, 4), "l_s00") for length in (40, 80))
    print(f"midpoint line: {short * 1e12:.2f} pH at 40 um, {long * 1e12:.2f} pH at 80 um")
    assert 2.0 < long / short < 2.5


@pytest.mark.parametrize("length, width", [(0, 4), (40, 0), (-40, 4)])
def test_bad_midpoint_line_fails(length, width):
    with pytest.raises(ValueError, match="above zero"):
        extract.straight_line(length, width)


def test_models_scale_every_metal_resistor():
    text = (ROOT / "models" / "inductors.spice").read_text()
    resistors = [line for line in text.splitlines() if line.startswith("R")]
    assert resistors, "the models hold no resistor"
    # Vias and the oxide's loss have no metal corner
    metal = [line for line in resistors if not line.startswith("Rv") and "_loss " not in line]
    others = [line for line in resistors if line not in metal]
    print(f"models: {len(metal)} metal resistors, {len(others)} via and loss resistors")
    assert metal and all(line.endswith("*metal_scale}") for line in metal)
    assert others and not any("metal_scale" in line for line in others)
    assert text.count(".subckt inductor3 ") == 1 and text.count(".subckt inductor2 ") == 1


def test_metal_scale_is_global_and_never_a_subcircuit_default():
    text = (ROOT / "models" / "inductors.spice").read_text()
    heads = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert heads and not any("metal_scale" in line for line in heads)
    assert re.search(r"^\.param metal_scale=1$", text, re.MULTILINE)
    assert text.index(".param metal_scale=1") < text.index(".subckt")


# Ground capacitance along the strip
def test_ground_stays_on_its_pieces():
    found = extract.pieces(FoldedLine(TABLE_I))
    nets = sorted({piece.net for piece in found})
    capacitors = [(net, "GND", (index + 1) * 1e-15) for index, net in enumerate(nets)]
    result = extract.capacitances(found, capacitors, {}, row_per_um())
    assert sum(result.piece_ground.values()) == pytest.approx(sum(c for _, _, c in capacitors), rel=1e-9, abs=0)
    # Pieces of one net share its capacitance equally
    assert result.piece_ground["s08"] == pytest.approx(result.piece_ground["lead"], rel=1e-9, abs=0)
    assert result.piece_ground["s00"] == pytest.approx(capacitors[nets.index("s00")][2], rel=1e-9, abs=0)


@pytest.mark.parametrize("first, second", [("s00", "s17"), ("s17", "s00")])
def test_each_piece_keeps_its_own_ground(first, second):
    found = extract.pieces(FoldedLine(TABLE_I))
    capacitors = [(piece.net, "GND", 10e-15 if piece.net == first else 1e-18) for piece in found]
    result = extract.capacitances(found, capacitors, {}, row_per_um())
    print(f"ground with {first} loaded: {result.piece_ground[first]:.3g} F on it, {result.piece_ground[second]:.3g} F on {second}")
    assert result.piece_ground[first] == pytest.approx(10e-15, rel=1e-9, abs=0)
    assert result.piece_ground[second] == pytest.approx(1e-18, rel=1e-9, abs=0)


# Coupling of facing pieces by hand
def facing_length_um(d):
    """The length over which neighbouring runs face each other across a gap Wg, in the chosen half-turn reading."""
    # Each middle arm faces the outer arm beside it over Lb, each inner arm its middle arm from the centre bar's far
    # edge, (La + Wa) / 2, and each inner fold its outer fold between the inner edges of the arms, Wc + Wd
    return 2 * d.Lb + (d.La + d.Wa) + 2 * (d.Wc + d.Wd)


def mirrored_facing_length_um(d):
    """The same length in the mirrored reading."""
    # Each inner arm faces its middle arm over La, and each middle arm its outer arm over Lb
    return 2 * (d.La + d.Lb)


def nested_facing_length_um(d):
    """The same length in the nested reading."""
    # Inner and middle arms, the left pair stopping under the left fold
    inner_middle = (d.La + d.Wa) + (d.La - d.Wa)
    # Middle and outer arms, the right pair stopping under the right fold
    middle_outer = d.Lb + (d.Lb + d.Wf)
    # Bars, each over the length of the inner one of the pair
    bars = 2 * (d.Wc + d.Wa) + 2 * (d.Wd + d.Wf)
    return inner_middle + middle_outer + bars


@pytest.mark.parametrize("line, hand_length", [(FoldedLine(TABLE_I), facing_length_um),
                                               (MirroredLine(TABLE_I), mirrored_facing_length_um),
                                               (NestedLine(TABLE_I), nested_facing_length_um)])
def test_solved_coupling_matches_hand_length(line, hand_length):
    found = extract.pieces(line)
    capacitors = [(piece.net, "GND", 1e-15) for piece in found]
    result = extract.capacitances(found, capacitors, {}, row_per_um(coupling=100e-18))
    by_name = {piece.name: piece for piece in found}
    solved = sum(farads for pair, farads in result.coupling_capacitance.items()
                 if extract.facing(by_name[pair[0]], by_name[pair[1]]))
    hand = hand_length(TABLE_I) * 100e-18
    print(f"coupling of facing pieces, {line.reading} reading: model {solved * 1e15:.2f} fF, hand {hand * 1e15:.2f} fF")
    assert solved == pytest.approx(hand, rel=0.02, abs=0)


def test_coupling_follows_the_row_solver():
    found = extract.pieces(FoldedLine(TABLE_I))
    capacitors = [(piece.net, "GND", 1e-15) for piece in found]
    low, high = (extract.capacitances(found, capacitors, {}, row_per_um(coupling=value)) for value in (50e-18, 100e-18))
    by_name = {piece.name: piece for piece in found}
    facing = [pair for pair in high.coupling_capacitance if extract.facing(by_name[pair[0]], by_name[pair[1]])]
    assert facing
    for pair in facing:
        assert high.coupling_capacitance[pair] == pytest.approx(2 * low.coupling_capacitance[pair], rel=1e-9, abs=0)


def test_overlapping_cut_fails():
    found = extract.pieces(FoldedLine(TABLE_I))
    found.append(extract.Piece("stray", (-31, -50, -29, -30), (-30, -50), (-30, -30), 2, "x1", "x2"))
    with pytest.raises(ValueError, match="overlap"):
        extract.cross_section(found, found[0], -40)


# Magic's sidewall rule by hand
def sidewall_af_per_um(gap):
    """Magic's nominal TopMetal2 sidewall capacitance at a gap, from the kit's extraction rules."""
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    rules = (pdk / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()
    match = re.search(r"^\s*defaultsidewall\s+allm7\s+metal7\s+(\S+)\s+(\S+)\s*$", rules, re.MULTILINE)
    assert match, "no TopMetal2 sidewall rule in the kit's Magic rules"
    return float(match.group(1)) / (gap + float(match.group(2)))


def test_magic_sidewall_rule_by_hand():
    # The figure that the cross-section solve replaces
    assert sidewall_af_per_um(TABLE_I.Wg) == pytest.approx(58, rel=0.02)


# Capacitance count against half of Magic's
CASES = ROOT / "tests" / "cases"


def test_count_adds_top_level_and_instance_values():
    own = extract.netlist_capacitance((CASES / "count_top_and_instance.spice").read_text())
    print(f"count: {own * 1e15:.3f} fF against 10 fF by hand")
    assert own == pytest.approx(10e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("own, magic, passes", [
    (5.0e-15, 10e-15, True),
    (4.99e-15, 10e-15, False),
    (10e-15, 4.99e-15, True),
])
def test_count_against_half_of_magic(own, magic, passes):
    if passes:
        assert extract.check_capacitance_count(own, magic) == pytest.approx(own / magic)
    else:
        with pytest.raises(ValueError, match="under half"):
            extract.check_capacitance_count(own, magic)


@pytest.mark.parametrize("magic", [0.0, -1e-15, float("nan")])
def test_count_without_magic_figure_fails(magic):
    with pytest.raises(ValueError, match="nothing to count against"):
        extract.check_capacitance_count(5e-15, magic)


@pytest.mark.parametrize("case, message", [
    ("count_garbled_value.spice", "cannot read cg_s00"),
    ("count_negative_value.spice", "negative"),
    ("count_no_capacitance.spice", "no capacitance"),
    ("count_leading_continuation.spice", "continuation"),
])
def test_count_of_a_bad_netlist_fails(case, message):
    with pytest.raises(ValueError, match=message):
        extract.netlist_capacitance((CASES / case).read_text())



# Model defaults against the extracted instance
INSTANCE = """* probe
.subckt folded_line P1 P2 MID GND
L1 P1 MID P2 GND inductor3 w=2u s=2u d=56u nr_r=2
+ l_s00=1e-10 cg_s00=4e-15
.ends folded_line
"""
LIBRARY = """.param metal_scale=1
.subckt inductor3 la lc lb sub w=2u s=2u d=56u nr_r=2
+ l_s00=1e-10
+ cg_s00=4e-15
R1 la lb {1*metal_scale}
.ends inductor3
"""


def test_same_values_pass():
    assert extract.check_same_values(INSTANCE, LIBRARY) == 6


@pytest.mark.parametrize("instance, library", [
    (INSTANCE.replace("cg_s00=4e-15", "cg_s00=5e-15"), LIBRARY),
    (INSTANCE, LIBRARY.replace("cg_s00=4e-15", "cg_s00=5e-15")),
    (INSTANCE.replace(" cg_s00=4e-15", ""), LIBRARY),
    (INSTANCE, LIBRARY.replace("+ cg_s00=4e-15\n", "")),
])
def test_differing_value_fails_in_both_orders(instance, library):
    with pytest.raises(ValueError, match="cg_s00"):
        extract.check_same_values(instance, library)


def test_missing_instance_or_model_fails():
    with pytest.raises(ValueError, match="0 instances"):
        extract.check_same_values(INSTANCE.replace("inductor3", "inductor2"), LIBRARY)
    with pytest.raises(ValueError, match="0 times"):
        extract.check_same_values(INSTANCE, LIBRARY.replace("inductor3", "inductor2"))
