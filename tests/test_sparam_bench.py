"""S-parameter bench against hand values"""

import math
import pathlib
import re

import pytest

import benchrun

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "sparam.sp"
NAMES = ("peak_ghz", "insertion_loss_db", "return_loss_db",
         "rejection_14ghz_db", "rejection_42ghz_db", "rejection_56ghz_db")
PORT_OHMS = 50
BAND = [27e9 + step * 10e6 for step in range(301)]
REJECTIONS = {"rejection_14ghz_db": 14e9, "rejection_42ghz_db": 42e9, "rejection_56ghz_db": 56e9}

# Series stand-ins: resistance, inductance, capacitance and resonance as in their files
SERIES = {
    "sparam_series_28p5ghz.spice": (5, 1e-9, 31.1853443e-15, 28.5e9),
    "sparam_series_19p9ghz.spice": (5, 1e-9, 63.9637785e-15, 19.9e9),
    "sparam_series_40p1ghz.spice": (5, 1e-9, 15.7525736e-15, 40.1e9),
    "sparam_series_20ghz.spice": (5, 1e-9, 63.3257398e-15, 20e9),
    "sparam_series_40ghz.spice": (5, 1e-9, 15.8314349e-15, 40e9),
    "sparam_series_0p9ghz.spice": (5, 1e-9, 31.2719703e-12, 0.9e9),
    "sparam_series_71ghz.spice": (5, 1e-9, 5.02485537e-15, 71e9),
    "sparam_series_28ghz.spice": (5, 1e-9, 32.3090509e-15, 28e9),
    "sparam_series_29ghz.spice": (5, 1e-9, 30.1192579e-15, 29e9),
}

# Mirrored stand-ins: the series branch and the port that carries the shunt capacitor
MIRROR_SERIES = (20, 1e-9, 31.1853443e-15)
MIRROR_SHUNT = 50e-15
MIRRORS = {"sparam_shunt_in.spice": "IN", "sparam_shunt_out.spice": "OUT"}


def figures(text, names=NAMES):
    """The figures the bench prints, by name; a name printed twice, missing or not expected, or a value that is no finite number is an error."""
    found = {}
    pattern = r"^(" + "|".join(NAMES) + r")[ \t]*=[ \t]*(\S+)[ \t]*$"
    for name, value in re.findall(pattern, text, re.MULTILINE):
        if name in found:
            raise ValueError(f"{name} printed twice")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{name} is {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the bench output")
    unexpected = [name for name in found if name not in names]
    if unexpected:
        raise ValueError(f"{', '.join(unexpected)} printed but not expected")
    return found


def run(case, folder, names=NAMES):
    return figures(benchrun.run_bench(BENCH, folder, [CASES / case]), names)


def decibels(ratio):
    return 20 * math.log10(ratio)


def series_impedance(frequency, resistance, inductance, capacitance):
    omega = 2 * math.pi * frequency
    return resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)


def transmission(frequency, resistance, inductance, capacitance):
    """Hand value: |S21| of a series branch between the two ports."""
    impedance = series_impedance(frequency, resistance, inductance, capacitance)
    return 2 * PORT_OHMS / abs(2 * PORT_OHMS + impedance)


def reflections(frequency, branch, shunt=0.0, shunt_at="IN"):
    """Hand value: |S11| and |S22| from the impedance each port sees with the other port terminated."""
    impedance = series_impedance(frequency, *branch)
    shunt_admittance = 2j * math.pi * frequency * shunt
    at_in = shunt_admittance if shunt_at == "IN" else 0
    at_out = shunt_admittance if shunt_at == "OUT" else 0
    seen_at_in = 1 / (at_in + 1 / (impedance + 1 / (at_out + 1 / PORT_OHMS)))
    seen_at_out = 1 / (at_out + 1 / (impedance + 1 / (at_in + 1 / PORT_OHMS)))
    return tuple(abs((seen - PORT_OHMS) / (seen + PORT_OHMS)) for seen in (seen_at_in, seen_at_out))


def reflections_by_chain_matrix(frequency, branch, shunt=0.0, shunt_at="IN"):
    """Separate hand value: |S11| and |S22| from the chain (ABCD) matrix of shunt, branch and shunt."""
    impedance = series_impedance(frequency, *branch)
    shunt_admittance = 2j * math.pi * frequency * shunt
    stages = [((1, 0), (shunt_admittance if shunt_at == "IN" else 0, 1)),
              ((1, impedance), (0, 1)),
              ((1, 0), (shunt_admittance if shunt_at == "OUT" else 0, 1))]
    (a, b), (c, d) = ((1, 0), (0, 1))
    for (a2, b2), (c2, d2) in stages:
        (a, b), (c, d) = ((a * a2 + b * c2, a * b2 + b * d2), (c * a2 + d * c2, c * b2 + d * d2))
    denominator = a + b / PORT_OHMS + c * PORT_OHMS + d
    return (abs((a + b / PORT_OHMS - c * PORT_OHMS - d) / denominator),
            abs((-a + b / PORT_OHMS - c * PORT_OHMS + d) / denominator))


def return_loss(branch, shunt=0.0, shunt_at="IN", frequencies=BAND):
    """Hand value: the worse port's smallest -|S11| or -|S22| in dB on the bench's 10 MHz grid."""
    return -decibels(max(max(reflections(frequency, branch, shunt, shunt_at)) for frequency in frequencies))


def series_hand(case):
    resistance, inductance, capacitance, resonance = SERIES[case]
    branch = (resistance, inductance, capacitance)
    return {
        "peak_ghz": resonance / 1e9,
        "insertion_loss_db": decibels((2 * PORT_OHMS + resistance) / (2 * PORT_OHMS)),
        "return_loss_db": return_loss(branch),
        **{name: -decibels(transmission(frequency, *branch)) for name, frequency in REJECTIONS.items()},
    }


# Hand values
def test_hand_insertion_loss_is_transmission_at_resonance():
    for case, (resistance, inductance, capacitance, resonance) in SERIES.items():
        hand = series_hand(case)
        print(f"{case}: insertion loss {hand['insertion_loss_db']:.4f} dB")
        assert hand["insertion_loss_db"] == pytest.approx(
            -decibels(transmission(resonance, resistance, inductance, capacitance)), abs=1e-4)


@pytest.mark.parametrize("shunt_at", ["IN", "OUT"])
def test_hand_reflections_agree_with_chain_matrix(shunt_at):
    for frequency in BAND[::50]:
        by_impedance = reflections(frequency, MIRROR_SERIES, MIRROR_SHUNT, shunt_at)
        by_matrix = reflections_by_chain_matrix(frequency, MIRROR_SERIES, MIRROR_SHUNT, shunt_at)
        print(f"{frequency / 1e9:.2f} GHz, shunt at {shunt_at}: {by_impedance} against {by_matrix}")
        assert by_impedance == pytest.approx(by_matrix, abs=1e-9)


def test_hand_mirror_ports_differ():
    worst = [max(reflections(frequency, MIRROR_SERIES, MIRROR_SHUNT, "IN")[port] for frequency in BAND) for port in (0, 1)]
    worst_in, worst_out = (-decibels(value) for value in worst)
    print(f"shunt at IN: return loss {worst_in:.3f} dB at IN, {worst_out:.3f} dB at OUT")
    assert worst_in == pytest.approx(8.129, abs=1e-3)
    assert worst_out == pytest.approx(9.571, abs=1e-3)
    assert return_loss(MIRROR_SERIES, MIRROR_SHUNT, "IN") == pytest.approx(worst_in)
    assert return_loss(MIRROR_SERIES, MIRROR_SHUNT, "OUT") == pytest.approx(worst_in)


# Peak, losses and rejections of one series resonance
def test_series_resonance(tmp_path):
    case = "sparam_series_28p5ghz.spice"
    found = run(case, tmp_path)
    hand = series_hand(case)
    print(f"bench: {found}")
    print(f"hand:  {hand}")
    assert found["peak_ghz"] == pytest.approx(hand["peak_ghz"], abs=0.01)
    for name in NAMES[1:]:
        assert found[name] == pytest.approx(hand[name], abs=0.01), name


# The greatest |S21| wins across the seams of the three sweeps, and on them
@pytest.mark.parametrize("case", [
    "sparam_series_19p9ghz.spice",
    "sparam_series_20ghz.spice",
    "sparam_series_40ghz.spice",
    "sparam_series_40p1ghz.spice",
])
def test_peak_at_sweep_seam(case, tmp_path):
    found = run(case, tmp_path)
    hand = series_hand(case)
    print(f"bench: peak {found['peak_ghz']} GHz, insertion loss {found['insertion_loss_db']} dB")
    print(f"hand:  peak {hand['peak_ghz']} GHz, insertion loss {hand['insertion_loss_db']:.4f} dB")
    assert found["peak_ghz"] == pytest.approx(hand["peak_ghz"], abs=0.05)
    assert found["insertion_loss_db"] == pytest.approx(hand["insertion_loss_db"], abs=0.01)


# A resonance just past either end of the search peaks at that end
@pytest.mark.parametrize("case, edge", [
    ("sparam_series_0p9ghz.spice", 1e9),
    ("sparam_series_71ghz.spice", 70e9),
])
def test_peak_at_search_edge(case, edge, tmp_path):
    resistance, inductance, capacitance, _ = SERIES[case]
    found = run(case, tmp_path)
    hand = -decibels(transmission(edge, resistance, inductance, capacitance))
    print(f"bench: peak {found['peak_ghz']} GHz, insertion loss {found['insertion_loss_db']} dB")
    print(f"hand:  peak {edge / 1e9} GHz, insertion loss {hand:.4f} dB")
    assert found["peak_ghz"] == pytest.approx(edge / 1e9, abs=0.01)
    assert found["insertion_loss_db"] == pytest.approx(hand, abs=0.01)


# The worse port sets the return loss, in both orders
def test_worse_port_sets_return_loss(tmp_path):
    printed = {}

    # Run each mirror image against the hand value of its worse port
    for case, shunt_at in MIRRORS.items():
        folder = tmp_path / shunt_at
        folder.mkdir()
        printed[shunt_at] = run(case, folder)["return_loss_db"]
        hand = return_loss(MIRROR_SERIES, MIRROR_SHUNT, shunt_at)
        print(f"{case}: bench {printed[shunt_at]} dB, hand {hand:.4f} dB")
        assert printed[shunt_at] == pytest.approx(hand, abs=0.01)

    # Check that both print the same figure
    assert printed["IN"] == pytest.approx(printed["OUT"], abs=1e-4)


# The worst return loss at an edge of 27 to 30 GHz
@pytest.mark.parametrize("case, edge", [
    ("sparam_series_28ghz.spice", 30e9),
    ("sparam_series_29ghz.spice", 27e9),
])
def test_return_loss_at_band_edge(case, edge, tmp_path):
    resistance, inductance, capacitance, _ = SERIES[case]
    branch = (resistance, inductance, capacitance)

    # Find the hand value and its neighbours on the grid
    hand = return_loss(branch)
    inward = edge + (10e6 if edge == BAND[0] else -10e6)
    outward = edge - (10e6 if edge == BAND[0] else -10e6)
    neighbours = [return_loss(branch, frequencies=[frequency]) for frequency in (inward, outward)]
    print(f"hand: {hand:.4f} dB at {edge / 1e9} GHz, {neighbours[0]:.4f} dB one step in, {neighbours[1]:.4f} dB one step out")

    # Check that an off-by-one search would miss the hand value
    assert hand == pytest.approx(return_loss(branch, frequencies=[edge]))
    assert all(abs(neighbour - hand) > 0.02 for neighbour in neighbours)

    # Compare the bench with the hand value
    found = run(case, tmp_path)
    print(f"bench: {found['return_loss_db']} dB")
    assert found["return_loss_db"] == pytest.approx(hand, abs=0.01)


# Figures that can't be measured
def test_open_filter_prints_only_return_loss(tmp_path):
    output = benchrun.run_bench(BENCH, tmp_path, [CASES / "sparam_open.spice"])
    found = figures(output, names=("return_loss_db",))
    print(f"bench: {found}")
    assert found["return_loss_db"] == pytest.approx(0, abs=0.01)
    for name in NAMES:
        if name != "return_loss_db":
            assert f"{name} not measured" in output


@pytest.mark.parametrize("case", [
    "sparam_broken_port.spice",
    "sparam_broken_line.spice",
    "sparam_broken_node.spice",
    pytest.param("sparam_broken_value.spice", marks=pytest.mark.xfail(strict=True, reason=(
        "ngspice reads the garbled value 3#1.1853443f as a model name, warns that it can't find it "
        "and runs on, so the bench prints all six figures"))),
])
def test_broken_stand_in_fails(case, tmp_path):
    with pytest.raises((RuntimeError, ValueError)) as failure:
        found = run(case, tmp_path)
        print(f"bench printed every figure: {found}")
    print(f"{case}: {str(failure.value).splitlines()[0]}")


# Parser
COMPLETE = "".join(f"{name} = 1.000000e+00\n" for name in NAMES)


@pytest.mark.parametrize("text, message", [
    (COMPLETE + "peak_ghz = 2.850000e+01\n", "peak_ghz printed twice"),
    (COMPLETE.replace("insertion_loss_db = 1.000000e+00\n", ""), "no insertion_loss_db"),
    ("", "no peak_ghz"),
    (COMPLETE.replace("peak_ghz = 1.000000e+00", "peak_ghz = 1.0000x0e+00"), "could not convert"),
    (COMPLETE.replace("peak_ghz = 1.000000e+00", "peak_ghz = nan"), "peak_ghz is nan"),
    (COMPLETE.replace("peak_ghz = 1.000000e+00", "peak_ghz =\n1.000000e+00"), "no peak_ghz"),
])
def test_parser_rejects(text, message):
    with pytest.raises(ValueError, match=message) as failure:
        figures(text)
    print(f"parser: {failure.value}")


def test_parser_takes_complete_output():
    found = figures(COMPLETE)
    print(f"parser: {found}")
    assert found == dict.fromkeys(NAMES, 1.0)


def test_parser_rejects_unexpected_figure():
    with pytest.raises(ValueError, match="not expected") as failure:
        figures("return_loss_db = 1.2e+01\npeak_ghz = 2.85e+01\n", names=("return_loss_db",))
    print(f"parser: {failure.value}")
