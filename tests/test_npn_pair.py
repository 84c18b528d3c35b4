"""Matched npn13G2 pair"""

import math
import pathlib
import re
import tomllib

import klayout.db as db
import pytest

import benchrun

from budrf.primitives.npn_pair import NpnPair, schematic_netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GDS = ROOT / "build" / "gds" / "npn_pair.gds"
OFFSET = ROOT / "benches" / "npn_offset.sp"
FT = ROOT / "benches" / "npn_ft.sp"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


def thermal_voltage(celsius=27.0):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def run(deck, case, folder):
    return benchrun.run_bench(deck, folder, [CASES / case])


# Schematic
def test_schematic_has_the_pair_and_two_shorted_dummies():
    lines = schematic_netlist().splitlines()
    devices = [line for line in lines if line.startswith("X")]
    print("\n".join(devices))
    assert devices == [
        "XQ1 C1 B1 E GND npn13G2 Nx=1",
        "XQ2 C2 B2 E GND npn13G2 Nx=1",
        "XD1 GND GND GND GND npn13G2 Nx=1",
        "XD2 GND GND GND GND npn13G2 Nx=1",
    ]
    assert lines[1] == ".subckt npn_pair C1 C2 B1 B2 E GND"


def test_only_one_emitter_stripe():
    with pytest.raises(ValueError):
        NpnPair(emitter_count=2)


# Drawn row, read back from the built GDS
def drawn():
    assert GDS.is_file(), f"no {GDS}: run make gds first"
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cells()
    assert len(top) == 1, f"{GDS} has {len(top)} top cells"
    return layout, top[0]


def test_devices_are_mirrored_about_the_axis():
    layout, top = drawn()
    placed = sorted((instance.dcplx_trans.disp.x, instance.dcplx_trans.is_mirror(), instance.cell.name)
                    for instance in top.each_inst())
    print(placed)
    assert len(placed) == 4
    positions = [x for x, _, _ in placed]
    assert positions == pytest.approx([-positions[3], -positions[2], positions[2], positions[3]])
    assert [mirror for _, mirror, _ in placed] == [False, False, True, True]
    assert len({name for _, _, name in placed}) == 1


def test_pins_are_symmetric():
    layout, top = drawn()
    centres = {}
    for layer in ((10, 25), (8, 25)):
        for shape in top.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                centres[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    print(centres)
    assert set(centres) == {"C1", "C2", "B1", "B2", "E", "GND"}
    for left, right in (("C1", "C2"), ("B1", "B2")):
        assert centres[left][0] == pytest.approx(-centres[right][0])
        assert centres[left][1] == pytest.approx(centres[right][1])
        assert centres[left][0] < 0
    assert centres["E"][0] == pytest.approx(0)
    assert centres["C1"][1] > 0 > centres["B1"][1]


# Offset bench on ideal devices, in both orders
@pytest.mark.parametrize("case, sign", [("npn_pair_ideal_q2_larger.spice", 1), ("npn_pair_ideal_q1_larger.spice", -1)])
def test_offset_bench_gives_the_hand_value(tmp_path, case, sign):
    hand = sign * thermal_voltage() * math.log(1.1) * 1000
    measured = benchrun.read_figure(run(OFFSET, case, tmp_path), "offset_mv")
    print(f"{case}: bench {measured:.4f} mV, hand {hand:.4f} mV")
    assert measured == pytest.approx(hand, rel=0.01)


def test_transit_frequency_bench_gives_the_hand_value(tmp_path):
    hand = 1 / (2 * math.pi * 1e-12) / 1e9
    output = run(FT, "npn_pair_ideal_tf.spice", tmp_path)
    measured = benchrun.read_figure(output, "ft_ghz")
    current = benchrun.read_figure(output, "ic_ma")
    print(f"bench {measured:.2f} GHz at {current:.4f} mA, hand {hand:.2f} GHz")
    assert measured == pytest.approx(hand, rel=0.01)
    assert current == pytest.approx(1.0, rel=0.001)


# Output that must not pass
@pytest.mark.parametrize("text", ["", "offset_mv = \n", "offset_mv = nan\n", "offset_mv = 1\noffset_mv = 2\n",
                                  "offset_mv = 1.2e-3+j4\n"])
def test_bad_output_is_refused(text):
    with pytest.raises(ValueError):
        benchrun.read_figure(text, "offset_mv")


# The offset rows' sigma, from a second simulation of the kit's device at two emitter areas
def area_device(folder):
    """The kit's npn13G2 from its mismatch library, with the random area factor made a parameter."""
    text = (benchrun.MODELS / "sg13g2_hbt_mod_mismatch.lib").read_text(encoding="latin-1")
    match = re.search(r"^\.subckt npn13G2 c b e bn\s*$(.*?)^\.ends npn13G2\s*$", text, re.MULTILINE | re.DOTALL)
    assert match, "no npn13G2 subcircuit in the kit's mismatch library"
    body = match.group(1)
    card = re.search(r"^\.param qarea='agauss\(1, ([\d.]+), \(mm_ok != 1 \? 0 : 1\)\)'\s*$", body, re.MULTILINE)
    assert card, "the kit's npn13G2 has no agauss on qarea in the form expected"
    body = body.replace(card.group(0), "")
    path = pathlib.Path(folder) / "npn_area.lib"
    path.write_text(f".subckt npn_area c b e bn qarea=1\n{body}.ends npn_area\n")
    return path, float(card.group(1))


def test_offset_rows_follow_the_kit_card(tmp_path):
    device, sigma_area = area_device(tmp_path)
    circuit = tmp_path / "area.sp"
    circuit.write_text("\n".join([
        "VBE of two emitter areas at 1 mA",
        "xnominal a a 0 0 npn_area qarea=1",
        "xlarge b b 0 0 npn_area qarea=1.1",
        "inominal 0 a dc 1m",
        "ilarge 0 b dc 1m",
        ".control",
        "op",
        "let step_mv = (v(a) - v(b)) * 1000",
        "print step_mv",
        ".endc",
        ".end",
        "",
    ]))
    output = benchrun.run_bench(circuit, tmp_path, [device], [(benchrun.MODELS / "cornerHBT.lib", "hbt_typ")])
    step = benchrun.read_figure(output, "step_mv")
    sigma = math.sqrt(2) * sigma_area * step / math.log(1.1)
    low_current = thermal_voltage() * math.log(1.1) * 1000
    print(f"10% more area lowers VBE by {step:.3f} mV at 1 mA ({low_current:.3f} mV at low current); "
          f"offset sigma {sigma:.3f} mV")
    assert step > 1.5 * low_current

    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]}
    spread = rows["npn_offset_sigma"]
    bound = rows["npn_offset"]
    print(f"rows: sigma {spread['min']} to {spread['max']} mV, every sample within {bound['max']} mV")
    assert spread["min"] == pytest.approx(sigma / 2, rel=0.02)
    assert spread["max"] == pytest.approx(2 * sigma, rel=0.02)
    assert bound["max"] == pytest.approx(4 * sigma, rel=0.02)
    assert bound["min"] == -bound["max"]
