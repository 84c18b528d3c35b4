"""Driver crossings: the corners, the margins and the table"""

from pathlib import Path

import pytest

from budrf import driver_crossings as crossings
from budrf import driver_sizing as sizing

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "driver.limits.toml"
CASES = ROOT / "tests" / "cases"

ROWS = {"gain_floor": ("gain", "gain_db", 3.5, None, False), "collector_voltage": ("compression", "vce_peak_v", None, 1.6, False),
        "output_compression": ("compression", "op1db_dbm", 0.0, None, True)}


def figures(gain, vce, op1db):
    return {"gain.gain_db": gain, "compression.vce_peak_v": vce, "compression.op1db_dbm": op1db}


def test_crossings_fill_the_ends_of_the_ranges():
    locked, _ = sizing.read_limits(LIMITS)
    found = crossings.crossings(locked)
    keys = {(corner.hbt, corner.res, corner.cap, corner.temp, corner.vdd) for corner in found}
    held = {(corner.hbt, corner.res, corner.cap, corner.temp, corner.vdd) for corner in locked.values()}
    print(f"{len(found)} crossings: {', '.join(corner.name for corner in found)}")
    assert len(found) == 12 and len(keys) == 12 and not keys & held
    assert len({corner.name for corner in found}) == 12
    assert ("bcs", "bcs", "bcs", 125.0, 2.25) in keys
    assert ("wcs", "wcs", "wcs", -40.0, 2.75) in keys
    assert ("wcs", "bcs", "bcs", 125.0, 2.25) in keys and ("bcs", "wcs", "wcs", -40.0, 2.75) in keys
    assert all(corner.res == corner.cap for corner in found)


def test_rows_read_from_the_lock():
    rows = crossings.read_rows(LIMITS)
    assert rows["collector_voltage"] == ("compression", "vce_peak_v", None, 1.6, False)
    assert rows["output_compression"][4] and not rows["gain_floor"][4]
    assert not any(name.startswith("mismatch") for name in rows)


@pytest.mark.parametrize("gain, vce, misses", [(3.5, 1.6, set()), (3.4999, 1.6, {"gain_floor"}),
                                               (3.5, 1.6001, {"collector_voltage"})])
def test_margin_just_past_each_limit(gain, vce, misses):
    margins = crossings.judge(figures(gain, vce, 1.0), ROWS)
    assert {row for row, margin in margins.items() if margin < 0} == misses
    print(f"gain {gain}, VCE {vce}: {margins}")


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_worst_in_both_orders(order):
    results = {order[0]: figures(3.6, 1.50, -1.0), order[1]: figures(4.0, 1.58, 2.0)}
    assert crossings.worst(results, ROWS) == pytest.approx((0.02, "collector_voltage", order[1]))
    margin, row, corner = crossings.worst(results, ROWS, stretch=True)
    assert (row, corner) == ("output_compression", order[0]) and margin == pytest.approx(-1.0)


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="printed no compression.vce_peak_v"):
        crossings.judge({"gain.gain_db": 4.0, "compression.op1db_dbm": 1.0}, ROWS)


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.read_rows(tmp_path / "driver.limits.toml")
    with pytest.raises(ValueError, match="names no bench figure"):
        crossings.read_rows(CASES / "driver_limits_no_bench.toml")


def test_table_lists_binding_misses_only():
    corners = [sizing.Corner("hot", 2.25, 125.0, "bcs", "bcs", "bcs"), sizing.Corner("cold", 2.75, -40.0, "wcs", "wcs", "wcs")]
    names = [key for key, _, _ in crossings.COLUMNS]
    results = {"hot": {name: 1.0 for name in names} | figures(3.4, 1.2, -1.0),
               "cold": {name: 1.0 for name in names} | figures(4.0, 1.2, 1.0)}
    rows = dict(ROWS)
    text = crossings.table(results, corners, rows)
    print(text)
    lines = text.splitlines()
    assert lines[2].startswith("| hot |") and lines[2].endswith("| gain_floor |")
    assert lines[3].startswith("| cold |") and lines[3].endswith("| none |")
