"""Grover's closed forms for the tests"""

import math

from budrf.inductance import MU0

MICRON = 1e-6


def grover_bar(length, width, thickness):
    """Self inductance of a rectangular bar, Grover, Inductance Calculations, eq. 7.3, in H, lengths in um."""
    l, w, t = length * MICRON, width * MICRON, thickness * MICRON
    return MU0 * l / (2 * math.pi) * (math.log(2 * l / (w + t)) + 0.5 + 0.2235 * (w + t) / l)


def grover_pair(length, distance):
    """Mutual inductance of two equal parallel filaments side by side, Grover, eq. 1.1, in H, lengths in um."""
    l, d = length * MICRON, distance * MICRON
    return MU0 * l / (2 * math.pi) * (math.log(l / d + math.sqrt(1 + (l / d) ** 2)) - math.sqrt(1 + (d / l) ** 2) + d / l)


def grover_filaments(first, second, gap, distance):
    """Mutual inductance of two parallel filaments in line, one past the other's end by a gap and `distance` apart
    across, Grover, Inductance Calculations, eq. 1.3 with its terms for unequal lengths, in H, lengths in um."""

    def term(length):
        x = length * MICRON
        d = distance * MICRON
        return x * math.asinh(x / d) - math.sqrt(x * x + d * d)

    return MU0 / (4 * math.pi) * (term(first + second + gap) - term(first + gap) - term(second + gap) + term(gap))
