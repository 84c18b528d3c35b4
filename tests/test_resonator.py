"""Resonator bench against hand values"""

import math
import pathlib
import re

import pytest

import benchrun

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "resonator.sp"


def figures(text):
    """The figures the bench prints, by name; a name printed twice is an error."""
    found = {}
    for name, value in re.findall(r"^(notch_\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = float(value)
    return found


def run(case, folder):
    return figures(benchrun.run_bench(BENCH, folder, [CASES / case]))


def depth_db(tank_ohms, port_ohms=50):
    """Hand value: a tank of resistance R at resonance, in series between two ports."""
    return 20 * math.log10((2 * port_ohms + tank_ohms) / (2 * port_ohms))


# Single notch
def test_notch_at_hand_frequency(tmp_path):
    found = run("resonator_lc_46p5ghz_r900.spice", tmp_path)
    print(f"bench: {found}")
    assert found["notch_frequency_ghz"] == pytest.approx(46.5, abs=0.05)
    assert found["notch_depth_db"] == pytest.approx(depth_db(900), abs=0.1)


def test_depth_follows_tank_loss(tmp_path):
    found = run("resonator_lc_46p5ghz_r9000.spice", tmp_path)
    assert found["notch_frequency_ghz"] == pytest.approx(46.5, abs=0.05)
    assert found["notch_depth_db"] == pytest.approx(depth_db(9000), abs=0.3)


def test_hand_depths():
    assert depth_db(900) == pytest.approx(20.0)
    assert depth_db(9000) == pytest.approx(39.18, abs=0.01)


# The deeper of two notches, in both orders
@pytest.mark.parametrize("case, expected", [
    ("resonator_two_notches_r9000_r900.spice", 30.0),
    ("resonator_two_notches_r900_r9000.spice", 50.0),
])
def test_deeper_notch_is_chosen(case, expected, tmp_path):
    found = run(case, tmp_path)
    print(f"bench: {found}")
    assert found["notch_frequency_ghz"] == pytest.approx(expected, abs=0.1)


# No notch inside the search
@pytest.mark.parametrize("case", ["resonator_lc_80ghz_r900.spice", "resonator_lc_5ghz_r900.spice"])
def test_notch_outside_search_prints_nothing(case, tmp_path):
    output = benchrun.run_bench(BENCH, tmp_path, [CASES / case])
    assert "no notch from 10.5 to 69.5 GHz" in output
    assert figures(output) == {}


def test_figure_printed_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        figures("notch_frequency_ghz = 4.6e+01\nnotch_frequency_ghz = 4.7e+01\n")
