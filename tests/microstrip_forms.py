"""Microstrip closed forms for the tests"""

import math

LIGHT = 299792458.0
IMPEDANCE = 4e-7 * math.pi * LIGHT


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
