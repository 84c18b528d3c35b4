"""S-parameters of the second filter"""

import cmath
import dataclasses
import importlib.util
import pathlib
import shutil
import subprocess
import time

import numpy as np
import pytest
import skrf

from budrf import sparams
from budrf.sparams import Lumped

ROOT = pathlib.Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

# The paper's worked example of Section III with an Ls-Cs branch and small losses, and a set of unequal elements
PAPER = Lumped(c2=120e-15, c3=200e-15, c1=40e-15, l1=125e-12, l2=125e-12, ls=60e-12, cs=1.5e-12,
               rl1=0.5, rl2=0.5, rs=0.2, rc=0.055)
UNEQUAL = Lumped(c2=60e-15, c3=150e-15, c1=30e-15, l1=150e-12, l2=180e-12, ls=80e-12, cs=1.2e-12,
                 ca=25e-15, cm=35e-15, rl1=2.0, rl2=2.0, rs=0.5, rc=0.055)
ASYMMETRIC = dataclasses.replace(UNEQUAL, c2_out=110e-15, lt=220e-12, ct=45e-15, rt=1.5)
SETS = {"paper": PAPER, "unequal": UNEQUAL, "asymmetric": ASYMMETRIC}


# Hand calculation

def hand(lumped, frequency):
    """S11 and S21 from the ladder's input impedance and the divided source voltage, with 50 ohm loads."""
    jw = 2j * cmath.pi * frequency

    # Form the branches as impedances
    feed = lumped.rc + 1 / (jw * lumped.c2)
    feed_out = lumped.rc + 1 / (jw * (lumped.c2 if lumped.c2_out is None else lumped.c2_out))
    side = lumped.rc + 1 / (jw * lumped.c3)
    outer = lumped.rl2 + jw * lumped.l2
    inner = lumped.rl1 + jw * lumped.l1 + 1 / (jw * lumped.c1)
    half = outer * inner / (outer + inner)
    middle = lumped.rs + jw * lumped.ls + 1 / (jw * lumped.cs) + lumped.rc
    if lumped.lt:
        middle += 1 / (1 / (lumped.rt + jw * lumped.lt) + jw * lumped.ct)

    def parallel(impedance, capacitance):
        return 1 / (1 / impedance + jw * capacitance)

    # Reduce from the OUT load back to IN
    at_b = parallel(side * (feed_out + 50) / (side + feed_out + 50), lumped.ca)
    at_m = parallel(middle * (half + at_b) / (middle + half + at_b), lumped.cm)
    at_a = parallel(side * (half + at_m) / (side + half + at_m), lumped.ca)
    entry = feed + at_a

    # Divide a 2 V source behind 50 ohm down to OUT
    voltage = 2 * entry / (entry + 50)
    voltage *= at_a / (feed + at_a)
    voltage *= at_m / (half + at_m)
    voltage *= at_b / (half + at_b)
    voltage *= 50 / (feed_out + 50)
    return (entry - 50) / (entry + 50), voltage


def test_lone_series_and_shunt_elements():
    impedance = np.array([30 - 80j])
    series = skrf.network.a2s(sparams.series(impedance), sparams.Z0)[0]
    shunt = skrf.network.a2s(sparams.shunt(1 / impedance), sparams.Z0)[0]
    print(f"series S21 {series[1, 0]:.6f}, shunt S21 {shunt[1, 0]:.6f}")
    assert series[1, 0] == pytest.approx(2 * 50 / (2 * 50 + impedance[0]), rel=1e-12)
    assert series[0, 0] == pytest.approx(impedance[0] / (2 * 50 + impedance[0]), rel=1e-12)
    assert shunt[1, 0] == pytest.approx(2 * impedance[0] / (2 * impedance[0] + 50), rel=1e-12)


@pytest.mark.parametrize("name", SETS)
def test_cascade_is_the_hand_ladder(name):
    lumped = SETS[name]
    s = sparams.cascade(lumped, [28e9]).s[0]
    s11, s21 = hand(lumped, 28e9)
    print(f"{name} at 28 GHz: S11 {s[0, 0]:.6f} by cascade, {s11:.6f} by hand; S21 {s[1, 0]:.6f} and {s21:.6f}")
    assert s[0, 0] == pytest.approx(s11, rel=1e-9)
    if lumped.c2_out is None:
        assert s[1, 1] == pytest.approx(s11, rel=1e-9)
    assert s[1, 0] == pytest.approx(s21, rel=1e-9)
    assert s[0, 1] == pytest.approx(s21, rel=1e-9)


def test_hand_point_sees_every_element():
    # A doubled element or C2 and C3 swapped must move the hand point far past the 1e-9 above
    base = np.array(hand(ASYMMETRIC, 28e9))
    changed = {field.name: dataclasses.replace(ASYMMETRIC, **{field.name: 2 * getattr(ASYMMETRIC, field.name)})
               for field in dataclasses.fields(Lumped)}
    changed["c2 and c3 swapped"] = dataclasses.replace(ASYMMETRIC, c2=ASYMMETRIC.c3, c3=ASYMMETRIC.c2)
    for name, lumped in changed.items():
        moved = np.max(np.abs(np.array(hand(lumped, 28e9)) - base))
        print(f"{name}: S11 or S21 moves by {moved:.2e}")
        assert moved > 1e-5


# Against ngspice

@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    networks = {}
    for name, lumped in SETS.items():
        start = time.perf_counter()
        networks[name] = sparams.ngspice_network(lumped, sparams.grid(), tmp_path_factory.mktemp(name))
        print(f"ngspice on {name}: {len(sparams.grid())} points in {time.perf_counter() - start:.2f} s")
    return networks


@pytest.mark.parametrize("name", SETS)
def test_cascade_is_ngspice(spice, name):
    network = sparams.cascade(SETS[name], sparams.grid())
    db, degrees = sparams.compare(network, spice[name])
    print(f"{name}: cascade against ngspice at {len(network.f)} points, largest {db:.2e} dB and {degrees:.2e} degrees")
    assert sparams.agrees(network, spice[name])


@pytest.mark.parametrize("name", SETS)
def test_floor_leaves_no_point_out(spice, name):
    # Every point of both sets must take part in the phase comparison at the default floor
    lowest = float(sparams.decibels(spice[name].s).min())
    print(f"{name}: lowest |S| {lowest:.1f} dB")
    assert lowest > -100


def faulty_sparams(folder, patch):
    """budrf/sparams.py copied into the folder with the patch applied, imported from the copy."""
    copy = pathlib.Path(folder) / "copy"
    (copy / "budrf").mkdir(parents=True)
    shutil.copy(ROOT / "budrf" / "sparams.py", copy / "budrf" / "sparams.py")
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)], check=True)
    spec = importlib.util.spec_from_file_location(f"faulty_{patch.stem}", copy / "budrf" / "sparams.py")
    module = importlib.util.module_from_spec(spec)

    # Resolve the copy's relative imports against the project's own package
    module.__package__ = "budrf"
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("fault", ["sparams_swap_c2_c3.patch", "sparams_s11_for_s21.patch"])
def test_planted_fault_fails_against_ngspice(spice, tmp_path, fault):
    faulty = faulty_sparams(tmp_path, FAULTS / fault)
    network = faulty.cascade(UNEQUAL, sparams.grid())
    db, degrees = sparams.compare(network, spice["unequal"])
    print(f"{fault}: {db:.2f} dB and {degrees:.1f} degrees from ngspice")
    assert not sparams.agrees(network, spice["unequal"])


def test_uneven_points_against_ngspice(tmp_path):
    # Runs of one, two and many equal steps each become their own sweep
    frequencies = [14e9, 27e9, 28e9, 28.5e9, 29e9, 29.5e9, 42e9, 56e9, 56.1e9]
    print(f"sweeps {sparams.runs(frequencies)}")
    network = sparams.ngspice_network(UNEQUAL, frequencies, tmp_path)
    assert sparams.agrees(sparams.cascade(UNEQUAL, frequencies), network)


def test_failed_run_fails(tmp_path):
    deck = sparams.lumped_deck(PAPER, [28e9]).replace(f"z0 {sparams.Z0:g}", "z0 fifty")
    print("deck with a garbled port impedance")
    with pytest.raises(RuntimeError, match="exited"):
        sparams.run_deck(deck, [28e9], tmp_path)


def test_missing_table_fails(tmp_path):
    deck = "\n".join(line for line in sparams.lumped_deck(PAPER, [28e9]).splitlines() if not line.startswith("wrdata"))
    print("deck without wrdata")
    with pytest.raises(RuntimeError, match="wrote no"):
        sparams.run_deck(deck, [28e9], tmp_path)


def test_short_table_fails(tmp_path):
    frequencies = [27e9, 28e9, 29e9]
    print("deck of two points read as three")
    with pytest.raises(ValueError, match="2 rows for 3"):
        sparams.run_deck(sparams.lumped_deck(PAPER, frequencies[:2]), frequencies, tmp_path)


def test_garbled_table_fails():
    row = "2.8e10 " + " ".join(["0.1"] * 8)
    print(f"tables garbled from {row!r}")
    with pytest.raises(ValueError, match="cannot read"):
        sparams.read_table(row.replace("0.1", "abc", 1), [28e9])
    with pytest.raises(ValueError, match="finite"):
        sparams.read_table(row.replace("0.1", "nan", 1), [28e9])
    with pytest.raises(ValueError, match="frequencies"):
        sparams.read_table(row, [28.1e9])
    assert sparams.read_table(row, [28e9]).s.shape == (1, 2, 2)


# compare() and agrees()

def pair(first, second, frequencies=(27e9, 28e9, 29e9)):
    """Two networks from arrays of S, one (2, 2) matrix a point."""
    frequency = skrf.Frequency.from_f(list(frequencies), unit="Hz")
    return (skrf.Network(frequency=frequency, s=np.array(first, dtype=complex), z0=50),
            skrf.Network(frequency=frequency, s=np.array(second, dtype=complex), z0=50))


def uniform(value, count=3):
    return np.full((count, 2, 2), value, dtype=complex)


def scaled(db, degrees=0.0):
    return 10 ** (db / 20) * cmath.exp(1j * np.radians(degrees))


def test_agrees_just_inside_and_past_each_limit():
    for db, degrees, expected in ((0.049, 0, True), (0.051, 0, False), (0, 0.49, True), (0, 0.51, False)):
        second = uniform(0.5)
        second[1, 1, 0] = 0.5 * scaled(db, degrees)
        print(f"{db} dB and {degrees} degrees at one point: agrees is {sparams.agrees(*pair(uniform(0.5), second))}")
        assert sparams.agrees(*pair(uniform(0.5), second)) is expected


def test_compare_takes_the_greatest_in_both_orders():
    for where in ((0, 0, 0), (2, 1, 1)):
        second = uniform(0.5)
        second[where] = 0.5 * scaled(1.0, 3.0)
        second[(2, 1, 1) if where == (0, 0, 0) else (0, 0, 0)] = 0.5 * scaled(0.5, 1.5)
        db, degrees = sparams.compare(*pair(uniform(0.5), second))
        print(f"larger miss at {where}: {db:.3f} dB and {degrees:.3f} degrees")
        assert db == pytest.approx(1.0) and degrees == pytest.approx(3.0)


def test_phase_floor():
    print("reversed phases at -90 and -120 dB, magnitudes at -130 and -90 dB")

    # A reversed phase at -90 dB is above the floor and counts
    first, second = uniform(scaled(-90)), uniform(scaled(-90, 180))
    assert sparams.compare(*pair(first, second))[1] == pytest.approx(180)

    # A reversed phase with both under the floor does not count
    first, second = uniform(scaled(-120)), uniform(scaled(-120, 180))
    assert sparams.compare(*pair(first, second)) == (0.0, 0.0)

    # A magnitude under the floor counts as the floor
    first, second = uniform(scaled(-130)), uniform(scaled(-90))
    assert sparams.compare(*pair(first, second))[0] == pytest.approx(10)


def test_compare_fails_on_unlike_or_garbled_networks():
    print("networks on other frequencies, with nan, and of one port")
    with pytest.raises(ValueError, match="same frequencies"):
        sparams.compare(pair(uniform(0.5), uniform(0.5))[0], pair(uniform(0.5), uniform(0.5), (27e9, 28e9, 29.5e9))[1])
    with pytest.raises(ValueError, match="finite"):
        sparams.compare(*pair(uniform(0.5), uniform(np.nan)))
    one_port = skrf.Network(frequency=skrf.Frequency.from_f([28e9], unit="Hz"), s=np.array([[[0.5]]]), z0=50)
    with pytest.raises(ValueError, match="two-port"):
        sparams.compare(one_port, one_port)


# figures()

def made(frequencies, s11_db, s21_db, s22_db):
    """A symmetric-transmission two-port from |S| in dB at each frequency in Hz."""
    s = np.zeros((len(frequencies), 2, 2), dtype=complex)
    s[:, 0, 0] = 10 ** (np.asarray(s11_db) / 20)
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (np.asarray(s21_db) / 20)
    s[:, 1, 1] = 10 ** (np.asarray(s22_db) / 20)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=50)


def base(frequencies):
    """S11 and S22 at -20 dB in the band and -1 dB outside, S21 at -40 dB."""
    inside = (frequencies >= 27e9) & (frequencies <= 30e9)
    reflection = np.where(inside, -20.0, -1.0)
    return reflection, np.full(len(frequencies), -40.0), reflection.copy()


def at(frequencies, gigahertz):
    return int(np.argmin(np.abs(frequencies - gigahertz * 1e9)))


def test_peak_in_both_orders():
    frequencies = sparams.grid()
    for first, second, expected in ((-2.0, -3.0, 26.0), (-3.0, -2.0, 31.0)):
        s11, s21, s22 = base(frequencies)
        s21[at(frequencies, 26)] = first
        s21[at(frequencies, 31)] = second
        found = sparams.figures(made(frequencies, s11, s21, s22))
        print(f"S21 {first} dB at 26 GHz and {second} dB at 31 GHz: peak {found.peak_ghz} GHz, {found.insertion_loss_db} dB")
        assert found.peak_ghz == pytest.approx(expected) and found.insertion_loss_db == pytest.approx(2.0)


def test_return_loss_takes_the_worse_port_in_both_orders():
    frequencies = sparams.grid()
    for worse in (0, 1):
        s11, s21, s22 = base(frequencies)
        ports = [s11, s22]
        ports[worse][at(frequencies, 28)] = -12.0
        ports[1 - worse][at(frequencies, 29)] = -15.0
        found = sparams.figures(made(frequencies, s11, s21, s22))
        print(f"port {worse + 1} worse: return loss {found.return_loss_db:.2f} dB")
        assert found.return_loss_db == pytest.approx(12.0)


def test_return_loss_band_edges():
    frequencies = sparams.grid()
    for gigahertz, expected in ((26.99, 20.0), (27.0, 10.0), (30.0, 10.0), (30.01, 20.0)):
        s11, s21, s22 = base(frequencies)
        s11[at(frequencies, gigahertz)] = -10.0
        found = sparams.figures(made(frequencies, s11, s21, s22))
        print(f"S11 -10 dB at {gigahertz} GHz: return loss {found.return_loss_db:.2f} dB")
        assert found.return_loss_db == pytest.approx(expected)


def test_rejections_against_hand_values():
    # Leave 14 GHz out so that its rejection is read between 13.9 and 14.1 GHz
    frequencies = sparams.grid()[sparams.grid() != 14e9]
    s11, s21, s22 = base(frequencies)
    s21[at(frequencies, 13.9)] = -30.0
    s21[at(frequencies, 14.1)] = -40.0
    s21[at(frequencies, 42)] = -50.0
    s21[at(frequencies, 56)] = -45.0
    found = sparams.figures(made(frequencies, s11, s21, s22))
    print(f"rejections {found.rejection_14ghz_db:.2f}, {found.rejection_42ghz_db:.2f}, {found.rejection_56ghz_db:.2f} dB")
    assert found.rejection_14ghz_db == pytest.approx(35.0)
    assert found.rejection_42ghz_db == pytest.approx(50.0)
    assert found.rejection_56ghz_db == pytest.approx(45.0)


@pytest.mark.parametrize("low, high, hole, message", [
    (14000, 70000, None, None),
    (14010, 70000, None, "does not reach"),
    (1000, 56000, None, None),
    (1000, 55990, None, "does not reach"),
    (1000, 70000, (27000, 30000), None),
    (1000, 70000, (26990, 30010), "does not cover"),
])
def test_grid_limits(low, high, hole, message):
    megahertz = np.arange(low, high + 1, 10)
    if hole:
        megahertz = megahertz[(megahertz <= hole[0]) | (megahertz >= hole[1])]
    frequencies = megahertz * 1e6
    network = made(frequencies, *base(frequencies))
    print(f"grid {low} to {high} MHz, hole {hole}: expecting {message or 'figures'}")
    if message:
        with pytest.raises(ValueError, match=message):
            sparams.figures(network)
    else:
        sparams.figures(network)


def test_figures_fail_on_garbled_networks():
    frequencies = sparams.grid()
    s11, s21, s22 = base(frequencies)
    s21[5] = np.nan
    print("network with nan, and of one port")
    with pytest.raises(ValueError, match="finite"):
        sparams.figures(made(frequencies, s11, s21, s22))
    one_port = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"),
                            s=np.full((len(frequencies), 1, 1), 0.5), z0=50)
    with pytest.raises(ValueError, match="two-port"):
        sparams.figures(one_port)


# Lumped

POSITIVE = ("c2", "c3", "c1", "l1", "l2", "ls", "cs", "c2_out")


@pytest.mark.parametrize("name", [field.name for field in dataclasses.fields(Lumped)])
def test_lumped_rejects_a_bad_element(name):
    least = 1e-18 if name in POSITIVE else 0.0
    bad = 0.0 if name in POSITIVE else -1e-18
    print(f"{name}: {least} taken, {bad}, nan and a word refused")
    dataclasses.replace(PAPER, **{name: least})
    for value in (bad, -1.0, float("nan"), "abc"):
        with pytest.raises(ValueError, match=rf"^{name} is"):
            dataclasses.replace(PAPER, **{name: value})


def test_grid():
    frequencies = sparams.grid()
    steps = np.diff(frequencies)
    print(f"grid: {len(frequencies)} points, {frequencies[0] / 1e9} to {frequencies[-1] / 1e9} GHz")
    assert frequencies[0] == 1e9 and frequencies[-1] == 70e9
    assert len(np.unique(frequencies)) == len(frequencies) and np.all(steps > 0)
    inside = (frequencies[1:] > 20e9) & (frequencies[1:] <= 40e9)
    assert np.allclose(steps[inside], 10e6) and np.allclose(steps[~inside], 100e6)
