"""Oxide loss, leads and the extracted instance"""

import pathlib
import re

import pytest

import benchrun
from budrf import extract
from budrf.cells import folded_line_leads
from budrf.primitives.folded_line import TABLE_I, FoldedLine, NestedLine

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "models" / "inductors.spice"
FREQUENCIES = (10e9, 28e9)

# Squares of the Table I strip along its centre line, by hand: outer arm, outer fold, middle arm, inner fold, inner
# arm and half the centre bar, twice
STRIP_SQUARES = 2 * (267 / 8 + 52 / 2 + 260 / 4 + 39 / 2 + 128 / 2 + 17 / 2)


def ground_capacitor_model(folder, tan_delta, section="cap_typ"):
    """One straight piece with 200 fF to ground, driven at both ends so that only its capacitors carry current."""
    found = extract.straight_line(40, 4)
    values = extract.straight_line_parameters(found) | {"cg_s00": 200e-15}
    sizes = {"w": 4, "s": 2, "d": 40, "nr_r": 1}
    model = pathlib.Path(folder) / "piece.spice"
    model.write_text(f".param metal_scale=1\n.param tan_delta={tan_delta:g}\n"
                     + extract.subcircuit(found, values, sizes, name="piece", ports=("la", "lb", "sub")))
    circuit = ["x1 a a 0 piece", "vdrive a 0 dc 0 ac 1"]
    expressions = {"loss_tangent": "real(-i(vdrive)) / imag(-i(vdrive))",
                   "capacitance_ff": "imag(-i(vdrive)) / (2 * pi * {frequency}) * 1e15"}
    values = benchrun.ac_points(folder, "loss", circuit, FREQUENCIES, expressions, [model],
                                ((benchrun.MODELS / "cornerCAP.lib", section),))
    return [(frequency, *values[frequency]) for frequency in FREQUENCIES]


@pytest.mark.parametrize("tan_delta", [0.01, 0.02])
def test_capacitors_carry_the_loss_tangent(tmp_path, tan_delta):
    for frequency, tangent, capacitance in ground_capacitor_model(tmp_path, tan_delta):
        print(f"loss: {capacitance:.2f} fF with tan delta {tangent:.5f} at {frequency / 1e9:g} GHz")
        # Hand value: G = 2 pi f C tan delta beside C, so the ratio is tan delta at every frequency
        assert tangent == pytest.approx(tan_delta, rel=1e-3)
        assert capacitance == pytest.approx(200, rel=1e-3)


def test_library_sets_the_oxide_loss():
    text = LIBRARY.read_text()
    assert re.search(rf"^\.param tan_delta={extract.TAN_DELTA:g}$", text, re.MULTILINE)
    capacitors = re.findall(r"^C\S+ \S+ \S+ \{(\S+)\}$", text, re.MULTILINE)
    losses = re.findall(r"^R\S+_loss \S+ \S+ r=\{1/\(2\*pi\*tan_delta\*(\S+)\*hertz\+1e-12\)\}$", text, re.MULTILINE)
    print(f"loss: {len(capacitors)} capacitors, {len(losses)} loss conductances")
    assert capacitors and losses == capacitors


# Leads of the test cell
def test_leads_join_the_chain_at_both_ends():
    line = FoldedLine(TABLE_I)
    found = extract.pieces(line, leads=folded_line_leads(line))
    by_name = {piece.name: piece for piece in found}
    assert (found[0].name, found[0].first, found[0].second) == ("p1", "la", "la_strip")
    assert (by_name["p2"].first, by_name["p2"].second) == ("lb_strip", "lb")
    assert (by_name["lead"].second, by_name["mid"].first, by_name["mid"].second) == ("lc_stub", "lc_stub", "lc")
    assert [piece.name for piece in found if piece.name.startswith("s")] == \
        [piece.name for piece in extract.pieces(line) if piece.name.startswith("s")]
    # Hand values: 4 um of TopMetal2 from the centre bar's lower edge (y = -1) to the marker's hole, then 10 um to
    # the MID pin, and 10 um leads on TopMetal1 over the 6 um pads
    assert by_name["lead"].length == pytest.approx(4) and by_name["lead"].layer == "TopMetal2"
    assert by_name["mid"].length == pytest.approx(10)
    assert by_name["mid"].start == (0.0, -5) and by_name["mid"].end == (0.0, -15)
    assert by_name["p1"].length == pytest.approx(10) and by_name["p1"].width == pytest.approx(6)
    assert by_name["p2"].width == pytest.approx(6)


def test_via_arrays_match_a_count_by_hand():
    line = FoldedLine(TABLE_I)
    leads = folded_line_leads(line)
    # A 6 by 8 um pad takes 3 by 4 cuts at 1.1 ohm a cut; the lead to LC stays on TopMetal2
    assert leads["P1"].via_resistance == pytest.approx(1.1 / 12)
    assert leads["P2"].via_resistance == pytest.approx(1.1 / 12)
    lead = [piece for piece in extract.pieces(line) if piece.name == "lead"][0]
    assert lead.via_resistance == 0


def test_nested_reading_via_arrays_match_a_count_by_hand():
    line = NestedLine(TABLE_I)
    leads = folded_line_leads(line)
    # A 2 by 8 um pad takes 1 by 4 cuts, a 4 by 4 um pad 2 by 2, at each end of the underpass
    assert leads["P2"].via_resistance == pytest.approx(1.1 / 4)
    underpass = [piece for piece in extract.pieces(line) if piece.name == "lead"][0]
    assert underpass.via_resistance == pytest.approx(2 * 1.1 / 4)
    _, low, _, high = leads["MID"].rect
    assert high - low == pytest.approx(262)


def test_unknown_lead_fails():
    line = FoldedLine(TABLE_I)
    leads = folded_line_leads(line)
    with pytest.raises(ValueError, match="P3"):
        extract.pieces(line, leads={"P3": leads["P1"]})


# The kit's parasitic corner: cornerCAP's cap_cpara of 0.9 and 1.1 moves the capacitance, not the loss tangent
@pytest.mark.parametrize("section, factor", [("cap_bcs", 0.9), ("cap_typ", 1.0), ("cap_wcs", 1.1)])
def test_capacitors_follow_the_parasitic_corner(tmp_path, section, factor):
    for frequency, tangent, capacitance in ground_capacitor_model(tmp_path, 0.01, section):
        print(f"{section} at {frequency / 1e9:g} GHz: {capacitance:.2f} fF, loss tangent {tangent:.5f}")
        assert capacitance == pytest.approx(200 * factor, rel=1e-3)
        assert tangent == pytest.approx(0.01, rel=1e-3)


# Extracted instance in plain ngspice
def test_extracted_netlist_runs_in_plain_ngspice(tmp_path):
    values = extract.subcircuit_defaults(LIBRARY.read_text())
    sizes = FoldedLine().deck_sizes()
    keys = {key: float(value) for key, value in values.items() if key not in sizes}
    cell = tmp_path / "folded_line.spice"
    cell.write_text(extract.folded_line_netlist(keys, sizes))
    assert re.search(r"^XL1 P1 MID P2 GND inductor3 ", cell.read_text(), re.MULTILINE)
    deck = tmp_path / "dc.sp"
    deck.write_text("\n".join([
        "Pin to pin resistance of the extracted cell",
        "xdut p1 p2 mid 0 folded_line",
        "vdrive p1 0 dc 1",
        "vreturn p2 0 dc 0",
        ".control",
        "op",
        "let terminal_ohm = 1 / i(vreturn)",
        "print terminal_ohm",
        ".endc",
        ".end",
        "",
    ]))
    output = benchrun.run_bench(deck, tmp_path, [LIBRARY, cell], benchrun.CAP_TYPICAL)
    match = re.search(r"^terminal_ohm\s*=\s*(\S+)", output, re.MULTILINE)
    assert match, output
    # Hand value: 478 squares of TopMetal2 along the centre line, the two TopMetal1 leads and their via arrays
    hand = STRIP_SQUARES * 0.011 + 2 * (10 / 6) * 0.018 + 2 * 1.1 / 12
    print(f"extracted cell: {float(match[1]):.4f} ohm pin to pin, {hand:.4f} ohm by hand")
    assert float(match[1]) == pytest.approx(hand, rel=0.005)
