"""Current crowding in a close strip pair"""

import math

import numpy as np
import pytest

from budrf.inductance import (DEFAULT_DIVISIONS, MU0, Segment, fit_ladder, group_response, relative_error,
                              resistivity, skin_depth, within)

MICRON = 1e-6
LENGTH = 200.0
WIDTH = 10.0
THICKNESS = 3.0
GAP = 2.0
PITCH = WIDTH + GAP
FREQUENCY = 28e9
LOW_FREQUENCY = 1e6

# The hand estimates hold to first order in the skin depth, which is 0.27 of the gap here,
# so they are allowed 30 %. A factor of 2 either way still fails.
HAND_TOLERANCE = 0.30
LADDER_TOLERANCE = 0.02
GRID_TOLERANCE = 0.005
FINE_DIVISIONS = (32, 20)


def strip(x=0.0, reverse=False, width=WIDTH):
    start, end = (x, 0.0), (x, LENGTH)
    return Segment(end, start, width, THICKNESS) if reverse else Segment(start, end, width, THICKNESS)


def per_micron(ohms):
    """Milliohm per um of strip."""
    return ohms / LENGTH * 1e3


# Hand estimates

def surface_resistance(frequency):
    rho = resistivity("TopMetal2")
    depth = math.sqrt(2 * rho / (2 * math.pi * frequency * MU0))
    return rho / depth


def hand_isolated(frequency):
    """Milliohm per um of a lone strip.

    Wheeler's incremental inductance rule, R' = (Rs / mu0) dL'/dn, on the outer inductance
    mu0 / (2 pi) ln(D / r) of a conductor whose equivalent radius r is taken as proportional to
    w + t. The constant drops out and R' = 2 Rs / (pi (w + t)).
    """
    width = math.pi * (WIDTH + THICKNESS) / 2
    return surface_resistance(frequency) / (width * MICRON) * 1e-3


def hand_pair(frequency):
    """Milliohm per um of one strip of the pair with opposing currents.

    The line capacitance is split into the facing sidewalls as parallel plates, t / s, and the
    two mouths of the gap, which together see the field of thin coplanar strips,
    (2 / pi) ln(4 (s + 2 w) / s) in the small-gap form of the map. With L' = mu0 eps0 / C',
    Wheeler's rule gives R' of both strips as Rs |dc/dn| / c^2 with c = C' / eps0, every wall
    receding by dn (s grows by 2 dn, w and t shrink by 2 dn).
    """
    s, w, t = GAP, WIDTH, THICKNESS
    capacitance = 2 / math.pi * math.log(4 * (s + 2 * w) / s) + t / s
    slope = 4 / math.pi * (1 / s + 1 / (s + 2 * w)) + 2 / s + 2 * t / s ** 2
    both = surface_resistance(frequency) * slope / capacitance ** 2 / MICRON
    return both / 2 * 1e-3


def current_width(frequency, milliohm_per_micron):
    """Width in um over which a uniform skin current gives the same loss."""
    return surface_resistance(frequency) / (milliohm_per_micron * 1e3) / MICRON


# Filament solves

@pytest.fixture(scope="module")
def solves():
    frequencies = [LOW_FREQUENCY, FREQUENCY]
    print(f"\nsolve {LENGTH:g} um strips, {WIDTH:g} by {THICKNESS:g} um, gap {GAP:g} um, divisions {DEFAULT_DIVISIONS}")
    isolated = group_response([strip()], frequencies)
    opposing = group_response([strip(), strip(PITCH, reverse=True)], frequencies, [1, 1])
    same = group_response([strip(), strip(PITCH)], frequencies, [1, 1])
    return {
        "isolated": per_micron(isolated.resistance[:, 0]),
        "opposing": per_micron(opposing.resistance[:, 0]),
        "same": per_micron(same.resistance[:, 0]),
    }


def test_skin_depth_is_about_half_a_micron():
    depth = skin_depth(FREQUENCY) / MICRON
    print(f"\nskin depth at 28 GHz {depth:.3f} um, surface resistance {surface_resistance(FREQUENCY) * 1e3:.2f} mohm/sq")
    assert depth == pytest.approx(0.546, abs=0.002)
    assert surface_resistance(FREQUENCY) == pytest.approx(resistivity("TopMetal2") / skin_depth(FREQUENCY))


def test_pair_crowds_against_the_isolated_strip(solves):
    isolated, pair = solves["isolated"][1], solves["opposing"][1]
    ratio = pair / isolated
    print(f"\nisolated strip {isolated:.3f} mohm/um, current width {current_width(FREQUENCY, isolated):.1f} um")
    print(f"opposing pair  {pair:.3f} mohm/um, current width {current_width(FREQUENCY, pair):.1f} um")
    print(f"close-pair resistance ratio {ratio:.3f}")
    assert ratio > 1.0


def test_hand_estimates_follow_the_solve(solves):
    isolated, pair = solves["isolated"][1], solves["opposing"][1]
    hand_alone, hand_close = hand_isolated(FREQUENCY), hand_pair(FREQUENCY)
    print(f"\nhand isolated {hand_alone:.3f} mohm/um, current width {current_width(FREQUENCY, hand_alone):.1f} um, "
          f"solve off by {isolated / hand_alone - 1:+.1%}")
    print(f"hand pair     {hand_close:.3f} mohm/um, current width {current_width(FREQUENCY, hand_close):.1f} um, "
          f"solve off by {pair / hand_close - 1:+.1%}")
    print(f"hand ratio    {hand_close / hand_alone:.3f} against {pair / isolated:.3f}")
    assert within(isolated, hand_alone, HAND_TOLERANCE)
    assert within(pair, hand_close, HAND_TOLERANCE)

    # Check that the tolerance catches a factor of 2
    for scale in (0.5, 2.0):
        assert not within(isolated, scale * hand_alone, HAND_TOLERANCE)
        assert not within(pair, scale * hand_close, HAND_TOLERANCE)


def test_ladder_with_the_neighbour_carries_the_crowding(solves):
    isolated, pair = solves["isolated"][1], solves["opposing"][1]
    coupled = fit_ladder(strip(), [strip(PITCH, reverse=True)], currents=[1, 1])
    alone = fit_ladder(strip())
    coupled_value = per_micron(coupled.impedance(FREQUENCY).real)
    alone_value = per_micron(alone.impedance(FREQUENCY).real)
    print(f"\nladder with neighbour {coupled_value:.3f} mohm/um, off the pair solve by {coupled_value / pair - 1:+.1%}")
    print(f"ladder alone          {alone_value:.3f} mohm/um, off the pair solve by {alone_value / pair - 1:+.1%}")
    print(f"fit errors with neighbour: resistance {coupled.resistance_error:.2%}, "
          f"inductance {coupled.inductance_error:.2%}")
    assert within(coupled_value, pair, LADDER_TOLERANCE)
    assert within(alone_value, isolated, LADDER_TOLERANCE)
    assert relative_error(alone_value, pair) > 0.3


def test_ratio_converges_with_the_grid(solves):
    coarse = solves["opposing"][1] / solves["isolated"][1]
    isolated = group_response([strip()], [FREQUENCY], divisions=FINE_DIVISIONS)
    opposing = group_response([strip(), strip(PITCH, reverse=True)], [FREQUENCY], [1, 1],
                              divisions=FINE_DIVISIONS)
    fine = opposing.resistance[0, 0] / isolated.resistance[0, 0]
    print(f"\nratio {coarse:.4f} at {DEFAULT_DIVISIONS}, {fine:.4f} at {FINE_DIVISIONS}, "
          f"change {fine / coarse - 1:+.2%}")
    assert within(coarse, fine, GRID_TOLERANCE)


# Sense of the ratio

def test_ratio_is_one_at_low_frequency(solves):
    print()
    for name in ("opposing", "same"):
        ratio = solves[name][0] / solves["isolated"][0]
        print(f"{name} ratio at 1 MHz {ratio:.5f}")
        assert ratio == pytest.approx(1.0, abs=0.01)


def test_same_direction_pair_crowds_less(solves):
    opposing = solves["opposing"][1] / solves["isolated"][1]
    same = solves["same"][1] / solves["isolated"][1]
    print(f"\nratio with opposing currents {opposing:.3f}, with currents in the same direction {same:.3f}")
    assert 1.0 < same < opposing - 0.2


def test_ratio_rises_with_frequency():
    frequencies = np.array([LOW_FREQUENCY, 7e9, FREQUENCY, 112e9])
    isolated = group_response([strip()], frequencies).resistance[:, 0]
    opposing = group_response([strip(), strip(PITCH, reverse=True)], frequencies, [1, 1]).resistance[:, 0]
    ratios = opposing / isolated
    print()
    for frequency, alone, pair, ratio in zip(frequencies, per_micron(isolated), per_micron(opposing), ratios):
        # Give a current width only where the current keeps to a skin layer
        widths = ""
        if skin_depth(frequency) < THICKNESS * MICRON / 2:
            widths = (f", current width isolated {current_width(frequency, alone):.1f} um, "
                      f"pair {current_width(frequency, pair):.1f} um")
        print(f"{frequency / 1e9:g} GHz ratio {ratio:.3f}{widths}")
    assert np.all(np.diff(ratios) > 0)


# Bad input

def test_zero_width_strip_fails():
    with pytest.raises(ValueError, match="width"):
        strip(width=0.0)


def test_overlapping_strips_fail():
    with pytest.raises(ValueError, match="overlap"):
        group_response([strip(), strip(WIDTH - 1.0, reverse=True)], [FREQUENCY], [1, 1])
    with pytest.raises(ValueError, match="overlap"):
        fit_ladder(strip(), [strip(WIDTH - 1.0, reverse=True)], currents=[1, 1])



def test_hand_ratio_follows_the_solve(solves):
    solved = solves["opposing"][1] / solves["isolated"][1]
    hand = hand_pair(FREQUENCY) / hand_isolated(FREQUENCY)
    print(f"\nhand ratio {hand:.3f} against the solve's {solved:.3f}, solve off by {solved / hand - 1:+.1%}")
    assert within(solved, hand, HAND_TOLERANCE)
    for scale in (0.5, 2.0):
        assert not within(solved, scale * hand, HAND_TOLERANCE)
