"""Filter sizing against hand values"""

import math
import pathlib

import numpy as np
import pytest

from budrf import extract, netlist, readings, sizing, sparams

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXAMPLE = sizing.EXAMPLE


# The paper's worked example, by hand: f0 = 1 / (2 pi sqrt(250 pH x 40 fF))
def test_example_zero_at_hand_value():
    hand = 1 / (2 * math.pi * math.sqrt(250e-12 * 40e-15))
    found = sizing.zero_frequency(EXAMPLE["l1"], EXAMPLE["l2"], EXAMPLE["c1"])
    print(f"sizing: f0 {found / 1e9:.3f} GHz against {hand / 1e9:.3f} GHz by hand")
    assert hand == pytest.approx(50.33e9, rel=1e-3)
    assert found == pytest.approx(hand, rel=1e-9)


def test_example_poles_and_q():
    f1, f1_spurious = sizing.poles(EXAMPLE["l1"], EXAMPLE["l2"], EXAMPLE["c1"], EXAMPLE["c2"], EXAMPLE["c3"])
    w = sizing.omega(f1)
    b = sizing.slope(w, EXAMPLE["l1"], EXAMPLE["l2"], EXAMPLE["c1"])
    published = sizing.external_q_published(w, *(EXAMPLE[name] for name in ("l1", "l2", "c1", "c2", "c3")))
    print(f"sizing: f1 {f1 / 1e9:.2f} GHz, f1' {f1_spurious / 1e9:.2f} GHz, Qex {sizing.external_q(b):.2f} by (9), "
          f"{published:.2f} by (11)")
    assert f1 / 1e9 == pytest.approx(23.6, abs=0.05)
    assert f1_spurious / 1e9 == pytest.approx(76.0, abs=0.05)
    assert sizing.external_q(b) == pytest.approx(3.1, abs=0.05)
    assert published == pytest.approx(14.6, abs=0.05)


def test_poles_solve_equation_four():
    f1, f1_spurious = sizing.poles(EXAMPLE["l1"], EXAMPLE["l2"], EXAMPLE["c1"], EXAMPLE["c2"], EXAMPLE["c3"])
    for frequency in (f1, f1_spurious):
        residual = sizing.pole_susceptance(sizing.omega(frequency), *(EXAMPLE[name] for name in ("l1", "l2", "c1", "c2", "c3")))
        assert abs(residual) < 1e-9


# Equation (9) against a numerical derivative of the loaded admittance
def test_slope_against_derivative_of_loaded_admittance():
    l1, l2, c1, c3 = 150e-12, 180e-12, 30e-15, 60e-15
    w = sizing.omega(28.5e9)
    loaded = sizing.numerical_slope(lambda x: x * c3 + sizing.half_susceptance(x, l1, l2, c1), w)
    bare = sizing.slope(w, l1, l2, c1)
    print(f"sizing: b {bare * 1e3:.4f} mS by (10), loaded derivative less C3 {(loaded - w * c3 / 2) * 1e3:.4f} mS")
    assert loaded - w * c3 / 2 == pytest.approx(bare, rel=1e-6)
    assert sizing.external_q(bare) == pytest.approx(2 * bare / sizing.Y0)


# The feed bound just inside and just past its edge
def edge_l2(frequency, l1, c1):
    w = sizing.omega(frequency)
    needed = 2 * sizing.Y0 / w
    return 1 / (w * w * (needed + c1 / (1 - w * w * l1 * c1)))


def test_feed_bound_just_inside_holds():
    l2 = edge_l2(28e9, 125e-12, 40e-15) * (1 - 1e-3)
    available, needed = sizing.check_feed(sizing.omega(28e9), 125e-12, l2, 40e-15)
    assert available > needed


def test_feed_bound_just_past_stops():
    l2 = edge_l2(28e9, 125e-12, 40e-15) * (1 + 1e-3)
    with pytest.raises(sizing.NoSolution, match="needs at least"):
        sizing.check_feed(sizing.omega(28e9), 125e-12, l2, 40e-15)


def test_example_has_no_solution_at_28_ghz():
    with pytest.raises(sizing.NoSolution, match=r"211\.1 fF.*227\.4 fF"):
        sizing.check_feed(sizing.omega(28e9), EXAMPLE["l1"], EXAMPLE["l2"], EXAMPLE["c1"])


# Joint solve of (4), (13), (14) and (15)
def test_joint_solve_meets_every_equation():
    prototype = sizing.Prototype(28e9, 26e9, 31e9)
    f0 = sizing.zero_frequency(EXAMPLE["l1"], EXAMPLE["l2"], EXAMPLE["c1"])
    start = sizing.joint_solve(prototype, f0, EXAMPLE["c1"], EXAMPLE["l2"])
    w = sizing.omega(28e9)
    print(f"sizing: L2 {start.l2 * 1e12:.1f} pH, C2 {start.c2 * 1e15:.1f} fF, C3 {start.c3 * 1e15:.1f} fF")
    assert sizing.zero_frequency(start.l1, start.l2, start.c1) == pytest.approx(f0, rel=1e-9)
    assert sizing.pole_susceptance(w, start.l1, start.l2, start.c1, start.c2, start.c3) / w == pytest.approx(0, abs=1e-20)
    assert start.c2 * start.c3 == pytest.approx((sizing.Y0 / w) ** 2, rel=1e-9)
    assert start.j01 == pytest.approx(math.sqrt(sizing.Y0 * start.b * prototype.fbw / 2), rel=1e-9)
    assert start.c2 == pytest.approx(start.j01 / (w * math.sqrt(1 - (start.j01 / sizing.Y0) ** 2)), rel=1e-9)


def test_prototype_with_no_solution_stops():
    # A band this wide asks for J01 above Y0 in (13)
    prototype = sizing.Prototype(28e9, 1e9, 200e9, g0=1.0, g1=0.01)
    with pytest.raises(sizing.NoSolution):
        sizing.feed(prototype, EXAMPLE["l1"], EXAMPLE["l2"], EXAMPLE["c1"])


@pytest.mark.parametrize("low, centre, high", [(30e9, 28e9, 31e9), (26e9, 28e9, 26e9), (-1e9, 28e9, 31e9), (28e9, 28e9, 28e9)])
def test_bad_band_stops(low, centre, high):
    with pytest.raises(ValueError, match="band"):
        sizing.Prototype(centre, low, high)


def test_lower_zero_needs_inductance():
    with pytest.raises(ValueError, match="Ls above zero"):
        sizing.lower_zero_capacitance(20e9, 0.0)
    cs = sizing.lower_zero_capacitance(20e9, 50e-12)
    assert sizing.lower_zero(50e-12, cs) == pytest.approx(20e9, rel=1e-12)


def test_missing_geometry_stops(tmp_path):
    design = tmp_path / "filter.toml"
    design.write_text('[capacitors]\n[midpoint]\n')
    with pytest.raises(ValueError, match=r"no \[strip\]"):
        netlist.read_design(design)
    with pytest.raises(FileNotFoundError, match="make size"):
        netlist.read_design(tmp_path / "none.toml")


# The kit's MIM, by hand: 8.11 um square is 99.96 fF at typical
def test_mim_at_hand_value():
    assert sizing.mim_capacitance(8.11, 8.11) * 1e15 == pytest.approx(99.96, abs=0.01)
    assert sizing.mim_side(99.96e-15) == pytest.approx(8.11, abs=0.005)
    assert sizing.corner_capacitance(99.96e-15, 1.1) * 1e15 == pytest.approx(1.1 * 1.5 * 8.11 ** 2 + 0.04 * 4 * 8.11, abs=0.05)


# Half circuit fitted to a strip built from a known one
def test_fit_recovers_half_circuit():
    known = sizing.HalfCircuit(l1=120e-12, l2=160e-12, c1=28e-15, r1=1.0, r2=2.0, ca=10e-15, cm=20e-15)
    frequencies = sparams.grid()
    w = 2 * np.pi * frequencies
    admittance = np.zeros((len(frequencies), 3, 3), complex)
    admittance[:, 0, 0] = admittance[:, 1, 1] = known.admittance(w) + 1j * w * known.ca
    admittance[:, 2, 2] = 1j * w * known.cm
    notch = sizing.zero_frequency(known.l1, known.l2, known.c1)
    found, error = sizing.fit_half_circuit(frequencies, admittance, notch)
    print(f"sizing: fitted {found}, largest error {error:.2e}")
    for name in ("l1", "l2", "c1", "ca", "cm"):
        assert getattr(found, name) == pytest.approx(getattr(known, name), rel=0.01), name


# Figures and margins
FIGURES = dict(peak_ghz=28.5, insertion_loss_db=3.0, return_loss_db=12.0, rejection_14ghz_db=25.0,
               rejection_42ghz_db=10.0, rejection_56ghz_db=22.0)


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
                            ca=10e-15, cm=20e-15, rl1=1.0, rl2=2.0, rc=sizing.MIM_RESISTANCE)
    frequencies = sparams.grid()
    w = 2 * np.pi * frequencies
    half = 1 / (lumped.rl2 + 1j * w * lumped.l2) + 1 / (lumped.rl1 + 1j * w * lumped.l1 + 1 / (1j * w * lumped.c1))

    # A, B and M with a half from A to M and from M to B, the node capacitances at each
    strip = np.zeros((len(frequencies), 3, 3), complex)
    strip[:, 0, 0] = strip[:, 1, 1] = half + 1j * w * lumped.ca
    strip[:, 2, 2] = 2 * half + 1j * w * lumped.cm
    strip[:, 0, 2] = strip[:, 2, 0] = strip[:, 1, 2] = strip[:, 2, 1] = -half
    midpoint = {"r_s00": 0.0, "l_s00": lumped.ls, "rs1_s00": 1e9, "ls1_s00": 0.0, "rs2_s00": 1e9, "ls2_s00": 0.0}
    nodal = sizing.loaded_network(frequencies, strip, sizing.line_impedance(midpoint, frequencies), lumped.c2, lumped.c3, lumped.cs)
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


# The lumped three-port of the cascade, against the cascade itself
LUMPED = dict(l1=120e-12, l2=160e-12, c1=28e-15, rl1=1.0, rl2=2.0, ca=8e-15, cm=20e-15, lt=200e-12, ct=40e-15, rt=0.5)


def test_lumped_three_port_against_cascade():
    frequencies = sparams.grid()
    strip = sizing.lumped_strip_admittance(LUMPED, 2 * np.pi * frequencies)
    midpoint = {"r_s00": 0.3, "l_s00": 15e-12, "rs1_s00": 1e9, "ls1_s00": 0.0, "rs2_s00": 1e9, "ls2_s00": 0.0}
    nodal = sizing.loaded_network(frequencies, strip, sizing.line_impedance(midpoint, frequencies), 80e-15, 35e-15, 320e-15)
    lumped = sparams.Lumped(c2=80e-15, c3=35e-15, cs=320e-15, ls=15e-12, rs=0.3, rc=sizing.MIM_RESISTANCE, **LUMPED)
    magnitude, phase = sparams.compare(nodal, sparams.cascade(lumped, frequencies))
    print(f"sizing: lumped three-port against cascade {magnitude:.2e} dB, {phase:.2e} degrees")
    assert magnitude < 1e-6 and phase < 1e-4


def test_lumped_fit_recovers_its_elements():
    frequencies = sparams.grid()
    target = sizing.lumped_strip_admittance(LUMPED, 2 * np.pi * frequencies)
    start = {name: value * (1.3 if index % 2 else 0.75) for index, (name, value) in enumerate(LUMPED.items())}
    found, error = sizing.fit_lumped_strip(frequencies, target, start, 15e9, 45e9)
    print(f"sizing: lumped fit error {error:.2e}")
    assert error < 1e-6
    for name in ("l1", "l2", "c1", "lt", "ct"):
        assert found[name] == pytest.approx(LUMPED[name], rel=0.01), name


def test_even_term_fit_recovers_its_elements():
    frequencies = sparams.grid()
    target = sizing.lumped_strip_admittance(LUMPED | {"cm": 0.0}, 2 * np.pi * frequencies)
    half = sizing.HalfCircuit(LUMPED["l1"], LUMPED["l2"], LUMPED["c1"], LUMPED["rl1"], LUMPED["rl2"], LUMPED["ca"], 0.0)
    found = sizing.fit_even_term(frequencies, target, half, sizing.zero_frequency(half.l1, half.l2, half.c1))
    print(f"sizing: even-mode term {found}")
    assert found["lt_ph"] == pytest.approx(200.0, rel=0.01)
    assert found["ct_ff"] == pytest.approx(40.0, rel=0.01)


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
    found = sizing.mim_capacitance(after["C2_in"]["w_um"], after["C2_in"]["l_um"])
    print(f"sizing: input C2 {before['C2_in']['capacitance_ff']:.2f} fF doubled to {found * 1e15:.2f} fF")
    assert found * 1e15 == pytest.approx(2 * before["C2_in"]["capacitance_ff"], rel=0.005)
    assert after["C2_out"] == before["C2_out"] and after["C3_a"] == before["C3_a"] and after["Cs"] == before["Cs"]


def test_dips_takes_local_minima_deep_enough():
    frequencies = np.array([1e9, 2e9, 3e9, 4e9, 5e9, 6e9])
    s21 = 10 ** (-np.array([5.0, 12.0, 6.0, 9.0, 8.0, 30.0]) / 20)
    network = sparams.skrf.Network(frequency=sparams.skrf.Frequency.from_f(frequencies, unit="Hz"),
                                   s=np.stack([np.zeros(6), s21, s21, np.zeros(6)], axis=1).reshape(-1, 2, 2).transpose(0, 2, 1))
    assert sizing.dips(network) == [2.0]


def test_study_report_lists_each_missed_hold():
    met = sparams.Figures(**FIGURES)
    missed = sparams.Figures(**(FIGURES | {"return_loss_db": 9.99}))
    results = {0.95: {"figures": {"typical": met, "cap_bcs_res_bcs": missed}, "margin": -0.01, "worst": "",
                      "misses": ["return_loss_db (min) at cap_bcs_res_bcs"]}}
    text = sizing.study_report(results, {"cap_bcs_metal_low": missed, "cap_wcs_metal_low": met})
    print(text)
    assert "| x0.95 | 28.50 to 28.50 GHz |" in text and "9.99 to 12.00 dB" in text
    assert "return_loss_db (min) at cap_bcs_res_bcs |" in text
    assert "| cap_bcs_metal_low | 28.50 GHz | 3.000 dB | 9.990 dB | 25.000 dB | 22.000 dB | return_loss_db (min) |" in text
    assert "| cap_wcs_metal_low | 28.50 GHz | 3.000 dB | 12.000 dB | 25.000 dB | 22.000 dB | none |" in text


def test_reach_reports_the_margin_without_the_reserve_penalty():
    found = {"cap_bcs_metal_low": sparams.Figures(**(FIGURES | {"return_loss_db": 10.1})),
             "cap_wcs_metal_low": sparams.Figures(**(FIGURES | {"rejection_56ghz_db": 20.3}))}
    values = {"C2": 80e-15, "C3": 40e-15, "Cs": 200e-15}
    reach = sizing.reach_summary(found, 0.78, values)
    assert reach["margin"] == pytest.approx(0.1)
    assert reach["worst"] == "return_loss_db (min) at cap_bcs_metal_low"
    swapped = sizing.reach_summary(dict(reversed(list(found.items()))), 0.78, values)
    assert swapped["worst"] == reach["worst"]


@pytest.mark.parametrize("margin, says", [(0.49, "which this strip can't give"), (0.5, "tolerance.")])
def test_study_report_says_whether_the_reserve_is_reached(margin, says):
    met = sparams.Figures(**FIGURES)
    results = {1.0: {"figures": {"typical": met}, "margin": 0.0, "worst": "", "misses": []}}
    best = {"margin": margin, "values": {"C2": 80e-15, "C3": 40e-15, "Cs": 200e-15}}
    text = sizing.study_report(results, best=best)
    assert says in text
    assert ("can't give" in text) == (margin < sizing.RESERVE)


def test_metal_at_temperature_against_hand_values():
    # 1 + 3.53e-3 * 98 and 1 - 3.53e-3 * 67, by hand
    assert sizing.metal_at(1.0, 125.0) == pytest.approx(1.34594, rel=1e-5)
    assert sizing.metal_at(1.0, -40.0) == pytest.approx(0.76349, rel=1e-5)
    assert sizing.metal_at(sizing.METAL_HIGH, 27.0) == sizing.METAL_HIGH
    hot = {corner.name: corner.metal for corner in sizing.TEMPERATURE_CROSSINGS}
    assert hot["cap_typ_metal_high_125C"] > hot["cap_typ_metal_high_-40C"]


def test_study_report_gives_the_temperature_crossings():
    met = sparams.Figures(**FIGURES)
    missed = sparams.Figures(**(FIGURES | {"insertion_loss_db": 3.6}))
    results = {1.0: {"figures": {"typical": met}, "margin": 0.0, "worst": "", "misses": []}}
    text = sizing.study_report(results, temperatures={"cap_typ_metal_high_125C": missed, "cap_typ_metal_low_-40C": met})
    assert "## Temperature crossings" in text
    assert "| cap_typ_metal_high_125C | 28.50 GHz | 3.600 dB | 12.000 dB | 25.000 dB | 22.000 dB | insertion_loss_db (max) |" in text
    assert "| cap_typ_metal_low_-40C | 28.50 GHz | 3.000 dB |" in text and text.count("22.000 dB | none |") == 1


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
    line = sizing.line_impedance(MIDPOINT, frequencies)
    strip = uncoupled_strip(frequencies)
    wired = sizing.loaded_network(frequencies, strip, line, 80e-15, 40e-15, 200e-15, wiring={pair: 7e-15})
    larger = sizing.loaded_network(frequencies, strip, line, 80e-15, 40e-15, 207e-15)
    magnitude, phase = sparams.compare(wired, larger)
    print(f"S to GND against a larger Cs: {magnitude:.2e} dB, {phase:.2e} degrees")
    assert magnitude < 1e-9 and phase < 1e-7


@pytest.mark.parametrize("pairs", [(("A", "GND"), ("B", "GND")), (("GND", "A"), ("GND", "B"))])
def test_wiring_at_a_and_b_acts_as_more_c3(pairs):
    frequencies = sparams.grid()
    line = sizing.line_impedance(MIDPOINT, frequencies)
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
        sizing.loaded_network(frequencies, uncoupled_strip(frequencies), sizing.line_impedance(MIDPOINT, frequencies),
                              80e-15, 40e-15, 200e-15, wiring={pair: 1e-15})


def test_line_impedance_adds_each_mutual_term():
    values = {"r_s00": 0.1, "l_s00": 30e-12, "rs1_s00": 1e9, "ls1_s00": 2e-12, "rs2_s00": 1e9, "ls2_s00": 1e-12,
              "r_s01": 0.2, "l_s01": 20e-12, "rs1_s01": 1e9, "ls1_s01": 1e-12, "rs2_s01": 1e9, "ls2_s01": 0.0,
              "rv_s01": 0.05, "k_s00_s01": 0.25}
    impedance = sizing.line_impedance(values, np.array([1e9]))[0]
    hand = 30e-12 + 3e-12 + 20e-12 + 1e-12 + 2 * 0.25 * (30e-12 * 20e-12) ** 0.5
    print(f"two pieces: {impedance.imag / (2 * np.pi * 1e9) * 1e12:.4f} pH against {hand * 1e12:.4f} pH, "
          f"{impedance.real:.4f} ohm against 0.35 ohm")
    assert impedance.imag / (2 * np.pi * 1e9) == pytest.approx(hand, rel=1e-6)
    assert impedance.real == pytest.approx(0.35, rel=1e-6)
    with pytest.raises(ValueError):
        sizing.line_impedance({"r_s00": 0.1}, np.array([1e9]))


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
