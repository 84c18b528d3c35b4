"""Touchstone models of the filter"""

import dataclasses
import pathlib
import subprocess
import sys

import numpy as np
import pytest
import skrf

from budrf import ngspice, sparams, touchstone

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extract" / "filter.spice"
CONFIG = ROOT / "signoff" / "filter.toml"
STANDIN = ROOT / "tests" / "cases" / "standin_filter.txt"
MODELS = ngspice.PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
POINTS = (14e9, 28e9)


def extracted():
    if not NETLIST.is_file():
        pytest.fail("no build/extract/filter.spice; run make extract")
    return NETLIST


def typical():
    corners, includes, options = touchstone.load_config(CONFIG, ROOT)
    return corners["typical"], includes, options


def write_typical(netlist, folder):
    corner, includes, options = typical()
    network = touchstone.simulate(netlist, corner, folder, includes, options)
    path = pathlib.Path(folder) / touchstone.file_name("typical")
    path.write_text(touchstone.touchstone_text(network, netlist, corner, "pytest tests/test_touchstone.py"))
    print(f"touchstone: wrote {path}", flush=True)
    return path


@pytest.fixture(scope="module")
def doubled(tmp_path_factory):
    """The extracted filter with the input C2 of the planted fault, so that S11 and S22 differ."""
    folder = tmp_path_factory.mktemp("doubled")
    netlist = extracted()
    subprocess.run(["patch", "-s", "-o", str(folder / "filter.toml"), str(ROOT / "designs" / "filter.toml"),
                    str(ROOT / "tests" / "faults" / "input_c2_doubled.patch")], check=True)
    subprocess.run([sys.executable, "-m", "budrf.extract", str(netlist), str(folder / "filter.spice"), "--cell", "filter",
                    "--mims-from", str(folder / "filter.toml")], cwd=ROOT, check=True)
    return folder / "filter.spice"


@pytest.fixture(scope="module")
def written(tmp_path_factory, doubled):
    folder = tmp_path_factory.mktemp("written")
    return {"extracted": write_typical(extracted(), folder / "extracted"),
            "doubled": write_typical(doubled, folder / "doubled")}


# Independent run: .ac with a 2 V source behind 50 ohm at each port in turn, the other port loaded by 50 ohm

def driven_deck(netlist, stages):
    lines = ["Filter driven from each port in turn through 50 ohm",
             f".lib {MODELS / 'cornerCAP.lib'} cap_typ",
             f".include {ROOT / 'models' / 'inductors.spice'}",
             f".include {netlist}"]
    for side, source, load in (("a", "p1", "p2"), ("b", "p2", "p1")):
        nodes = ["p1" + side] + [f"m{index}{side}" for index in range(1, stages)] + ["p2" + side]
        lines += [f"x{side}{index} {nodes[index]} {nodes[index + 1]} 0 filter" for index in range(stages)]
        lines += [f"v{side} s{side} 0 dc 0 ac 2", f"r{side} s{side} {source}{side} 50", f"rl{side} {load}{side} 0 50"]
    lines += [".control", "set wr_singlescale", "set numdgt=15", "ac lin 15 14G 28G",
              "wrdata driven.txt v(p1a) v(p2a) v(p1b) v(p2b)", ".endc", ".end", ""]
    return "\n".join(lines)


def driven(netlist, folder, stages=1):
    """The network at 14 and 28 GHz: S11 = V(p1) - 1 and S21 = V(p2) driven from port 1, the same from port 2."""
    ngspice.run(folder, "driven.cir", driven_deck(netlist, stages), ("driven.txt",))
    table = np.loadtxt(pathlib.Path(folder) / "driven.txt", ndmin=2)
    assert table.shape == (15, 9), f"the driven run wrote a table of {table.shape}"
    rows = [int(np.flatnonzero(np.isclose(table[:, 0], point, rtol=1e-9))[0]) for point in POINTS]
    v1a, v2a, v1b, v2b = (table[rows, 1 + 2 * index] + 1j * table[rows, 2 + 2 * index] for index in range(4))
    s = np.stack([np.stack([v1a - 1, v1b], -1), np.stack([v2a, v2b - 1], -1)], -2)
    return skrf.Network(frequency=skrf.Frequency.from_f(POINTS, unit="Hz"), s=s, z0=50, name="driven")


@pytest.fixture(scope="module")
def references(tmp_path_factory, doubled):
    folder = tmp_path_factory.mktemp("driven")
    return {"extracted": driven(extracted(), folder / "extracted"), "doubled": driven(doubled, folder / "doubled"),
            "cascade": driven(extracted(), folder / "cascade", stages=2)}


def at_points(network, points=POINTS):
    rows = [int(np.flatnonzero(np.isclose(network.f, point, rtol=1e-9))[0]) for point in points]
    return skrf.Network(frequency=skrf.Frequency.from_f(points, unit="Hz"), s=network.s[rows], z0=50, name=network.name)


@pytest.mark.parametrize("case", ["extracted", "doubled"])
def test_file_agrees_with_driven_run(case, written, references):
    reference = references[case]
    found = at_points(touchstone.read(written[case]))
    magnitude, phase = sparams.compare(found, reference)
    print(f"touchstone: {case}: file against the driven run at 14 and 28 GHz: {magnitude:.2e} dB, {phase:.2e} degrees")
    assert sparams.agrees(found, reference, db=0.05, degrees=0.5)


def swapped_reflections(s):
    s = s.copy()
    s[:, 0, 0], s[:, 1, 1] = s[:, 1, 1].copy(), s[:, 0, 0].copy()
    return s


DEFECTS = {
    "S11 and S22 swapped": swapped_reflections,
    "ports swapped": lambda s: s[:, ::-1, ::-1].copy(),
    "conjugated": np.conj,
}


@pytest.mark.parametrize("defect", DEFECTS)
def test_defect_fails_on_the_asymmetric_filter(defect, written, references):
    reference = references["doubled"]
    found = at_points(touchstone.read(written["doubled"]))
    damaged = skrf.Network(frequency=found.frequency, s=DEFECTS[defect](found.s), z0=50)
    magnitude, phase = sparams.compare(damaged, reference)
    print(f"touchstone: doubled, {defect}: {magnitude:.3f} dB, {phase:.2f} degrees from the driven run")
    assert not sparams.agrees(damaged, reference, db=0.05, degrees=0.5)


def test_cascade_agrees_with_two_filters_in_series(written, references):
    reference = at_points(references["cascade"], (28e9,))
    single = touchstone.read(written["extracted"])
    found = at_points(single ** single, (28e9,))
    magnitude, phase = sparams.compare(found, reference)
    print(f"touchstone: two filters in cascade against ngspice at 28 GHz: {magnitude:.2e} dB, {phase:.2e} degrees; "
          f"S21 {sparams.decibels(found.s[0, 1, 0]):.3f} dB")
    assert sparams.agrees(found, reference, db=0.1, degrees=1.0)


# Stand-in output

def standin_text():
    return STANDIN.read_text()


def test_corners_are_read_from_the_rows():
    names = touchstone.standin_corners(standin_text())
    print(f"touchstone: corners {names}")
    assert names == ["typical", "cap_wcs_metal_low", "cap_bcs_metal_high", "cap_bcs_metal_low", "cap_wcs_metal_high"]


def test_row_order_sets_the_corner_order():
    lines = standin_text().splitlines()
    rows = [line for line in lines if line.startswith("row ")]
    others = [line for line in lines if not line.startswith("row ")]
    names = touchstone.standin_corners("\n".join(others + rows[::-1]))
    assert names == ["typical", "cap_bcs_metal_low", "cap_wcs_metal_high", "cap_bcs_metal_high", "cap_wcs_metal_low"]


def test_every_corner_is_in_the_config():
    corners, includes, _ = touchstone.load_config(CONFIG, ROOT)
    assert set(touchstone.standin_corners(standin_text())) <= set(corners)
    assert corners["cap_wcs_metal_low"].params == (("metal_scale", 0.6818),)
    assert (corners["cap_wcs_metal_low"].cap, corners["cap_wcs_metal_low"].res) == ("wcs", "bcs")
    assert (corners["typical"].cap, corners["typical"].res) == ("typ", "typ")
    assert includes == [ROOT / "models" / "inductors.spice"]


CORNER = 'name = "hot"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'


@pytest.mark.parametrize("entry, message", [
    (CORNER + 'corner = "wcs"\n', "sets corner"),
    (CORNER.replace('process = "tt"\n', ""), "has no process"),
    (CORNER.replace('"tt"', '"sf"'), "no section for process sf"),
    (CORNER + 'cap = "high"\n', "cap 'high' is none of"),
    (CORNER + 'params = {metal_scale = "low"}\n', "metal_scale is 'low', not a number"),
    (CORNER + "[[corner]]\n" + CORNER, "hot is given twice"),
])
def test_garbled_corner_fails(entry, message, tmp_path):
    (tmp_path / "config.toml").write_text("[[corner]]\n" + entry)
    with pytest.raises(ValueError, match=message):
        touchstone.load_config(tmp_path / "config.toml", tmp_path)


def test_missing_include_fails(tmp_path):
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n[[corner]]\n' + CORNER)
    with pytest.raises(FileNotFoundError):
        touchstone.load_config(tmp_path / "config.toml", tmp_path)


def corner_deck(name):
    corners, includes, options = touchstone.load_config(CONFIG, ROOT)
    return touchstone.deck(NETLIST, corners[name], includes, options).splitlines()


def test_deck_sets_the_corner():
    lines = corner_deck("cap_wcs_metal_low")
    assert f".lib {MODELS / 'cornerCAP.lib'} cap_wcs" in lines
    assert f".lib {MODELS / 'cornerRES.lib'} res_bcs" in lines
    settings = [index for index, line in enumerate(lines) if line == ".param metal_scale=0.6818"]
    assert settings and settings[-1] > lines.index(f'.include "{ROOT / "models" / "inductors.spice"}"')
    assert "sp lin 691 1000000000 70000000000" in lines


BASE = sparams.Figures(peak_ghz=28.01, insertion_loss_db=2.7, return_loss_db=10.26, rejection_14ghz_db=20.7,
                       rejection_42ghz_db=8.4, rejection_56ghz_db=24.3)


@pytest.mark.parametrize("change, fails", [
    ({"peak_ghz": 28.01 + 0.0999}, False),
    ({"peak_ghz": 28.01 - 0.0999}, False),
    ({"peak_ghz": 28.01 + 0.1001}, True),
    ({"peak_ghz": 28.01 - 0.1001}, True),
    ({"return_loss_db": 10.26 - 0.0009}, False),
    ({"return_loss_db": 10.26 + 0.0099}, False),
    ({"return_loss_db": 10.26 - 0.0011}, True),
    ({"return_loss_db": 10.26 + 0.0101}, True),
    ({}, False),
])
def test_peak_and_return_loss_tolerances(change, fails):
    standin = touchstone.standin_figures(standin_text())
    assert standin["typical"]["peak_ghz"] == 28.01 and standin["typical"]["return_loss_db"] == 10.26
    problem = touchstone.disagreement(dataclasses.replace(BASE, **change), standin, "typical")
    print(f"touchstone: {change}: {problem}")
    assert (problem is not None) == fails


def without(text, start):
    kept = [line for line in text.splitlines() if not line.startswith(start)]
    assert len(kept) == len(text.splitlines()) - 1
    return "\n".join(kept)


def test_missing_corner_fails():
    standin = touchstone.standin_figures(without(standin_text(), "sparam cap_bcs_metal_low:"))
    with pytest.raises(ValueError, match="no sparam line at corner cap_bcs_metal_low"):
        touchstone.disagreement(BASE, standin, "cap_bcs_metal_low")


def test_missing_figure_fails():
    text = standin_text().replace("sparam typical: low_peak_db", "sparam typical: other_db")
    text = text.replace(", return_loss_db=10.26, rejection_14ghz_db=20.742", ", rejection_14ghz_db=20.742")
    with pytest.raises(ValueError, match="no return_loss_db at corner typical"):
        touchstone.disagreement(BASE, touchstone.standin_figures(text), "typical")


@pytest.mark.parametrize("old, new, message", [
    (" at cap_bcs_metal_low; 9 values from 10.26", " at; 9 values from 10.26", "cannot read where row return_loss"),
    ("row return_loss, met on the schematic: 10.26008 dB", "row return_loss met 10.26008 dB", "cannot read the row line"),
    ("row return_loss, met on the schematic: 10.26008 dB (at least 10) at cap_bcs_metal_low; 9 values from 10.26 to 10.769",
     "row return_loss, not measured: 1 of 9 runs gave no value: at cap_bcs_metal_low", "was not measured"),
    ("sparam typical: low_peak_db=-20.56,", "sparam typical: low_peak_db=-20.56x,", "cannot read 'low_peak_db=-20.56x'"),
    ("sparam typical: low_peak_db=-20.56,", "sparam typical low_peak_db=-20.56,", "cannot read the stand-in's line"),
])
def test_garbled_standin_fails(old, new, message):
    text = standin_text()
    assert old in text
    with pytest.raises(ValueError, match=message):
        text = text.replace(old, new)
        touchstone.standin_corners(text)
        touchstone.standin_figures(text)


def test_standin_without_rows_fails():
    with pytest.raises(ValueError, match="judges no row"):
        touchstone.standin_corners("\n".join(line for line in standin_text().splitlines() if not line.startswith("row ")))


def test_sparam_line_twice_fails():
    line = next(line for line in standin_text().splitlines() if line.startswith("sparam typical:"))
    with pytest.raises(ValueError, match="twice"):
        touchstone.standin_figures(standin_text() + "\n" + line)


# Reader

def test_reader_accepts_the_file_as_written(written, tmp_path):
    network = touchstone.read(written["extracted"])
    corner, includes, options = typical()
    again = touchstone.simulate(extracted(), corner, tmp_path, includes, options)
    magnitude, phase = sparams.compare(network, again)
    print(f"touchstone: file against a second .sp run at all 691 points: {magnitude:.2e} dB, {phase:.2e} degrees")
    assert network.s.shape == (691, 2, 2) and np.array_equal(network.f, touchstone.GRID)
    assert np.allclose(network.s, again.s, rtol=1e-8, atol=1e-12)
    named = touchstone.header(written["extracted"].read_text().splitlines())
    assert named["corner"].split()[0] == "typical"


def damaged(path, tmp_path, change):
    lines = path.read_text().splitlines()
    target = tmp_path / path.name
    target.write_text("\n".join(change(lines)) + "\n")
    return target


def data_start(lines):
    return lines.index(touchstone.OPTION_LINE) + 1


def replaced(index, line):
    def change(lines):
        lines = list(lines)
        lines[index(lines)] = line(lines[index(lines)])
        return lines
    return change


DAMAGES = {
    "last lines cut": (lambda lines: lines[:-3], "not the 691"),
    "last line cut short": (lambda lines: lines[:-1] + [lines[-1][:40]], "not 9 numbers"),
    "word in place of a number": (replaced(lambda lines: data_start(lines) + 200,
                                           lambda line: line.replace(line.split()[3], "nan?", 1)), "not 9 numbers"),
    "line of 8 numbers": (replaced(lambda lines: data_start(lines) + 300,
                                   lambda line: " ".join(line.split()[:-1])), "8 fields"),
    "frequency off the grid": (replaced(lambda lines: data_start(lines) + 5,
                                        lambda line: line.replace("1500000000", "1500000001", 1)), "not the 691"),
    "option line in GHz": (replaced(lambda lines: data_start(lines) - 1, lambda line: "# GHZ S RI R 50"), "option line"),
    "option line in MA": (replaced(lambda lines: data_start(lines) - 1, lambda line: "# HZ S MA R 50"), "option line"),
    "second option line": (lambda lines: lines[:data_start(lines)] + [touchstone.OPTION_LINE] + lines[data_start(lines):],
                           "2 option lines"),
    "no corner": (lambda lines: [line for line in lines if not line.startswith("! corner:")], "names no corner"),
    "no command": (lambda lines: [line for line in lines if not line.startswith("! command:")], "names no command"),
    "no netlist": (lambda lines: [line for line in lines if not line.startswith("! netlist:")], "names no netlist"),
}


@pytest.mark.parametrize("damage", DAMAGES)
def test_reader_refuses_a_damaged_file(damage, written, tmp_path):
    change, message = DAMAGES[damage]
    path = damaged(written["extracted"], tmp_path, change)
    with pytest.raises(ValueError, match=message):
        touchstone.read(path)


# Command line

def figures_text(figures, rows):
    return "\n".join([f"sparam typical: peak_ghz={figures.peak_ghz:.4g}, return_loss_db={figures.return_loss_db:.5g}",
                      *rows, "Not a sign-off."]) + "\n"


def test_main_writes_and_checks(written, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    found = sparams.figures(touchstone.read(written["extracted"]))
    rows = ["row peak_frequency, met on the schematic: 28 GHz (at least 26, at most 31) at typical; 1 values from 28 to 28",
            "row mismatch_return_loss, met on the schematic: 10.2 dB (at least 10) at cap_wcs_metal_low sample 3; 40 values"]
    arguments = [str(extracted()), str(tmp_path / "views"), "--standin", str(tmp_path / "standin.txt"),
                 "--config", str(CONFIG), "--work", str(tmp_path / "runs")]

    # Write the file that the stand-in agrees with
    (tmp_path / "standin.txt").write_text(figures_text(found, rows))
    assert touchstone.main(arguments) == 0
    assert [path.name for path in (tmp_path / "views").iterdir()] == ["filter_typical.s2p"]
    written_lines = (tmp_path / "views" / "filter_typical.s2p").read_text().splitlines()
    assert written_lines[7:] == written["extracted"].read_text().splitlines()[7:]

    # Refuse a stand-in whose peak lies two of the file's steps off, and leave no file
    (tmp_path / "standin.txt").write_text(figures_text(dataclasses.replace(found, peak_ghz=found.peak_ghz + 0.2), rows))
    assert touchstone.main(arguments) == 1
    assert list((tmp_path / "views").iterdir()) == []
