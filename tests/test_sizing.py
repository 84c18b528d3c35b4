"""Filter sizing against hand values"""

import math
import pathlib

import numpy as np
import pytest

from sample_figures import FIGURES

from budrf import equations, extract, netlist, readings, sizing, sparams

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_missing_geometry_stops(tmp_path):
    design = tmp_path / "filter.toml"
    design.write_text('[capacitors]\n[midpoint]\n')
    with pytest.raises(ValueError, match=r"no \[strip\]"):
        netlist.read_design(design)
    with pytest.raises(FileNotFoundError, match="make size"):
        netlist.read_design(tmp_path / "none.toml")


# Figures and margins
@pytest.mark.parametrize("name, value", [("peak_ghz", 31.001), ("peak_ghz", 25.999), ("insertion_loss_db", 3.501),
                                         ("return_loss_db", 9.999), ("rejection_14ghz_db", 19.999),
                                         ("rejection_56ghz_db", 19.999)])
def test_hold_just_past_each_limit(name, value):
    found = sparams.Figures(**(FIGURES | {name: value}))
    margin, corner, key = sizing.worst_margin({"typical": sparams.Figures(**FIGURES), "cap_wcs_res_wcs": found})
    assert margin < 0 and corner == "cap_wcs_res_wcs" and key[0] == name


@pytest.mark.parametrize("name, value", [("peak_ghz", 30.001), ("insertion_loss_db", 3.201), ("rejection_14ghz_db", 23.499)])
def test_aim_just_past_at_typical(name, value):
    found = sparams.Figures(**(FIGURES | {name: value}))
    margin, corner, key = sizing.worst_margin({"typical": found})
    assert margin < 0 and corner == "typical aim" and key[0] == name
    assert sizing.worst_margin({"cap_wcs_res_wcs": found})[0] > 0


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_worst_margin_picks_the_worse_corner_in_both_orders(order):
    values = {"first": sparams.Figures(**(FIGURES | {"return_loss_db": 10.5})),
              "second": sparams.Figures(**(FIGURES | {"return_loss_db": 10.2}))}
    margin, corner, _ = sizing.worst_margin({name: values[name] for name in order})
    assert corner == "second" and margin == pytest.approx(0.2)


def test_read_figures_fails_on_missing_repeated_or_garbled():
    text = "\n".join(f"{name} = {value}" for name, value in FIGURES.items())
    assert sizing.read_figures(text) == sparams.Figures(**FIGURES)
    with pytest.raises(ValueError, match="printed no return_loss_db"):
        sizing.read_figures(text.replace("return_loss_db", "return_loss"))
    with pytest.raises(ValueError, match="twice"):
        sizing.read_figures(text + "\npeak_ghz = 28.0")
    with pytest.raises(ValueError):
        sizing.read_figures(text.replace("= 12.0", "= 12.0.0"))


# The loaded circuit's nodal analysis against the scikit-rf cascade, on uncoupled halves
def test_nodal_analysis_against_cascade():
    lumped = sparams.Lumped(c2=70e-15, c3=35e-15, c1=28e-15, l1=120e-12, l2=160e-12, ls=14e-12, cs=300e-15,
                            ca=10e-15, cm=20e-15, rl1=1.0, rl2=2.0, rc=equations.MIM_RESISTANCE)
    frequencies = sparams.grid()
    w = 2 * np.pi * frequencies
    half = 1 / (lumped.rl2 + 1j * w * lumped.l2) + 1 / (lumped.rl1 + 1j * w * lumped.l1 + 1 / (1j * w * lumped.c1))

    # A, B and M with a half from A to M and from M to B, the node capacitances at each
    strip = np.zeros((len(frequencies), 3, 3), complex)
    strip[:, 0, 0] = strip[:, 1, 1] = half + 1j * w * lumped.ca
    strip[:, 2, 2] = 2 * half + 1j * w * lumped.cm
    strip[:, 0, 2] = strip[:, 2, 0] = strip[:, 1, 2] = strip[:, 2, 1] = -half
    midpoint = {"r_s00": 0.0, "l_s00": lumped.ls, "rs1_s00": 1e9, "ls1_s00": 0.0, "rs2_s00": 1e9, "ls2_s00": 0.0}
    nodal = sizing.loaded_network(frequencies, strip, equations.line_impedance(midpoint, frequencies), lumped.c2, lumped.c3, lumped.cs)
    magnitude, phase = sparams.compare(nodal, sparams.cascade(lumped, frequencies))
    print(f"sizing: nodal against cascade {magnitude:.2e} dB, {phase:.2e} degrees")
    assert magnitude < 1e-6 and phase < 1e-4


# The committed design
def design():
    return netlist.read_design(ROOT / "designs" / "filter.toml")


def test_design_f0_is_the_drawn_strips_notch(tmp_path):
    committed = design()
    strip = committed["strip"]
    deck = readings.sweep_deck(tmp_path, "Filter strip swept from 1 to 150 GHz, MID open", includes=(),
                               instance=extract.instance_line("XL1", ("P1", "MID", "P2", "0"), strip["sizes"], strip["model"]),
                               params=(f".include {ROOT / 'models' / 'inductors.spice'}",))
    notch, depth = readings.deepest(readings.local_minima(readings.run_sweep(tmp_path, deck)))
    f0 = committed["equations"]["f0_ghz"]
    print(f"sizing: drawn strip's notch {notch:.2f} GHz, {depth:.2f} dB; the sizing's f0 {f0:.2f} GHz")
    assert f0 == pytest.approx(notch, rel=0.02)


def test_solve_reruns_to_the_committed_values(tmp_path):
    committed = design()
    loaded = sizing.design_loaded(committed, tmp_path, sizing.SOLVE_CORNERS)
    solve = committed["solve"]
    start = {name.removesuffix("_ff"): value * 1e-15 for name, value in solve["start"].items()}
    offsets = solve.get("offsets", {})
    values, margin = sizing.solve_loaded(loaded, start, offsets)
    print(f"sizing: rerun {({name: round(value * 1e15, 3) for name, value in values.items()})} fF, margin {margin:.3f}")
    for name, value in values.items():
        assert value * 1e15 == pytest.approx(solve["solved"][f"{name}_ff"], rel=1e-4), name


# Inductance scaling, the design file and the fault patch
def test_scaled_inductance_leaves_coupling_and_resistance():
    model = {"l_s00": 1e-10, "ls1_s00": 2e-12, "ls2_s00": 1e-12, "k_s00_s01": 0.3, "r_s00": 0.1, "c_s00_s01": 5e-15,
             "cg_s00": 2e-15, "rs1_s00": 0.2}
    scaled = sizing.scaled_inductance(model, 0.9)
    assert scaled["l_s00"] == pytest.approx(0.9e-10) and scaled["ls1_s00"] == pytest.approx(1.8e-12)
    assert scaled["ls2_s00"] == pytest.approx(0.9e-12)
    for key in ("k_s00_s01", "r_s00", "c_s00_s01", "cg_s00", "rs1_s00"):
        assert scaled[key] == model[key], key


def test_design_text_reads_back():
    import tomllib
    tables = {"strip": {"reading": "half_turn", "Lc": 172.0, "sizes": {"w": 2.0, "nr_r": 1}, "model": {"l_s00": 5.18432e-11}},
              "solve": {"zeros_ghz": [18.7, 57.9], "history": {"pass1": {"margin": 0.19}}}}
    text = sizing.design_text(tables, ["a comment"])
    assert text.startswith("# Two-zero bandpass filter, written by budrf.sizing")
    assert tomllib.loads(text) == tables


def test_doubled_input_patch_doubles_only_the_input(tmp_path, monkeypatch):
    import shutil
    import subprocess
    patch = (ROOT / "tests" / "faults" / "input_c2_doubled.patch").read_text()
    assert patch.startswith("Deliberate test bug")

    # The committed patch is the one make size writes from the committed design
    monkeypatch.chdir(ROOT)
    assert patch == sizing.doubled_input_patch(pathlib.Path("designs/filter.toml"))
    (tmp_path / "designs").mkdir()
    shutil.copy(ROOT / "designs" / "filter.toml", tmp_path / "designs" / "filter.toml")
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(ROOT / "tests" / "faults" / "input_c2_doubled.patch")],
                   check=True)
    before, after = design()["capacitors"], netlist.read_design(tmp_path / "designs" / "filter.toml")["capacitors"]
    found = equations.mim_capacitance(after["C2_in"]["w_um"], after["C2_in"]["l_um"])
    print(f"sizing: input C2 {before['C2_in']['capacitance_ff']:.2f} fF doubled to {found * 1e15:.2f} fF")
    assert found * 1e15 == pytest.approx(2 * before["C2_in"]["capacitance_ff"], rel=0.005)
    assert after["C2_out"] == before["C2_out"] and after["C3_a"] == before["C3_a"] and after["Cs"] == before["Cs"]


def test_hold_margin_leaves_the_aims_out():
    found = {"typical": sparams.Figures(**(FIGURES | {"insertion_loss_db": 3.3, "return_loss_db": 10.4}))}
    assert sizing.worst_margin(found)[0] == pytest.approx(-0.1)
    assert sizing.hold_margin(found) == pytest.approx(0.2)


# Wiring and returns in the nodal analysis
def uncoupled_strip(frequencies):
    """A three-port of two 150 pH halves from A to M and M to B, with 10 fF at each node."""
    w = 2 * np.pi * frequencies
    half = 1 / (1.0 + 1j * w * 150e-12)
    strip = np.zeros((len(frequencies), 3, 3), complex)
    strip[:, 0, 0] = strip[:, 1, 1] = half + 1j * w * 10e-15
    strip[:, 2, 2] = 2 * half + 1j * w * 10e-15
    strip[:, 0, 2] = strip[:, 2, 0] = strip[:, 1, 2] = strip[:, 2, 1] = -half
    return strip


MIDPOINT = {"r_s00": 0.2, "l_s00": 40e-12, "rs1_s00": 1e9, "ls1_s00": 0.0, "rs2_s00": 1e9, "ls2_s00": 0.0}


@pytest.mark.parametrize("pair", [("S", "GND"), ("GND", "S")])
def test_wiring_at_s_sits_beside_cs(pair):
    frequencies = sparams.grid()
    line = equations.line_impedance(MIDPOINT, frequencies)
    strip = uncoupled_strip(frequencies)
    wired = sizing.loaded_network(frequencies, strip, line, 80e-15, 40e-15, 200e-15, wiring={pair: 7e-15})
    larger = sizing.loaded_network(frequencies, strip, line, 80e-15, 40e-15, 207e-15)
    magnitude, phase = sparams.compare(wired, larger)
    print(f"S to GND against a larger Cs: {magnitude:.2e} dB, {phase:.2e} degrees")
    assert magnitude < 1e-9 and phase < 1e-7


@pytest.mark.parametrize("pairs", [(("A", "GND"), ("B", "GND")), (("GND", "A"), ("GND", "B"))])
def test_wiring_at_a_and_b_acts_as_more_c3(pairs):
    frequencies = sparams.grid()
    line = equations.line_impedance(MIDPOINT, frequencies)
    strip = uncoupled_strip(frequencies)
    wired = sizing.loaded_network(frequencies, strip, line, 80e-15, 40e-15, 200e-15, wiring={pair: 5e-15 for pair in pairs})
    larger = sizing.loaded_network(frequencies, strip, line, 80e-15, 45e-15, 200e-15)
    unwired = sizing.loaded_network(frequencies, strip, line, 80e-15, 40e-15, 200e-15)
    magnitude, phase = sparams.compare(wired, larger)
    moved, _ = sparams.compare(wired, unwired)
    print(f"A and B to GND against a larger C3: {magnitude:.2e} dB, {phase:.2e} degrees; {moved:.3f} dB from none")
    # Only the MIM's 55 mohm, which the wiring lacks, keeps them apart
    assert magnitude < 0.01 and phase < 0.05
    assert moved > 0.1


@pytest.mark.parametrize("pair", [("S", "A"), ("X", "GND"), ("A", "A")])
def test_wiring_off_the_analysis_nodes_is_refused(pair):
    frequencies = sparams.grid()[:3]
    with pytest.raises(ValueError):
        sizing.loaded_network(frequencies, uncoupled_strip(frequencies),
                              equations.line_impedance(MIDPOINT, frequencies), 80e-15, 40e-15, 200e-15,
                              wiring={pair: 1e-15})


# The filter's extraction read back
def test_extracted_filter_reads_back(tmp_path):
    committed = design()
    wiring = {("A", "GND"): 2.5e-15, ("IN", "GND"): 4.25e-15}
    text = extract.filter_netlist_text(committed, committed["strip"]["model"], committed["strip"]["sizes"],
                                       committed["midpoint"]["model"], committed["midpoint"]["sizes"], wiring)
    path = tmp_path / "filter.spice"
    path.write_text(text)
    strip, found = sizing.extracted_filter(path)
    assert strip["sizes"] == pytest.approx(committed["strip"]["sizes"])
    assert strip["model"] == pytest.approx(committed["strip"]["model"], rel=1e-5)
    assert found == pytest.approx(wiring, rel=1e-5)


@pytest.mark.parametrize("change", [("Cw0 A GND 2.5e-15", "Cw0 A GND"), ("Cw0 A GND 2.5e-15", "Cw0 A GND 2.5q"),
                                    ("Cw0 A GND 2.5e-15\n", ""), (" d=472u", " d=four")])
def test_garbled_extracted_filter_is_refused(tmp_path, change):
    committed = design()
    text = extract.filter_netlist_text(committed, committed["strip"]["model"], committed["strip"]["sizes"],
                                       committed["midpoint"]["model"], committed["midpoint"]["sizes"],
                                       {("A", "GND"): 2.5e-15})
    old, new = change
    assert old in text
    path = tmp_path / "filter.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError):
        sizing.extracted_filter(path)


def test_missing_extracted_filter_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError, match="make extract"):
        sizing.extracted_filter(tmp_path / "none.spice")


# The inductance tolerance against the readings
def test_tolerance_low_end_is_the_scale_fitted_to_the_committed_readings():
    text = (ROOT / "doc" / "readings.md").read_text()
    model = {case: readings.deepest(readings.committed_dips(text, "half_turn", case))[0] for case in sizing.MEASURED_DIPS}
    scale = sizing.fitted_scale(model, sizing.MEASURED_DIPS)
    print(f"sizing: the model's dips {model} call for {scale:.4f} times the inductance")
    assert sizing.INDUCTANCE_TOLERANCE[0] == pytest.approx(scale, abs=0.005)


def test_fitted_scale_by_hand():
    # One case 10% low in frequency calls for 1 / 1.1^2 of the inductance; two cases give their geometric mean
    assert sizing.fitted_scale({"a": 50.0}, {"a": 55.0}) == pytest.approx(1 / 1.21)
    both = sizing.fitted_scale({"a": 50.0, "b": 40.0}, {"a": 55.0, "b": 40.0})
    assert both == pytest.approx(math.sqrt(1 / 1.21))
    assert sizing.fitted_scale({"a": 60.0}, {"a": 50.0}) > 1


@pytest.mark.parametrize("model, measured", [({}, {}), ({"a": 50.0}, {"b": 50.0}), ({"a": 0.0}, {"a": 50.0}),
                                             ({"a": 50.0}, {"a": -1.0})])
def test_fitted_scale_refuses_bad_input(model, measured):
    with pytest.raises(ValueError):
        sizing.fitted_scale(model, measured)
