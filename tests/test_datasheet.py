"""Filter datasheet from the stand-in's figures, signoff's report and the Touchstone views"""

import json
import pathlib
import shutil

import pytest

from budrf import datasheet
from budrf.datasheet import DatasheetError, Row

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
LIMITS = ROOT / "signoff" / "filter.limits.toml"
HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return path


def arguments(tmp_path, **changes):
    """The script's arguments on the committed views and the case files, with some replaced."""
    chosen = {"standin": CASES / "values.csv", "report": CASES / "report.json", "views": ROOT / "views",
              "limits": LIMITS, "configuration": ROOT / "signoff" / "filter.toml", "lef": ROOT / "lef" / "filter.lef",
              "design": ROOT / "designs" / "filter.toml", "layout": ROOT / "doc" / "figures" / "filter.png",
              "out": tmp_path / "datasheet"}
    chosen.update(changes)
    return [item for key, value in chosen.items() for item in (f"--{key}", str(value))]


# Rows and margins
def test_margin_of_a_window_takes_the_nearer_edge():
    row = Row("peak_frequency", "peak", "GHz", 26.0, 31.0, False)
    assert row.margin(26.73) == pytest.approx(0.73)
    assert row.margin(30.5) == pytest.approx(0.5)
    assert row.margin(31.01) < 0 and row.margin(25.99) < 0


@pytest.mark.parametrize("order", [("cap_a", "cap_b"), ("cap_b", "cap_a")])
def test_worst_corner_is_the_least_margin_in_either_order(tmp_path, order):
    rows = {"return_loss": Row("return_loss", "return loss", "dB", 10.0, None, False)}
    figures = {"cap_a": 10.4, "cap_b": 11.2}
    lines = ["return_loss,typical,10.8,dB,schematic"]
    lines += [f"return_loss,{corner},{figures[corner]},dB,schematic" for corner in order]
    lines += ["mismatch_return_loss,typical sample 1,10.9,dB,schematic",
              "mismatch_return_loss,typical sample 2,10.7,dB,schematic"]
    found, = datasheet.figures(rows, datasheet.read_values(values_file(tmp_path, lines)))
    print(order, found)
    assert (found.worst_at, found.worst) == ("cap_a", 10.4)
    assert found.samples == (10.7, 10.9)
    assert found.margin == pytest.approx(0.4)


def test_value_just_past_the_limit_has_a_negative_margin(tmp_path):
    rows = {"insertion_loss": Row("insertion_loss", "loss", "dB", None, 3.5, False)}
    lines = ["insertion_loss,typical,3.2,dB,schematic", "insertion_loss,cap_a,3.501,dB,schematic",
             "mismatch_insertion_loss,typical sample 1,3.3,dB,schematic"]
    found, = datasheet.figures(rows, datasheet.read_values(values_file(tmp_path, lines)))
    assert found.margin == pytest.approx(-0.001)


def test_least_margin_from_the_samples_when_they_are_worse(tmp_path):
    rows = {"return_loss": Row("return_loss", "return loss", "dB", 10.0, None, False)}
    lines = ["return_loss,typical,10.5,dB,schematic", "mismatch_return_loss,typical sample 1,10.1,dB,schematic"]
    found, = datasheet.figures(rows, datasheet.read_values(values_file(tmp_path, lines)))
    assert found.margin == pytest.approx(0.1)


@pytest.mark.parametrize("lines, phrase", [
    (["return_loss,cap_a,10.5,dB,schematic", "mismatch_return_loss,typical sample 1,10.1,dB,schematic"], "typical"),
    (["return_loss,typical,10.5,dB,schematic"], "mismatch"),
    (["return_loss,typical,ten,dB,schematic"], "cannot read the value"),
    ([], "no values of row"),
])
def test_missing_or_garbled_values_stop(tmp_path, lines, phrase):
    rows = {"return_loss": Row("return_loss", "return loss", "dB", 10.0, None, False)}
    with pytest.raises(DatasheetError, match=phrase):
        datasheet.figures(rows, datasheet.read_values(values_file(tmp_path, lines)))


def test_wrong_header_stops(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nreturn_loss,10\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path)


def test_limits_give_every_row_of_the_bench_and_the_area():
    rows, area = datasheet.read_limits(LIMITS)
    assert set(rows) == {"peak_frequency", "insertion_loss", "return_loss", "rejection_14ghz", "rejection_56ghz",
                         "rejection_42ghz"}
    assert rows["rejection_42ghz"].stretch and not rows["return_loss"].stretch
    assert area.high == 28400


# Report
@pytest.mark.parametrize("section", ["drc", "lvs", "lef"])
def test_missing_report_section_stops(tmp_path, section):
    report = json.loads((CASES / "report.json").read_text())
    del report["checks"][section]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match=f"no {section} section"):
        datasheet.read_report(path)


def test_missing_area_or_garbled_report_stops(tmp_path):
    report = json.loads((CASES / "report.json").read_text())
    del report["figures"]["filter.area_um2"]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="area_um2"):
        datasheet.read_report(path)
    path.write_text("{ not json")
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_report(path)


def test_ports_come_from_the_configuration_and_the_lef(tmp_path):
    ports = datasheet.read_ports(ROOT / "signoff" / "filter.toml", ROOT / "lef" / "filter.lef")
    assert [(name, layer, direction) for name, layer, direction, _ in ports] == [
        ("IN", "TopMetal2", "input"), ("OUT", "TopMetal2", "output"), ("GND", "TopMetal2", "inout")]
    lef = tmp_path / "filter.lef"
    lef.write_text((ROOT / "lef" / "filter.lef").read_text().replace("PIN OUT", "PIN OUTPUT"))
    with pytest.raises(DatasheetError, match="no PIN OUT"):
        datasheet.read_ports(ROOT / "signoff" / "filter.toml", lef)


# The whole script
def test_script_writes_the_datasheet(tmp_path):
    assert datasheet.main(arguments(tmp_path)) == 0
    text = (tmp_path / "datasheet" / "filter.md").read_text()
    print(text)
    assert "Generated by `make datasheet`" in text
    assert "frequency of the largest \\|S21\\| (`peak_frequency`)" in text
    assert "10.260 dB (cap_bcs_metal_low)" in text and "| 10.226 dB to 10.256 dB |" in text
    assert "3 fixed-seed samples" in text
    assert "The least margin of a binding row is 0.226 dB, on `return_loss`" in text
    assert "18,048 um2" in text and "no violation" in text
    for name in ("filter_s21.png", "filter_s11.png"):
        assert (tmp_path / "datasheet" / name).stat().st_size > 1000 and name in text
    assert "figures/filter.png" in text


@pytest.mark.parametrize("missing", ["report", "standin", "layout", "lef"])
def test_missing_input_stops_the_script(tmp_path, missing):
    assert datasheet.main(arguments(tmp_path, **{missing: tmp_path / "absent"})) == 1
    assert not (tmp_path / "datasheet" / "filter.md").exists()


def test_missing_or_broken_touchstone_stops_the_script(tmp_path):
    views = tmp_path / "views"
    views.mkdir()
    assert datasheet.main(arguments(tmp_path, views=views)) == 1
    for path in (ROOT / "views").glob("filter_*.s2p"):
        shutil.copy(path, views)
    broken = views / "filter_typical.s2p"
    broken.write_text("\n".join(broken.read_text().splitlines()[:-5]) + "\n")
    assert datasheet.main(arguments(tmp_path, views=views)) == 1
