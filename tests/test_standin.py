"""Schematic runs in place of blocked rows"""

import pathlib

import pytest

from budrf import standin

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PENDING = "primitives:spec:notch_frequency   out of reach\nprimitives:pex:folded_line   tool: count\n"


def verdicts(case):
    return standin.row_verdicts((CASES / case).read_text())


def test_met_rows_pass():
    found = verdicts("sim_strip_met.txt")
    print(f"standin: {found}")
    assert found == {"strip_resistance": "met", "strip_resistance_metal_high": "met"}
    assert standin.unlisted_misses(found, standin.pending_keys(PENDING), "primitives") == []


@pytest.mark.parametrize("case, row", [("sim_strip_missed.txt", "strip_resistance_metal_high"),
                                       ("sim_strip_not_measured.txt", "strip_resistance_metal_high")])
def test_miss_fails_unless_pending(case, row):
    found = verdicts(case)
    assert standin.unlisted_misses(found, standin.pending_keys(PENDING), "primitives") == [row]
    listed = PENDING + f"primitives:spec:{row}   tool: listed\n"
    assert standin.unlisted_misses(found, standin.pending_keys(listed), "primitives") == []


def test_row_of_another_design_does_not_count():
    found = verdicts("sim_strip_missed.txt")
    listed = "filter:spec:strip_resistance_metal_high   other design\n"
    assert standin.unlisted_misses(found, standin.pending_keys(listed), "primitives") == ["strip_resistance_metal_high"]


@pytest.mark.parametrize("case, message", [
    ("sim_no_rows.txt", "judges no row"),
    ("sim_garbled_row.txt", "cannot read"),
    ("sim_strip_extracted.txt", "not on the schematic"),
])
def test_bad_output_fails(case, message):
    with pytest.raises(ValueError, match=message):
        verdicts(case)


def test_row_judged_twice_fails():
    text = (CASES / "sim_strip_met.txt").read_text()
    with pytest.raises(ValueError, match="twice"):
        standin.row_verdicts(text + text)


def test_main_exit_codes(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    assert standin.main(["primitives", str(pending), str(CASES / "sim_strip_met.txt")]) == 0
    assert standin.main(["primitives", str(pending), str(CASES / "sim_strip_missed.txt")]) == 1
    with pytest.raises(FileNotFoundError):
        standin.main(["primitives", str(pending), str(tmp_path / "missing.txt")])


def test_pattern_row_does_not_excuse_a_miss():
    found = verdicts("sim_strip_missed.txt")
    listed = PENDING + "primitives:spec:strip_resistance*   tool: signoff can't run it\n"
    assert standin.unlisted_misses(found, standin.pending_keys(listed), "primitives") == ["strip_resistance_metal_high"]
