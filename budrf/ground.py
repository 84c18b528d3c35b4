"""Ground under a bar, solved as filaments"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import inductance
from .inductance import LAYERS, MICRON, Plane, Segment

METAL1 = LAYERS["Metal1"]
LIGHT = 299792458.0
IMPEDANCE = 4e-7 * math.pi * LIGHT


@dataclass(frozen=True)
class BarCase:
    """A bar's series impedance between its two ports at one frequency: R in ohm and L in H."""

    resistance: float
    inductance: float


def _check_frequency(frequency):
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive and finite, got {frequency!r}")
    return float(frequency)


# Filament solve of conductors made of parallel bars
def conductor_impedance(conductors, frequency, divisions, metal_scale=1.0):
    """The impedance matrix in ohm of conductors, each a list of parallel bars joined at both ends.

    Every bar runs along the same axis and direction, from one end plane to the other, and is cut into filaments
    by its entry of divisions (across, through). The filaments of a conductor share its voltage.
    """
    frequency = _check_frequency(frequency)
    bars = [bar for conductor in conductors for bar in conductor]
    if not bars or any(not conductor for conductor in conductors):
        raise ValueError("every conductor needs at least one bar")
    if any(bar.axis != bars[0].axis or bar.direction != bars[0].direction or bar.span() != bars[0].span()
           for bar in bars):
        raise ValueError("the bars must run along one axis and direction between the same two ends")
    cut = [divisions[index] for index, conductor in enumerate(conductors) for _ in conductor]

    # Filament resistance and partial inductance
    areas = [inductance._cell_areas(inductance._bar_edges(bar, parts)) for bar, parts in zip(bars, cut)]
    starts = np.cumsum([0] + [area.size for area in areas])
    total = starts[-1]
    resistance = np.concatenate([inductance.resistivity(bar.layer, metal_scale) * bar.length / (area * MICRON)
                                 for bar, area in zip(bars, areas)])
    partial = np.zeros((total, total))
    for i, first in enumerate(bars):
        for j in range(i, len(bars)):
            block = inductance._mean_distance_block(first, bars[j], cut[i], cut[j])
            partial[starts[i]:starts[i + 1], starts[j]:starts[j + 1]] = block
            partial[starts[j]:starts[j + 1], starts[i]:starts[i + 1]] = block.T

    # Join each conductor's filaments
    incidence = np.zeros((total, len(conductors)))
    index = 0
    for number, conductor in enumerate(conductors):
        for _ in conductor:
            incidence[starts[index]:starts[index + 1], number] = 1.0
            index += 1
    omega = 2 * math.pi * frequency
    admittance = np.linalg.solve(np.diag(resistance) + 1j * omega * partial, incidence)
    return np.linalg.inv(incidence.T @ admittance)


def agrees(case: BarCase, reference: BarCase, inductance_tolerance, resistance_tolerance) -> bool:
    """Whether a case lies within its tolerances of a reference in both L and R."""
    return (inductance.within(case.inductance, reference.inductance, inductance_tolerance)
            and inductance.within(case.resistance, reference.resistance, resistance_tolerance))


def loop_case(matrix, frequency) -> BarCase:
    """The loop of a two-conductor matrix, current out along the first and back along the second."""
    loop = matrix[0, 0] + matrix[1, 1] - matrix[0, 1] - matrix[1, 0]
    return BarCase(float(loop.real), float(loop.imag / (2 * math.pi * frequency)))


# Meshed Metal1 plate under a bar
def plate_strips(bar: Segment, height: float, reach: float = 5.0, count: int = 121, finger=None, slot=0.0):
    """Metal1 strips under a bar along its length, reaching `reach` times the bar's height past each edge.

    A solid plate is cut into `count` strips, finer under the bar. With a finger width, the plate is the slotted
    pattern instead: fingers of that width with `slot` between them, one centred under the bar.
    """
    along = bar.axis
    centre = bar.start[1 - along]
    half = bar.width / 2 + reach * height
    if finger is None:
        if count < 3:
            raise ValueError(f"a plate needs at least 3 strips, got {count}")
        steps = np.linspace(-1.0, 1.0, count + 1)
        edges = centre + half * np.sign(steps) * np.abs(steps) ** 1.5
        spans = list(zip(edges[:-1], edges[1:]))
    else:
        pitch = finger + slot
        side = int((half - finger / 2) // pitch)
        spans = [(centre + n * pitch - finger / 2, centre + n * pitch + finger / 2) for n in range(-side, side + 1)]
    strips = []
    for low, high in spans:
        middle = (low + high) / 2
        start = list(bar.start)
        end = list(bar.end)
        start[1 - along] = end[1 - along] = middle
        strips.append(Segment(tuple(start), tuple(end), high - low, METAL1.thickness, "Metal1"))
    return strips


def plate_case(bar: Segment, frequency, plane: Plane = Plane(), reach=5.0, count=121, finger=None, slot=0.0,
               bar_divisions=(16, 10), metal_scale=1.0) -> BarCase:
    """The loop of a bar over a meshed Metal1 plate, from P1 at one end of the bar to the plate under it.

    The bar's far end P2 is joined straight down to the plate; the joins carry no modelled inductance, as in the
    image model. The plate's strips share their ends, so the image current spreads as their impedance decides.
    """
    height = plane.height(bar)
    strips = plate_strips(bar, height, reach, count, finger, slot)
    matrix = conductor_impedance([[bar], strips], frequency, [bar_divisions, (1, 2)], metal_scale)
    return loop_case(matrix, frequency)


def image_case(bar: Segment, frequency, plane: Plane | None = None, metal_scale=1.0) -> BarCase:
    """The bar as the model writes it at one frequency: its skin ladder, and with a plane its image and loss."""
    frequency = _check_frequency(frequency)
    ladder = inductance.fit_ladder(bar, metal_scale=metal_scale)
    impedance = complex(ladder.impedance(frequency))
    resistance = impedance.real
    value = impedance.imag / (2 * math.pi * frequency)
    if plane is not None:
        value += plane.image_mutual(bar, bar)
        resistance += plane.loss(bar, metal_scale)
    return BarCase(resistance, value)


# Charging current into a shield that carries no image current
def hammerstad_jensen(ratio, permittivity):
    """Z0 in ohm and eps_eff of a zero-thickness microstrip, width/height = ratio.

    Hammerstad and Jensen, "Accurate models for microstrip computer-aided design", the equations for the
    homogeneous line and the effective dielectric constant.
    """
    u, er = ratio, permittivity
    f = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / u) ** 0.7528))
    air = IMPEDANCE / (2 * math.pi) * math.log(f / u + math.sqrt(1 + (2 / u) ** 2))
    a = (1 + math.log((u ** 4 + (u / 52) ** 2) / (u ** 4 + 0.432)) / 49
         + math.log(1 + (u / 18.1) ** 3) / 18.7)
    b = 0.564 * ((er - 0.9) / (er + 3)) ** 0.053
    effective = (er + 1) / 2 + (er - 1) / 2 * (1 + 10 / u) ** (-a * b)
    return air / math.sqrt(effective), effective


def line_capacitance(impedance, effective):
    """Capacitance per unit length in F/m, sqrt(eps_eff) / (c0 Z0)."""
    return math.sqrt(effective) / (LIGHT * impedance)


def microstrip_capacitance(width, height, permittivity=4.1):
    """Capacitance per metre of a strip of a width at a height over a ground, by Hammerstad and Jensen, for the
    charging current only."""
    return line_capacitance(*hammerstad_jensen(width / height, permittivity))


def shield_case(bar: Segment, frequency, pattern="across", sections=20, finger=2.0, slot=1.0, joined="P1",
                plane: Plane = Plane(), capacitance=None, metal_scale=1.0) -> tuple[BarCase, float]:
    """The bar over a shield of fingers joined to GND at one end, driven at P1 with P2 taken to GND.

    The bar is cut into sections, each with its share of the capacitance to the shield at its nodes. With
    "across", the fingers run across the bar and take each node's charging current straight to GND, so they have
    no mutual term with it. With "along", the fingers under the bar run along it, cut into the same sections and
    joined to GND at one end; joined at P1, their charging current flows against the bar's, as an image current
    would. Returns the case and the largest charging current in a finger over the bar's current.
    """
    frequency = _check_frequency(frequency)
    if pattern not in ("across", "along"):
        raise ValueError(f"pattern must be across or along, got {pattern!r}")
    if joined not in ("P1", "P2"):
        raise ValueError(f"the fingers are joined at P1 or P2, not {joined!r}")
    if not isinstance(sections, int) or sections < 2:
        raise ValueError(f"sections must be an integer of at least 2, got {sections!r}")
    height = plane.height(bar)
    per_metre = capacitance if capacitance is not None else microstrip_capacitance(bar.width, height)
    along = bar.axis
    low, high = bar.span()
    step = (high - low) / sections

    def pieces(segment):
        result = []
        for n in range(sections):
            start, end = list(segment.start), list(segment.end)
            start[along], end[along] = low + n * step, low + (n + 1) * step
            result.append(Segment(tuple(start), tuple(end), segment.width, segment.thickness, segment.layer))
        return result

    conductors = [pieces(bar)]
    if pattern == "along":
        conductors += [pieces(strip) for strip in plate_strips(bar, height, 0.0, finger=finger, slot=slot)]

    # Branch impedances of every section
    branches = [piece for conductor in conductors for piece in conductor]
    omega = 2 * math.pi * frequency
    matrix = inductance.inductance_matrix(branches).astype(complex) * 1j * omega
    for index, piece in enumerate(branches):
        matrix[index, index] += inductance.dc_resistance(piece, metal_scale)

    # Number the nodes from P1 to P2 on the bar, then on each finger, and ground P2 and the fingers' joined end
    fingers = len(conductors) - 1
    nodes = (sections + 1) * (1 + fingers)
    incidence = np.zeros((len(branches), nodes))
    for conductor in range(1 + fingers):
        for n in range(sections):
            branch = conductor * sections + n
            incidence[branch, conductor * (sections + 1) + n] = 1.0
            incidence[branch, conductor * (sections + 1) + n + 1] = -1.0
    end = 0 if joined == "P1" else sections
    grounded = [sections] + [conductor * (sections + 1) + end for conductor in range(1, 1 + fingers)]

    # Capacitance of each bar node, to GND or shared over the finger nodes under it
    node_admittance = np.zeros((nodes, nodes), dtype=complex)
    share = per_metre * step * MICRON
    for n in range(sections + 1):
        weight = share / 2 if n in (0, sections) else share
        if fingers == 0:
            node_admittance[n, n] += 1j * omega * weight
            continue
        for finger_index in range(1, fingers + 1):
            other = finger_index * (sections + 1) + n
            value = 1j * omega * weight / fingers
            node_admittance[n, n] += value
            node_admittance[other, other] += value
            node_admittance[n, other] -= value
            node_admittance[other, n] -= value

    # Solve the node voltages with the branch currents, P1 driven by a unit current
    free = [node for node in range(nodes) if node not in grounded]
    reduced = incidence[:, free]
    count = len(branches)
    system = np.block([[matrix, -reduced], [reduced.T, node_admittance[np.ix_(free, free)]]])
    source = np.zeros(count + len(free), dtype=complex)
    source[count + free.index(0)] = 1.0
    solution = np.linalg.solve(system, source)
    impedance = solution[count + free.index(0)]
    voltages = np.zeros(nodes, dtype=complex)
    voltages[free] = solution[count:]
    if fingers:
        ends = [conductor * sections + (0 if joined == "P1" else sections - 1) for conductor in range(1, 1 + fingers)]
        charging = abs(sum(solution[index] for index in ends))
    else:
        charging = abs(sum(node_admittance[n, n] * voltages[n] for n in range(sections + 1)))
    return BarCase(float(impedance.real), float(impedance.imag / omega)), float(charging)
