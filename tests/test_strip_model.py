"""Loop inductance of the written strip-line model"""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

import benchrun
from budrf import extract, inductance
from budrf.cells import folded_line_leads
from budrf.primitives.folded_line import TABLE_I, FoldedLine

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "models" / "inductors.spice"
FREQUENCIES = (1e9, 28e9)


def chain_pieces():
    """The pieces from the P1 pin to the P2 pin in their drawn order, each carrying the loop current from start to end."""
    line = FoldedLine(TABLE_I)
    return [piece for piece in extract.pieces(line, leads=folded_line_leads(line)) if piece.name not in ("lead", "mid")]


def chain_segments():
    return [piece.segment for piece in chain_pieces()]


def written_loop(folder, library=LIBRARY):
    """Loop R and L from LA to LB of the committed inductor3 with every capacitance set to zero, by ngspice."""
    capacitances = sorted(set(re.findall(r"^\+ (cg?_\w+)=", pathlib.Path(library).read_text(), re.MULTILINE)))
    assert capacitances, "the model holds no capacitance values"
    circuit = ["x1 la lc 0 0 inductor3", *[f"+ {name}=0" for name in capacitances], "vdrive la 0 dc 0 ac 1"]
    expressions = {"loop_ohm": "real(-1 / i(vdrive))", "loop_henry": "imag(-1 / i(vdrive)) / (2 * pi * {frequency})"}
    return benchrun.ac_points(folder, "loop", circuit, FREQUENCIES, expressions, [library], benchrun.CAP_TYPICAL)


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    return written_loop(tmp_path_factory.mktemp("loop"))


def low_frequency_miss(loop):
    """None when the loop at 1 GHz sits within 3% under the partial sum, else the miss."""
    segments = chain_segments()
    partial = inductance.loop_inductance(segments, [1] * len(segments))
    resistance, written = loop[1e9]
    print(f"loop at 1 GHz: model {written * 1e12:.1f} pH, partial sum {partial * 1e12:.1f} pH, {resistance:.3f} ohm")
    # The ladders are fitted from 10 to 70 GHz, so the model sits a little under the DC partial sum
    if not (written == pytest.approx(partial, rel=0.03, abs=0) and written < partial):
        return f"{written * 1e12:.1f} pH at 1 GHz against the partial sum {partial * 1e12:.1f} pH"
    return None


def high_frequency_miss(loop):
    """None when the loop at 28 GHz is the filament solve's within 1% in L and 5% in R, else the miss."""
    response = inductance.group_response(chain_segments(), [28e9])
    vias = sum(piece.via_resistance for piece in chain_pieces())
    impedance = response.impedance[0].sum() + vias
    solved = impedance.imag / (2 * math.pi * 28e9)
    resistance, written = loop[28e9]
    print(f"loop at 28 GHz: model {written * 1e12:.1f} pH and {resistance:.3f} ohm, "
          f"filament solve {solved * 1e12:.1f} pH and {impedance.real:.3f} ohm with {vias:.3f} ohm of vias")
    if not (written == pytest.approx(solved, rel=0.01, abs=0) and resistance == pytest.approx(impedance.real, rel=0.05, abs=0)):
        return f"{written * 1e12:.1f} pH and {resistance:.3f} ohm at 28 GHz against {solved * 1e12:.1f} pH and {impedance.real:.3f} ohm"
    return None


def test_loop_at_low_frequency_is_the_partial_sum(loop):
    assert low_frequency_miss(loop) is None


def test_loop_at_28_ghz_is_the_filament_solve(loop):
    assert high_frequency_miss(loop) is None


def test_self_inductance_counted_once(loop):
    # The partial sum with every self term counted twice is the fault this guards against
    segments = chain_segments()
    matrix = inductance.inductance_matrix(segments)
    doubled = matrix.sum() + np.trace(matrix)
    assert loop[1e9][1] < 0.8 * doubled


# Planted double count

FAULT = ROOT / "tests" / "faults" / "double_self_inductance.patch"
FAULTY_VALUES = """
import json
from budrf import extract
from budrf.cells import folded_line_leads
from budrf.primitives.folded_line import TABLE_I, FoldedLine
line = FoldedLine(TABLE_I)
found = extract.pieces(line, leads=folded_line_leads(line))
ladders, mutual, couplings = extract.inductances(found)
values = {}
for piece in found:
    values |= extract.piece_values(piece.name, ladders[piece.name])
values |= {f"k_{a}_{b}": factor for (a, b), factor in couplings.items()}
print(json.dumps(values))
"""


def faulty_library(folder):
    """The committed library with the inductances that a patched copy of budrf writes."""
    copy = pathlib.Path(folder) / "copy"
    shutil.copytree(ROOT / "budrf", copy / "budrf", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(FAULT)], check=True)
    environment = dict(os.environ, PYTHONPATH=str(copy), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    result = subprocess.run([sys.executable, "-c", FAULTY_VALUES], cwd=copy, env=environment,
                            capture_output=True, text=True, check=True, timeout=600)
    values = json.loads(result.stdout.strip().splitlines()[-1])
    text = LIBRARY.read_text()
    for key, value in values.items():
        text, count = re.subn(rf"^\+ {key}=\S+$", f"+ {key}={value:.6g}", text, count=1, flags=re.MULTILINE)
        assert count == 1, f"the committed inductor3 has no default {key}"
    library = pathlib.Path(folder) / "inductors.spice"
    library.write_text(text)
    return library


def test_planted_double_count_fails_both_loops(tmp_path):
    library = faulty_library(tmp_path)
    loop = written_loop(tmp_path, library)
    assert low_frequency_miss(loop) is not None
    assert high_frequency_miss(loop) is not None
