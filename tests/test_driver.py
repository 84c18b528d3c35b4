"""Driver sizing, schematic writers and gain against a second simulation"""

import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

import benchrun
from budrf import driver_sizing as sizing
from budrf.driver_netlist import DESIGN, driver_netlist, elements, read_design
from test_generators import differences, read_netlist

ROOT = Path(__file__).resolve().parents[1]
HDL21_PYTHON = ROOT / "venv-hdl21" / "bin" / "python"
COMMITTED = ROOT / "netlists" / "driver.spice"
LIMITS = ROOT / "signoff" / "driver.limits.toml"


@pytest.fixture(scope="module")
def design():
    return read_design(ROOT / DESIGN)


@pytest.fixture(scope="module")
def limits():
    return sizing.read_limits(LIMITS)


# Sizing
def numbers(table, prefix=""):
    """Every number of a nested table, by its dotted key."""
    found = {}
    for key, value in table.items():
        if isinstance(value, dict):
            found |= numbers(value, f"{prefix}{key}.")
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            found[prefix + key] = value
        elif isinstance(value, list) and all(isinstance(item, (int, float)) for item in value):
            found |= {f"{prefix}{key}[{index}]": item for index, item in enumerate(value)}
    return found


def test_sizing_reruns_to_the_committed_design(tmp_path):
    output = tmp_path / "driver.toml"
    sizing.size(tmp_path / "size", output, limits=LIMITS)
    committed = numbers(tomllib.loads((ROOT / DESIGN).read_text()))
    rerun = numbers(tomllib.loads(output.read_text()))
    assert committed.keys() == rerun.keys()
    moved = {key: (committed[key], rerun[key]) for key in committed
             if not math.isclose(committed[key], rerun[key], rel_tol=1e-4, abs_tol=1e-6)}
    print(f"{len(committed)} numbers compared, {len(moved)} moved: {moved}")
    assert not moved


def test_design_holds_every_row_at_every_corner(design, limits):
    _, rows = limits
    margin, row, corner = sizing.least(design["figures"], rows)
    print(f"least margin {margin:.4f} ({row} at {corner})")
    assert margin > 0


def test_stripe_current_within_the_peak_ft_bound(design):
    bound = design["stripe"]["bound_ma"]
    count = design["transistors"]["Q1"]["count"]
    for corner, point in design["operating_point"].items():
        tail_share = sizing.MIRROR_RATIO / (sizing.MIRROR_RATIO + 1.3)
        assert point["supply_ma"] * tail_share / (2 * count) < bound, corner


def test_every_collector_emitter_voltage_inside_the_card(design):
    for corner, point in design["operating_point"].items():
        for name, value in point.items():
            if name.startswith("vce_"):
                assert 0.3 < value < 1.6, f"{name} = {value} V at {corner}"


def test_mims_have_their_stated_reactance(design):
    for name, entry in design["capacitors"].items():
        assert entry["reactance_ohm"] == pytest.approx(entry["share"] * sizing.Z0, rel=0.02), name


def test_limits_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="make lock"):
        sizing.read_limits(tmp_path / "none.toml")


def test_limits_reader_refuses_a_file_without_gain_rows(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = 2.5\ntemp = 27\n')
    with pytest.raises(ValueError, match="no corners or no gain rows"):
        sizing.read_limits(path)


# Margins: a case just past each bound, and the least picked in both orders
ROWS = {"gain_floor": ("gain_db", 3.5, None), "amplitude_balance": ("amplitude_balance_db", None, 1.0)}


@pytest.mark.parametrize("gain, balance, holds", [(3.5001, 0.9999, True), (3.4999, 0.5, False), (5.0, 1.0001, False)])
def test_margin_just_past_each_bound(gain, balance, holds):
    margin = sizing.least({"typical": {"gain_db": gain, "amplitude_balance_db": balance}}, ROWS)[0]
    assert (margin >= 0) == holds


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_picks_the_worse_corner_in_either_order(order):
    figures = {"a": {"gain_db": 3.6, "amplitude_balance_db": 0.2}, "b": {"gain_db": 5.0, "amplitude_balance_db": 0.95}}
    by_corner = {name: figures[name] for name in order}
    assert sizing.least(by_corner, ROWS)[1:] == ("amplitude_balance", "b")


def test_margin_of_a_missing_figure_fails():
    with pytest.raises(ValueError, match="printed no amplitude_balance_db"):
        sizing.least({"typical": {"gain_db": 4.0}}, ROWS)


@pytest.mark.parametrize("rising", [True, False])
def test_bisect_finds_the_crossing(rising):
    function = (lambda x: 2 * x) if rising else (lambda x: -2 * x)
    target = 3.0 if rising else -3.0
    assert sizing.bisect(function, 0.0, 10.0, target, rising, steps=30) == pytest.approx(1.5, abs=1e-6)


# Schematic
def test_schematic_repeats_devices_and_holds_no_ideal_element(design):
    text = COMMITTED.read_text()
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert not re.search(r"^\s*[lkegfhvib]\w*\s", text, re.IGNORECASE | re.MULTILINE)
    instances = re.findall(r"^x(Q1_\d+)\s*$", text, re.MULTILINE)
    assert len(instances) == design["transistors"]["Q1"]["count"]


def test_study_copy_adds_four_inductors_only(design):
    found = sizing.with_inductance(elements(design), 50.0)
    inductors = [entry for entry in found if entry[0].startswith("L")]
    assert [entry[2] for entry in inductors] == ["50p"] * 4
    assert len(found) == len(elements(design)) + 4


def test_design_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="make size-driver"):
        read_design(tmp_path / "none.toml")


@pytest.mark.parametrize("old, new, message", [
    ("[capacitors.CG]", "[capacitors.CGX]", "for CG"),
    ("[transistors.Q1]\ncount = 7", "[transistors.Q1]\ncount = 0", "not a positive number"),
    ("[transistors.QT]\ncount = 1\nnx = 4", "[transistors.QT]\ncount = 1\nnx = 11", "can't draw"),
])
def test_design_reader_refuses_a_garbled_design(tmp_path, old, new, message):
    text = (ROOT / DESIGN).read_text()
    assert old in text
    path = tmp_path / "driver.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=message):
        read_design(path)


def test_writers_agree(tmp_path, design):
    if not HDL21_PYTHON.is_file():
        pytest.fail(f"no {HDL21_PYTHON}; run make hdl21 to make the Hdl21 venv")
    output = tmp_path / "driver.spice"
    subprocess.run([HDL21_PYTHON, "-m", "budrf.generators.driver", str(output), "--design", str(DESIGN)],
                   cwd=ROOT, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"}, check=True)
    hdl21 = output.read_text()
    plain = driver_netlist(design)
    print(f"Hdl21 form: {len(read_netlist(hdl21)['driver'])} instances")
    assert differences(plain, hdl21) == []
    assert hdl21 == COMMITTED.read_text()


# Gain at 28 GHz against an .ac run of the same schematic and against the hand figure
def ac_deck(tmp_path):
    deck = tmp_path / "driver_ac.sp"
    deck.write_text("\n".join([
        "Driver gain by .ac into the bench's loads",
        ".param vdd=2.5",
        "xdut IN OUTP OUTN VCC 0 driver", "vcc VCC 0 dc {vdd}", "vs S 0 dc 0 ac 1", "rs S IN 50",
        "rp OUTP 0 50", "rn OUTN 0 50",
        ".control", "op", "let gm_stripe = @q.xdut.xq1_1.qnpn13g2[gm]", "let ic_stripe = @q.xdut.xq1_1.qnpn13g2[ic]",
        "print gm_stripe ic_stripe",
        "ac lin 1 28G 28G",
        "let ac_gain_db = 10 * log10(2 * mag(v(OUTP) - v(OUTN))^2)", "print ac_gain_db", ".endc", ".end", ""]))
    return deck


TYPICAL = [(benchrun.MODELS / "cornerHBT.lib", "hbt_typ"), (benchrun.MODELS / "cornerRES.lib", "res_typ"),
           (benchrun.MODELS / "cornerCAP.lib", "cap_typ")]


@pytest.fixture(scope="module")
def second_simulation(tmp_path_factory, design, limits):
    folder = tmp_path_factory.mktemp("driver_ac")
    output = benchrun.run_bench(ac_deck(folder), folder, [COMMITTED], TYPICAL)
    found = {name: benchrun.read_figure(output, name) for name in ("gm_stripe", "ic_stripe", "ac_gain_db")}
    corners, _ = limits
    bench = sizing.run_gain(COMMITTED.read_text(), corners["typical"], tmp_path_factory.mktemp("driver_sp"))
    print(f"typical: .ac {found['ac_gain_db']:.4f} dB, bench {bench['gain_db']:.4f} dB, "
          f"gm {found['gm_stripe'] * 1000:.2f} mS at {found['ic_stripe'] * 1000:.3f} mA a stripe")
    return found, bench


def hand_gain_db(gm, design, re_ohm=sizing.CARD_RE_OHM):
    """(RL || 50)^2 / (2 Ze^2) with Ze = (1/gm + RE) / n a side, from a matched input."""
    load = design["resistors"]["RL1"]["drawn_ohm"]
    parallel = load * sizing.Z0 / (load + sizing.Z0)
    emitter = (1 / gm + re_ohm) / design["transistors"]["Q1"]["count"]
    return 10 * math.log10(parallel ** 2 / (2 * emitter ** 2))


def test_gain_against_ac_run(second_simulation):
    found, bench = second_simulation
    assert bench["gain_db"] == pytest.approx(found["ac_gain_db"], abs=0.1)


def test_gain_against_hand_figure(second_simulation, design):
    found, bench = second_simulation
    figure = hand_gain_db(found["gm_stripe"], design)
    print(f"hand {figure:.3f} dB against the bench's {bench['gain_db']:.3f} dB")
    assert bench["gain_db"] == pytest.approx(figure, abs=2.0)

    # Without RE the hand figure misses by far more than the tolerance
    without = hand_gain_db(found["gm_stripe"], design, re_ohm=0.0)
    print(f"hand without RE {without:.3f} dB")
    assert without - bench["gain_db"] > 2.0
