"""Driver lever study: reserve, judgement, allowance copy and runs"""

import dataclasses
import json
import math
import statistics
import tomllib
from pathlib import Path

import pytest

from budrf import driver_levers as levers
from budrf import driver_sizing as sizing
from budrf.driver_netlist import driver_netlist, read_design

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "driver.limits.toml"
DESIGN = ROOT / "designs" / "driver.toml"
BASELINE = levers.landed(DESIGN)

ROWS = {"gain_floor": ("gain_db", 3.5, None), "phase_balance": ("phase_error_deg", None, 10.0),
        "supply_current": ("supply_current_ma", None, 30.0)}
NOMINAL = {"gain_db": 5.0, "input_return_loss_db": 12.0, "mu_min": 1.2, "amplitude_balance_db": 0.3,
           "phase_error_deg": 4.0, "supply_current_ma": 20.0, "balance_28": -0.3, "phase_28": 4.0}


POINTS = {"typical": {"Q1": (0.8, 0.1), "QT": (0.9, 0.05), "QR": (0.9, 0.0)}}


def sample(**changes):
    return dict(NOMINAL, **changes)


def elements_of(text):
    """Each line of a subcircuit as {instance: (nodes, model or value)}."""
    found = {}
    for line in text.splitlines():
        if not line or line.startswith(("*", ".")):
            continue
        words = line.split()
        if words[0].startswith("X"):
            model = next(word for word in words if word in ("npn13G2", "rppd", "cap_cmim"))
            found[words[0]] = (tuple(words[1:words.index(model)]), model)
        else:
            found[words[0]] = (tuple(words[1:3]), words[3])
    return found


# Reserve
def test_reserve_against_a_hand_calculation():
    gains = [3.0, 3.5, 4.0, 4.5]
    samples = [sample(gain_db=gain, balance_28=balance, amplitude_balance_db=abs(balance))
               for gain, balance in zip(gains, [-0.2, 0.2, -0.2, 0.2])]
    sigma = levers.sigmas(samples)

    # Sample deviation by hand: the mean is 3.75, the squares sum to 1.25 over 3 degrees of freedom
    hand = math.sqrt(1.25 / 3)
    print(f"sigma of the gain {sigma['gain_db']:.6f} dB, by hand {hand:.6f} dB")
    assert sigma["gain_db"] == pytest.approx(hand, rel=1e-12)
    assert levers.reserves({"typical": sigma})["typical"]["gain_db"] == pytest.approx(3.5 * hand, rel=1e-12)

    # The signed balance straddles zero, where its magnitude would show no spread at all
    assert sigma["amplitude_balance_db"] == pytest.approx(math.sqrt(4 * 0.04 / 3), rel=1e-12)
    assert sigma["phase_error_deg"] == 0.0 and sigma["mu_min"] == 0.0


def test_missing_sample_figure_fails():
    samples = [sample(), sample(gain_db=4.0)]
    del samples[1]["gain_db"]
    with pytest.raises(ValueError, match="a sample of gain_db is missing"):
        levers.sigmas(samples)


def test_garbled_sample_figure_fails():
    samples = [sample(), sample(balance_28=math.nan)]
    with pytest.raises(ValueError, match="a sample of balance_28 is missing or not finite"):
        levers.sigmas(samples)


def test_one_sample_gives_no_sigma():
    with pytest.raises(ValueError, match="at least 2 samples"):
        levers.sigmas([sample()])


# Judgement
@pytest.mark.parametrize("past, holds", [(-0.001, False), (0.001, True)])
def test_candidate_just_past_a_row_with_its_reserve_is_refused(past, holds):
    _, rows = sizing.read_limits(LIMITS)
    reserve = {"slow_hot": {figure: 0.0 for figure in sizing.FIGURES} | {"gain_db": 0.7}}
    figures = {"slow_hot": sample(gain_db=3.5 + 0.7 + past)}
    margins = levers.judged(figures, reserve, rows)
    print(f"gain {figures['slow_hot']['gain_db']:.3f} dB with 0.7 dB of reserve: margin "
          f"{margins['slow_hot']['gain_floor']:+.4f} dB")
    assert levers.holds(margins) is holds
    assert margins["slow_hot"]["gain_floor"] == pytest.approx(past, abs=1e-12)


def test_figure_without_its_reserve_fails():
    with pytest.raises(ValueError, match="no reserve at fast_cold"):
        levers.judged({"fast_cold": sample()}, {"typical": {}}, ROWS)


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_least_picks_the_smaller_share_in_either_order(order):
    # 0.3 dB of gain is 0.086 of its bound, 1 degree of phase 0.1, and 2 mA 0.067
    margins = {order[0]: {"gain_floor": 0.3, "phase_balance": 1.0, "supply_current": 5.0},
               order[1]: {"gain_floor": 0.5, "phase_balance": 1.0, "supply_current": 2.0}}
    share, margin, row, corner = levers.least(margins, ROWS)
    assert (row, corner) == ("supply_current", order[1])
    assert margin == 2.0 and share == pytest.approx(2.0 / 30.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worse_figure_of_two_runs_in_either_order(order):
    runs = [sample(gain_db=4.0, phase_error_deg=6.0, supply_current_ma=21.0),
            sample(gain_db=4.5, phase_error_deg=7.0, supply_current_ma=20.0)]
    found = levers.worse(runs[order[0]], runs[order[1]], ROWS)
    assert (found["gain_db"], found["phase_error_deg"], found["supply_current_ma"]) == (4.0, 7.0, 21.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_better_ranks_by_the_least_then_the_next(order):
    margins = [{"typical": {"gain_floor": 0.35, "phase_balance": 2.0, "supply_current": 3.0}},
               {"typical": {"gain_floor": 0.35, "phase_balance": 1.5, "supply_current": 3.0}}]
    first, second = margins[order[0]], margins[order[1]]
    assert levers.better(first, second, ROWS) is (order[0] == 0)
    assert not levers.better(first, first, ROWS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_candidate_in_either_order(order):
    outcomes = [levers.Outcome(dataclasses.replace(BASELINE, name="low"), {},
                               {"typical": {"gain_floor": -0.1, "phase_balance": 5.0}}, {}, {}, 1, [], ROWS, POINTS),
                levers.Outcome(dataclasses.replace(BASELINE, name="high"), {},
                               {"typical": {"gain_floor": 0.1, "phase_balance": 0.5}}, {}, {}, 1, [], ROWS, POINTS)]
    found = {outcomes[index].levers.name: outcomes[index] for index in order}
    assert levers.best(found) == "high"


def test_best_of_nothing_fails():
    with pytest.raises(ValueError, match="no candidates"):
        levers.best({})


def test_knob_steps_stay_in_range():
    knob = levers.Knob("load_ohm", levers.SCALE, 40.0, 90.0)
    start = dataclasses.replace(BASELINE, load_ohm=80.0)
    assert levers.stepped(start, knob, 1.07).load_ohm == pytest.approx(85.6)
    assert levers.stepped(start, knob, 1.18).load_ohm == 90.0
    assert levers.stepped(dataclasses.replace(BASELINE, load_ohm=90.0), knob, 1.18) is None
    count = levers.Knob("count", levers.COUNT, 4, 10)
    assert levers.stepped(start, count, 1).count == 8 and levers.stepped(dataclasses.replace(BASELINE, count=4), count, -1) is None


# Allowance copy
@pytest.mark.parametrize("side", [0, 1])
def test_allowance_copy_puts_each_element_on_its_node(side):
    found, pairs = levers.build(BASELINE)
    text = levers.subcircuit(levers.allowance_copy(found, pairs, side), "allowance copy")
    print(text)
    elements = elements_of(text)

    # Devices moved onto the leads
    for instance, (nodes, model) in elements.items():
        if instance.startswith(("XQ1_", "XQ2_")):
            number = instance[2]
            assert nodes[1:3] == (f"B{number}_L1", f"E_S{number}")
    assert elements["XQT"][0][0] == "E_TAIL" and elements["XCG"][0] == ("G", "G_RETURN")

    # Series elements
    assert elements["RSTRAP11"] == (("E_S1", "E"), "0.5") and elements["RSTRAP12"] == (("E_S2", "E"), "0.5")
    assert elements["RBASE11"] == (("B1", "B1_L1_M"), "2") and elements["LBASE11"] == (("B1_L1_M", "B1_L1"), "100p")
    assert elements["RBASE12"] == (("B2", "B2_L1_M"), "2") and elements["LBASE12"] == (("B2_L1_M", "B2_L1"), "100p")
    assert elements["LEMITTER1"] == (("E", "E_L"), "100p") and elements["RTAIL1"] == (("E_L", "E_TAIL"), "0.5")
    assert elements["LRETURN"] == (("G_RETURN", "GND"), "100p")

    # Capacitance to GND, with 5 fF more on every node of one side (Q1 drives C1 and, through COUTN, OUTN)
    extra = [5, 0] if side == 0 else [0, 5]
    expected = {"C1": 30 + extra[0], "OUTN": 30 + extra[0], "B1": 15 + extra[0],
                "C2": 30 + extra[1], "OUTP": 30 + extra[1], "B2": 15 + extra[1], "E": 20}
    capacitors = {nodes[0]: float(value.rstrip("f")) for name, (nodes, value) in elements.items()
                  if name.startswith("CALLOW_")}
    assert capacitors == expected
    assert all(elements[f"CALLOW_{node}"][0] == (node, "GND") for node in expected)


def test_allowance_copy_of_two_stages():
    found, pairs = levers.build(dataclasses.replace(BASELINE, **levers.SECOND))
    elements = elements_of(levers.subcircuit(levers.allowance_copy(found, pairs, 1), "two stages"))
    assert elements["XQ3_1"][0][:3] == ("C3", "C1_L2", "E2_S1") and elements["XQ4_1"][0][:3] == ("C4", "C2_L2", "E2_S2")
    assert elements["XQT2_1"][0][0] == "E2_TAIL" and elements["RTAIL2"][0] == ("E2_L", "E2_TAIL")
    capacitors = {nodes[0]: float(value.rstrip("f")) for name, (nodes, value) in elements.items()
                  if name.startswith("CALLOW_")}

    # The first stage's collectors are the second stage's bases, so they carry both allowances
    assert capacitors["C1"] == 30 + 15 and capacitors["C2"] == 30 + 5 + 15 + 5
    assert capacitors["C4"] == 35 and capacitors["OUTN"] == 35 and capacitors["OUTP"] == 30


def test_allowance_copy_of_a_degenerated_second_stage():
    found, pairs = levers.build(levers.candidates(DESIGN)["second_stage_degenerated"][0])
    elements = elements_of(levers.subcircuit(levers.allowance_copy(found, pairs, 0), "degenerated"))

    # Each side's straps end on its own emitter node, whose rppd leads to the tail's node
    assert elements["XQ3_1"][0][2] == "E3_S1" and elements["RSTRAP21"] == (("E3_S1", "E3"), "0.5")
    assert elements["XQ4_1"][0][2] == "E4_S2" and elements["RSTRAP22"] == (("E4_S2", "E4"), "0.5")
    assert elements["XRE3"][0][:2] == ("E3", "E2") and elements["XRE4"][0][:2] == ("E4", "E2")
    assert elements["LEMITTER2"] == (("E2", "E2_L"), "100p")
    assert all(elements[f"CALLOW_{node}"] == ((node, "GND"), "20f") for node in ("E2", "E3", "E4"))


def test_allowance_copy_without_inductance_shorts_the_leads():
    found, pairs = levers.build(BASELINE)
    copy = levers.allowance_copy(found, pairs, 0, dataclasses.replace(levers.ALLOWANCE, inductance_ph=0.0))
    elements = elements_of(levers.subcircuit(copy, "no inductance"))
    assert not any(name.startswith("L") for name in elements)
    assert elements["VLRETURN"] == (("G_RETURN", "GND"), "0")


def test_allowance_copy_refuses_an_unknown_side():
    found, pairs = levers.build(BASELINE)
    with pytest.raises(ValueError, match="extra_side"):
        levers.allowance_copy(found, pairs, 2)


@pytest.mark.parametrize("name", list(levers.CIRCUITS))
def test_candidate_schematics_hold_only_kit_devices(name):
    text = levers.netlist(levers.candidates(DESIGN)[name][0])
    elements = elements_of(text)
    assert {model for _, model in elements.values()} <= {"npn13G2", "rppd", "cap_cmim"}
    assert all(instance.startswith("X") for instance in elements) and " m=" not in text


def test_baseline_is_the_committed_schematic():
    design = read_design(DESIGN)
    assert levers.netlist(BASELINE).splitlines()[1:] == driver_netlist(design).splitlines()[1:]


def test_unknown_reference_fails():
    with pytest.raises(ValueError, match="no reference"):
        levers.build(dataclasses.replace(BASELINE, reference="bandgap"))


# Runs
def test_seeds_are_apart_from_signoffs():
    samples = max(row.get("samples", 0) for row in tomllib.loads(LIMITS.read_text())["spec"])
    assert levers.FIRST_SEED > 1000 * samples
    assert levers.header(sizing.Corner("typical", 2.5, 27.0, "typ", "typ", "typ"), seed=levers.FIRST_SEED)[3] == \
        f".option seed={levers.FIRST_SEED}"


def test_nominal_run_matches_the_sizing(tmp_path):
    corners = levers.corners(ROOT / "signoff" / "driver.toml", LIMITS)
    figures = levers.run_gain(levers.netlist(BASELINE), corners["typical"], tmp_path)
    committed = tomllib.loads(DESIGN.read_text())["figures"]["typical"]
    print(f"gain {figures['gain_db']:.5f} dB against {committed['gain_db']:.5f} dB from the sizing")
    for figure in sizing.FIGURES:
        assert figures[figure] == pytest.approx(committed[figure], rel=1e-4)
    assert abs(figures["balance_28"]) == pytest.approx(figures["amplitude_balance_db"], rel=1e-6)


def test_mismatch_sample_moves_and_repeats(tmp_path):
    corner = sizing.Corner("typical", 2.5, 27.0, "typ", "typ", "typ")
    text = levers.netlist(BASELINE)
    nominal = levers.run_gain(text, corner, tmp_path / "nominal")
    first = levers.run_gain(text, corner, tmp_path / "first", seed=levers.FIRST_SEED)
    again = levers.run_gain(text, corner, tmp_path / "again", seed=levers.FIRST_SEED)
    other = levers.run_gain(text, corner, tmp_path / "other", seed=levers.FIRST_SEED + 1)
    print(f"current: nominal {nominal['supply_current_ma']:.4f}, seed {levers.FIRST_SEED} "
          f"{first['supply_current_ma']:.4f}, next {other['supply_current_ma']:.4f} mA")
    assert first == again
    assert first["supply_current_ma"] != nominal["supply_current_ma"] != other["supply_current_ma"]


def test_garbled_run_fails(tmp_path, monkeypatch):
    corner = sizing.Corner("typical", 2.5, 27.0, "typ", "typ", "typ")
    monkeypatch.setattr(levers.ngspice, "run", lambda *args, **kwargs: "gain_db = 4.0\nmu_min = banana\n")
    with pytest.raises(ValueError):
        levers.run_gain(levers.netlist(BASELINE), corner, tmp_path)


def test_failed_run_fails_the_study(tmp_path):
    corner = sizing.Corner("typical", 2.5, 27.0, "typ", "typ", "typ")
    with pytest.raises(RuntimeError, match="ngspice"):
        levers.run_gain("* garbled\n.subckt driver IN OUTP OUTN VCC GND\nXQ1 C1 npn13G2\n.ends driver\n", corner,
                        tmp_path)


def test_search_refuses_a_step_whose_bench_fails(tmp_path):
    class Failing(levers.Study):
        def nominal(self, candidate, tag):
            if candidate.load_ohm > 81.4:
                raise RuntimeError("ngspice exited with 1")
            return {"typical": sample(gain_db=3.5 + candidate.load_ohm / 100)}

        def operating(self, candidate, tag):
            return POINTS

    _, rows = sizing.read_limits(LIMITS)
    study = Failing(tmp_path, {}, rows, workers=1)
    reserve = {"typical": {figure: 0.0 for figure in sizing.FIGURES}}
    knob = levers.Knob("load_ohm", (0.9, 1.1), 40.0, 200.0)
    chosen, tried, failed = levers.search(study, BASELINE, [knob], reserve)
    assert [candidate.load_ohm for candidate in failed] == [pytest.approx(81.3818 * 1.1)]
    assert chosen.load_ohm == pytest.approx(81.3818) and tried == 3


def test_guide_names_the_chosen_candidate_and_its_command():
    def outcome(name, gain_margin):
        figures = {corner: sample() for corner in ("typical", "slow_hot")}
        margins = {corner: {"gain_floor": gain_margin, "phase_balance": 5.0, "supply_current": 8.0}
                   for corner in figures}
        sigma = {corner: {figure: 0.1 for figure in sizing.FIGURES} for corner in figures}
        return levers.Outcome(dataclasses.replace(BASELINE, name=name), sigma, margins, figures, figures, 5, [], ROWS,
                              POINTS)

    outcomes = {"baseline": outcome("baseline", -0.2), "second_stage": outcome("second_stage", 0.4)}
    text = levers.guide(outcomes, levers.best(outcomes), 1234, 200, 140.625)
    print(text)
    assert levers.COMMAND in text and "1234 bench runs" in text
    assert "The study keeps `second_stage`" in text and "The next is `baseline` with -0.200" in text
    assert "| baseline | " in text and "| 0.400 | 0.114 | gain_floor |" in text
    assert "its bound of 140.6 pH" in text


def test_saved_outcomes_name_the_chosen_candidate(tmp_path):
    outcome = levers.Outcome(BASELINE, {"typical": {"gain_db": 0.1}}, {"typical": {"gain_floor": 0.2}},
                             {"typical": sample()}, {"typical": sample()}, 3, [], ROWS, POINTS)
    levers.save({"baseline": outcome}, "baseline", tmp_path / "outcomes.json")
    found = json.loads((tmp_path / "outcomes.json").read_text())
    assert found["chosen"] == "baseline"
    assert found["candidates"]["baseline"]["levers"]["load_ohm"] == BASELINE.load_ohm
    assert found["candidates"]["baseline"]["least"][2:] == ["gain_floor", "typical"]


def test_operating_point_matches_the_sizings(tmp_path):
    corners = levers.corners(ROOT / "signoff" / "driver.toml", LIMITS)
    found = levers.run_operating_point(BASELINE, corners["slow_hot"], tmp_path)
    committed = tomllib.loads(DESIGN.read_text())["operating_point"]["slow_hot"]
    print(f"VCE and VCB at slow_hot: {found}")
    assert set(found) == {"Q1", "Q2", "QT", "QR", "QD1", "QD2"}
    for group, (vce, _) in found.items():
        assert vce == pytest.approx(committed[f"vce_{group}"], abs=1e-4)

    # The sizing held the tail's collector-base voltage at its target at slow_hot, and a diode's at zero
    assert found["QT"][1] == pytest.approx(sizing.TAIL_VCB_V, abs=0.01)
    assert found["QR"][1] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("past, held", [(-0.001, False), (0.001, True)])
def test_headroom_just_past_its_target(past, held):
    points = {"slow_hot": {"Q1": (0.7, sizing.PAIR_VCB_V + 0.2), "QT": (0.8, sizing.TAIL_VCB_V + past)}}
    margin, group, corner = levers.least_headroom(points)
    assert (group, corner) == ("QT", "slow_hot") and margin == pytest.approx(past, abs=1e-12)
    outcome = levers.Outcome(BASELINE, {}, {"slow_hot": {"gain_floor": 1.0}}, {}, {}, 1, [], ROWS, points)
    assert outcome.headroom_held() is held


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_headroom_and_vce_in_either_order(order):
    corners = [{"Q1": (0.9, -0.1), "Q3": (0.6, -0.25), "QR": (0.5, 0.0)},
               {"Q2": (0.8, -0.2), "QT2": (0.7, -0.12), "QD1": (0.45, 0.0)}]
    names = ["first", "second"]
    points = {names[index]: corners[index] for index in order}
    assert levers.least_headroom(points) == (pytest.approx(0.03), "QT2", "second")
    assert levers.least_vce(points) == (0.45, "QD1", "second")


def test_headroom_without_a_pair_fails():
    with pytest.raises(ValueError, match="no pair or tail"):
        levers.least_headroom({"typical": {"QR": (0.9, 0.0)}})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_candidate_past_its_headroom_ranks_below(order):
    short = {"typical": {"Q1": (0.5, -0.35), "QT": (0.9, 0.0)}}
    outcomes = [levers.Outcome(dataclasses.replace(BASELINE, name="held"), {}, {"typical": {"gain_floor": 0.1}}, {},
                               {}, 1, [], ROWS, POINTS),
                levers.Outcome(dataclasses.replace(BASELINE, name="short"), {}, {"typical": {"gain_floor": 2.0}}, {},
                               {}, 1, [], ROWS, short)]
    assert levers.best({outcomes[index].levers.name: outcomes[index] for index in order}) == "held"


def test_draw_keeps_a_failed_sample_as_a_failure(tmp_path, monkeypatch):
    corner = sizing.Corner("typical", 2.5, 27.0, "typ", "typ", "typ")

    def run(text, found_corner, folder, seed=None):
        if seed == levers.FIRST_SEED + 1:
            raise RuntimeError("ngspice exited with 1")
        return sample(gain_db=4.0 + (seed - levers.FIRST_SEED) / 10)

    monkeypatch.setattr(levers, "run_gain", run)
    study = levers.Study(tmp_path, {"typical": corner}, ROWS, workers=1, samples=4)
    sigma, failed = study.draw(BASELINE, "draw")
    assert failed == {"typical": [levers.FIRST_SEED + 1]}
    assert sigma["typical"]["gain_db"] == pytest.approx(statistics.stdev([4.0, 4.2, 4.3]), rel=1e-12)


def test_draw_with_no_sample_run_fails(tmp_path, monkeypatch):
    corner = sizing.Corner("typical", 2.5, 27.0, "typ", "typ", "typ")
    def run(*args, **kwargs):
        raise RuntimeError("ngspice exited with 1")

    monkeypatch.setattr(levers, "run_gain", run)
    study = levers.Study(tmp_path, {"typical": corner}, ROWS, workers=1, samples=3)
    with pytest.raises(ValueError, match="no sample ran at typical"):
        study.draw(BASELINE, "draw")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_candidate_with_a_failed_sample_ranks_below(order):
    clean = levers.Outcome(dataclasses.replace(BASELINE, name="clean"), {}, {"typical": {"gain_floor": 0.1}}, {}, {},
                           1, [], ROWS, POINTS)
    failing = levers.Outcome(dataclasses.replace(BASELINE, name="failing"), {}, {"typical": {"gain_floor": 2.0}}, {},
                             {}, 1, [], ROWS, POINTS, failed_samples={"slow_hot": [70005]})
    outcomes = [clean, failing]
    assert levers.best({outcomes[index].levers.name: outcomes[index] for index in order}) == "clean"


def test_landed_values_need_a_design_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="no design file"):
        levers.landed(tmp_path / "driver.toml")
    (tmp_path / "driver.toml").write_text("[choice]\ncount = 7\n")
    with pytest.raises(ValueError, match="gives no load_ohm"):
        levers.landed(tmp_path / "driver.toml")


def test_study_keeps_the_round_that_ranks_highest_on_its_own_draw(tmp_path, monkeypatch):
    # A larger load raises the nominal gain, but its spread grows faster, so the searched values lose on their draw
    class Spread(levers.Study):
        def draw(self, candidate, tag):
            sigma = {figure: 0.0 for figure in sizing.FIGURES} | {"gain_db": (candidate.load_ohm - 60.0) / 20.0}
            return {"typical": sigma}, {}

        def nominal(self, candidate, tag):
            return {"typical": sample(gain_db=3.5 + candidate.load_ohm / 100.0)}

        def plain(self, candidate, tag):
            return self.nominal(candidate, tag)

        def operating(self, candidate, tag):
            return POINTS

    _, rows = sizing.read_limits(LIMITS)
    knob = levers.Knob("load_ohm", (1.18,), 40.0, 400.0)
    monkeypatch.setattr(levers, "candidates", lambda: {"baseline": (dataclasses.replace(BASELINE, load_ohm=80.0),
                                                                    (knob,))})
    outcome = levers.study_candidate(Spread(tmp_path, {}, rows, workers=1), "baseline", rounds=2)

    # Round 1 at 80 ohm keeps 0.8 - 3.5 * 1.0 = -2.7 dB; the search moves on to 94.4 ohm and more, which lose
    print(f"kept round {outcome.kept_round} of {outcome.rounds}, load {outcome.levers.load_ohm:.1f} ohm")
    assert outcome.kept_round == 1 and outcome.rounds == 3
    assert outcome.levers.load_ohm == 80.0
    assert outcome.margins["typical"]["gain_floor"] == pytest.approx(0.8 - 3.5 * 1.0)
