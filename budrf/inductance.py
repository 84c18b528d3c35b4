"""Partial inductance and metal loss of straight bars"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from numbers import Real

import numpy as np
from scipy.optimize import least_squares

MU0 = 4e-7 * math.pi
MICRON = 1e-6

# Hoer-Love cancellation wants the x87 extended type where numpy has it.
EXTENDED = np.longdouble


@dataclass(frozen=True)
class Layer:
    sheet_resistance: float
    sheet_low: float
    sheet_high: float
    thickness: float
    bottom: float


# Sheet resistance in ohm/sq (target, min, max) from the SG13G2 process
# specification section 2.13, thickness from section 2.16, and bottom height in
# um from the kit's KLayout 2.5D stack.
LAYERS = {
    "TopMetal2": Layer(0.011, 0.0075, 0.0145, 3.0, 11.23),
    "TopMetal1": Layer(0.018, 0.015, 0.021, 2.0, 6.43),
    "Metal5": Layer(0.088, 0.073, 0.103, 0.49, 5.09),
    "Metal4": Layer(0.088, 0.073, 0.103, 0.49, 4.06),
    "Metal3": Layer(0.088, 0.073, 0.103, 0.49, 3.03),
    "Metal2": Layer(0.088, 0.073, 0.103, 0.49, 2.00),
    "Metal1": Layer(0.110, 0.085, 0.135, 0.42, 1.04),
}

DEFAULT_DIVISIONS = (16, 10)
DEFAULT_BAND = (10e9, 70e9)


def corner_scale(layer: str, corner: str) -> float:
    """Return the metal_scale of a sheet-resistance corner ("low", "typical", "high")."""
    if layer not in LAYERS:
        raise ValueError(f"unknown layer {layer!r}")
    entry = LAYERS[layer]
    values = {"low": entry.sheet_low, "typical": entry.sheet_resistance, "high": entry.sheet_high}
    if corner not in values:
        raise ValueError(f"unknown corner {corner!r}, use low, typical or high")
    return values[corner] / entry.sheet_resistance


# Geometry

def _is_number(value) -> bool:
    return isinstance(value, Real) and not isinstance(value, bool)


def _point(value, name: str) -> tuple[float, float]:
    if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) != 2:
        raise ValueError(f"{name} must be a pair of numbers (x, y), got {value!r}")
    if not all(_is_number(coordinate) for coordinate in value):
        raise ValueError(f"{name} must be a pair of numbers (x, y), got {value!r}")
    point = (float(value[0]), float(value[1]))
    if not all(math.isfinite(coordinate) for coordinate in point):
        raise ValueError(f"{name} has a non-finite coordinate {point!r}")
    return point


@dataclass(frozen=True)
class Segment:
    """Axis-parallel straight bar, coordinates and sizes in um."""

    start: tuple[float, float]
    end: tuple[float, float]
    width: float
    thickness: float
    layer: str = "TopMetal2"
    bottom: float | None = None

    def __post_init__(self):
        start = _point(self.start, "start")
        end = _point(self.end, "end")
        object.__setattr__(self, "start", start)
        object.__setattr__(self, "end", end)

        for name in ("width", "thickness"):
            value = getattr(self, name)
            if not _is_number(value):
                raise ValueError(f"{name} must be a number, got {value!r}")
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite ({value!r})")
            if value <= 0:
                raise ValueError(f"{name} must be positive, got {value!r}")
            object.__setattr__(self, name, float(value))

        if not isinstance(self.layer, str) or self.layer not in LAYERS:
            raise ValueError(f"unknown layer {self.layer!r}, known layers are {sorted(LAYERS)}")
        if self.bottom is not None:
            if not _is_number(self.bottom) or not math.isfinite(self.bottom):
                raise ValueError(f"bottom must be a finite number, got {self.bottom!r}")
            object.__setattr__(self, "bottom", float(self.bottom))

        dx = end[0] - start[0]
        dy = end[1] - start[1]
        if dx == 0 and dy == 0:
            raise ValueError(f"zero-length segment at {start!r}")
        if dx != 0 and dy != 0:
            raise ValueError(f"diagonal segment from {start!r} to {end!r}, only horizontal or vertical bars are allowed")

    @property
    def axis(self) -> int:
        """0 for a horizontal bar, 1 for a vertical bar."""
        return 0 if self.start[1] == self.end[1] else 1

    @property
    def direction(self) -> int:
        """+1 when start-to-end runs toward larger coordinates, else -1."""
        return 1 if self.end[self.axis] > self.start[self.axis] else -1

    @property
    def length(self) -> float:
        return abs(self.end[self.axis] - self.start[self.axis])

    def span(self) -> tuple[float, float]:
        """Extent along the bar."""
        low = min(self.start[self.axis], self.end[self.axis])
        return (low, low + self.length)

    def cross_span(self) -> tuple[float, float]:
        """Extent across the width."""
        centre = self.start[1 - self.axis]
        return (centre - self.width / 2, centre + self.width / 2)

    def vertical_span(self) -> tuple[float, float]:
        bottom = LAYERS[self.layer].bottom if self.bottom is None else self.bottom
        return (bottom, bottom + self.thickness)


SEGMENT_KEYS = ("start", "end", "width", "thickness", "layer")


def read_segments(data) -> list[Segment]:
    """Build segments from dicts with SEGMENT_KEYS or tuples (x0, y0, x1, y1, width, thickness, layer)."""
    if data is None:
        raise ValueError("no segment list given")
    if isinstance(data, (str, bytes, dict)) or not hasattr(data, "__iter__"):
        raise ValueError(f"segment list must be a list of dicts or tuples, got {type(data).__name__}")
    items = list(data)
    if not items:
        raise ValueError("segment list is empty")

    segments = []
    for index, item in enumerate(items):
        try:
            if isinstance(item, Segment):
                segments.append(item)
            elif isinstance(item, dict):
                missing = [key for key in SEGMENT_KEYS if key not in item]
                unknown = [key for key in item if key not in SEGMENT_KEYS]
                if missing or unknown:
                    raise ValueError(f"missing keys {missing}, unknown keys {unknown}")
                segments.append(Segment(**{key: item[key] for key in SEGMENT_KEYS}))
            elif isinstance(item, (tuple, list)):
                if len(item) != 7:
                    raise ValueError(f"expected 7 fields (x0, y0, x1, y1, width, thickness, layer), got {len(item)}")
                x0, y0, x1, y1, width, thickness, layer = item
                segments.append(Segment((x0, y0), (x1, y1), width, thickness, layer))
            else:
                raise ValueError(f"entry is a {type(item).__name__}, not a dict or tuple")
        except ValueError as error:
            raise ValueError(f"segment {index}: {error}") from None
    return segments


# Comparison helpers

def relative_error(value, reference) -> float:
    if reference == 0:
        raise ValueError("relative error against a zero reference")
    return abs(value / reference - 1.0)


def within(value, reference, tolerance) -> bool:
    return relative_error(value, reference) <= tolerance


def worst_relative_error(values, references) -> float:
    values = np.asarray(values, dtype=float)
    references = np.asarray(references, dtype=float)
    if values.shape != references.shape or values.size == 0:
        raise ValueError("values and references must be non-empty and of equal shape")
    if np.any(references == 0):
        raise ValueError("relative error against a zero reference")
    return float(np.max(np.abs(values / references - 1.0)))


# Bar and filament kernels

def _hoer_love(x, y, z):
    """Sixth antiderivative of 1/r from Hoer and Love, "Exact inductance equations for rectangular conductors", eq. 14."""
    x2, y2, z2 = x * x, y * y, z * z
    r = np.sqrt(x2 + y2 + z2)
    total = (x2 * x2 + y2 * y2 + z2 * z2 - 3 * (x2 * y2 + y2 * z2 + x2 * z2)) * r / 60

    with np.errstate(divide="ignore", invalid="ignore"):
        # add the logarithm terms, zero where both other arguments vanish
        for a, b2, c2 in ((x, y2, z2), (y, x2, z2), (z, x2, y2)):
            rest = b2 + c2
            term = (b2 * c2 / 4 - b2 * b2 / 24 - c2 * c2 / 24) * a * np.log((a + r) / np.sqrt(rest))
            total = total + np.where(rest > 0, term, 0)

        # subtract the arctangent terms, zero when any argument vanishes
        nonzero = (x != 0) & (y != 0) & (z != 0)
        for p, q, s in ((x, y, z), (x, z, y), (y, z, x)):
            term = p * q * s ** 3 / 6 * np.arctan(p * q / (s * r))
            total = total - np.where(nonzero, term, 0)
    return total


def _log_distance(u, v):
    """Fourth antiderivative of ln r in the plane, for the geometric mean distance of rectangles."""
    u2, v2 = u * u, v * v
    rho2 = u2 + v2
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithm = np.where(rho2 > 0, np.log(rho2), 0)
        angles = np.where(
            (u != 0) & (v != 0),
            u2 * u * v * np.arctan(v / u) + u * v * v2 * np.arctan(u / v),
            0,
        )
    return (u2 * v2 / 8 - (u2 * u2 + v2 * v2) / 48) * logarithm + angles / 6 - 25 * u2 * v2 / 48


def _filament_length_term(s, distance):
    return s * np.arcsinh(s / distance) - np.sqrt(s * s + distance * distance)


def _graded_edges(low: float, high: float, count: int) -> np.ndarray:
    """Cosine-graded cell edges, fine at both faces where skin current gathers."""
    if count == 1:
        return np.array([low, high])
    steps = np.arange(count + 1)
    return low + (high - low) * (1 - np.cos(np.pi * steps / count)) / 2


def _bar_edges(segment: Segment, divisions: tuple[int, int]):
    across, through = divisions
    return (
        _graded_edges(*segment.cross_span(), across),
        _graded_edges(*segment.vertical_span(), through),
        np.array(segment.span()),
    )


def _edge_differences(first_edges, second_edges):
    return [
        np.asarray(b, dtype=EXTENDED)[:, None] - np.asarray(a, dtype=EXTENDED)[None, :]
        for a, b in zip(first_edges, second_edges)
    ]


def _mixed_difference(table, axes):
    for axis in axes:
        table = np.diff(np.diff(table, axis=axis), axis=axis + 1)
    return table


def _cell_areas(edges) -> np.ndarray:
    return np.outer(np.diff(edges[0]), np.diff(edges[1])).ravel()


def _exact_block(first: Segment, second: Segment, first_divisions, second_divisions):
    """Hoer-Love mutual partial inductance (H) between cells of two parallel bars, same direction.

    Returns the block and an upper bound of its absolute rounding error, which
    grows as (length / section)^4 for long thin cells.
    """
    first_edges = _bar_edges(first, first_divisions)
    second_edges = _bar_edges(second, second_divisions)
    q, r, s = _edge_differences(first_edges, second_edges)
    table = _hoer_love(
        q[:, :, None, None, None, None],
        r[None, None, :, :, None, None],
        s[None, None, None, None, :, :],
    )
    mixed = _mixed_difference(table, (0, 2, 4))[:, :, :, :, 0, 0]

    first_areas = _cell_areas(first_edges)
    second_areas = _cell_areas(second_edges)
    block = -mixed.transpose(1, 3, 0, 2).reshape(first_areas.size, second_areas.size)
    result = np.asarray(block * (1e-7 * MICRON / np.outer(first_areas, second_areas)), dtype=float)

    rounding = 64 * float(np.finfo(EXTENDED).eps) * float(np.max(np.abs(table)))
    bound = rounding * 1e-7 * MICRON / (first_areas.min() * second_areas.min())
    return result, bound


def _mean_distance_block(first: Segment, second: Segment, first_divisions, second_divisions):
    """Parallel-filament mutual inductance (H) at the geometric mean distance of each cell pair.

    Grover's filament formula with the exact rectangle GMD, stable for any
    length; it leaves out end corrections of order (section / length)^2.
    """
    first_edges = _bar_edges(first, first_divisions)
    second_edges = _bar_edges(second, second_divisions)
    q, r, s = _edge_differences(first_edges, second_edges)
    table = _log_distance(q[:, :, None, None], r[None, None, :, :])
    mixed = _mixed_difference(table, (0, 2))

    first_areas = _cell_areas(first_edges)
    second_areas = _cell_areas(second_edges)
    log_mean = mixed.transpose(1, 3, 0, 2).reshape(first_areas.size, second_areas.size)
    log_mean = np.asarray(log_mean, dtype=float) / np.outer(first_areas, second_areas)
    distance = np.exp(log_mean)[:, :, None, None]

    offsets = np.asarray(s, dtype=float)[None, None, :, :]
    terms = _filament_length_term(offsets, distance)
    along = terms[..., 1, 1] - terms[..., 0, 1] - terms[..., 1, 0] + terms[..., 0, 0]
    return -1e-7 * MICRON * along


def _orientation(first: Segment, second: Segment) -> int:
    if first.axis != second.axis:
        return 0
    return first.direction * second.direction


# Hoer-Love is kept while its rounding bound stays below this share of the result.
EXACT_LIMIT = 1e-7


def _bar_mutual(first: Segment, second: Segment) -> float:
    """Same-direction mutual partial inductance of two parallel bars in H."""
    exact, bound = _exact_block(first, second, (1, 1), (1, 1))
    approximate = _mean_distance_block(first, second, (1, 1), (1, 1))
    if bound <= EXACT_LIMIT * abs(approximate[0, 0]):
        return float(exact[0, 0])
    return float(approximate[0, 0])


def mutual_inductance(first: Segment, second: Segment) -> float:
    """Mutual partial inductance in H, signed by the start-to-end directions, zero for perpendicular bars."""
    orientation = _orientation(first, second)
    if orientation == 0:
        return 0.0
    return orientation * _bar_mutual(first, second)


def self_inductance(segment: Segment) -> float:
    """Self partial inductance in H from the Hoer-Love exact bar formula."""
    return _bar_mutual(segment, segment)


def inductance_matrix(segments, plane: Plane | None = None) -> np.ndarray:
    """Partial inductance matrix in H, entry (i, j) signed by the start-to-end directions.

    With a plane, each entry takes in the mutual term of the first bar with the second's image, which carries the
    opposite current.
    """
    segments = list(segments)
    if not segments:
        raise ValueError("segment list is empty")
    count = len(segments)
    matrix = np.zeros((count, count))
    for i in range(count):
        for j in range(i, count):
            matrix[i, j] = matrix[j, i] = mutual_inductance(segments[i], segments[j])
            if plane is not None:
                matrix[i, j] = matrix[j, i] = matrix[i, j] + plane.image_mutual(segments[i], segments[j])
    return matrix


def loop_inductance(segments, signs, plane: Plane | None = None) -> float:
    """Loop inductance sum_i sum_j s_i s_j M_ij in H, s = +1 where current runs start to end."""
    segments = list(segments)
    signs = list(signs)
    if len(signs) != len(segments):
        raise ValueError(f"{len(signs)} signs for {len(segments)} segments")
    if any(sign not in (1, -1) for sign in signs):
        raise ValueError(f"signs must be +1 or -1, got {signs!r}")
    vector = np.array(signs, dtype=float)
    return float(vector @ inductance_matrix(segments, plane) @ vector)


# Image plane

METAL1_TOP = LAYERS["Metal1"].bottom + LAYERS["Metal1"].thickness


@dataclass(frozen=True)
class Plane:
    """A ground at the top of Metal1 that carries the image current of the bars above it.

    fill is the share of Metal1 in the ground's pattern, so its sheet resistance is Metal1's over the fill. axes
    names the bar directions whose image current the pattern lets through (0 horizontal, 1 vertical): a pattern of
    strips along one direction carries only the image of bars along them.
    """

    top: float = METAL1_TOP
    fill: float = 1.0
    axes: tuple[int, ...] = (0, 1)

    def __post_init__(self):
        if not _is_number(self.top) or not math.isfinite(self.top):
            raise ValueError(f"the plane's top must be a finite height, got {self.top!r}")
        if not _is_number(self.fill) or not 0 < self.fill <= 1:
            raise ValueError(f"the plane's fill must lie in (0, 1], got {self.fill!r}")
        if not self.axes or any(axis not in (0, 1) for axis in self.axes):
            raise ValueError(f"the plane's axes must be 0, 1 or both, got {self.axes!r}")

    def carries(self, segment: Segment) -> bool:
        return segment.axis in self.axes

    def height(self, segment: Segment) -> float:
        """Height in um of a bar's middle over the plane."""
        low, high = segment.vertical_span()
        height = (low + high) / 2 - self.top
        if not low >= self.top:
            raise ValueError(f"a bar from {low:g} to {high:g} um does not lie above the plane at {self.top:g} um")
        return height

    def image(self, segment: Segment) -> Segment:
        """The bar mirrored in the plane, drawn end to start, so a current along it runs opposite to the bar's."""
        self.height(segment)
        low, high = segment.vertical_span()
        return Segment(segment.end, segment.start, segment.width, segment.thickness, segment.layer,
                       bottom=2 * self.top - high)

    def image_mutual(self, first: Segment, second: Segment) -> float:
        """Mutual partial inductance in H of the first bar with the second's image, zero where the plane carries none."""
        if not (self.carries(first) and self.carries(second)):
            return 0.0
        return mutual_inductance(first, self.image(second))

    def sheet_resistance(self, metal_scale: float = 1.0) -> float:
        return LAYERS["Metal1"].sheet_resistance * metal_scale / self.fill

    def corner_frequency(self, segment: Segment, metal_scale: float = 1.0) -> float:
        """The frequency in Hz above which the plane's inductance, not its resistance, steers the image current."""
        return self.sheet_resistance(metal_scale) / (2 * math.pi * MU0 * self.height(segment) * MICRON)

    def spread(self, segment: Segment) -> float:
        """The integral across the plane of the squared image current density of a unit bar current, in 1/um.

        The bar is a flat strip of its width at its middle height, so the density is the strip's own spread of
        h / (pi (h^2 + x^2)); a thin wire gives 1 / (2 pi h).
        """
        height, half = self.height(segment), segment.width / 2

        def density(x):
            return (np.arctan((x + half) / height) - np.arctan((x - half) / height)) / (math.pi * segment.width)

        reach = 200 * (height + half)
        x = np.linspace(-reach, reach, 400001)
        inner = float(np.trapezoid(density(x) ** 2, x))

        # add the tails beyond the reach, where the density falls as h / (pi x^2)
        return inner + 2 * height ** 2 / (3 * math.pi ** 2 * reach ** 3)

    def loss(self, segment: Segment, metal_scale: float = 1.0) -> float:
        """Series resistance in ohm that the image current of a unit bar current meets in the plane."""
        if not self.carries(segment):
            return 0.0
        return self.sheet_resistance(metal_scale) * segment.length * self.spread(segment)


# Metal resistance

def resistivity(layer: str, metal_scale: float = 1.0) -> float:
    """Resistivity in ohm m, target sheet resistance times the kit thickness."""
    if layer not in LAYERS:
        raise ValueError(f"unknown layer {layer!r}")
    if not metal_scale > 0:
        raise ValueError(f"metal_scale must be positive, got {metal_scale!r}")
    entry = LAYERS[layer]
    return entry.sheet_resistance * entry.thickness * MICRON * metal_scale


def dc_resistance(segment: Segment, metal_scale: float = 1.0) -> float:
    """DC resistance in ohm, sheet resistance times squares at the kit thickness."""
    rho = resistivity(segment.layer, metal_scale)
    return rho * segment.length / (segment.width * segment.thickness * MICRON)


def skin_depth(frequency: float, layer: str = "TopMetal2", metal_scale: float = 1.0) -> float:
    """Skin depth in m."""
    return math.sqrt(resistivity(layer, metal_scale) / (math.pi * frequency * MU0))


# Filament model of a bar group

@dataclass(frozen=True)
class GroupResponse:
    """Per-bar response of a coupled group, frequency by bar.

    resistance is the power dissipated in the bar over |I|^2, inductance the
    bar's self partial inductance weighted by its actual current, impedance the
    bar impedance matrix and partial the uniform-current partial inductance
    matrix, both with currents along each start-to-end direction.
    """

    frequencies: np.ndarray
    currents: np.ndarray
    resistance: np.ndarray
    inductance: np.ndarray
    impedance: np.ndarray
    partial: np.ndarray

    def branch(self, index: int) -> np.ndarray:
        """Impedance a bar needs in series so that, with the uniform-current mutual couplings of
        partial, the circuit reproduces the solved bar voltage for the imposed currents."""
        own = self.currents[index]
        if own == 0:
            raise ValueError(f"bar {index} carries no current")
        omega = 2 * np.pi * self.frequencies
        total = self.impedance[:, index, index].copy()
        for other, current in enumerate(self.currents):
            if other == index:
                continue
            excess = self.impedance[:, index, other] - 1j * omega * self.partial[index, other]
            total += excess * current / own
        return total


def _volumes_overlap(first: Segment, second: Segment) -> bool:
    if first.axis != second.axis:
        return False
    pairs = (
        (first.span(), second.span()),
        (first.cross_span(), second.cross_span()),
        (first.vertical_span(), second.vertical_span()),
    )
    return all(min(a[1], b[1]) > max(a[0], b[0]) for a, b in pairs)


def _check_divisions(divisions) -> tuple[int, int]:
    try:
        across, through = divisions
    except (TypeError, ValueError):
        raise ValueError(f"divisions must be a pair of counts, got {divisions!r}") from None
    if not all(isinstance(count, int) and count >= 1 for count in (across, through)):
        raise ValueError(f"divisions must be positive integers, got {divisions!r}")
    return across, through


def group_response(bars, frequencies, currents=None, metal_scale: float = 1.0,
                   divisions=DEFAULT_DIVISIONS) -> GroupResponse:
    """Solve the filament partial R and L network of a group of bars with imposed total currents.

    currents are complex bar currents along each start-to-end direction, all 1 by default.
    """
    bars = list(bars)
    if not bars:
        raise ValueError("bar group is empty")
    divisions = _check_divisions(divisions)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.ndim != 1 or np.any(~np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive and finite")
    count = len(bars)
    currents = np.ones(count, dtype=complex) if currents is None else np.asarray(currents, dtype=complex)
    if currents.shape != (count,):
        raise ValueError(f"{currents.size} currents for {count} bars")
    for i in range(count):
        for j in range(i + 1, count):
            if _volumes_overlap(bars[i], bars[j]):
                raise ValueError(f"bars {i} and {j} overlap")

    # build filament resistance and partial inductance
    per_bar = divisions[0] * divisions[1]
    total = count * per_bar
    groups = [slice(i * per_bar, (i + 1) * per_bar) for i in range(count)]
    inductance = np.zeros((total, total))
    resistance = np.zeros(total)
    uniform = np.zeros((total, count))
    for i, bar in enumerate(bars):
        areas = _cell_areas(_bar_edges(bar, divisions))
        resistance[groups[i]] = resistivity(bar.layer, metal_scale) * bar.length / (areas * MICRON)
        uniform[groups[i], i] = areas / areas.sum()
        for j in range(i, count):
            orientation = _orientation(bar, bars[j])
            if orientation == 0:
                continue
            block = orientation * _mean_distance_block(bar, bars[j], divisions, divisions)
            inductance[groups[i], groups[j]] = block
            inductance[groups[j], groups[i]] = block.T

    # correct the filament model to the exact bar matrix at uniform current
    partial = inductance_matrix(bars)
    correction = partial - uniform.T @ inductance @ uniform

    incidence = (uniform > 0).astype(float)
    bar_resistance = np.zeros((frequencies.size, count))
    bar_inductance = np.zeros((frequencies.size, count))
    bar_impedance = np.zeros((frequencies.size, count, count), dtype=complex)
    for index, frequency in enumerate(frequencies):
        omega = 2 * math.pi * frequency

        # solve with the bar voltages as unknowns
        admittance = np.linalg.solve(np.diag(resistance) + 1j * omega * inductance, incidence)
        bar_matrix = np.linalg.inv(incidence.T @ admittance)
        bar_impedance[index] = bar_matrix + 1j * omega * correction
        filament_currents = admittance @ (bar_matrix @ currents)

        for i, rows in enumerate(groups):
            magnitude = abs(currents[i]) ** 2
            if magnitude == 0:
                bar_resistance[index, i] = bar_inductance[index, i] = np.nan
                continue
            part = filament_currents[rows]
            bar_resistance[index, i] = np.sum(resistance[rows] * np.abs(part) ** 2) / magnitude
            weighted = np.real(np.conj(part) @ inductance[rows, rows] @ part) / magnitude
            bar_inductance[index, i] = weighted + correction[i, i]

    return GroupResponse(frequencies, currents, bar_resistance, bar_inductance, bar_impedance, partial)


# Skin and proximity ladder

@dataclass(frozen=True)
class Ladder:
    """Series R and L followed by parallel R-L sections, Z = R + jwL + sum Rk || jwLk."""

    resistance: float
    inductance: float
    sections: tuple[tuple[float, float], ...]
    frequencies: np.ndarray = field(repr=False)
    target_resistance: np.ndarray = field(repr=False)
    target_inductance: np.ndarray = field(repr=False)
    resistance_error: float = 0.0
    inductance_error: float = 0.0

    def impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        total = self.resistance + 1j * omega * self.inductance
        for section_resistance, section_inductance in self.sections:
            branch = 1j * omega * section_inductance
            total = total + section_resistance * branch / (section_resistance + branch)
        return total

    def netlist(self, name: str, first: str, second: str) -> str:
        """Flat ngspice elements between two nodes; the series inductor is L<name> for K couplings."""
        lines = []
        node = f"{name}_1"
        lines.append(f"R{name} {first} {node} {self.resistance:.9g}")
        following = f"{name}_2" if self.sections else second
        lines.append(f"L{name} {node} {following} {self.inductance:.9g}")
        for index, (section_resistance, section_inductance) in enumerate(self.sections, start=1):
            start = following
            following = f"{name}_{index + 2}" if index < len(self.sections) else second
            lines.append(f"R{name}_{index} {start} {following} {section_resistance:.9g}")
            lines.append(f"L{name}_{index} {start} {following} {section_inductance:.9g}")
        return "\n".join(lines) + "\n"


def _section_values(parameters):
    values = np.exp(parameters).reshape(-1, 2)
    return [(resistance, resistance * time) for resistance, time in values]


def _ladder_real(series_resistance, sections, omega):
    total = np.full_like(omega, series_resistance)
    for resistance, inductance in sections:
        ratio = (omega * inductance / resistance) ** 2
        total = total + resistance * ratio / (1 + ratio)
    return total


def _ladder_parallel_inductance(sections, omega):
    total = np.zeros_like(omega)
    for resistance, inductance in sections:
        total = total + inductance / (1 + (omega * inductance / resistance) ** 2)
    return total


def fit_ladder(bar: Segment, neighbours=(), currents=None, metal_scale: float = 1.0,
               band=DEFAULT_BAND, points: int = 15, sections: int = 2,
               divisions=DEFAULT_DIVISIONS) -> Ladder:
    """Fit the ladder of one bar in its group, currents given for (bar, *neighbours).

    The series resistance is the DC resistance. The sections and the series
    inductance are fitted together to the bar's branch impedance in the band,
    so that the ladder plus uniform-current K couplings to the neighbours
    reproduce the solved bar voltage.
    """
    low, high = band
    if not 0 < low < high:
        raise ValueError(f"band must be increasing positive frequencies, got {band!r}")
    if not isinstance(sections, int) or sections < 1:
        raise ValueError(f"sections must be a positive integer, got {sections!r}")
    if points < 2 * sections + 2:
        raise ValueError(f"{points} points cannot fit {sections} sections")

    # solve on a grid four times denser than the fit to check between fit points
    frequencies = np.geomspace(low, high, 4 * points - 3)
    response = group_response([bar, *neighbours], frequencies, currents, metal_scale, divisions)
    omega = 2 * np.pi * frequencies
    target = response.branch(0)
    target_resistance = target.real
    target_inductance = target.imag / omega
    series_resistance = dc_resistance(bar, metal_scale)
    if np.any(target_resistance <= series_resistance) or np.any(target_inductance <= 0):
        raise ValueError("branch impedance has no skin-effect rise to fit, check the neighbour currents")
    fit = slice(None, None, 4)

    # start with poles spread over the band
    excess = target_resistance[-1] - series_resistance
    poles = np.geomspace(low, high, sections + 2)[1:-1]
    start = []
    for pole in poles:
        start += [math.log(2 * excess / sections), math.log(1 / (2 * math.pi * pole))]
    reference = float(np.median(target_inductance))
    start.append(1.0)

    def unpack(parameters):
        return _section_values(parameters[:-1]), parameters[-1] * reference

    def residual(parameters):
        fitted, series_inductance = unpack(parameters)
        real = _ladder_real(series_resistance, fitted, omega[fit])
        inductance = series_inductance + _ladder_parallel_inductance(fitted, omega[fit])
        return np.concatenate([
            real / target_resistance[fit] - 1,
            inductance / target_inductance[fit] - 1,
        ])

    solution = least_squares(residual, np.array(start), method="lm", xtol=1e-12, ftol=1e-12)
    fitted, series_inductance = unpack(solution.x)
    fitted = tuple((float(r), float(l)) for r, l in fitted)

    real = _ladder_real(series_resistance, fitted, omega)
    total_inductance = series_inductance + _ladder_parallel_inductance(fitted, omega)
    return Ladder(
        resistance=series_resistance,
        inductance=float(series_inductance),
        sections=fitted,
        frequencies=frequencies,
        target_resistance=target_resistance,
        target_inductance=target_inductance,
        resistance_error=worst_relative_error(real, target_resistance),
        inductance_error=worst_relative_error(total_inductance, target_inductance),
    )
