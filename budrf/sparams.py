"""S-parameters of the second filter"""

import dataclasses
import functools
import math
import pathlib

import numpy as np
import skrf

from . import ngspice

Z0 = 50.0
TABLE = "sparams.txt"
VECTORS = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")

# Band and rejection points of figures(), in Hz
BAND = (27e9, 30e9)
REJECTIONS = {"rejection_14ghz_db": 14e9, "rejection_42ghz_db": 42e9, "rejection_56ghz_db": 56e9}


@dataclasses.dataclass(frozen=True)
class Lumped:
    """Lumped equivalent of the second filter of "Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped
    Elements in 0.13-um (Bi)-CMOS Technology for 5G Wireless Systems" (Section IV, Fig. 12), in F, H and ohm."""

    c2: float
    c3: float
    c1: float
    l1: float
    l2: float
    ls: float
    cs: float
    ca: float = 0.0
    cm: float = 0.0
    rl1: float = 0.0
    rl2: float = 0.0
    rs: float = 0.0
    rc: float = 0.0
    c2_out: float | None = None
    lt: float = 0.0
    ct: float = 0.0
    rt: float = 0.0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "c2_out" and value is None:
                continue
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{field.name} is {value!r}, not a finite number")
            if field.name in ("ca", "cm", "lt", "ct") or field.name.startswith("r"):
                if value < 0:
                    raise ValueError(f"{field.name} is {value!r}, below zero")
            elif value <= 0:
                raise ValueError(f"{field.name} is {value!r}, not above zero")


def grid():
    """1 to 70 GHz in Hz, in 10 MHz steps from 20 to 40 GHz and 100 MHz steps elsewhere."""
    megahertz = np.concatenate([np.arange(1000, 20000, 100), np.arange(20000, 40000, 10), np.arange(40000, 70001, 100)])
    return megahertz * 1e6


def checked_frequencies(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or len(frequencies) == 0:
        raise ValueError("the frequencies are not a list of one or more values")
    if not np.all(np.isfinite(frequencies)) or frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the frequencies are not finite, above zero and rising")
    return frequencies


# ABCD cascade

def series(impedance):
    matrix = np.zeros((len(impedance), 2, 2), dtype=complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = 1
    matrix[:, 0, 1] = impedance
    return matrix


def shunt(admittance):
    matrix = np.zeros((len(admittance), 2, 2), dtype=complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = 1
    matrix[:, 1, 0] = admittance
    return matrix


def even_term(lumped, jw):
    """The impedance that the halves' coupling adds at M in the even mode: RT and LT beside CT, none where LT is zero."""
    if lumped.lt == 0:
        return 0
    return 1 / (1 / (lumped.rt + jw * lumped.lt) + jw * lumped.ct)


def cascade(lumped, frequencies):
    """The filter as a cascade of series and shunt two-ports, for 50 ohm at both ports."""
    frequencies = checked_frequencies(frequencies)
    jw = 2j * np.pi * frequencies

    # Form the branch values
    feed = lumped.rc + 1 / (jw * lumped.c2)
    feed_out = lumped.rc + 1 / (jw * (lumped.c2 if lumped.c2_out is None else lumped.c2_out))
    side = 1 / (lumped.rc + 1 / (jw * lumped.c3)) + jw * lumped.ca
    half = 1 / (1 / (lumped.rl2 + jw * lumped.l2) + 1 / (lumped.rl1 + jw * lumped.l1 + 1 / (jw * lumped.c1)))
    middle = 1 / (even_term(lumped, jw) + lumped.rs + jw * lumped.ls + lumped.rc + 1 / (jw * lumped.cs)) + jw * lumped.cm

    # Chain IN to OUT
    chain = [series(feed), shunt(side), series(half), shunt(middle), series(half), shunt(side), series(feed_out)]
    abcd = functools.reduce(np.matmul, chain)
    s = skrf.network.a2s(abcd, Z0)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=Z0, name="cascade")


# ngspice deck

def branch(name, start, end, parts):
    """Deck lines of elements in series from start to end, each part a (letter, value); zero resistors are left out."""
    parts = [(letter, value) for letter, value in parts if not (letter == "r" and value == 0)]
    nodes = [start, *[f"n{name}_{index}" for index in range(1, len(parts))], end]
    return [f"{letter}{name}_{index} {nodes[index - 1]} {nodes[index]} {float(value)!r}"
            for index, (letter, value) in enumerate(parts, 1)]


def runs(frequencies):
    """The frequencies as runs of equal steps, each (first, last, count)."""
    found = []
    start = 0
    while start < len(frequencies):
        stop = start
        if start + 1 < len(frequencies):
            step = frequencies[start + 1] - frequencies[start]
            stop = start + 1
            while stop + 1 < len(frequencies) and math.isclose(frequencies[stop + 1] - frequencies[stop], step, rel_tol=1e-6):
                stop += 1
        # Sweep a run of two as two single points, since ngspice's sp lin 2 gives only its first point
        if stop == start + 1:
            stop = start
        found.append((frequencies[start], frequencies[stop], stop - start + 1))
        start = stop + 1
    return found


def lumped_deck(lumped, points):
    """An ngspice deck of the filter with ideal R, L and C and an S-parameter sweep over the points, in Hz."""
    points = checked_frequencies(points)
    lines = [
        "Second quasi-lumped bandpass filter, lumped equivalent",
        f"vin in 0 dc 0 ac 1 portnum 1 z0 {Z0:g}",
        f"vout out 0 dc 0 ac 1 portnum 2 z0 {Z0:g}",
    ]

    # Add each side's feed and half
    feeds = {"in": lumped.c2, "out": lumped.c2 if lumped.c2_out is None else lumped.c2_out}
    for port, node in (("in", "a"), ("out", "b")):
        lines += branch(f"feed_{node}", port, node, [("c", feeds[port]), ("r", lumped.rc)])
        lines += branch(f"side_{node}", node, "0", [("c", lumped.c3), ("r", lumped.rc)])
        if lumped.ca:
            lines += branch(f"node_{node}", node, "0", [("c", lumped.ca)])
        lines += branch(f"outer_{node}", node, "m", [("l", lumped.l2), ("r", lumped.rl2)])
        lines += branch(f"inner_{node}", node, "m", [("l", lumped.l1), ("r", lumped.rl1), ("c", lumped.c1)])

    # Add the even-mode term and the series LC at M
    top = "m"
    if lumped.lt:
        top = "mt"
        lines += branch("even", "m", "mt", [("l", lumped.lt), ("r", lumped.rt)])
        if lumped.ct:
            lines += branch("even_c", "m", "mt", [("c", lumped.ct)])
    lines += branch("middle", top, "0", [("l", lumped.ls), ("r", lumped.rs), ("c", lumped.cs), ("r", lumped.rc)])
    if lumped.cm:
        lines += branch("node_m", "m", "0", [("c", lumped.cm)])

    # Sweep each run into one table
    lines += [".control", "set appendwrite", "set wr_singlescale"]
    for first, last, count in runs(points):
        lines += [f"sp lin {count} {first:.12g} {last:.12g}", f"wrdata {TABLE} {' '.join(VECTORS)}"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_table(text, frequencies):
    """The network in a wrdata table of the four S-parameters at the given frequencies."""
    rows = [row.split() for row in text.splitlines() if row.strip()]
    if len(rows) != len(frequencies):
        raise ValueError(f"the table holds {len(rows)} rows for {len(frequencies)} frequencies")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"cannot read the table: {error}") from None
    if table.shape[1] != 1 + 2 * len(VECTORS) or not np.all(np.isfinite(table)):
        raise ValueError(f"the table's rows are not {1 + 2 * len(VECTORS)} finite numbers")
    if not np.allclose(table[:, 0], frequencies, rtol=1e-7, atol=0):
        raise ValueError("the table's frequencies are not the ones asked for")

    # Place S11, S21, S12 and S22
    values = table[:, 1::2] + 1j * table[:, 2::2]
    s = values.reshape(-1, 2, 2).transpose(0, 2, 1)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=Z0, name="ngspice")


def run_deck(deck, frequencies, folder):
    """Run a deck in plain ngspice on one thread in the folder, and read back its table."""
    frequencies = checked_frequencies(frequencies)
    ngspice.run(folder, "filter.cir", deck, (TABLE,), timeout=300)
    table = pathlib.Path(folder) / TABLE
    return read_table(table.read_text(), frequencies)


def ngspice_network(lumped, frequencies, folder):
    """The filter's network from ngspice's S-parameter analysis of lumped_deck()."""
    return run_deck(lumped_deck(lumped, frequencies), frequencies, folder)


# Comparison and figures

def decibels(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def two_port(network):
    if network.s.ndim != 3 or network.s.shape[1:] != (2, 2):
        raise ValueError(f"the network has {network.s.shape[1:]} S-parameters, not a two-port's")
    if not np.all(np.isfinite(network.s)):
        raise ValueError("the network holds values that are not finite")
    return network.s


def compare(first, second, floor_db=-100.0):
    """The largest |S| difference in dB and the largest phase difference in degrees over the four S-parameters.

    A magnitude below floor_db counts as floor_db, and a point where either magnitude is below floor_db
    is left out of the phase difference, because the phase of a deep zero is rounding noise.
    """
    s1, s2 = two_port(first), two_port(second)
    if s1.shape != s2.shape or not np.allclose(first.f, second.f, rtol=1e-9, atol=0):
        raise ValueError("the networks are not on the same frequencies")
    db1, db2 = decibels(s1), decibels(s2)
    magnitude = float(np.max(np.abs(np.maximum(db1, floor_db) - np.maximum(db2, floor_db))))
    above = (db1 > floor_db) & (db2 > floor_db)
    phase = np.abs(np.angle(s1[above] * np.conj(s2[above]), deg=True))
    return magnitude, float(phase.max()) if phase.size else 0.0


def agrees(first, second, db=0.05, degrees=0.5):
    """Whether the networks agree within db in magnitude and degrees in phase, as compare() reads them."""
    magnitude, phase = compare(first, second)
    return magnitude <= db and phase <= degrees


@dataclasses.dataclass(frozen=True)
class Figures:
    peak_ghz: float
    insertion_loss_db: float
    return_loss_db: float
    rejection_14ghz_db: float
    rejection_42ghz_db: float
    rejection_56ghz_db: float


def figures(network):
    """The passband and stopband figures of a filter network, losses and rejections in positive dB.

    The return loss is the worse port's from 27 to 30 GHz, ends included, and each rejection is read
    linearly in dB between the two points beside its frequency.
    """
    s = two_port(network)
    frequencies = network.f
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("the network's frequencies do not rise")
    low, high = min(REJECTIONS.values()), max(REJECTIONS.values())
    if frequencies[0] > low or frequencies[-1] < high:
        raise ValueError(f"the grid from {frequencies[0] / 1e9:g} to {frequencies[-1] / 1e9:g} GHz "
                         f"does not reach {low / 1e9:g} and {high / 1e9:g} GHz")
    band = (frequencies >= BAND[0]) & (frequencies <= BAND[1])
    if frequencies[0] > BAND[0] or frequencies[-1] < BAND[1] or not band.any():
        raise ValueError(f"the grid does not cover {BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz")

    # Read the figures
    transmission = decibels(s[:, 1, 0])
    peak = int(np.argmax(transmission))
    return_loss = -max(decibels(s[band, 0, 0]).max(), decibels(s[band, 1, 1]).max())
    rejections = {name: -float(np.interp(frequency, frequencies, transmission)) for name, frequency in REJECTIONS.items()}
    return Figures(peak_ghz=float(frequencies[peak]) / 1e9, insertion_loss_db=-float(transmission[peak]),
                   return_loss_db=float(return_loss), **rejections)
