"""Filter sensitivity studies"""

import pytest

from sample_figures import FIGURES

from budrf import sizing, sparams, studies


def test_study_report_lists_each_missed_hold():
    met = sparams.Figures(**FIGURES)
    missed = sparams.Figures(**(FIGURES | {"return_loss_db": 9.99}))
    results = {0.95: {"figures": {"typical": met, "cap_bcs_res_bcs": missed}, "margin": -0.01, "worst": "",
                      "misses": ["return_loss_db (min) at cap_bcs_res_bcs"]}}
    text = studies.study_report(results, {"cap_bcs_metal_low": missed, "cap_wcs_metal_low": met})
    print(text)
    assert "| x0.95 | 28.50 to 28.50 GHz |" in text and "9.99 to 12.00 dB" in text
    assert "return_loss_db (min) at cap_bcs_res_bcs |" in text
    assert "| cap_bcs_metal_low | 28.50 GHz | 3.000 dB | 9.990 dB | 25.000 dB | 22.000 dB | return_loss_db (min) |" in text
    assert "| cap_wcs_metal_low | 28.50 GHz | 3.000 dB | 12.000 dB | 25.000 dB | 22.000 dB | none |" in text


def test_reach_reports_the_margin_without_the_reserve_penalty():
    found = {"cap_bcs_metal_low": sparams.Figures(**(FIGURES | {"return_loss_db": 10.1})),
             "cap_wcs_metal_low": sparams.Figures(**(FIGURES | {"rejection_56ghz_db": 20.3}))}
    values = {"C2": 80e-15, "C3": 40e-15, "Cs": 200e-15}
    reach = studies.reach_summary(found, 0.78, values)
    assert reach["margin"] == pytest.approx(0.1)
    assert reach["worst"] == "return_loss_db (min) at cap_bcs_metal_low"
    swapped = studies.reach_summary(dict(reversed(list(found.items()))), 0.78, values)
    assert swapped["worst"] == reach["worst"]


@pytest.mark.parametrize("margin, says", [(0.49, "which this strip can't give"), (0.5, "tolerance.")])
def test_study_report_says_whether_the_reserve_is_reached(margin, says):
    met = sparams.Figures(**FIGURES)
    results = {1.0: {"figures": {"typical": met}, "margin": 0.0, "worst": "", "misses": []}}
    best = {"margin": margin, "values": {"C2": 80e-15, "C3": 40e-15, "Cs": 200e-15}}
    text = studies.study_report(results, best=best)
    assert says in text
    assert ("can't give" in text) == (margin < sizing.RESERVE)


def test_metal_at_temperature_against_hand_values():
    # 1 + 3.53e-3 * 98 and 1 - 3.53e-3 * 67, by hand
    assert studies.metal_at(1.0, 125.0) == pytest.approx(1.34594, rel=1e-5)
    assert studies.metal_at(1.0, -40.0) == pytest.approx(0.76349, rel=1e-5)
    assert studies.metal_at(sizing.METAL_HIGH, 27.0) == sizing.METAL_HIGH
    hot = {corner.name: corner.metal for corner in studies.TEMPERATURE_CROSSINGS}
    assert hot["cap_typ_metal_high_125C"] > hot["cap_typ_metal_high_-40C"]


def test_study_report_gives_the_temperature_crossings():
    met = sparams.Figures(**FIGURES)
    missed = sparams.Figures(**(FIGURES | {"insertion_loss_db": 3.6}))
    results = {1.0: {"figures": {"typical": met}, "margin": 0.0, "worst": "", "misses": []}}
    text = studies.study_report(results,
                                temperatures={"cap_typ_metal_high_125C": missed, "cap_typ_metal_low_-40C": met})
    assert "## Temperature crossings" in text
    assert "| cap_typ_metal_high_125C | 28.50 GHz | 3.600 dB | 12.000 dB | 25.000 dB | 22.000 dB | insertion_loss_db (max) |" in text
    assert "| cap_typ_metal_low_-40C | 28.50 GHz | 3.000 dB |" in text and text.count("22.000 dB | none |") == 1
