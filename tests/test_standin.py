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


# Stretch rows, from the limits file
LIMITS = """
[[spec]]
name = "rejection_56ghz"
min = 20

[[spec]]
name = "rejection_42ghz"
min = 20
stretch = true
"""


def test_stretch_row_missed_gates_nothing():
    found = verdicts("sim_filter_stretch_missed.txt")
    stretch = standin.stretch_rows(LIMITS)
    print(f"standin: {found}, stretch {stretch}")
    assert stretch == {"rejection_42ghz"}
    assert standin.unlisted_misses(found, standin.pending_keys(PENDING), "filter", stretch) == []
    assert standin.unlisted_misses(found, standin.pending_keys(PENDING), "filter") == ["rejection_42ghz"]


def test_binding_row_missed_still_fails_beside_a_stretch_row():
    found = verdicts("sim_filter_stretch_missed.txt") | {"rejection_56ghz": "missed"}
    stretch = standin.stretch_rows(LIMITS)
    assert standin.unlisted_misses(found, standin.pending_keys(PENDING), "filter", stretch) == ["rejection_56ghz"]


@pytest.mark.parametrize("text", ["[[spec]]\nmin = 20\n", "spec = 3\n", "[[spec]\nname = 'x'\n"])
def test_garbled_limits_fail(text):
    with pytest.raises(ValueError):
        standin.stretch_rows(text)


def test_main_reads_the_limits(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    limits = tmp_path / "filter.limits.toml"
    limits.write_text(LIMITS)
    case = str(CASES / "sim_filter_stretch_missed.txt")
    assert standin.main(["filter", str(pending), "--limits", str(limits), case]) == 0
    assert standin.main(["filter", str(pending), case]) == 1


# Planted faults run on the extracted netlist
@pytest.mark.parametrize("verdict, expected", [("missed", []), ("met", ["return_loss"]), ("not measured", ["return_loss"])])
def test_fault_is_caught_only_by_a_miss(verdict, expected):
    found = {"return_loss": verdict, "peak_frequency": "met"}
    assert standin.uncaught(found, ["return_loss"]) == expected


def test_fault_row_absent_from_the_run_fails():
    with pytest.raises(ValueError, match="judges no return_loss"):
        standin.uncaught({"peak_frequency": "missed"}, ["return_loss"])


def test_main_with_caught_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    case = str(CASES / "sim_filter_stretch_missed.txt")
    assert standin.main(["filter", str(pending), "--caught", "rejection_42ghz", case]) == 0
    assert standin.main(["filter", str(pending), "--caught", "rejection_42ghz,return_loss", case]) == 1
    assert standin.main(["filter", str(pending), "--caught", "return_loss,rejection_42ghz", case]) == 1


def test_worst_places_name_corners_and_samples():
    places = standin.worst_places((CASES / "standin_filter.txt").read_text())
    print(f"standin: {places}")
    assert places["return_loss"] == "cap_bcs_metal_low"
    assert places["mismatch_return_loss"] == "typical sample 19"


def test_worst_place_of_a_row_not_measured_fails():
    with pytest.raises(ValueError, match="not measured"):
        standin.worst_places((CASES / "sim_strip_not_measured.txt").read_text())
