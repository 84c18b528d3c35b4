"""Filter layout, midpoint branch and extraction"""

import copy
import os
import pathlib
import subprocess
import textwrap

import pytest

from closed_forms import grover_bar, grover_filaments

from budrf import extract, inductance, layers
from budrf.blocks.filter import FilterLayout, turned
from budrf.netlist import read_design
from budrf.primitives import new_layout
from budrf.sizing import design_text

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "filter.toml"
KIT_KLAYOUT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


@pytest.fixture(scope="module")
def design():
    return read_design(DESIGN)


@pytest.fixture(scope="module")
def drawing(design):
    return FilterLayout(design)


# Sizes that the kit's deck measures, against the schematic
def test_schematic_carries_the_drawn_sizes(design, drawing):
    print(f"strip {drawing.line.deck_sizes()}, midpoint line {drawing.midpoint_sizes()}")
    assert drawing.line.deck_sizes() == pytest.approx(design["strip"]["sizes"])
    assert drawing.midpoint_sizes() == pytest.approx(design["midpoint"]["sizes"])
    assert drawing.midpoint_sizes()["d"] > 0


def test_midpoint_line_and_cs_lie_in_the_strips_hole(drawing):
    hole = drawing.line.notch
    w = drawing.midpoint_width
    cs = drawing.capacitors["Cs"].plate
    print(f"hole {hole}, Cs plate {cs}, line from {drawing.line_top} to {drawing.line_bottom}")
    assert hole[0] < cs[0] and cs[2] < hole[2] and hole[1] < cs[1]
    assert hole[0] < -w / 2 - 2 and drawing.line_top < hole[3]
    assert hole[2] <= drawing.dimensions.Wc - 2


def test_output_side_is_the_input_side_turned(drawing):
    for first, second in (("C2_in", "C2_out"), ("C3_a", "C3_b")):
        assert drawing.capacitors[second].mim == pytest.approx(turned(drawing.capacitors[first].mim))
    ports = drawing.line.port_rects()
    assert ports["LB"] == pytest.approx(turned(ports["LA"]))


def test_parts_without_mims_draw_on_every_layer(drawing):
    layout = new_layout()
    cell = drawing.draw(layout, ("strip", "shield", "midpoint", "feed", "ground"))
    drawn = {(info.layer, info.datatype) for info in layout.layer_infos() if not cell.shapes(layout.layer(info)).is_empty()}
    print(f"layers drawn: {sorted(drawn)}")
    for layer in (layers.TOPMETAL2, layers.TOPMETAL1, layers.METAL5, layers.METAL1, layers.IND, layers.TOPVIA1, layers.VIA4):
        assert layer in drawn


def test_unknown_part_is_refused(drawing):
    with pytest.raises(AttributeError):
        drawing.draw(new_layout(), ("strip", "lid"))


def test_non_square_mim_is_refused(design):
    changed = copy.deepcopy(design)
    changed["capacitors"]["Cs"]["l_um"] = changed["capacitors"]["Cs"]["w_um"] + 1
    with pytest.raises(ValueError, match="square"):
        FilterLayout(changed)


def test_cs_too_large_for_the_hole_is_refused(design):
    changed = copy.deepcopy(design)
    changed["capacitors"]["Cs"]["w_um"] = changed["capacitors"]["Cs"]["l_um"] = 40.0
    with pytest.raises(ValueError, match="hole"):
        FilterLayout(changed)


# The whole drawing, with the kit's PCells
def draw_in_klayout(tmp_path, design):
    """Draw the filter of a design inside klayout -zz, which loads SG13_dev; its printed area, or its error."""
    design_path = tmp_path / "filter.toml"
    design_path.write_text(design_text(design))
    script = tmp_path / "draw.py"
    script.write_text(textwrap.dedent(f"""
        from budrf.blocks.filter import FilterLayout
        from budrf.netlist import read_design
        from budrf.primitives import new_layout, outline_area_um2
        layout = new_layout()
        cell = FilterLayout(read_design("{design_path}")).draw(layout)
        print(f"area {{outline_area_um2(cell):.1f}}")
    """))
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT), KLAYOUT_PYTHONPATH=str(ROOT), TMPDIR=str(tmp_path))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=300)
    print(result.stdout[-600:], result.stderr[-600:])
    return result


def test_committed_filter_fits(tmp_path, design):
    result = draw_in_klayout(tmp_path, design)
    assert result.returncode == 0
    area = float(result.stdout.split("area ")[1].split()[0])
    assert 10000 < area <= 28400


def test_filter_over_the_area_is_refused(tmp_path, design):
    changed = copy.deepcopy(design)
    changed["capacitors"]["C2_in"]["w_um"] = changed["capacitors"]["C2_in"]["l_um"] = 60.0
    result = draw_in_klayout(tmp_path, changed)
    assert "area " not in result.stdout
    assert "over the limit of 28400 um2" in result.stdout + result.stderr


# Midpoint branch
RETURN = ("return", (0.0, -70.0), (0.0, -30.0), 5.0, "Metal5", 0.0)
LINE = ("line", (0.0, -30.0), (0.0, 0.0), 6.0, "TopMetal2", 0.0)


def low_frequency_inductance(values):
    """The branch's inductance with the skin sections shorted by their resistors, as at low frequency."""
    names = sorted(key[2:] for key in values if key.startswith("l_"))
    total = sum(values[f"l_{name}"] + values[f"ls1_{name}"] + values[f"ls2_{name}"] for name in names)
    for key, factor in values.items():
        if key.startswith("k_"):
            a, b = key[2:].split("_", 1)
            total += 2 * factor * (values[f"l_{a}"] * values[f"l_{b}"]) ** 0.5
    return total


def test_return_adds_its_hand_value():
    alone = extract.branch_parameters(extract.branch_pieces([LINE]))
    both = extract.branch_parameters(extract.branch_pieces([RETURN, LINE]))
    added = low_frequency_inductance(both) - low_frequency_inductance(alone)

    # Hand value: Grover's bar for the return, and twice the mutual of two filaments in line on their centre heights
    metal5, topmetal2 = inductance.LAYERS["Metal5"], inductance.LAYERS["TopMetal2"]
    rise = (topmetal2.bottom + topmetal2.thickness / 2) - (metal5.bottom + metal5.thickness / 2)
    own = grover_bar(40, 5, metal5.thickness)
    mutual = grover_filaments(40, 30, 0, rise)
    print(f"return adds {added * 1e12:.2f} pH: {own * 1e12:.2f} pH of its own and 2 x {mutual * 1e12:.2f} pH mutual by hand")
    assert own == pytest.approx(25e-12, rel=0.05)
    assert added == pytest.approx(own + 2 * mutual, rel=0.03)


def test_drawn_branch_against_the_partial_sum(drawing):
    runs = drawing.branch()
    found = extract.branch_pieces(runs)
    values = extract.branch_parameters(found)
    partial = inductance.loop_inductance([piece.segment for piece in found], [1] * len(found))
    print(f"drawn branch: {low_frequency_inductance(values) * 1e12:.2f} pH in the model, {partial * 1e12:.2f} pH partial sum")
    assert low_frequency_inductance(values) == pytest.approx(partial, rel=0.03)
    assert [run[0] for run in runs] == ["return", "strap", "line"]


def test_falling_run_is_refused():
    with pytest.raises(ValueError, match="rise"):
        extract.branch_pieces([("line", (0.0, 0.0), (0.0, -30.0), 6.0, "TopMetal2", 0.0)])


# Magic's wiring
WIRING = textwrap.dedent("""\
    * SPICE3 file created from filter.ext - technology: ihp-sg13g2
    X0 A IN cap_cmim l=7.35u w=7.35u
    X1 A GND cap_cmim l=5.285u w=5.285u
    X2 S GND cap_cmim l=13.59u w=13.59u
    X3 B GND cap_cmim l=5.285u w=5.285u
    X4 B OUT cap_cmim l=7.35u w=7.35u
    C0 A GND 2.5f
    C1 GND A 0.25f
    C2 IN sub 4.2f
    C3 A IN 1.0f
    C4 S GND 7.4f
""")


def test_wiring_sums_each_pair_in_both_orders():
    capacitors, mims = extract.read_wiring(WIRING)
    wiring = extract.wiring_capacitors(capacitors, ("A", "B", "S", "IN", "OUT"))
    print(wiring)
    assert len(mims) == 5
    assert wiring[("A", "GND")] == pytest.approx(2.75e-15, rel=1e-9, abs=0)
    assert wiring[("IN", "GND")] == pytest.approx(4.2e-15, rel=1e-9, abs=0)
    assert wiring[("A", "IN")] == pytest.approx(1.0e-15, rel=1e-9, abs=0)


def test_wiring_with_a_mim_missing_is_refused():
    with pytest.raises(ValueError, match="4 MIMs"):
        extract.read_wiring(WIRING.replace("X4 B OUT cap_cmim l=7.35u w=7.35u\n", ""))


@pytest.mark.parametrize("line", ["R0 A GND 5", "C9 A GND 2.5q", "M1 A B C D nmos"])
def test_garbled_wiring_is_refused(line):
    with pytest.raises(ValueError):
        extract.read_wiring(WIRING + line + "\n")


def test_wiring_on_a_strange_net_is_refused():
    capacitors, _ = extract.read_wiring(WIRING + "C9 A a_n3_n7# 1f\n")
    with pytest.raises(ValueError, match="a_n3_n7#"):
        extract.wiring_capacitors(capacitors, ("A", "B", "S", "IN", "OUT"))


def test_instance_values_must_name_the_models_parameters():
    library = ".subckt inductor2 la lb sub w=2u s=2u d=68u nr_r=1\n+ l_s00=1e-12\n+ r_s00=0.1\n.ends inductor2\n"
    extract.check_same_keys({"l_s00": 2e-12, "r_s00": 0.2}, library, "inductor2")
    for values in ({"l_s00": 2e-12}, {"l_s00": 2e-12, "r_s00": 0.2, "l_s01": 1e-12}):
        with pytest.raises(ValueError, match="differ in name"):
            extract.check_same_keys(values, library, "inductor2")


# C3 returns
def test_c3_return_against_grover(drawing):
    from budrf.returns import c3_return_inductance

    (_, strap_start, strap_end, strap_width, strap_layer), (_, start, end, width, layer) = drawing.c3_branch()
    strap, back = inductance.LAYERS[strap_layer], inductance.LAYERS[layer]
    strap_length, back_length = strap_end[0] - strap_start[0], end[0] - start[0]
    across = strap_end[1] - start[1]
    rise = (strap.bottom + strap.thickness / 2) - (back.bottom + back.thickness / 2)
    hand = (grover_bar(strap_length, strap_width, strap.thickness) + grover_bar(back_length, width, back.thickness)
            + 2 * grover_filaments(strap_length, back_length, 0, (across ** 2 + rise ** 2) ** 0.5))
    model = c3_return_inductance(drawing)
    print(f"C3 branch: {strap_length:.2f} um of strap and {back_length:.2f} um of return, {model * 1e12:.2f} pH "
          f"against {hand * 1e12:.2f} pH by hand")
    assert strap_length > 0 and back_length > 0
    assert model == pytest.approx(hand, rel=0.05)


# MIMs written again for a planted fault
def test_mims_written_from_another_design(design):
    text = extract.filter_netlist_text(design, design["strip"]["model"], design["strip"]["sizes"],
                                       design["midpoint"]["model"], design["midpoint"]["sizes"], {("A", "GND"): 2e-15})
    changed = copy.deepcopy(design)
    changed["capacitors"]["C2_in"]["w_um"] = changed["capacitors"]["C2_in"]["l_um"] = 10.135
    rewritten = extract.with_mims(text, changed)
    print([line for line in rewritten.splitlines() if line.startswith("XC")])
    assert "XC2_IN A IN cap_cmim w=10.135u l=10.135u" in rewritten.splitlines()
    assert [line for line in rewritten.splitlines() if not line.startswith("XC2_IN")] == \
        [line for line in text.splitlines() if not line.startswith("XC2_IN")]
    with pytest.raises(ValueError, match="XCS"):
        extract.with_mims("\n".join(line for line in text.splitlines() if not line.startswith("XCS")), changed)


# The extracted netlist against the schematic
SIZES = ("w", "l", "s", "d", "nr_r")


def devices(text):
    """Each instance's model, nodes and sizes, by lower-case name without its X."""
    found = {}
    for line in extract._joined(text):
        words = line.replace("'", "").split()
        if words[0][0] not in "Xx":
            continue
        first = next(index for index, word in enumerate(words) if "=" in word)
        sizes = {key: value for key, _, value in (word.partition("=") for word in words[first:]) if key in SIZES}
        found[words[0][1:].lower()] = (words[first - 1], tuple(words[1:first - 1]),
                                       {key: float(value.removesuffix("u")) for key, value in sizes.items()})
    return found


def test_extraction_has_the_schematics_devices_and_sizes():
    extracted = ROOT / "build" / "extract" / "filter.spice"
    assert extracted.is_file(), "no build/extract/filter.spice; run make extract"
    schematic, layout = devices((ROOT / "netlists" / "filter.spice").read_text()), devices(extracted.read_text())
    print(f"schematic {sorted(schematic)}, extraction {sorted(layout)}")
    assert sorted(schematic) == sorted(layout) == ["c2_in", "c2_out", "c3_a", "c3_b", "cs", "l1", "l2"]
    for name, (model, nodes, sizes) in schematic.items():
        assert layout[name][:2] == (model, nodes), name
        assert layout[name][2] == pytest.approx(sizes, rel=1e-9), name
