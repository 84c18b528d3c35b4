"""Capacitance of strip cross-sections"""

from __future__ import annotations

import math
import os
import pathlib
import re
from collections.abc import Sequence
from dataclasses import dataclass
from numbers import Real

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

EPSILON0 = 8.8541878128e-12

# F/m to aF/um
ATTOFARAD_PER_MICRON = 1e12


@dataclass(frozen=True)
class Dielectric:
    """Planar layer, heights in um."""

    name: str
    thickness: float
    permittivity: float
    bottom: float = 0.0

    @property
    def top(self) -> float:
        return self.bottom + self.thickness


@dataclass(frozen=True)
class Conductor:
    """Metal level, heights in um."""

    name: str
    thickness: float
    bottom: float

    @property
    def top(self) -> float:
        return self.bottom + self.thickness


@dataclass(frozen=True)
class Stack:
    """Dielectrics from the bottom up and conductors by name, heights in um above the silicon surface."""

    technology: str
    dielectrics: tuple[Dielectric, ...]
    conductors: dict[str, Conductor]

    def conductor(self, name: str) -> Conductor:
        if name not in self.conductors:
            raise ValueError(f"no conductor {name!r} in the {self.technology} stack, known are {sorted(self.conductors)}")
        return self.conductors[name]


# Interconnect technology file

def default_stack_path() -> pathlib.Path:
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return pdk / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


LAYER_LINE = re.compile(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^{}]*)\}")
TECHNOLOGY_LINE = re.compile(r"TECHNOLOGY\s*=\s*(\S+)")
SETTINGS = re.compile(r"(?:\s*[A-Z_]+\s*=\s*[^\s={}]+)*\s*")
SETTING = re.compile(r"([A-Z_]+)\s*=\s*([^\s={}]+)")

NUMBER_KEYS = {"THICKNESS", "ER", "WMIN", "SMIN", "RPSQ", "AREA", "RPV"}
KEYS = {
    "DIELECTRIC": ({"THICKNESS", "ER"}, {"THICKNESS", "ER"}),
    "CONDUCTOR": ({"THICKNESS"}, {"THICKNESS", "WMIN", "SMIN", "RPSQ", "LAYER_TYPE"}),
    "VIA": ({"FROM", "TO"}, {"FROM", "TO", "AREA", "RPV"}),
}


def _settings(kind: str, body: str) -> dict:
    if not SETTINGS.fullmatch(body):
        raise ValueError(f"cannot read the settings {{{body.strip()}}}")
    values = {}
    for key, text in SETTING.findall(body):
        if key in values:
            raise ValueError(f"{key} is given twice")
        if key in NUMBER_KEYS:
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{key}={text} is not a number") from None
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{key}={text} must be a finite number, zero or above")
            values[key] = value
        else:
            values[key] = text
    required, allowed = KEYS[kind]
    missing = sorted(required - values.keys())
    if missing:
        raise ValueError(f"{kind} lacks {', '.join(missing)}")
    unknown = sorted(values.keys() - allowed)
    if unknown:
        raise ValueError(f"{kind} has the unknown keys {', '.join(unknown)}")
    for key in ("THICKNESS", "ER"):
        if key in values and values[key] <= 0:
            raise ValueError(f"{key} must be above zero")
    return values


def read_stack(path: str | os.PathLike | None = None) -> Stack:
    """Read an interconnect technology file (ITF), by default the kit's typical SG13G2 stack."""
    path = pathlib.Path(path) if path is not None else default_stack_path()
    if not path.is_file():
        raise FileNotFoundError(f"no stack file at {path}")

    # read the layers from the top down
    technology = None
    layers = []
    vias = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("$", 1)[0].strip()
        if not line:
            continue
        try:
            match = TECHNOLOGY_LINE.fullmatch(line)
            if match:
                if technology is not None:
                    raise ValueError("TECHNOLOGY is given twice")
                technology = match.group(1)
                continue
            match = LAYER_LINE.fullmatch(line)
            if not match:
                raise ValueError("not a TECHNOLOGY, DIELECTRIC, CONDUCTOR or VIA line")
            kind, name, body = match.groups()
            values = _settings(kind, body)
            if kind == "VIA":
                vias.append((name, values["FROM"], values["TO"]))
            elif vias:
                raise ValueError(f"{kind} {name} follows the VIA lines")
            else:
                layers.append((kind, name, values))
        except ValueError as error:
            raise ValueError(f"{path}, line {number}: {error}: {raw.strip()!r}") from None

    if technology is None:
        raise ValueError(f"{path}: no TECHNOLOGY line")
    if not any(kind == "DIELECTRIC" for kind, _, _ in layers):
        raise ValueError(f"{path}: no DIELECTRIC layer")

    # stack the layers from the bottom up
    dielectrics = []
    conductors = {}
    waiting = []
    height = 0.0
    for kind, name, values in reversed(layers):
        if kind == "DIELECTRIC":
            dielectrics.append(Dielectric(name, values["THICKNESS"], values["ER"], height))
            height = round(height + values["THICKNESS"], 9)
            waiting = []
        else:
            if name in conductors:
                raise ValueError(f"{path}: conductor {name} is given twice")
            conductors[name] = Conductor(name, values["THICKNESS"], height)
            waiting.append(name)
    if waiting:
        raise ValueError(f"{path}: no dielectric above conductor {', '.join(waiting)}")
    if not conductors:
        raise ValueError(f"{path}: no CONDUCTOR layer")

    # Put zero at the bottom of the lowest conductor, Activ, as the kit's KLayout stack does; the two then
    # agree from Metal2 up to TopMetal2. The ITF sets Metal1 one nitride layer (0.04 um) higher than
    # KLayout, 1.08 against 1.04 um, and the solver keeps the ITF.
    datum = min(conductor.bottom for conductor in conductors.values())
    dielectrics = tuple(Dielectric(d.name, d.thickness, d.permittivity, round(d.bottom - datum, 9)) for d in dielectrics)
    conductors = {name: Conductor(name, c.thickness, round(c.bottom - datum, 9)) for name, c in conductors.items()}

    # check the via ends
    for name, first, second in vias:
        for end in (first, second):
            if end not in conductors:
                raise ValueError(f"{path}: VIA {name} names the unknown conductor {end}")

    return Stack(technology, dielectrics, conductors)


# Strips and mesh

def _is_number(value) -> bool:
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class Strip:
    """Conductor rectangle in the cross-section, in um; a zero thickness makes a sheet."""

    left: float
    width: float
    bottom: float
    thickness: float

    def __post_init__(self):
        for name in ("left", "width", "bottom", "thickness"):
            value = getattr(self, name)
            if not _is_number(value):
                raise ValueError(f"strip {name} must be a finite number, got {value!r}")
            object.__setattr__(self, name, float(value))
        if self.width <= 0:
            raise ValueError(f"strip width must be above zero, got {self.width!r}")
        if self.thickness < 0:
            raise ValueError(f"strip thickness must be zero or above, got {self.thickness!r}")

    @property
    def right(self) -> float:
        return self.left + self.width

    @property
    def top(self) -> float:
        return self.bottom + self.thickness


@dataclass(frozen=True)
class Mesh:
    """Cell sizes and wall distances in um.

    Cells start at finest_cell on every strip face and layer face and grow by
    growth up to largest_cell. The side walls stand side_distance beyond the
    outermost strip edges and the top wall top_distance above the highest strip
    face; the walls are Neumann boundaries. refine splits every cell into that
    many equal cells.
    """

    finest_cell: float = 0.02
    largest_cell: float = 50.0
    growth: float = 1.2
    side_distance: float = 1000.0
    top_distance: float = 1000.0
    refine: int = 1

    def __post_init__(self):
        for name in ("finest_cell", "largest_cell", "side_distance", "top_distance"):
            value = getattr(self, name)
            if not _is_number(value) or value <= 0:
                raise ValueError(f"mesh {name} must be above zero, got {value!r}")
        if not _is_number(self.growth) or not 1 <= self.growth <= 2:
            raise ValueError(f"mesh growth must lie from 1 to 2, got {self.growth!r}")
        if self.largest_cell < self.finest_cell:
            raise ValueError("mesh largest_cell is below finest_cell")
        if not isinstance(self.refine, int) or isinstance(self.refine, bool) or self.refine < 1:
            raise ValueError(f"mesh refine must be a positive integer, got {self.refine!r}")


def _graded_sizes(length: float, mesh: Mesh) -> list[float]:
    """Cell sizes from finest_cell upward, as many as come closest to length."""
    sizes = []
    total = 0.0
    size = mesh.finest_cell
    while total + size / 2 < length or not sizes:
        sizes.append(size)
        total += size
        size = min(size * mesh.growth, mesh.largest_cell)
    return sizes


def _interval(low: float, high: float, mesh: Mesh, fine_low: bool, fine_high: bool) -> np.ndarray:
    length = high - low
    if fine_low and fine_high:
        half = _graded_sizes(length / 2, mesh)
        sizes = np.array(half + half[::-1])
    else:
        sizes = np.array(_graded_sizes(length, mesh))
        if fine_high:
            sizes = sizes[::-1]
    sizes *= length / sizes.sum()
    return low + np.concatenate([[0.0], np.cumsum(sizes)[:-1]])


def _grid_lines(points, mesh: Mesh, fine_first: bool, fine_last: bool) -> np.ndarray:
    """Grid lines through every point, graded from each inner point and from the outer ones when asked."""
    points = np.unique(np.asarray(points, dtype=float))
    tolerance = 1e-9 * max(1.0, float(np.max(np.abs(points))))
    points = points[np.concatenate([[True], np.diff(points) > tolerance])]
    pieces = []
    last = len(points) - 2
    for index in range(last + 1):
        fine_low = fine_first or index > 0
        fine_high = fine_last or index < last
        pieces.append(_interval(points[index], points[index + 1], mesh, fine_low, fine_high))
    lines = np.concatenate(pieces + [points[-1:]])

    # split every cell evenly
    if mesh.refine > 1:
        fractions = np.arange(mesh.refine) / mesh.refine
        lines = np.concatenate([(lines[:-1, None] + np.diff(lines)[:, None] * fractions).ravel(), lines[-1:]])
    return lines


# Laplace solve

def _check_dielectrics(dielectrics: Sequence[Dielectric]) -> tuple[Dielectric, ...]:
    layers = tuple(dielectrics)
    if not layers or not all(isinstance(layer, Dielectric) for layer in layers):
        raise ValueError("dielectrics must be a non-empty list of Dielectric layers")
    for layer in layers:
        if not (_is_number(layer.thickness) and layer.thickness > 0):
            raise ValueError(f"dielectric {layer.name} has thickness {layer.thickness!r}, it must be above zero")
        if not (_is_number(layer.permittivity) and layer.permittivity > 0):
            raise ValueError(f"dielectric {layer.name} has permittivity {layer.permittivity!r}, it must be above zero")
    for lower, upper in zip(layers, layers[1:]):
        if abs(lower.top - upper.bottom) > 1e-9 * max(1.0, abs(upper.bottom)):
            raise ValueError(f"dielectric {upper.name} does not start at the top of {lower.name}")
    return layers


def _cell_permittivity(middles: np.ndarray, layers: tuple[Dielectric, ...]) -> np.ndarray:
    """Relative permittivity at the cell middles; the top layer reaches up to the top wall."""
    if np.any(middles < layers[0].bottom):
        raise ValueError(f"the ground plane lies below the lowest dielectric, at {layers[0].bottom} um")
    tops = np.array([layer.top for layer in layers[:-1]])
    values = np.array([layer.permittivity for layer in layers])
    return values[np.searchsorted(tops, middles, side="right")]


def _check_strips(strips: Sequence[Strip], ground_height: float) -> tuple[Strip, ...]:
    strips = tuple(strips)
    if not strips or not all(isinstance(strip, Strip) for strip in strips):
        raise ValueError("strips must be a non-empty list of Strip rectangles")
    for index, strip in enumerate(strips):
        if strip.bottom <= ground_height:
            raise ValueError(f"strip {index} reaches down to the ground plane at {ground_height} um")
    for i in range(len(strips)):
        for j in range(i + 1, len(strips)):
            a, b = strips[i], strips[j]
            if a.left <= b.right and b.left <= a.right and a.bottom <= b.top and b.bottom <= a.top:
                raise ValueError(f"strips {i} and {j} overlap or touch")
    return strips


def capacitance_matrix(strips: Sequence[Strip], dielectrics: Sequence[Dielectric], ground_height: float,
                       mesh: Mesh | None = None) -> np.ndarray:
    """Maxwell capacitance matrix per unit length in F/m of strips over a ground plane.

    strips are Strip rectangles in um, dielectrics the planar layers from the
    bottom up, and ground_height the height of the ground plane in um. Entry
    (i, j) is the charge on strip i with strip j at 1 V and the others at 0.
    The solve is a node-based finite-volume Laplace solve with Neumann walls
    and one sparse LU factorization for all strips.
    """
    mesh = mesh or Mesh()
    if not _is_number(ground_height):
        raise ValueError(f"ground height must be a finite number, got {ground_height!r}")
    layers = _check_dielectrics(dielectrics)
    strips = _check_strips(strips, ground_height)

    # lay the grid lines
    left = min(strip.left for strip in strips) - mesh.side_distance
    right = max(strip.right for strip in strips) + mesh.side_distance
    ceiling = max(strip.top for strip in strips) + mesh.top_distance
    x_points = [left, right] + [edge for strip in strips for edge in (strip.left, strip.right)]
    z_points = [ground_height, ceiling] + [face for strip in strips for face in (strip.bottom, strip.top)]
    z_points += [layer.bottom for layer in layers if ground_height < layer.bottom < ceiling]
    x = _grid_lines(x_points, mesh, fine_first=False, fine_last=False)
    z = _grid_lines(z_points, mesh, fine_first=True, fine_last=False)
    dx, dz = np.diff(x), np.diff(z)
    columns, rows = x.size, z.size

    # weigh the cells by permittivity
    permittivity = _cell_permittivity((z[:-1] + z[1:]) / 2, layers)
    cells = np.zeros((rows + 1, columns + 1))
    cells[1:-1, 1:-1] = permittivity[:, None]
    widths = np.concatenate([[0.0], dx, [0.0]])
    heights = np.concatenate([[0.0], dz, [0.0]])

    # assemble the node conductances
    node = np.arange(rows * columns).reshape(rows, columns)
    across = (cells[:-1, 1:-1] * heights[:-1, None] + cells[1:, 1:-1] * heights[1:, None]) / (2 * dx[None, :])
    upward = (cells[1:-1, :-1] * widths[None, :-1] + cells[1:-1, 1:] * widths[None, 1:]) / (2 * dz[:, None])
    first = np.concatenate([node[:, :-1].ravel(), node[:-1, :].ravel()])
    second = np.concatenate([node[:, 1:].ravel(), node[1:, :].ravel()])
    weight = np.concatenate([across.ravel(), upward.ravel()])
    size = rows * columns
    stiffness = coo_matrix(
        (np.concatenate([weight, weight, -weight, -weight]),
         (np.concatenate([first, second, first, second]), np.concatenate([first, second, second, first]))),
        shape=(size, size),
    ).tocsr()

    # mark the ground row and the strip nodes
    owner = np.full((rows, columns), -1)
    owner[0, :] = len(strips)
    tolerance = 1e-9 * max(1.0, float(np.max(np.abs(x))), float(np.max(np.abs(z))))
    for index, strip in enumerate(strips):
        inside_x = (x >= strip.left - tolerance) & (x <= strip.right + tolerance)
        inside_z = (z >= strip.bottom - tolerance) & (z <= strip.top + tolerance)
        owner[np.ix_(inside_z, inside_x)] = index
    owner = owner.ravel()
    free = np.flatnonzero(owner < 0)
    fixed = np.flatnonzero(owner >= 0)

    # solve once per strip at 1 V
    potentials = np.zeros((size, len(strips)))
    for index in range(len(strips)):
        potentials[owner == index, index] = 1.0
    factor = splu(stiffness[free][:, free].tocsc(), permc_spec="MMD_AT_PLUS_A")
    potentials[free] = factor.solve(-(stiffness[free][:, fixed] @ potentials[fixed]))

    # sum the charge on each strip
    charge = stiffness @ potentials
    matrix = np.zeros((len(strips), len(strips)))
    for index in range(len(strips)):
        matrix[index] = charge[owner == index].sum(axis=0)
    return EPSILON0 * matrix


# Rows of strips on one metal

@dataclass(frozen=True)
class RowCapacitance:
    """Capacitances of a row of strips, listed left to right."""

    coupling: tuple[float, ...]
    ground: tuple[float, ...]
    matrix: np.ndarray

    def __repr__(self):
        coupling = ", ".join(f"{value:.2f}" for value in self.coupling)
        ground = ", ".join(f"{value:.2f}" for value in self.ground)
        return f"RowCapacitance(coupling=[{coupling}] aF/um, ground=[{ground}] aF/um)"


def _lengths(values, name: str, count: int | None = None) -> list[float]:
    if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__"):
        raise ValueError(f"{name} must be a list of numbers in um, got {values!r}")
    values = list(values)
    if count is not None and len(values) != count:
        raise ValueError(f"{len(values)} {name} given, {count} wanted")
    for value in values:
        if not _is_number(value) or value <= 0:
            raise ValueError(f"{name} must be finite and above zero, got {value!r}")
    return [float(value) for value in values]


def row_capacitance(widths: Sequence[float], gaps: Sequence[float], layer: str = "TopMetal2",
                    ground_height: float | None = None, stack: Stack | None = None,
                    mesh: Mesh | None = None) -> RowCapacitance:
    """Coupling and ground capacitance of a row of strips on one metal level.

    widths are the strip widths in um from left to right and gaps the spaces
    between neighbours in um, one fewer. The strips take the layer's bottom
    height and thickness from the stack, by default the kit's typical ITF. The
    ground plane stands at ground_height in um, by default the top of Metal1.
    coupling holds -C[i, i+1] for each neighbouring pair and ground the row
    sums, both in aF/um; matrix is the Maxwell matrix in F/m.
    """
    widths = _lengths(widths, "widths")
    if not widths:
        raise ValueError("no strip widths given")
    gaps = _lengths(gaps, "gaps", len(widths) - 1)
    stack = stack if stack is not None else read_stack()
    metal = stack.conductor(layer)
    if ground_height is None:
        ground_height = stack.conductor("Metal1").top

    # place the strips from x = 0
    lefts = [0.0]
    for width, gap in zip(widths, gaps):
        lefts.append(lefts[-1] + width + gap)
    strips = [Strip(left, width, metal.bottom, metal.thickness) for left, width in zip(lefts, widths)]

    matrix = capacitance_matrix(strips, stack.dielectrics, ground_height, mesh)
    coupling = tuple(float(-matrix[i, i + 1] * ATTOFARAD_PER_MICRON) for i in range(len(strips) - 1))
    ground = tuple(float(value * ATTOFARAD_PER_MICRON) for value in matrix.sum(axis=1))
    return RowCapacitance(coupling, ground, matrix)
