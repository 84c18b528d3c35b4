"""Filter sizing equations"""

import dataclasses
import math

import numpy as np
from scipy import optimize

from . import sparams

Y0 = 1 / 50

# The kit's cmim: 1.5 fF/um2 scaled by its cornerCAP, 40 aF/um of edge left alone, 55 mohm in series
MIM_AREA = 1.5e-15
MIM_EDGE = 40e-18
MIM_RESISTANCE = 0.055
MIM_GRID = 0.005
MIM_MIN_SIDE = 1.14


class NoSolution(ValueError):
    """The equations have no solution for the inputs given."""


def omega(frequency):
    return 2 * math.pi * frequency


# Equations (1) and (2): the resonator
def half_susceptance(w, l1, l2, c1):
    """Im of equation (1), the half circuit's admittance: L2 beside L1 in series with C1."""
    return -1 / (w * l2) + w * c1 / (1 - w * w * l1 * c1)


def zero_frequency(l1, l2, c1):
    """Equation (2): the half circuit opens, and the filter has its upper zero."""
    return 1 / (2 * math.pi * math.sqrt((l1 + l2) * c1))


# Equations (4) to (8): the passband pole
def pole_susceptance(w, l1, l2, c1, c2, c3):
    """Im of the left side of equation (4), zero at the poles."""
    return w * (c2 + c3) + half_susceptance(w, l1, l2, c1)


def poles(l1, l2, c1, c2, c3):
    """Equations (5) to (8): the passband pole f1 and the spurious pole f1'."""
    s = c1 * l1 + (c1 + c2 + c3) * l2
    t = l1 * l2 * c1 * (c2 + c3)
    root = s * s - 4 * t
    if root < 0:
        raise NoSolution(f"(5) and (6) have no real pole: s^2 - 4t = {root:.3g}")
    return (math.sqrt((s - math.sqrt(root)) / (2 * t)) / (2 * math.pi),
            math.sqrt((s + math.sqrt(root)) / (2 * t)) / (2 * math.pi))


# Equations (9) to (15): external coupling
def slope(w, l1, l2, c1):
    """Equation (10) on the bare resonator of (1): w/2 times the derivative of its susceptance."""
    x = w * w * l1 * c1
    return w / 2 * (1 / (w * w * l2) + c1 * (1 + x) / (1 - x) ** 2)


def numerical_slope(susceptance, w, step=1e-4):
    """Equation (10) by a central difference of any susceptance function of w."""
    return w / 2 * (susceptance(w * (1 + step)) - susceptance(w * (1 - step))) / (2 * w * step)


def external_q(b, y0=Y0):
    """Equation (9)."""
    return 2 * b / y0


def external_q_published(w, l1, l2, c1, c2, c3, y0=Y0):
    """Equation (11) exactly as printed; its last term is in F ohm, so it is shown and never used."""
    x = w * w * l1 * c1
    feed = (2 * w * c2 ** 2 / y0 ** 2) / (1 + (w * c2 / y0) ** 2) ** 2
    return w / (2 * y0) * (c3 + 1 / (w * w * l2) + c1 * (1 + x) / (1 - x) ** 2 + feed)


def prototype_q(g0, g1, fbw):
    """Equation (12)."""
    return math.sqrt(g0 * g1) / fbw


def inverter(b, fbw, g0, g1, y0=Y0):
    """Equation (15)."""
    return math.sqrt(y0 * b * fbw / (g0 * g1))


def series_feed(j, w, y0=Y0):
    """Equation (13): C2."""
    if j >= y0:
        raise NoSolution(f"(13) needs J01 below Y0, and (15) gives {j * 1e3:.3g} mS against {y0 * 1e3:.3g} mS")
    return j / (w * math.sqrt(1 - (j / y0) ** 2))


def shunt_feed(c2, w, y0=Y0):
    """Equation (14): C3."""
    return c2 / (w * c2 / y0) ** 2


def feed_bound(w, l1, l2, c1, y0=Y0):
    """What (4) leaves for C2 + C3 at w, and the least that (14) allows, 2 Y0 / w."""
    return -half_susceptance(w, l1, l2, c1) / w, 2 * y0 / w


def check_feed(w, l1, l2, c1, y0=Y0):
    """Stop where (4) and (14) can't both hold at w with these L1, L2 and C1."""
    available, needed = feed_bound(w, l1, l2, c1, y0)
    if available < needed:
        raise NoSolution(f"at {w / (2 * math.pi) / 1e9:.2f} GHz (4) leaves C2 + C3 = {available * 1e15:.1f} fF, "
                         f"and (14) needs at least 2 Y0 / w = {needed * 1e15:.1f} fF")
    return available, needed


# Equations (16) and (17): the lower zero
def lower_zero(ls, cs):
    """Equation (17)."""
    return 1 / (2 * math.pi * math.sqrt(ls * cs))


def lower_zero_capacitance(f2, ls):
    """Cs from equation (17) for a lower zero at f2 with the drawn Ls."""
    if not (f2 > 0 and ls > 0):
        raise ValueError(f"(17) needs f2 and Ls above zero, not {f2} and {ls}")
    return 1 / (omega(f2) ** 2 * ls)


# Joint solve
@dataclasses.dataclass(frozen=True)
class Prototype:
    """The wanted passband and the lumped prototype: centre f1, band edges, g0 and g1."""

    centre: float
    low: float
    high: float
    g0: float = 1.0
    g1: float = 2.0

    def __post_init__(self):
        if not (0 < self.low < self.centre < self.high):
            raise ValueError(f"the band {self.low / 1e9:g} to {self.high / 1e9:g} GHz must be above zero and hold "
                             f"the centre {self.centre / 1e9:g} GHz")
        if not (self.g0 > 0 and self.g1 > 0):
            raise ValueError(f"g0 and g1 must be above zero, not {self.g0} and {self.g1}")

    @property
    def fbw(self):
        return (self.high - self.low) / self.centre


@dataclasses.dataclass(frozen=True)
class Start:
    """The equations' starting point: the half circuit and the feed."""

    l1: float
    l2: float
    c1: float
    c2: float
    c3: float
    b: float
    j01: float


def feed(prototype, l1, l2, c1, y0=Y0):
    """(10), (15), (13) and (14) at the centre for given L1, L2 and C1: b, J01, C2 and C3."""
    w = omega(prototype.centre)
    b = slope(w, l1, l2, c1)
    j = inverter(b, prototype.fbw, prototype.g0, prototype.g1, y0)
    c2 = series_feed(j, w, y0)
    return b, j, c2, shunt_feed(c2, w, y0)


def joint_solve(prototype, f0, c1, l2_near, y0=Y0, count=400):
    """Solve (4), (13), (14) and (15) together for L2, C2 and C3, with L1 + L2 fixed by (2) at f0 and C1.

    Of several roots the one nearest l2_near (the drawn L2) is taken. Where (4) and (14) meet nowhere, the
    error gives the feed bound at the drawn L2.
    """
    w = omega(prototype.centre)
    total = 1 / (omega(f0) ** 2 * c1)

    def residual(l2):
        try:
            _, _, c2, c3 = feed(prototype, total - l2, l2, c1, y0)
        except NoSolution:
            return math.nan
        return pole_susceptance(w, total - l2, l2, c1, c2, c3) / w

    grid = np.linspace(total * 1e-3, total * (1 - 1e-3), count)
    values = [residual(l2) for l2 in grid]
    roots = []
    for (a, fa), (b, fb) in zip(zip(grid, values), zip(grid[1:], values[1:])):
        if math.isfinite(fa) and math.isfinite(fb) and fa * fb < 0:
            roots.append(optimize.brentq(residual, a, b, xtol=total * 1e-9))
    if not roots:
        l2 = min(max(l2_near, grid[0]), grid[-1])
        check_feed(w, total - l2, l2, c1, y0)
        raise NoSolution(f"(4), (13), (14) and (15) meet at no L2 from 0 to L1 + L2 = {total * 1e12:.1f} pH")
    l2 = min(roots, key=lambda root: abs(root - l2_near))
    b, j, c2, c3 = feed(prototype, total - l2, l2, c1, y0)
    return Start(total - l2, l2, c1, c2, c3, b, j)


# Add up a line's pieces
def line_impedance(values, frequencies, metal_scale=1.0):
    """The impedance of an inductor2 with its pieces in series: each piece's R and L with two parallel R-L skin
    sections and its via resistance, and the mutual inductance of every coupled pair."""
    w = 2 * np.pi * frequencies
    names = sorted(key[2:] for key in values if key.startswith("l_"))
    if not names:
        raise ValueError("the line's model holds no piece")
    impedance = np.zeros(len(frequencies), complex)
    for name in names:
        impedance = impedance + values[f"r_{name}"] * metal_scale + values.get(f"rv_{name}", 0.0) + 1j * w * values[f"l_{name}"]
        for section in (1, 2):
            r, l = values[f"rs{section}_{name}"] * metal_scale, values[f"ls{section}_{name}"]
            impedance = impedance + r * 1j * w * l / (r + 1j * w * l)
    for key, factor in values.items():
        if key.startswith("k_"):
            first, second = key[2:].split("_", 1)
            impedance = impedance + 2j * w * factor * np.sqrt(values[f"l_{first}"] * values[f"l_{second}"])
    return impedance


def inductance_at(values, frequency):
    return float(line_impedance(values, np.array([frequency]))[0].imag / omega(frequency))


# The paper's half circuit fitted to the drawn strip
@dataclasses.dataclass(frozen=True)
class HalfCircuit:
    """Equation (1) with losses, fitted to the drawn strip: L2 and R2 beside L1, R1 and C1, and the node capacitances."""

    l1: float
    l2: float
    c1: float
    r1: float
    r2: float
    ca: float
    cm: float

    def admittance(self, w):
        return 1 / (self.r2 + 1j * w * self.l2) + 1 / (self.r1 + 1j * w * self.l1 + 1 / (1j * w * self.c1))


def fit_half_circuit(frequencies, admittance, notch):
    """Fit (1) and a node capacitance to the drawn strip with M grounded and A and B in antiphase, from 5 GHz to
    0.9 times its notch; the fit's largest error relative to |Y| comes with it."""
    w = 2 * np.pi * frequencies
    keep = (frequencies >= 5e9) & (frequencies <= 0.9 * notch)
    odd = admittance[:, 0, 0] - admittance[:, 0, 1]
    if keep.sum() < 10:
        raise ValueError(f"too few points from 5 GHz to 0.9 times the notch at {notch / 1e9:g} GHz to fit (1)")

    # Scan the series resonance of L1 and C1; CA, 1/L2 and C1 then enter the susceptance linearly
    best = None
    for series in np.linspace(1.01, 4.0, 600) * omega(notch):
        basis = np.stack([w, -1 / w, w / (1 - (w / series) ** 2)], axis=1)[keep]
        coefficients, error = optimize.nnls(basis, odd[keep].imag)
        if coefficients[1] > 0 and coefficients[2] > 0 and (best is None or error < best[0]):
            best = (error, series, coefficients)
    if best is None:
        raise ValueError("no series resonance above the notch gives (1) positive elements")
    _, series, (ca, inverse_l2, c1) = best
    l2, l1 = 1 / inverse_l2, 1 / (series ** 2 * c1)

    # Add the losses, and polish every element on the complex admittance
    def residual(x):
        half = HalfCircuit(*np.exp(x), 0.0)
        error = (half.admittance(w[keep]) + 1j * w[keep] * half.ca - odd[keep]) / np.abs(odd[keep])
        return np.concatenate([error.real, error.imag])

    start = np.log([l1, l2, c1, 1.0, 1.0, max(ca, 1e-16)])
    result = optimize.least_squares(residual, start, method="trf", x_scale=1.0, max_nfev=5000)
    l1, l2, c1, r1, r2, ca = (float(value) for value in np.exp(result.x))
    mid = admittance[:, 2, :].sum(axis=1)
    cm = float(np.mean(mid[keep].imag / w[keep]))
    return HalfCircuit(l1, l2, c1, r1, r2, ca, cm), float(np.max(np.abs(result.fun)))


def fit_even_term(frequencies, admittance, half, notch):
    """The impedance that the coupling of the two halves adds at M in the even mode, fitted as RT and LT beside CT.

    With M grounded and A and B driven together, the half circuit of (1) alone would give the odd mode's
    admittance again; the interleaved halves of the drawn strip couple, so the even mode sees Z_s + 2 Z_t.
    """
    w = 2 * np.pi * frequencies
    keep = (frequencies >= 5e9) & (frequencies <= 0.8 * notch)
    even = admittance[:, 0, 0] + admittance[:, 0, 1]
    term = (1 / (even[keep] - 1j * w[keep] * half.ca) - 1 / half.admittance(w[keep])) / 2
    low = int(np.argmin(np.abs(frequencies[keep] - 10e9)))
    lt = abs(term[low].imag / w[keep][low])
    resonance = w[keep][int(np.argmax(np.abs(term)))]

    def model(x):
        rt, lt, ct = np.exp(x)
        return 1 / (1 / (rt + 1j * w[keep] * lt) + 1j * w[keep] * ct)

    def residual(x):
        error = (model(x) - term) / np.abs(term)
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, np.log([1.0, lt, 1 / (resonance ** 2 * lt)]), method="trf", max_nfev=5000)
    rt, lt, ct = (float(value) for value in np.exp(result.x))
    return {"lt_ph": lt * 1e12, "ct_ff": ct * 1e15, "rt_ohm": rt, "even_fit_error": float(np.max(np.abs(result.fun)))}


# Fit the lumped strip
LUMPED_BAND = (15e9, 45e9)
LUMPED_STRIP = ("l1", "l2", "c1", "rl1", "rl2", "ca", "cm", "lt", "ct", "rt")


def lumped_strip_admittance(values, w):
    """The three-port (A, B, M) of the paper's two halves meeting at an inner node N, with CA at A and B, CM at N
    and the even-mode term from N to M."""
    half = 1 / (values["rl2"] + 1j * w * values["l2"]) + 1 / (values["rl1"] + 1j * w * values["l1"] + 1 / (1j * w * values["c1"]))
    term = 1 / (values["rt"] + 1j * w * values["lt"]) + 1j * w * values["ct"]
    count = len(w)
    matrix = np.zeros((count, 4, 4), complex)
    for first, second, admittance in ((0, 3, half), (1, 3, half), (3, 2, term)):
        matrix[:, first, first] += admittance
        matrix[:, second, second] += admittance
        matrix[:, first, second] -= admittance
        matrix[:, second, first] -= admittance
    matrix[:, 0, 0] += 1j * w * values["ca"]
    matrix[:, 1, 1] += 1j * w * values["ca"]
    matrix[:, 3, 3] += 1j * w * values["cm"]
    return matrix[:, :3, :3] - matrix[:, :3, 3:] @ np.linalg.solve(matrix[:, 3:, 3:], matrix[:, 3:, :3])


def fit_lumped_strip(frequencies, admittance, start, low=10e9, high=40e9):
    """Polish every lumped element on the whole three-port from low to high, each entry against its own size."""
    w = 2 * np.pi * frequencies
    keep = (frequencies >= low) & (frequencies <= high)
    target = admittance[keep]
    entries = [(0, 0), (0, 1), (2, 2)]

    def residual(x):
        found = lumped_strip_admittance(dict(zip(LUMPED_STRIP, np.exp(x))), w[keep])
        errors = [(found[:, i, j] - target[:, i, j]) / np.abs(target[:, i, j]) for i, j in entries]
        return np.concatenate([np.concatenate([error.real, error.imag]) for error in errors])

    x0 = np.log([max(start[name], 1e-18) for name in LUMPED_STRIP])
    result = optimize.least_squares(residual, x0, method="trf", max_nfev=20000, bounds=(x0 - 2.3, x0 + 2.3))
    return dict(zip(LUMPED_STRIP, (float(value) for value in np.exp(result.x)))), float(np.max(np.abs(result.fun)))


# Size the MIMs
def mim_capacitance(w_um, l_um, cap=1.0):
    """The kit's cap_cmim at a cornerCAP factor, in F."""
    return MIM_AREA * cap * w_um * l_um + MIM_EDGE * 2 * (w_um + l_um)


def square_side(capacitance):
    """The side of a square MIM of this capacitance at typical, off the grid."""
    if not capacitance > 0:
        raise ValueError(f"a MIM needs a capacitance above zero, not {capacitance}")
    edge = 4 * MIM_EDGE
    return (-edge + math.sqrt(edge * edge + 4 * MIM_AREA * capacitance)) / (2 * MIM_AREA)


def mim_side(capacitance):
    """The side of a square MIM of this capacitance at typical, on the kit's grid."""
    return max(MIM_MIN_SIDE, round(square_side(capacitance) / MIM_GRID) * MIM_GRID)


def corner_capacitance(capacitance, cap):
    """A MIM sized for this capacitance at typical, at a cornerCAP factor."""
    side = square_side(capacitance)
    return mim_capacitance(side, side, cap)


# Set the filter's targets
PROTOTYPE = Prototype(centre=28.5e9, low=26e9, high=31e9)
LOWER_ZERO = 20e9


# Start on the drawn strip
def equations(strip, loaded, prototype=PROTOTYPE, lower=LOWER_ZERO):
    """The paper's equations on the drawn strip: the fitted half circuit, (2) beside the modelled notch, the joint
    solve of (4), (13), (14) and (15), and Cs from (17)."""
    f0 = strip["notch_ghz"] * 1e9
    half, error = fit_half_circuit(loaded.frequencies, loaded.strip[(1.0, 1.0, 1.0)], f0)
    ls = inductance_at(loaded.midpoint, lower)
    even = fit_even_term(loaded.frequencies, loaded.strip[(1.0, 1.0, 1.0)], half, f0)

    # Polish the lumped strip on the whole three-port around the passband, for the cascade
    start = {"l1": half.l1, "l2": half.l2, "c1": half.c1, "rl1": half.r1, "rl2": half.r2, "ca": max(half.ca, 1e-15),
             "cm": half.cm, "lt": even["lt_ph"] * 1e-12, "ct": even["ct_ff"] * 1e-15, "rt": even["rt_ohm"]}
    lumped, lumped_error = fit_lumped_strip(loaded.frequencies, loaded.strip[(1.0, 1.0, 1.0)], start, LUMPED_BAND[0], LUMPED_BAND[1])
    result = {"f0_ghz": f0 / 1e9, "f0_eq2_ghz": zero_frequency(half.l1, half.l2, half.c1) / 1e9,
              "fit_error": error, "l1_ph": half.l1 * 1e12, "l2_ph": half.l2 * 1e12, "c1_ff": half.c1 * 1e15,
              "r1_ohm": half.r1, "r2_ohm": half.r2, "ca_ff": half.ca * 1e15, "cm_ff": half.cm * 1e15,
              "fbw": prototype.fbw, "g0": prototype.g0, "g1": prototype.g1, "ls_ph": ls * 1e12,
              "f2_ghz": lower / 1e9, "cs_eq17_ff": lower_zero_capacitance(lower, ls) * 1e15, **even,
              "lumped": lumped, "lumped_error": lumped_error}
    w = omega(prototype.centre)
    available, needed = feed_bound(w, half.l1, half.l2, half.c1)
    result |= {"bound_available_ff": available * 1e15, "bound_needed_ff": needed * 1e15}
    try:
        start = joint_solve(prototype, f0, half.c1, half.l2)
    except NoSolution as error:
        result["joint_solve"] = f"no solution: {error}"
        return result, half, None
    result |= {"joint_solve": "solved", "joint_l1_ph": start.l1 * 1e12, "joint_l2_ph": start.l2 * 1e12,
               "b_ms": start.b * 1e3, "qex_eq9": external_q(start.b), "qex_eq12": prototype_q(prototype.g0, prototype.g1, prototype.fbw),
               "j01_ms": start.j01 * 1e3, "c2_start_ff": start.c2 * 1e15, "c3_start_ff": start.c3 * 1e15}
    return result, half, start


# The paper's worked example (Section III.A, Fig. 9, and Section IV, Fig. 14)
EXAMPLE = {"l1": 125e-12, "l2": 125e-12, "c1": 40e-15, "c2": 120e-15, "c3": 200e-15}
EXAMPLE_CS = 0.79e-12
EXAMPLE_LS = 100e-12


def dips(network, least=10.0):
    """The local minima of |S21| at least `least` dB deep, in GHz."""
    s21 = -20 * np.log10(np.abs(network.s[:, 1, 0]))
    found = []
    for index in range(1, len(s21) - 1):
        if s21[index] > s21[index - 1] and s21[index] >= s21[index + 1] and s21[index] >= least:
            found.append(float(network.f[index]) / 1e9)
    return found


def paper_example():
    """The worked example recomputed, as lines beside the paper's stated behaviour."""
    l1, l2, c1, c2, c3 = (EXAMPLE[name] for name in ("l1", "l2", "c1", "c2", "c3"))
    f0 = zero_frequency(l1, l2, c1)
    f1, f1_spurious = poles(l1, l2, c1, c2, c3)
    w1 = omega(f1)
    b = slope(w1, l1, l2, c1)
    frequencies = sparams.grid()
    first = sparams.cascade(sparams.Lumped(c2=c2, c3=c3, c1=c1, l1=l1, l2=l2, ls=1e-15, cs=1e-21), frequencies)
    second = sparams.cascade(sparams.Lumped(c2=c2, c3=c3, c1=c1, l1=l1, l2=l2, ls=EXAMPLE_LS, cs=EXAMPLE_CS), frequencies)
    lines = [
        "The worked example: C1 = 40 fF, C2 = 120 fF, C3 = 200 fF, L1 = L2 = 125 pH (Section III.A)",
        f"f0 by (2): {f0 / 1e9:.2f} GHz; the paper: the zero of the filter lies at f0",
        f"f1 by (5): {f1 / 1e9:.2f} GHz; f1' by (6): {f1_spurious / 1e9:.2f} GHz; the paper: f1 lies below f0 and "
        "forms the passband, f1' is spurious",
        f"b by (10) at f1: {b * 1e3:.2f} mS; Qex by (9): {external_q(b):.2f}; Qex by (11) as printed: "
        f"{external_q_published(w1, l1, l2, c1, c2, c3):.2f} (its last term is in F ohm, so it is not used)",
        f"b by a central difference of (1): {numerical_slope(lambda w: half_susceptance(w, l1, l2, c1), w1) * 1e3:.2f} mS",
        f"First filter, cascade from 1 to 70 GHz: zeros at {', '.join(f'{f:.2f}' for f in dips(first))} GHz",
        f"Second filter with Cs = {EXAMPLE_CS * 1e12:g} pF (Section IV) and an assumed Ls = {EXAMPLE_LS * 1e12:g} pH "
        f"(the paper gives none): zeros at {', '.join(f'{f:.2f}' for f in dips(second))} GHz; f2 by (17): "
        f"{lower_zero(EXAMPLE_LS, EXAMPLE_CS) / 1e9:.2f} GHz; the paper: the upper zero stays at f0",
    ]
    try:
        check_feed(omega(28e9), l1, l2, c1)
        lines.append("At 28 GHz the example's L1, L2 and C1 leave room for the feed")
    except NoSolution as error:
        lines.append(f"No solution at 28 GHz with the example's L1, L2 and C1: {error}")
    return lines
