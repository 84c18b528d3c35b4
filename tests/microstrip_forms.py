"""Microstrip closed forms for the tests"""

import math

LIGHT = 299792458.0
IMPEDANCE = 4e-7 * math.pi * LIGHT


def hammerstad_jensen(ratio, permittivity):
    """Z0 in ohm and eps_eff of a zero-thickness microstrip, width/height = ratio.

    Hammerstad and Jensen, "Accurate models for microstrip computer-aided
    design", the equations for the homogeneous line and the effective
    dielectric constant.
    """
    u, er = ratio, permittivity
    f = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / u) ** 0.7528))
    air = IMPEDANCE / (2 * math.pi) * math.log(f / u + math.sqrt(1 + (2 / u) ** 2))
    a = (1 + math.log((u ** 4 + (u / 52) ** 2) / (u ** 4 + 0.432)) / 49
         + math.log(1 + (u / 18.1) ** 3) / 18.7)
    b = 0.564 * ((er - 0.9) / (er + 3)) ** 0.053
    effective = (er + 1) / 2 + (er - 1) / 2 * (1 + 10 / u) ** (-a * b)
    return air / math.sqrt(effective), effective


def wheeler_impedance(ratio, permittivity):
    """Z0 in ohm of a zero-thickness microstrip, width/height = ratio.

    Wheeler, "Transmission-line properties of a strip on a dielectric sheet on
    a plane", the formula for the strip of effective width.
    """
    er = permittivity
    scaled = 4 / ratio
    factor = (14 + 8 / er) / 11 * scaled
    root = math.sqrt(factor ** 2 + (1 + 1 / er) / 2 * math.pi ** 2)
    return IMPEDANCE / (2 * math.pi * math.sqrt(2 * (1 + er))) * math.log(1 + scaled * (factor + root))


def wheeler(ratio, permittivity):
    """Z0 in ohm and eps_eff from Wheeler's formula, eps_eff from the line in air over the line on the sheet."""
    impedance = wheeler_impedance(ratio, permittivity)
    return impedance, (wheeler_impedance(ratio, 1.0) / impedance) ** 2


def line_capacitance(impedance, effective):
    """Capacitance per unit length in F/m, sqrt(eps_eff) / (c0 Z0)."""
    return math.sqrt(effective) / (LIGHT * impedance)
