"""Filter sizing equations against hand values"""

import math

import numpy as np
import pytest

from budrf import equations, sizing, sparams

EXAMPLE = equations.EXAMPLE


# The paper's worked example, by hand: f0 = 1 / (2 pi sqrt(250 pH x 40 fF))
def test_example_zero_at_hand_value():
    hand = 1 / (2 * math.pi * math.sqrt(250e-12 * 40e-15))
    found = equations.zero_frequency(EXAMPLE["l1"], EXAMPLE["l2"], EXAMPLE["c1"])
    print(f"sizing: f0 {found / 1e9:.3f} GHz against {hand / 1e9:.3f} GHz by hand")
    assert hand == pytest.approx(50.33e9, rel=1e-3)
    assert found == pytest.approx(hand, rel=1e-9)


def test_example_poles_and_q():
    f1, f1_spurious = equations.poles(EXAMPLE["l1"], EXAMPLE["l2"], EXAMPLE["c1"], EXAMPLE["c2"], EXAMPLE["c3"])
    w = equations.omega(f1)
    b = equations.slope(w, EXAMPLE["l1"], EXAMPLE["l2"], EXAMPLE["c1"])
    published = equations.external_q_published(w, *(EXAMPLE[name] for name in ("l1", "l2", "c1", "c2", "c3")))
    print(f"sizing: f1 {f1 / 1e9:.2f} GHz, f1' {f1_spurious / 1e9:.2f} GHz, Qex {equations.external_q(b):.2f} by (9), "
          f"{published:.2f} by (11)")
    assert f1 / 1e9 == pytest.approx(23.6, abs=0.05)
    assert f1_spurious / 1e9 == pytest.approx(76.0, abs=0.05)
    assert equations.external_q(b) == pytest.approx(3.1, abs=0.05)
    assert published == pytest.approx(14.6, abs=0.05)


def test_poles_solve_equation_four():
    f1, f1_spurious = equations.poles(EXAMPLE["l1"], EXAMPLE["l2"], EXAMPLE["c1"], EXAMPLE["c2"], EXAMPLE["c3"])
    for frequency in (f1, f1_spurious):
        residual = equations.pole_susceptance(equations.omega(frequency), *(EXAMPLE[name] for name in ("l1", "l2", "c1", "c2", "c3")))
        assert abs(residual) < 1e-9


# Equation (9) against a numerical derivative of the loaded admittance
def test_slope_against_derivative_of_loaded_admittance():
    l1, l2, c1, c3 = 150e-12, 180e-12, 30e-15, 60e-15
    w = equations.omega(28.5e9)
    loaded = equations.numerical_slope(lambda x: x * c3 + equations.half_susceptance(x, l1, l2, c1), w)
    bare = equations.slope(w, l1, l2, c1)
    print(f"sizing: b {bare * 1e3:.4f} mS by (10), loaded derivative less C3 {(loaded - w * c3 / 2) * 1e3:.4f} mS")
    assert loaded - w * c3 / 2 == pytest.approx(bare, rel=1e-6)
    assert equations.external_q(bare) == pytest.approx(2 * bare / equations.Y0)


# The feed bound just inside and just past its edge
def edge_l2(frequency, l1, c1):
    w = equations.omega(frequency)
    needed = 2 * equations.Y0 / w
    return 1 / (w * w * (needed + c1 / (1 - w * w * l1 * c1)))


def test_feed_bound_just_inside_holds():
    l2 = edge_l2(28e9, 125e-12, 40e-15) * (1 - 1e-3)
    available, needed = equations.check_feed(equations.omega(28e9), 125e-12, l2, 40e-15)
    assert available > needed


def test_feed_bound_just_past_stops():
    l2 = edge_l2(28e9, 125e-12, 40e-15) * (1 + 1e-3)
    with pytest.raises(equations.NoSolution, match="needs at least"):
        equations.check_feed(equations.omega(28e9), 125e-12, l2, 40e-15)


def test_example_has_no_solution_at_28_ghz():
    with pytest.raises(equations.NoSolution, match=r"211\.1 fF.*227\.4 fF"):
        equations.check_feed(equations.omega(28e9), EXAMPLE["l1"], EXAMPLE["l2"], EXAMPLE["c1"])


# Joint solve of (4), (13), (14) and (15)
def test_joint_solve_meets_every_equation():
    prototype = equations.Prototype(28e9, 26e9, 31e9)
    f0 = equations.zero_frequency(EXAMPLE["l1"], EXAMPLE["l2"], EXAMPLE["c1"])
    start = equations.joint_solve(prototype, f0, EXAMPLE["c1"], EXAMPLE["l2"])
    w = equations.omega(28e9)
    print(f"sizing: L2 {start.l2 * 1e12:.1f} pH, C2 {start.c2 * 1e15:.1f} fF, C3 {start.c3 * 1e15:.1f} fF")
    assert equations.zero_frequency(start.l1, start.l2, start.c1) == pytest.approx(f0, rel=1e-9)
    assert equations.pole_susceptance(w, start.l1, start.l2, start.c1, start.c2, start.c3) / w == pytest.approx(0, abs=1e-20)
    assert start.c2 * start.c3 == pytest.approx((equations.Y0 / w) ** 2, rel=1e-9)
    assert start.j01 == pytest.approx(math.sqrt(equations.Y0 * start.b * prototype.fbw / 2), rel=1e-9)
    assert start.c2 == pytest.approx(start.j01 / (w * math.sqrt(1 - (start.j01 / equations.Y0) ** 2)), rel=1e-9)


def test_prototype_with_no_solution_stops():
    # A band this wide asks for J01 above Y0 in (13)
    prototype = equations.Prototype(28e9, 1e9, 200e9, g0=1.0, g1=0.01)
    with pytest.raises(equations.NoSolution):
        equations.feed(prototype, EXAMPLE["l1"], EXAMPLE["l2"], EXAMPLE["c1"])


@pytest.mark.parametrize("low, centre, high", [(30e9, 28e9, 31e9), (26e9, 28e9, 26e9), (-1e9, 28e9, 31e9), (28e9, 28e9, 28e9)])
def test_bad_band_stops(low, centre, high):
    with pytest.raises(ValueError, match="band"):
        equations.Prototype(centre, low, high)


def test_lower_zero_needs_inductance():
    with pytest.raises(ValueError, match="Ls above zero"):
        equations.lower_zero_capacitance(20e9, 0.0)
    cs = equations.lower_zero_capacitance(20e9, 50e-12)
    assert equations.lower_zero(50e-12, cs) == pytest.approx(20e9, rel=1e-12)


# The kit's MIM, by hand: 8.11 um square is 99.96 fF at typical
def test_mim_at_hand_value():
    assert equations.mim_capacitance(8.11, 8.11) * 1e15 == pytest.approx(99.96, abs=0.01)
    assert equations.mim_side(99.96e-15) == pytest.approx(8.11, abs=0.005)
    assert equations.corner_capacitance(99.96e-15, 1.1) * 1e15 == pytest.approx(1.1 * 1.5 * 8.11 ** 2 + 0.04 * 4 * 8.11, abs=0.05)


# Half circuit fitted to a strip built from a known one
def test_fit_recovers_half_circuit():
    known = equations.HalfCircuit(l1=120e-12, l2=160e-12, c1=28e-15, r1=1.0, r2=2.0, ca=10e-15, cm=20e-15)
    frequencies = sparams.grid()
    w = 2 * np.pi * frequencies
    admittance = np.zeros((len(frequencies), 3, 3), complex)
    admittance[:, 0, 0] = admittance[:, 1, 1] = known.admittance(w) + 1j * w * known.ca
    admittance[:, 2, 2] = 1j * w * known.cm
    notch = equations.zero_frequency(known.l1, known.l2, known.c1)
    found, error = equations.fit_half_circuit(frequencies, admittance, notch)
    print(f"sizing: fitted {found}, largest error {error:.2e}")
    for name in ("l1", "l2", "c1", "ca", "cm"):
        assert getattr(found, name) == pytest.approx(getattr(known, name), rel=0.01), name


# The lumped three-port of the cascade, against the cascade itself
LUMPED = dict(l1=120e-12, l2=160e-12, c1=28e-15, rl1=1.0, rl2=2.0, ca=8e-15, cm=20e-15, lt=200e-12, ct=40e-15, rt=0.5)


def test_lumped_three_port_against_cascade():
    frequencies = sparams.grid()
    strip = equations.lumped_strip_admittance(LUMPED, 2 * np.pi * frequencies)
    midpoint = {"r_s00": 0.3, "l_s00": 15e-12, "rs1_s00": 1e9, "ls1_s00": 0.0, "rs2_s00": 1e9, "ls2_s00": 0.0}
    nodal = sizing.loaded_network(frequencies, strip, equations.line_impedance(midpoint, frequencies), 80e-15, 35e-15, 320e-15)
    lumped = sparams.Lumped(c2=80e-15, c3=35e-15, cs=320e-15, ls=15e-12, rs=0.3, rc=equations.MIM_RESISTANCE, **LUMPED)
    magnitude, phase = sparams.compare(nodal, sparams.cascade(lumped, frequencies))
    print(f"sizing: lumped three-port against cascade {magnitude:.2e} dB, {phase:.2e} degrees")
    assert magnitude < 1e-6 and phase < 1e-4


def test_lumped_fit_recovers_its_elements():
    frequencies = sparams.grid()
    target = equations.lumped_strip_admittance(LUMPED, 2 * np.pi * frequencies)
    start = {name: value * (1.3 if index % 2 else 0.75) for index, (name, value) in enumerate(LUMPED.items())}
    found, error = equations.fit_lumped_strip(frequencies, target, start, 15e9, 45e9)
    print(f"sizing: lumped fit error {error:.2e}")
    assert error < 1e-6
    for name in ("l1", "l2", "c1", "lt", "ct"):
        assert found[name] == pytest.approx(LUMPED[name], rel=0.01), name


def test_even_term_fit_recovers_its_elements():
    frequencies = sparams.grid()
    target = equations.lumped_strip_admittance(LUMPED | {"cm": 0.0}, 2 * np.pi * frequencies)
    half = equations.HalfCircuit(LUMPED["l1"], LUMPED["l2"], LUMPED["c1"], LUMPED["rl1"], LUMPED["rl2"], LUMPED["ca"],
                                 0.0)
    found = equations.fit_even_term(frequencies, target, half, equations.zero_frequency(half.l1, half.l2, half.c1))
    print(f"sizing: even-mode term {found}")
    assert found["lt_ph"] == pytest.approx(200.0, rel=0.01)
    assert found["ct_ff"] == pytest.approx(40.0, rel=0.01)


def test_dips_takes_local_minima_deep_enough():
    frequencies = np.array([1e9, 2e9, 3e9, 4e9, 5e9, 6e9])
    s21 = 10 ** (-np.array([5.0, 12.0, 6.0, 9.0, 8.0, 30.0]) / 20)
    network = sparams.skrf.Network(frequency=sparams.skrf.Frequency.from_f(frequencies, unit="Hz"),
                                   s=np.stack([np.zeros(6), s21, s21, np.zeros(6)], axis=1).reshape(-1, 2, 2).transpose(0, 2, 1))
    assert equations.dips(network) == [2.0]


def test_line_impedance_adds_each_mutual_term():
    values = {"r_s00": 0.1, "l_s00": 30e-12, "rs1_s00": 1e9, "ls1_s00": 2e-12, "rs2_s00": 1e9, "ls2_s00": 1e-12,
              "r_s01": 0.2, "l_s01": 20e-12, "rs1_s01": 1e9, "ls1_s01": 1e-12, "rs2_s01": 1e9, "ls2_s01": 0.0,
              "rv_s01": 0.05, "k_s00_s01": 0.25}
    impedance = equations.line_impedance(values, np.array([1e9]))[0]
    hand = 30e-12 + 3e-12 + 20e-12 + 1e-12 + 2 * 0.25 * (30e-12 * 20e-12) ** 0.5
    print(f"two pieces: {impedance.imag / (2 * np.pi * 1e9) * 1e12:.4f} pH against {hand * 1e12:.4f} pH, "
          f"{impedance.real:.4f} ohm against 0.35 ohm")
    assert impedance.imag / (2 * np.pi * 1e9) == pytest.approx(hand, rel=1e-6)
    assert impedance.real == pytest.approx(0.35, rel=1e-6)
    with pytest.raises(ValueError):
        equations.line_impedance({"r_s00": 0.1}, np.array([1e9]))
