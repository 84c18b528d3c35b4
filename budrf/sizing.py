"""Filter sizing"""

import argparse
import concurrent.futures
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from . import extract, ngspice, sparams
from .netlist import CAPACITORS, filter_netlist, read_design

Y0 = 1 / 50
MODELS = ngspice.PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
LIBRARY = Path("models/inductors.spice")
BENCH = Path("benches/sparam.sp")
DESIGN = Path("designs/filter.toml")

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


# The sparam bench's grid, as three sweeps of ngspice
SWEEPS = ((190, 1e9, 19.9e9), (2000, 20e9, 39.99e9), (301, 40e9, 70e9))


# The drawn strip
def strip_dimensions(case):
    """The dimensions of one of the paper's strips: a table, or Table I with Lc swept as in Section II.C."""
    from . import readings
    found = {known.name: known.dimensions for known in readings.cases()}
    if case not in found:
        raise ValueError(f"no strip {case!r} in the paper; the strips are {', '.join(found)}")
    return found[case]


def extract_strip(case, folder):
    """Draw one of the paper's strips as the folded_line test cell, extract it, and find its notch with MID open."""
    from . import readings
    from .primitives.folded_line import FoldedLine
    folder = Path(folder)
    line, _, values = readings.extract_case(FoldedLine.reading, strip_dimensions(case), folder)
    notch, depth = readings.deepest(readings.local_minima(readings.run_sweep(folder)))
    print(f"size: {case}: notch {notch:.2f} GHz, {depth:.2f} dB deep, MID open", flush=True)
    return {"reading": FoldedLine.reading, "case": case, "sizes": line.deck_sizes(), "model": values,
            "notch_ghz": notch, "notch_depth_db": depth}


def read_table(path, columns):
    """ngspice wrdata of complex vectors: a frequency and a real and imaginary column each."""
    raw = np.loadtxt(path, ndmin=2)
    if raw.shape[1] != 3 * columns:
        raise ValueError(f"{path} holds {raw.shape[1]} columns, not {3 * columns}")
    return raw[:, 0], raw[:, 1::3] + 1j * raw[:, 2::3]


def port_admittances(strip, metal_scale, folder, cap=1.0):
    """The strip's three-port admittance (A, B, M to ground) on the bench's grid, from its model in ngspice."""
    folder = Path(folder)
    names = [f"S_{i}_{j}" for i in (1, 2, 3) for j in (1, 2, 3)]
    lines = ["Strip-line as a three-port, A B M", f".include {LIBRARY.resolve()}", f".param metal_scale={metal_scale:g}",
             f".param cap_cpara={cap:g}",
             extract.instance_line("XL1", ("A", "M", "B", "0"), strip["sizes"], strip["model"]),
             "v1 A 0 dc 0 ac 1 portnum 1 z0 50", "v2 B 0 dc 0 ac 0 portnum 2 z0 50", "v3 M 0 dc 0 ac 0 portnum 3 z0 50",
             ".control"]
    for index, (count, start, stop) in enumerate(SWEEPS):
        lines += [f"sp lin {count} {start:g} {stop:g}", f"wrdata part{index}.txt {' '.join(names)}"]
    lines += [".endc", ".end", ""]
    tables = [f"part{index}.txt" for index in range(len(SWEEPS))]
    ngspice.run(folder, "ports.sp", "\n".join(lines), tables)
    parts = [read_table(folder / f"part{index}.txt", 9) for index in range(len(SWEEPS))]
    frequencies = np.concatenate([part[0] for part in parts])
    s = np.concatenate([part[1] for part in parts]).reshape(-1, 3, 3)
    if not np.allclose(frequencies, sparams.grid(), rtol=1e-9):
        raise ValueError(f"the strip's sweep in {folder} is not on the bench's grid")
    identity = np.eye(3)
    return np.linalg.solve((identity + s).transpose(0, 2, 1), (identity - s).transpose(0, 2, 1)).transpose(0, 2, 1) * Y0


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


# The loaded circuit
@dataclasses.dataclass(frozen=True)
class Corner:
    """A corner as the solve sees it: the kit's cornerCAP factor (cap_carea on the MIM's area term, and cap_cpara on
    the strip's own capacitance, which move together), metal_scale, and a factor on every inductance of the strip and
    the midpoint line."""

    name: str
    cap: float
    metal: float
    inductance: float = 1.0


# The five locked corners, and the cap corners at both ends of the TopMetal2 sheet resistance (7.5 and 14.5 against
# 11 mohm/sq)
METAL_HIGH = 1.3182
METAL_LOW = 0.6818
CORNERS = (
    Corner("typical", 1.0, 1.0),
    Corner("cap_wcs_res_wcs", 1.1, 1.0),
    Corner("cap_bcs_res_bcs", 0.9, 1.0),
    Corner("cap_wcs_res_bcs", 1.1, 1.0),
    Corner("cap_bcs_res_wcs", 0.9, 1.0),
    Corner("cap_wcs_metal_high", 1.1, METAL_HIGH),
    Corner("cap_bcs_metal_high", 0.9, METAL_HIGH),
    Corner("cap_wcs_metal_low", 1.1, METAL_LOW),
    Corner("cap_bcs_metal_low", 0.9, METAL_LOW),
)

# The solve also holds every corner with all inductance 5% low and 5% high, the model's own tolerance
INDUCTANCE_TOLERANCE = (0.95, 1.05)
SOLVE_CORNERS = CORNERS + tuple(Corner(f"{corner.name}_inductance_{scale:g}", corner.cap, corner.metal, scale)
                                for scale in INDUCTANCE_TOLERANCE for corner in CORNERS)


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


WIRING_NODES = {"IN": 0, "OUT": 1, "A": 2, "B": 3, "M": 4, "GND": None}


def loaded_network(frequencies, strip_admittance, midpoint_impedance, c2_in, c3, cs, c2_out=None, wiring=None,
                   c3_return=0.0):
    """The whole filter by nodal analysis: the strip's three-port with the MIMs (each with its 55 mohm) and the
    midpoint line; C2 at OUT may differ from C2 at IN.

    wiring holds the extraction's capacitance between the filter's nets by pair, in F. Capacitance from S to GND is
    taken beside Cs, because S lies between the midpoint branch and Cs. c3_return is an inductance in series with
    each C3, in H.
    """
    c2_out = c2_in if c2_out is None else c2_out
    wiring = dict(wiring or {})
    for pair in list(wiring):
        if "S" in pair:
            if set(pair) != {"S", "GND"}:
                raise ValueError(f"the nodal analysis takes S only to GND, not {pair}")
            cs = cs + wiring.pop(pair)
    w = 2 * np.pi * frequencies
    count = len(frequencies)

    def mim(capacitance):
        return 1 / (MIM_RESISTANCE + 1 / (1j * w * capacitance))

    # Nodes IN, OUT, A, B, M
    matrix = np.zeros((count, 5, 5), complex)

    def add(first, second, admittance):
        matrix[:, first, first] += admittance
        if second is not None:
            matrix[:, second, second] += admittance
            matrix[:, first, second] -= admittance
            matrix[:, second, first] -= admittance

    add(0, 2, mim(c2_in))
    add(1, 3, mim(c2_out))
    shunt = 1 / (1 / mim(c3) + 1j * w * c3_return)
    add(2, None, shunt)
    add(3, None, shunt)
    add(4, None, 1 / (midpoint_impedance + MIM_RESISTANCE + 1 / (1j * w * cs)))
    for (first, second), capacitance in wiring.items():
        if first not in WIRING_NODES or second not in WIRING_NODES or first == second:
            raise ValueError(f"no wiring between {first} and {second} in the nodal analysis")
        ends = [WIRING_NODES[first], WIRING_NODES[second]]
        if None in ends:
            ends = [end for end in ends if end is not None] + [None]
        add(ends[0], ends[1], 1j * w * capacitance)
    order = [2, 3, 4]
    for row in range(3):
        for column in range(3):
            matrix[:, order[row], order[column]] += strip_admittance[:, row, column]

    # Reduce to the two ports and turn to S
    ports, inner = [0, 1], [2, 3, 4]
    reduced = matrix[:, :2, :2] - matrix[:, :2, 2:] @ np.linalg.solve(matrix[:, 2:, 2:], matrix[:, 2:, :2])
    identity = np.eye(2)
    scaled = reduced / Y0
    s = np.linalg.solve((identity + scaled).transpose(0, 2, 1), (identity - scaled).transpose(0, 2, 1)).transpose(0, 2, 1)
    return sparams.skrf.Network(frequency=sparams.skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=1 / Y0)


# Rows: held at every corner, and aimed at typical (the review's margins on the specification's limits)
HOLD = {"peak_ghz": (26.0, 31.0), "insertion_loss_db": (None, 3.5), "return_loss_db": (10.0, None),
        "rejection_14ghz_db": (20.0, None), "rejection_56ghz_db": (20.0, None)}
AIM = {"peak_ghz": (27.0, 30.0), "insertion_loss_db": (None, 3.2), "rejection_14ghz_db": (23.5, None)}


def margins(found, bounds):
    """Each figure's distance inside its bounds, negative outside, by (figure, side)."""
    result = {}
    for name, (low, high) in bounds.items():
        value = getattr(found, name)
        if low is not None:
            result[(name, "min")] = value - low
        if high is not None:
            result[(name, "max")] = high - value
    return result


def hold_margin(by_corner, names=None):
    """The smallest margin of the holds alone, at every corner or at the corners named."""
    return min(margin for name, found in by_corner.items() if names is None or name in names
               for margin in margins(found, HOLD).values())


def worst_margin(by_corner):
    """The smallest margin of all holds at every corner and all aims at typical, with where it lies."""
    entries = []
    for corner, found in by_corner.items():
        entries += [(margin, corner, key) for key, margin in margins(found, HOLD).items()]
        if corner == "typical":
            entries += [(margin, "typical aim", key) for key, margin in margins(found, AIM).items()]
    return min(entries)


# Design file
def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(float(f"{value:.6g}"))
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise TypeError(f"cannot write {value!r} to TOML")


def toml_table(name, table):
    lines = [f"[{name}]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in table.items() if not isinstance(value, dict)]
    text = "\n".join(lines) + "\n"
    for key, value in table.items():
        if isinstance(value, dict):
            text += "\n" + toml_table(f"{name}.{key}", value)
    return text


def design_text(design, comments=()):
    """The design file: a header that says what wrote it, then one table a section."""
    header = ["# Two-zero bandpass filter, written by budrf.sizing (make size); do not edit by hand."]
    header += [f"# {line}" for line in comments]
    return "\n".join(header) + "\n\n" + "\n".join(toml_table(name, table) for name, table in design.items())


# Solve on the loaded circuit
def corner_capacitance(capacitance, cap):
    """A MIM sized for this capacitance at typical, at a cornerCAP factor."""
    side = square_side(capacitance)
    return mim_capacitance(side, side, cap)


@dataclasses.dataclass
class Loaded:
    """The drawn strip's admittance by (metal_scale, inductance factor) and the midpoint line, on the bench's grid."""

    frequencies: np.ndarray
    strip: dict
    midpoint: dict
    wiring: dict = dataclasses.field(default_factory=dict)

    def network(self, corner, c2, c3, cs, c2_out=None):
        caps = [corner_capacitance(value, corner.cap) if value is not None else None for value in (c2, c3, cs, c2_out)]
        midpoint = scaled_inductance(self.midpoint, corner.inductance)
        return loaded_network(self.frequencies, self.strip[(corner.metal, corner.inductance, corner.cap)],
                              line_impedance(midpoint, self.frequencies, corner.metal), *caps, wiring=self.wiring)

    def figures(self, c2, c3, cs, corners=CORNERS, c2_out=None):
        found, seen = {}, {}
        for corner in corners:
            key = (corner.cap, corner.metal, corner.inductance)
            if key not in seen:
                seen[key] = sparams.figures(self.network(corner, c2, c3, cs, c2_out))
            found[corner.name] = seen[key]
        return found


# The margin kept on every hold at the sign-off corners before the aims and the inductance tolerance are served;
# make sensitivity reports the most that the strip allows there
RESERVE = 0.5
BOUNDS = {"C2": (10e-15, 400e-15), "C3": (2e-15, 400e-15), "Cs": (20e-15, 5000e-15)}


def solve_loaded(loaded, start, offsets=None, seed=1, corners=None):
    """C2, C3 and Cs that give the largest worst margin over every hold and aim, from the equations' start.

    offsets holds, by corner, what ngspice read past the solve's own figures in the last pass; each figure of
    the solve is moved by it, so the next pass aims at what the schematic will give.
    """
    offsets = offsets or {}
    names = list(BOUNDS)
    low = np.log([BOUNDS[name][0] for name in names])
    high = np.log([BOUNDS[name][1] for name in names])

    def shifted(found):
        result = {}
        for corner, figures in found.items():
            moved = {key: value + offsets.get(corner, {}).get(key, 0.0) for key, value in dataclasses.asdict(figures).items()}
            result[corner] = sparams.Figures(**moved)
        return result

    # Keep RESERVE on every hold at the sign-off corners first: a shortfall there costs ten times more than an aim
    # or a tolerance corner
    signoff = {corner.name for corner in CORNERS}

    def cost(x):
        found = shifted(loaded.figures(*np.exp(x), corners=corners or SOLVE_CORNERS))
        return -(worst_margin(found)[0] + 10 * min(hold_margin(found, signoff) - RESERVE, 0.0))

    x0 = np.clip(np.log([start[name] for name in names]), low, high)
    result = optimize.differential_evolution(cost, list(zip(low, high)), x0=x0, seed=seed, popsize=10, maxiter=60,
                                             tol=1e-6, polish=True, updating="immediate", workers=1)
    values = dict(zip(names, (float(value) for value in np.exp(result.x))))
    return values, -float(result.fun)


# The schematic in ngspice, as signoff will run it
CAP_SECTIONS = {1.0: "cap_typ", 1.1: "cap_wcs", 0.9: "cap_bcs"}
FIGURES = tuple(field.name for field in dataclasses.fields(sparams.Figures))


def read_figures(text):
    """The six figures that the sparam bench prints; a missing, repeated or garbled one is an error."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in FIGURES:
            if words[0] in found:
                raise ValueError(f"{words[0]} printed twice")
            found[words[0]] = float(words[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"the bench printed no {', '.join(missing)}")
    return sparams.Figures(**found)


def schematic_figures(netlist_text, folder, corners=CORNERS):
    """Run the sparam bench on the filter's schematic at each corner in plain ngspice, with the kit's cap_cmim."""
    bench = BENCH.read_text().splitlines()
    found = {}
    for corner in corners:
        header = [f".lib {MODELS / 'cornerCAP.lib'} {CAP_SECTIONS[corner.cap]}", f".include {LIBRARY.resolve()}",
                  f".param metal_scale={corner.metal:g}"]
        (Path(folder) / corner.name).mkdir(parents=True, exist_ok=True)
        (Path(folder) / corner.name / "filter.spice").write_text(netlist_text)
        deck = [bench[0], *header, ".include filter.spice", *bench[1:], ""]
        found[corner.name] = read_figures(ngspice.run(Path(folder) / corner.name, "sparam.sp", "\n".join(deck)))
    return found


# Strip candidates: the Lc of Section II.C's sweep, each with Table III's widths and steps
CANDIDATES = ("Table III", "Table I, Lc = 222 um", "Table I, Lc = 172 um")
MIDPOINT = {"length_um": 30.0, "width_um": 6.0}
PROTOTYPE = Prototype(centre=28.5e9, low=26e9, high=31e9)
LOWER_ZERO = 20e9


def midpoint_line(design_path=DESIGN):
    """The midpoint branch as the filter draws it: the midpoint line of MIDPOINT, the strap into Cs and Cs's return.

    The return's length follows the MIMs of the design file, so a solve holds the branch of the last design fixed.
    """
    from .blocks.filter import FilterLayout
    design = read_design(design_path)
    design["midpoint"] |= MIDPOINT
    drawing = FilterLayout(design)
    values = extract.branch_parameters(extract.branch_pieces(drawing.branch()))
    return {**MIDPOINT, "sizes": drawing.midpoint_sizes(), "model": values}


def inductance_at(values, frequency):
    return float(line_impedance(values, np.array([frequency]))[0].imag / omega(frequency))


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


def folder_name(case):
    return case.replace(" ", "_").replace(",", "").replace("=", "")


def candidate(case, folder):
    """One strip length: extract it, read its admittance, run the equations and the loaded solve."""
    folder = Path(folder)
    strip = extract_strip(case, folder / "strip")
    loaded = loaded_for(strip, folder)
    result, half, start = equations(strip, loaded)
    begin = {"C2": start.c2 if start else 100e-15, "C3": start.c3 if start else 100e-15,
             "Cs": result["cs_eq17_ff"] * 1e-15}
    values, _ = solve_loaded(loaded, begin)
    found = loaded.figures(values["C2"], values["C3"], values["Cs"], SOLVE_CORNERS)
    margin, corner, (figure, side) = worst_margin(found)
    holds = hold_margin(found, {corner.name for corner in CORNERS})
    worst = f"{figure} ({side}) at {corner}"
    print(f"size: {case}: C2 {values['C2'] * 1e15:.1f} fF, C3 {values['C3'] * 1e15:.1f} fF, "
          f"Cs {values['Cs'] * 1e15:.1f} fF, worst margin {margin:.2f}, {worst}; holds at the sign-off corners {holds:.2f}",
          flush=True)
    return {"case": case, "strip": strip, "equations": result, "start": begin, "solved": values, "margin": margin,
            "worst": worst, "holds": holds}


def loaded_for(strip, folder, midpoint=None, corners=SOLVE_CORNERS):
    """The strip's admittance at every metal_scale, inductance factor and parasitic corner that the corners name."""
    keys = sorted({(corner.metal, corner.inductance, corner.cap) for corner in corners})
    admittances = {}
    for metal, scale, cap in keys:
        scaled = {"sizes": strip["sizes"], "model": scaled_inductance(strip["model"], scale)}
        admittances[(metal, scale, cap)] = port_admittances(scaled, metal, Path(folder) / f"ports_{metal:g}_{scale:g}_{cap:g}", cap)
    return Loaded(sparams.grid(), admittances, midpoint or midpoint_line()["model"])


def design_tables(chosen, results, capacitances, solve, figures):
    """Every table of the design file, in the order the file holds them."""
    strip = chosen["strip"]
    midpoint = midpoint_line()
    dimensions = dataclasses.asdict(strip_dimensions(chosen["case"]))
    capacitors = {}
    for _, _, _, name, element in CAPACITORS:
        side = mim_side(capacitances[element])
        capacitors[name] = {"w_um": side, "l_um": side, "capacitance_ff": mim_capacitance(side, side) * 1e15}
    return {
        "target": {"centre_ghz": PROTOTYPE.centre / 1e9, "band_ghz": [PROTOTYPE.low / 1e9, PROTOTYPE.high / 1e9],
                   "g0": PROTOTYPE.g0, "g1": PROTOTYPE.g1, "lower_zero_ghz": LOWER_ZERO / 1e9},
        "strip": {"reading": strip["reading"], "case": strip["case"], **dimensions, "notch_ghz": strip["notch_ghz"],
                  "notch_depth_db": strip["notch_depth_db"],
                  "candidates": [result["case"] for result in results],
                  "candidates_margin": [result["margin"] for result in results],
                  "candidates_hold_margin": [result["holds"] for result in results],
                  "candidates_worst": [result["worst"] for result in results],
                  "candidates_notch_ghz": [result["strip"]["notch_ghz"] for result in results],
                  "sizes": strip["sizes"], "model": strip["model"]},
        "midpoint": {"length_um": midpoint["length_um"], "width_um": midpoint["width_um"],
                     "ls_ph": inductance_at(midpoint["model"], LOWER_ZERO) * 1e12,
                     "sizes": midpoint["sizes"], "model": midpoint["model"]},
        "capacitors": capacitors,
        "equations": chosen["equations"],
        "solve": solve,
        "figures": {corner: dataclasses.asdict(found) for corner, found in figures.items()},
    }


def pass_through(loaded, values, start, netlist_of, folder, passes=8):
    """Run the snapped design through ngspice at every corner, and solve again on what ngspice reads past the solve,
    until every row holds or another pass can't do better.

    netlist_of(values) gives the filter's netlist for the solved values. Returns the last values, their start, the
    offsets, the history of the passes and the figures that ngspice read in the last pass.
    """
    offsets, history = {}, []
    for index in range(1, passes + 1):
        snapped = {name: mim_capacitance(mim_side(value), mim_side(value)) for name, value in values.items()}
        measured = schematic_figures(netlist_of(values), Path(folder) / f"pass{index}")
        predicted = loaded.figures(snapped["C2"], snapped["C3"], snapped["Cs"])
        margin, corner, (figure, side) = worst_margin(measured)
        history.append({"margin": margin, "worst": f"{figure} ({side}) at {corner}", "hold_margin": hold_margin(measured),
                        **{f"{name}_ff": value * 1e15 for name, value in snapped.items()}})
        print(f"size: pass {index}: worst margin {margin:.3f} in ngspice, {figure} ({side}) at {corner}", flush=True)
        if margin >= 0:
            break

        # Stop where ngspice reads what the solve predicts, since another pass would give the same values
        offsets = {name: {key: getattr(measured[name], key) - getattr(predicted[name], key) for key in FIGURES}
                   for name in measured}
        if max(abs(value) for table in offsets.values() for value in table.values()) < 0.01:
            print("size: ngspice agrees with the solve within 0.01, so no pass can do better", flush=True)
            break
        start = values
        values, _ = solve_loaded(loaded, start, offsets)

        # Stop where the solve snaps to the MIMs just run, since ngspice would read the same again
        if {name: mim_side(value) for name, value in values.items()} == {name: mim_side(value) for name, value in start.items()}:
            print("size: the solve gives the same MIMs again, so no pass can do better", flush=True)
            break
    return values, start, offsets, history, measured


def solve_record(loaded, values, start, offsets, history, measured):
    """The design file's [solve] table for the last pass."""
    solve = {"passes": len(history), "margin": history[-1]["margin"], "worst": history[-1]["worst"],
             "hold_margin": history[-1]["hold_margin"],
             "start": {f"{name}_ff": value * 1e15 for name, value in start.items()},
             "solved": {f"{name}_ff": value * 1e15 for name, value in values.items()},
             "offsets": offsets, "history": {f"pass{index + 1}": entry for index, entry in enumerate(history)}}
    snapped = {name: mim_capacitance(mim_side(value), mim_side(value)) for name, value in values.items()}
    predicted = loaded.figures(snapped["C2"], snapped["C3"], snapped["Cs"])
    margin, corner, (figure, side) = worst_margin(loaded.figures(snapped["C2"], snapped["C3"], snapped["Cs"], SOLVE_CORNERS))
    solve["margin_with_inductance_tolerance"] = margin
    solve["worst_with_inductance_tolerance"] = f"{figure} ({side}) at {corner}"
    solve["nodal_against_ngspice"] = max(abs(getattr(predicted[name], key) - getattr(measured[name], key))
                                         for name in measured for key in FIGURES)
    solve["zeros_ghz"] = dips(loaded.network(CORNERS[0], snapped["C2"], snapped["C3"], snapped["Cs"]))
    solve["lower_zero_eq17_ghz"] = lower_zero(inductance_at(loaded.midpoint, LOWER_ZERO), snapped["Cs"]) / 1e9
    return solve, snapped


def size(folder=Path("build/size"), output=DESIGN, passes=8, workers=3):
    """Run the sizing on every candidate strip, then pass the chosen one through the schematic until it holds."""
    folder = Path(folder).resolve()
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(candidate, CANDIDATES, [folder / folder_name(case) for case in CANDIDATES]))

    # Take the first strip, in the order nearest Table III first, whose solve holds every row, or else the best
    holding = [result for result in results if result["holds"] >= 0]
    chosen = holding[0] if holding else max(results, key=lambda result: result["margin"])
    print(f"size: chose {chosen['case']}", flush=True)
    loaded = loaded_for(chosen["strip"], folder / folder_name(chosen["case"]))

    # Pass the snapped design through the schematic; move the solve's figures by what ngspice reads past them
    values, start, offsets, history, measured = pass_through(
        loaded, chosen["solved"], chosen["start"],
        lambda values: filter_netlist(design_tables(chosen, results, values, {}, {})), folder, passes)
    solve, snapped = solve_record(loaded, values, start, offsets, history, measured)
    solve["input_c2_doubled"] = doubled_input_prediction(loaded, chosen["equations"], snapped)
    tables = design_tables(chosen, results, values, solve, measured)
    comments = ["The strip is drawn and extracted as the folded_line test cell; make resize solves again on the filter's own extraction.",
                "Figures are the sparam bench on this schematic in plain ngspice at each corner (the last pass)."]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(design_text(tables, comments))
    print(f"size: wrote {output}", flush=True)
    return tables


# The loaded solve again, on the filter's own extraction
EXTRACTED = Path("build/extract/filter.spice")


def extracted_filter(path=EXTRACTED):
    """The strip-line's values and sizes, and the wiring's capacitance by pair of nets, from the filter's extraction."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no extracted filter {path}; run make extract")
    text = path.read_text()
    parameters = extract.instance_parameters(text, "inductor3")
    try:
        sizes = {name: float(parameters.pop(name).removesuffix("u")) for name in ("w", "s", "d")}
        sizes["nr_r"] = int(parameters.pop("nr_r"))
        model = {name: float(value) for name, value in parameters.items()}
    except (KeyError, ValueError) as error:
        raise ValueError(f"cannot read the strip-line's instance in {path}: {error}") from None
    wiring = {}
    for line in extract._joined(text):
        words = line.split()
        if words[0].startswith("Cw"):
            if len(words) != 4:
                raise ValueError(f"cannot read the wiring capacitor {line!r} in {path}")
            wiring[(words[1], words[2])] = float(words[3])
    if not wiring:
        raise ValueError(f"{path} holds no wiring capacitance")
    return {"sizes": sizes, "model": model}, wiring


def resized_tables(design, values, strip, midpoint, solve, figures):
    """The design file with new MIMs, the strip-line's and branch's models from the drawing, a solve and figures."""
    tables = {key: dict(value) if isinstance(value, dict) else value for key, value in design.items()}
    tables["strip"] = {**design["strip"], "sizes": strip["sizes"], "model": strip["model"]}
    tables["midpoint"] = {"length_um": midpoint["length_um"], "width_um": midpoint["width_um"],
                          "ls_ph": inductance_at(midpoint["model"], LOWER_ZERO) * 1e12,
                          "sizes": midpoint["sizes"], "model": midpoint["model"]}
    capacitors = {}
    for _, _, _, name, element in CAPACITORS:
        side = mim_side(values[element])
        capacitors[name] = {"w_um": side, "l_um": side, "capacitance_ff": mim_capacitance(side, side) * 1e15}
    tables["capacitors"] = capacitors
    tables["solve"] = solve
    tables["figures"] = {corner: dataclasses.asdict(found) for corner, found in figures.items()}
    return tables


def resize(folder=Path("build/resize"), design_path=DESIGN, passes=8):
    """Solve C2, C3 and Cs again on the filter's extraction: its strip-line with its own leads, the drawn midpoint
    branch and the wiring's capacitance, passing each result through the extracted netlist in ngspice."""
    folder = Path(folder).resolve()
    design = read_design(design_path)
    strip, wiring = extracted_filter()
    midpoint = midpoint_line(design_path)
    loaded = loaded_for(strip, folder, midpoint["model"])
    loaded.wiring = wiring
    start = {element: design["capacitors"][name]["capacitance_ff"] * 1e-15
             for _, _, _, name, element in CAPACITORS if name in ("C2_in", "C3_a", "Cs")}
    print(f"size: solving again on {EXTRACTED}, from C2 {start['C2'] * 1e15:.1f} fF, C3 {start['C3'] * 1e15:.1f} fF, "
          f"Cs {start['Cs'] * 1e15:.1f} fF", flush=True)
    values, _ = solve_loaded(loaded, start)

    def netlist_of(values):
        tables = resized_tables(design, values, strip, midpoint, {}, {})
        return extract.filter_netlist_text(tables, strip["model"], strip["sizes"], midpoint["model"],
                                           midpoint["sizes"], wiring)

    values, start, offsets, history, measured = pass_through(loaded, values, start, netlist_of, folder, passes)
    solve, _ = solve_record(loaded, values, start, offsets, history, measured)
    solve["on"] = str(EXTRACTED)
    solve["wiring_ff"] = {f"{a}_{b}": farads * 1e15 for (a, b), farads in sorted(wiring.items())}
    tables = resized_tables(design, values, strip, midpoint, solve, measured)
    comments = ["Solved again by make resize on the filter's own extraction: the strip-line with its leads as drawn, the",
                "midpoint branch as drawn and the wiring's capacitance. Figures are the sparam bench on that netlist with",
                "these MIMs in plain ngspice at each corner (the last pass)."]
    Path(design_path).write_text(design_text(tables, comments))
    print(f"size: wrote {design_path}", flush=True)
    return tables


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


# The input C2 doubled: the cascade's prediction on the fitted half circuit, beside the nodal analysis
def lumped_equivalent(equations, capacitances, midpoint):
    """The paper's circuit with the fitted half circuit, the midpoint line's Ls and the MIMs at typical."""
    return sparams.Lumped(c2=capacitances["C2"], c3=capacitances["C3"], cs=capacitances["Cs"],
                          ls=inductance_at(midpoint, LOWER_ZERO), rs=float(line_impedance(midpoint, np.array([28e9]))[0].real),
                          rc=MIM_RESISTANCE, **equations["lumped"])


def doubled_input_prediction(loaded, equations, capacitances):
    """Typical figures with the input C2 as solved and doubled, by the cascade and by the nodal analysis."""
    lumped = lumped_equivalent(equations, capacitances, loaded.midpoint)
    doubled = dataclasses.replace(lumped, c2=2 * lumped.c2, c2_out=lumped.c2)
    typical = CORNERS[:1]
    return {
        "cascade": dataclasses.asdict(sparams.figures(sparams.cascade(lumped, loaded.frequencies))),
        "cascade_doubled": dataclasses.asdict(sparams.figures(sparams.cascade(doubled, loaded.frequencies))),
        "nodal": dataclasses.asdict(loaded.figures(capacitances["C2"], capacitances["C3"], capacitances["Cs"], typical)["typical"]),
        "nodal_doubled": dataclasses.asdict(loaded.figures(2 * capacitances["C2"], capacitances["C3"], capacitances["Cs"],
                                                           typical, c2_out=capacitances["C2"])["typical"]),
    }


# Every inductance of the strip and the midpoint line scaled, on the committed design
# 0.78 puts the Table I notch at 46.5 GHz, between attempt 12's 0.8 (45.85 GHz) and 0.63 (51.50 GHz)
INDUCTANCE_SCALES = (0.95, 1.0, 1.05, 0.78)


def scaled_inductance(model, scale):
    """A model with every series and skin-section inductance times scale; the coupling factors stay."""
    return {key: value * scale if key.split("_")[0] in ("l", "ls1", "ls2") else value for key, value in model.items()}


def design_loaded(design, folder, corners):
    """The committed design's strip and midpoint branch at these corners, with the wiring its solve held, if any."""
    strip = {"sizes": design["strip"]["sizes"], "model": design["strip"]["model"]}
    loaded = loaded_for(strip, folder, design["midpoint"]["model"], corners)
    loaded.wiring = {tuple(pair.split("_")): value * 1e-15 for pair, value in design["solve"].get("wiring_ff", {}).items()}
    return loaded


def inductance_study(design_path=DESIGN, folder=Path("build/sensitivity"), scales=INDUCTANCE_SCALES):
    """The committed design at every corner with every inductance scaled, by the solve's nodal analysis."""
    design = read_design(design_path)
    capacitances = {element: design["capacitors"][name]["capacitance_ff"] * 1e-15
                    for _, _, _, name, element in CAPACITORS}
    results = {}
    for scale in scales:
        corners = tuple(dataclasses.replace(corner, inductance=scale) for corner in CORNERS)
        loaded = design_loaded(design, folder, corners)
        found = loaded.figures(capacitances["C2"], capacitances["C3"], capacitances["Cs"], corners)
        margin, corner, (figure, side) = worst_margin(found)
        misses = [f"{key[0]} ({key[1]}) at {name}" for name, figures in found.items()
                  for key, value in margins(figures, HOLD).items() if value < 0]
        results[scale] = {"figures": found, "margin": margin, "worst": f"{figure} ({side}) at {corner}", "misses": misses}
        print(f"sensitivity: inductance x{scale:g}: worst margin {margin:.2f}, {figure} ({side}) at {corner}; "
              f"{len(misses)} holds missed", flush=True)
    return results


# Crossings of the cap corners with both ends of the TopMetal2 sheet resistance
CROSSINGS = tuple(Corner(f"cap_{cap}_metal_{metal}", factor, scale)
                  for cap, factor in (("bcs", 0.9), ("typ", 1.0), ("wcs", 1.1))
                  for metal, scale in (("low", METAL_LOW), ("typ", 1.0), ("high", METAL_HIGH)))


# The kit's temperature coefficient of its aluminium wiring (Rparasitic, TC1) and the specification's temperatures
ALUMINIUM_TC = 3.53e-3
TEMPERATURES = (-40.0, 125.0)


def metal_at(scale, temperature):
    """metal_scale at a temperature, from its value at 27 C and the kit's linear coefficient of aluminium."""
    return scale * (1 + ALUMINIUM_TC * (temperature - 27.0))


TEMPERATURE_CROSSINGS = tuple(Corner(f"cap_{cap}_metal_{metal}_{temperature:g}C", factor, metal_at(scale, temperature))
                              for temperature in TEMPERATURES
                              for cap, factor in (("bcs", 0.9), ("typ", 1.0), ("wcs", 1.1))
                              for metal, scale in (("low", METAL_LOW), ("typ", 1.0), ("high", METAL_HIGH)))


def crossing_study(design_path=DESIGN, folder=Path("build/sensitivity"), crossings=CROSSINGS):
    """The committed design at every crossing of cap corner and metal corner, by the solve's nodal analysis."""
    design = read_design(design_path)
    capacitances = {element: design["capacitors"][name]["capacitance_ff"] * 1e-15
                    for _, _, _, name, element in CAPACITORS}
    loaded = design_loaded(design, folder, crossings)
    found = loaded.figures(capacitances["C2"], capacitances["C3"], capacitances["Cs"], crossings)
    for name, figures in found.items():
        misses = [f"{key[0]} ({key[1]})" for key, value in margins(figures, HOLD).items() if value < 0]
        print(f"crossings: {name}: peak {figures.peak_ghz:.2f} GHz, return loss {figures.return_loss_db:.2f} dB; "
              f"misses {', '.join(misses) or 'none'}", flush=True)
    return found


def reach_study(scale=INDUCTANCE_SCALES[-1], design_path=DESIGN, folder=Path("build/sensitivity")):
    """The best worst margin that a solve reaches when it also holds every corner with all inductance times scale."""
    design = read_design(design_path)
    corners = SOLVE_CORNERS + tuple(dataclasses.replace(corner, name=f"{corner.name}_inductance_{scale:g}", inductance=scale)
                                    for corner in CORNERS)
    loaded = design_loaded(design, folder, corners)
    start = {name.removesuffix("_ff"): value * 1e-15 for name, value in design["solve"]["solved"].items()}
    values, _ = solve_loaded(loaded, start, corners=corners)
    reach = reach_summary(loaded.figures(values["C2"], values["C3"], values["Cs"], corners), scale, values)
    print(f"reach: holding inductance x{scale:g} too, the best worst margin is {reach['margin']:.2f}, {reach['worst']}",
          flush=True)
    return reach


def reach_summary(found, scale, values):
    """The worst margin of the solved values over holds and aims, without the solve's penalty on the reserve."""
    margin, corner, (figure, side) = worst_margin(found)
    return {"scale": scale, "values": values, "margin": margin, "worst": f"{figure} ({side}) at {corner}"}


def best_hold_margin(design_path=DESIGN, folder=Path("build/sensitivity"), seed=1):
    """The largest margin on every hold at the sign-off corners that any C2, C3 and Cs give the committed strip."""
    design = read_design(design_path)
    loaded = design_loaded(design, folder, CORNERS)
    names = list(BOUNDS)
    bounds = [(math.log(BOUNDS[name][0]), math.log(BOUNDS[name][1])) for name in names]
    result = optimize.differential_evolution(lambda x: -hold_margin(loaded.figures(*np.exp(x))), bounds, seed=seed,
                                             popsize=10, maxiter=60, tol=1e-6, polish=True, updating="immediate")
    values = dict(zip(names, (float(value) for value in np.exp(result.x))))
    print(f"best holds: {-result.fun:.2f} at the sign-off corners", flush=True)
    return {"margin": -float(result.fun), "values": values}


def crossing_table(crossings):
    """Table lines of the figures at each crossing and the holds it misses."""
    lines = ["| Crossing | Peak | Insertion loss | Return loss | Rejection at 14 GHz | Rejection at 56 GHz | Holds missed |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for name, figures in crossings.items():
        misses = "; ".join(f"{key[0]} ({key[1]})" for key, value in margins(figures, HOLD).items() if value < 0)
        lines.append(f"| {name} | {figures.peak_ghz:.2f} GHz | {figures.insertion_loss_db:.3f} dB | "
                     f"{figures.return_loss_db:.3f} dB | {figures.rejection_14ghz_db:.3f} dB | "
                     f"{figures.rejection_56ghz_db:.3f} dB | {misses or 'none'} |")
    return lines + [""]


def study_report(results, crossings=None, reach=None, best=None, temperatures=None):
    """doc/sensitivity.md from the study's results."""
    lines = ["# Inductance sensitivity of the filter", "",
             "This page was generated by `make sensitivity` (`budrf.sizing sensitivity`); do not edit it by hand.", "",
             "Every series and skin-section inductance of the strip-line and the midpoint line is scaled, with the "
             "coupling factors kept, and the committed design is run by the sizing's nodal analysis at every corner. "
             "A scale of 0.78 is the one that would put the Table I resonator's notch at 46.5 GHz (between 0.8, "
             "45.85 GHz, and 0.63, 51.50 GHz, in attempt 12), as if the model's inductance were high by that much.", "",
             "| Inductance | Peak | Insertion loss | Return loss | Rejection at 14 GHz | Rejection at 56 GHz | Holds missed |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for scale, result in results.items():
        found = result["figures"].values()

        def span(key, unit):
            values = [getattr(figures, key) for figures in found]
            return f"{min(values):.2f} to {max(values):.2f} {unit}"

        misses = "; ".join(result["misses"]) or "none"
        lines.append(f"| x{scale:g} | {span('peak_ghz', 'GHz')} | {span('insertion_loss_db', 'dB')} | "
                     f"{span('return_loss_db', 'dB')} | {span('rejection_14ghz_db', 'dB')} | "
                     f"{span('rejection_56ghz_db', 'dB')} | {misses} |")
    lines += ["", "Each span runs over the nine corners of the filter's sign-off: the five locked ones and cap_wcs and cap_bcs at "
              "both metal ends.", ""]
    if crossings:
        lines += ["## Corner crossings", "",
                  "Every cap corner, typical included, crossed with both ends of the TopMetal2 sheet resistance "
                  "(`metal_scale` = 0.6818 and 1.3182).", ""]
        lines += crossing_table(crossings)
    if temperatures:
        lines += ["## Temperature crossings", "",
                  f"The same crossings at {TEMPERATURES[0]:g} C and {TEMPERATURES[1]:g} C, with the strip's and the "
                  f"branch's metal scaled by the kit's {ALUMINIUM_TC:g} per K for aluminium (its `Rparasitic` "
                  "subcircuit) from 27 C. The MIMs keep their 27 C values, and the strip models have no temperature "
                  "coefficient of their own, so signoff's runs at other temperatures don't move the strip.", ""]
        lines += crossing_table(temperatures)
    if reach:
        lines += ["## Holding the paper's scale", "",
                  f"The sizing's solve, asked to hold every corner with all inductance times {reach['scale']:g} too, beside "
                  f"0.95 and 1.05, ends at a worst margin of {reach['margin']:.2f} ({reach['worst']}), with C2 = "
                  f"{reach['values']['C2'] * 1e15:.1f} fF, C3 = {reach['values']['C3'] * 1e15:.1f} fF and Cs = "
                  f"{reach['values']['Cs'] * 1e15:.1f} fF. A negative margin means that no C2, C3 and Cs holds every row "
                  "over that spread of inductance.", ""]
    if best:
        lines += ["## The most margin the strip allows", "",
                  f"Solved for the holds at the nine sign-off corners alone, any C2, C3 and Cs leave at most "
                  f"{best['margin']:.2f} dB or GHz on the tightest of them (C2 = {best['values']['C2'] * 1e15:.1f} fF, "
                  f"C3 = {best['values']['C3'] * 1e15:.1f} fF, Cs = {best['values']['Cs'] * 1e15:.1f} fF). The sizing "
                  f"asks for {RESERVE:g} on every hold there before it serves the aims and the inductance tolerance"
                  + (", which this strip can't give, so the sizing holds the sign-off corners first."
                     if best["margin"] < RESERVE else "."), ""]
    return "\n".join(lines)


# The input C2 doubled after the solve, for signoff's fault runs
FAULT = Path("tests/faults/input_c2_doubled.patch")


def doubled_input_patch(design_path=DESIGN):
    """A patch of the design file that doubles the input C2, keeping its MIM square."""
    import difflib
    old = Path(design_path).read_text()
    design = read_design(design_path)
    entry = design["capacitors"]["C2_in"]
    doubled = 2 * mim_capacitance(entry["w_um"], entry["l_um"])
    side = mim_side(doubled)
    lines = old.splitlines(keepends=True)
    start = lines.index("[capacitors.C2_in]\n")
    new = list(lines)
    for index in range(start + 1, len(lines)):
        key = lines[index].split(" = ")[0]
        if lines[index].startswith("["):
            break
        value = {"w_um": side, "l_um": side, "capacitance_ff": mim_capacitance(side, side) * 1e15}.get(key)
        if value is not None:
            new[index] = f"{key} = {toml_value(value)}\n"
    header = ["Deliberate test bug: the input C2 of the filter doubled in the design file after the solve.\n",
              "Written by budrf.sizing (make size) from the design file; signoff's fault runs apply it and rebuild the schematic.\n",
              "\n"]
    diff = difflib.unified_diff(lines, new, f"a/{design_path}", f"b/{design_path}")
    return "".join(header) + "".join(diff)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the two-zero filter, or recompute the paper's example")
    parser.add_argument("what", choices=("size", "resize", "paper", "sensitivity"))
    parser.add_argument("--folder", default="build/size")
    parser.add_argument("--output", default=str(DESIGN))
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args(argv)
    if args.what == "paper":
        for line in paper_example():
            print(line)
        return 0
    if args.what == "sensitivity":
        design = Path(args.output)
        Path("doc/sensitivity.md").write_text(study_report(
            inductance_study(design), crossing_study(design), reach_study(design_path=design), best_hold_margin(design),
            crossing_study(design, crossings=TEMPERATURE_CROSSINGS)))
        print("sensitivity: wrote doc/sensitivity.md", flush=True)
        return 0
    if args.what == "resize":
        resize(Path(args.folder), Path(args.output))
    else:
        size(Path(args.folder), Path(args.output), workers=args.workers)
    FAULT.write_text(doubled_input_patch(Path(args.output)))
    print(f"size: wrote {FAULT}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
