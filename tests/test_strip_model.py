"""Loop inductance of the written strip-line model"""

import math
import pathlib
import re

import numpy as np
import pytest

import benchrun
from budrf import extract, inductance
from budrf.primitives.folded_line import TABLE_I, FoldedLine

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "models" / "inductors.spice"
FREQUENCIES = (1e9, 28e9)


def chain_segments():
    """The pieces from LA to LB in their drawn order, each carrying the loop current from start to end."""
    return [piece.segment for piece in extract.pieces(FoldedLine(TABLE_I)) if piece.name != "lead"]


def written_loop(folder):
    """Loop R and L from LA to LB of the committed inductor3 with every capacitance set to zero, by ngspice."""
    capacitances = sorted(set(re.findall(r"^\+ (cg?_\w+)=", LIBRARY.read_text(), re.MULTILINE)))
    assert capacitances, "the model holds no capacitance values"
    deck = pathlib.Path(folder) / "loop.sp"
    deck.write_text("\n".join([
        "Loop impedance of inductor3 without capacitance",
        "x1 la lc 0 0 inductor3",
        *[f"+ {name}=0" for name in capacitances],
        "vdrive la 0 dc 0 ac 1",
        ".control",
        *[line for frequency in FREQUENCIES for line in (
            f"ac lin 1 {frequency:g} {frequency:g}",
            "let loop_ohm = real(-1 / i(vdrive))",
            f"let loop_henry = imag(-1 / i(vdrive)) / (2 * pi * {frequency:g})",
            "print loop_ohm",
            "print loop_henry")],
        ".endc",
        ".end",
        "",
    ]))
    output = benchrun.run_bench(deck, folder, [LIBRARY])
    values = [float(value) for value in re.findall(r"^loop_\w+\s*=\s*(\S+)\s*$", output, re.MULTILINE)]
    assert len(values) == 4, f"expected four printed values, got {values}:\n{output}"
    return {frequency: (values[2 * index], values[2 * index + 1]) for index, frequency in enumerate(FREQUENCIES)}


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    return written_loop(tmp_path_factory.mktemp("loop"))


def test_loop_at_low_frequency_is_the_partial_sum(loop):
    segments = chain_segments()
    partial = inductance.loop_inductance(segments, [1] * len(segments))
    resistance, written = loop[1e9]
    print(f"loop at 1 GHz: model {written * 1e12:.1f} pH, partial sum {partial * 1e12:.1f} pH, {resistance:.3f} ohm")
    # The ladders are fitted from 10 to 70 GHz, so the model sits a little under the DC partial sum
    assert written == pytest.approx(partial, rel=0.03)
    assert written < partial


def test_loop_at_28_ghz_is_the_filament_solve(loop):
    response = inductance.group_response(chain_segments(), [28e9])
    impedance = response.impedance[0].sum()
    solved = impedance.imag / (2 * math.pi * 28e9)
    resistance, written = loop[28e9]
    print(f"loop at 28 GHz: model {written * 1e12:.1f} pH and {resistance:.3f} ohm, "
          f"filament solve {solved * 1e12:.1f} pH and {impedance.real:.3f} ohm")
    assert written == pytest.approx(solved, rel=0.01)
    assert resistance == pytest.approx(impedance.real, rel=0.05)


def test_self_inductance_counted_once(loop):
    # The partial sum with every self term counted twice is the fault this guards against
    segments = chain_segments()
    matrix = inductance.inductance_matrix(segments)
    doubled = matrix.sum() + np.trace(matrix)
    assert loop[1e9][1] < 0.8 * doubled
