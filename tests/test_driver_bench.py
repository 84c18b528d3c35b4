"""Gain bench arithmetic on networks of known S-parameters"""

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

import benchrun
from budrf.driver_sizing import FIGURES, printed

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "driver_gain.sp"
CASES = ROOT / "tests" / "cases" / "driver_gain"
Z0 = 50.0
VDD = 2.5


def run(tmp_path, fixture, **values):
    """The bench's six figures on a fixture with its parameters set."""
    parameters = tmp_path / "parameters.spice"
    parameters.write_text("".join(f".param {name}={value!r}\n" for name, value in {"vdd": VDD, **values}.items()))
    output = benchrun.run_bench(BENCH, tmp_path, [parameters, CASES / fixture])
    figures = printed(output, FIGURES)
    print(f"{fixture} {values}: {figures}")
    return figures


# Hand S-parameters by nodal analysis of the three port nodes IN, OUTP, OUTN
def s_matrix(admittance):
    identity = np.eye(3)
    return (identity - Z0 * admittance) @ np.linalg.inv(identity + Z0 * admittance)


def divider(frequency, rs, rp, rn, cp=0.0, cn=0.0, rv=1000.0):
    jw = 2j * math.pi * frequency
    yp, yn = 1 / rp + jw * cp, 1 / rn + jw * cn
    return np.array([[1 / rs + yp + yn, -yp, -yn], [-yp, yp, 0], [-yn, 0, yn]])


def active(frequency, rs, gf, gr, rl):
    return np.array([[1 / rs, -gr, 0], [-gf, 1 / rl, 0], [gf, 0, 1 / rl]], dtype=complex)


def mixed(s):
    """The single-ended to differential two-port: IN, and OUTP less OUTN at 100 ohm."""
    sd1 = (s[1, 0] - s[2, 0]) / math.sqrt(2)
    s1d = (s[0, 1] - s[0, 2]) / math.sqrt(2)
    sdd = (s[1, 1] - s[1, 2] - s[2, 1] + s[2, 2]) / 2
    return s[0, 0], s1d, sd1, sdd


def mu(s):
    s11, s12, s21, s22 = mixed(s)
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))


def hand(s, rv=1000.0):
    s11, _, sd1, _ = mixed(s)
    return {"gain_db": 20 * math.log10(abs(sd1)), "input_return_loss_db": -20 * math.log10(abs(s11)),
            "amplitude_balance_db": abs(20 * math.log10(abs(s[1, 0]) / abs(s[2, 0]))),
            "phase_error_deg": abs(math.degrees(cmath.phase(-s[1, 0] / s[2, 0]))),
            "supply_current_ma": VDD / rv * 1000}


def test_hand_conversion_of_a_known_balun():
    # An ideal balun into matched loads sends the whole wave into the differential port
    s = np.zeros((3, 3), dtype=complex)
    s[1, 0] = s[0, 1] = 1 / math.sqrt(2)
    s[2, 0] = s[0, 2] = -1 / math.sqrt(2)
    s11, _, sd1, _ = mixed(s)
    assert abs(sd1) == pytest.approx(1.0)
    assert abs(s11) == 0


def test_divider_figures_against_hand(tmp_path):
    values = {"rs": 120.0, "rp": 30.0, "rn": 45.0, "cp": 60e-15, "cn": 0.0, "rv": 250.0}
    found = run(tmp_path, "divider.spice", **values)
    expected = hand(s_matrix(divider(28e9, **values)), values["rv"])

    # Take the return loss at the worse end of 27 to 30 GHz: CP makes it frequency-dependent
    expected["input_return_loss_db"] = min(-20 * math.log10(abs(s_matrix(divider(f, **values))[0, 0]))
                                           for f in np.linspace(27e9, 30e9, 31))
    for name, value in expected.items():
        print(f"{name}: bench {found[name]:.6f}, hand {value:.6f}")
        assert found[name] == pytest.approx(value, abs=2e-4, rel=2e-4)

    # A passive network is stable at every frequency, and its least mu lies on the bench's grid
    grid = np.linspace(1e9, 70e9, 277)
    assert found["mu_min"] == pytest.approx(min(mu(s_matrix(divider(f, **values))) for f in grid), rel=1e-4)
    assert found["mu_min"] > 1


@pytest.mark.parametrize("arms", [(30.0, 45.0), (45.0, 30.0)])
def test_amplitude_balance_in_both_orders(tmp_path, arms):
    rp, rn = arms
    found = run(tmp_path, "divider.spice", rs=120.0, rp=rp, rn=rn, cp=0.0, cn=0.0, rv=1000.0)
    expected = hand(s_matrix(divider(28e9, 120.0, rp, rn)))
    assert found["amplitude_balance_db"] > 0.5
    assert found["amplitude_balance_db"] == pytest.approx(expected["amplitude_balance_db"], rel=1e-4)


@pytest.mark.parametrize("capacitors", [(80e-15, 0.0), (0.0, 80e-15)])
def test_phase_error_in_both_orders(tmp_path, capacitors):
    cp, cn = capacitors
    found = run(tmp_path, "divider.spice", rs=120.0, rp=40.0, rn=40.0, cp=cp, cn=cn, rv=1000.0)
    expected = hand(s_matrix(divider(28e9, 120.0, 40.0, 40.0, cp, cn)))
    assert found["phase_error_deg"] > 5
    assert found["phase_error_deg"] == pytest.approx(expected["phase_error_deg"], rel=1e-4)


def feedback_for(target, rs=60.0, gf=0.04, rl=50.0):
    """The reverse transconductance that puts mu of the active fixture on target, by halving."""
    low, high = 0.0, 0.02
    for _ in range(80):
        middle = (low + high) / 2
        if mu(s_matrix(active(28e9, rs, gf, middle, rl))) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("target", [0.99, 1.01])
def test_mu_either_side_of_one(tmp_path, target):
    gr = feedback_for(target)
    found = run(tmp_path, "active.spice", rs=60.0, gf=0.04, gr=gr, rl=50.0)
    expected = mu(s_matrix(active(28e9, 60.0, 0.04, gr, 50.0)))
    assert expected == pytest.approx(target, abs=1e-9)
    assert found["mu_min"] == pytest.approx(expected, abs=1e-4)
    assert (found["mu_min"] < 1) == (target < 1)

    # The gain of the same two-port, the forward wave at 100 ohm
    assert found["gain_db"] == pytest.approx(hand(s_matrix(active(28e9, 60.0, 0.04, gr, 50.0)))["gain_db"], abs=1e-4)


def test_every_figure_printed_once(tmp_path):
    parameters = tmp_path / "parameters.spice"
    parameters.write_text(".param vdd=2.5 rs=100 rp=30 rn=45 cp=60f cn=0 rv=1000\n")
    output = benchrun.run_bench(BENCH, tmp_path, [parameters, CASES / "divider.spice"])
    for name in FIGURES:
        assert len([line for line in output.splitlines() if line.split(" = ")[0] == name]) == 1, name


@pytest.mark.parametrize("text, message", [
    ("gain_db = 3.2\n", "printed no"),
    ("\n".join(f"{name} = 1.0" for name in FIGURES).replace("mu_min = 1.0", "mu_min = nan"), "not finite"),
    ("\n".join(f"{name} = 1.0" for name in FIGURES).replace("gain_db = 1.0", "gain_db = 1.0dB"), "could not|printed no"),
    ("\n".join(f"{name} = 1.0" for name in FIGURES) + "\ngain_db = 2.0", "printed twice"),
])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(ValueError, match=message):
        printed(text, FIGURES)
