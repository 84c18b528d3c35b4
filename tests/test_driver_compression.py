"""Compression bench arithmetic on a hard limiter, and its small-signal gain on the driver"""

import math
import re
import subprocess
from pathlib import Path

import pytest
from scipy.optimize import brentq

import benchrun
from budrf import driver_sizing as sizing
from budrf.driver_netlist import DESIGN, driver_netlist, read_design

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "driver_compression.sp"
LIMITER = ROOT / "tests" / "cases" / "driver_compression" / "limiter.spice"
FAULTS = ROOT / "tests" / "faults"
FREQUENCY = 28e9

# Limiter: OUTP and OUTN are +-clip(GAIN v(IN)), so its small-signal transducer gain is 2 GAIN^2
GAIN = 2.0
CLIP = 0.15
PAIRS = ("q1", "q2", "qt", "qr", "qd1", "qd2")
QUIET = {f"{pair}_{kind}": value for pair in PAIRS for kind, value in (("base", 0.5), ("slope", 0.5))}


def counts(text):
    """The bench's stated counts and steps, read from its let lines."""
    found = {}
    for name in ("points", "settle", "window", "steps", "first_dbm", "step_db"):
        match = re.search(rf"^let {name} = (-?[\d.]+)$", text, re.MULTILINE)
        assert match, f"the bench states no {name}"
        found[name] = float(match.group(1))
    return found


def run(folder, bench=BENCH, **values):
    """The bench's output on the limiter with its parameters set."""
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "parameters.spice"
    settings = {"vdd": 2.5, "gain": GAIN, "clip": CLIP, "t_on": 0.0, "t_off": 1.0, **QUIET, **values}
    parameters.write_text("".join(f".param {name}={value!r}\n" for name, value in settings.items()))
    output = benchrun.run_bench(bench, folder, [parameters, LIMITER])
    print("\n".join(line for line in output.splitlines() if line.startswith("compression:")))
    return output


def describing(ratio):
    """Fundamental of a hard limiter over its unclipped output, with the clip level at `ratio` of the peak."""
    return 1.0 if ratio >= 1 else 2 / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio * ratio))


def input_dbm(amplitude):
    """Available power of the 50 ohm source for an amplitude at the matched IN, which is half the EMF."""
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * 50) / 1e-3)


def amplitude_at(power_dbm):
    """The amplitude at the matched IN for an available power, the inverse of input_dbm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10)) / 2


def hand_input_1db():
    """The limiter's input at 1 dB of compression, from its describing function."""
    ratio = brentq(lambda r: describing(r) - 10 ** (-1 / 20), 1e-3, 1 - 1e-12)
    return input_dbm(CLIP / (GAIN * ratio))


def patched(folder, patch):
    """A copy of the bench with a deliberate bug applied."""
    copy = folder / "patched"
    (copy / "benches").mkdir(parents=True)
    (copy / "benches" / BENCH.name).write_text(BENCH.read_text())
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(FAULTS / patch)], check=True)
    return copy / "benches" / BENCH.name


def test_amplitude_and_power_are_inverse():
    assert input_dbm(amplitude_at(-10.4)) == pytest.approx(-10.4, abs=1e-12)
    assert amplitude_at(-10) == pytest.approx(0.1, rel=1e-12)


def test_limiter_one_db_point_against_hand(tmp_path):
    found = sizing.printed(run(tmp_path), sizing.COMPRESSION_FIGURES)
    small = 10 * math.log10(2 * GAIN ** 2)
    hand = hand_input_1db()
    print(f"small-signal gain: bench {found['gain_small_db']:.4f} dB, hand {small:.4f} dB")
    print(f"input at 1 dB: bench {found['ip1db_dbm']:.4f} dBm, hand {hand:.4f} dBm")
    print(f"output at 1 dB: bench {found['op1db_dbm']:.4f} dBm, hand {hand + small - 1:.4f} dBm")
    # Allow 0.02 dB, because linearize's interpolation between time points reads a sine about 0.008 dB low at 64
    # samples a period
    assert found["gain_small_db"] == pytest.approx(small, abs=0.02)
    assert found["ip1db_dbm"] == pytest.approx(hand, abs=0.2)
    assert found["op1db_dbm"] == pytest.approx(hand + small - 1, abs=0.2)


@pytest.mark.parametrize("patch", ["compression_settle_early.patch", "compression_settle_late.patch",
                                   "compression_window_long.patch", "compression_window_extra_sample.patch"])
def test_counts_off_by_one_read_differently(tmp_path, patch):
    # Halve the limiter's gain up to half a period before the stated window and from half a period after it
    stated = counts(BENCH.read_text())
    period = 1 / FREQUENCY
    span = {"t_on": (stated["settle"] - 0.5) * period, "t_off": (stated["settle"] + stated["window"] + 0.5) * period}
    right = sizing.printed(run(tmp_path / "right", **span), sizing.COMPRESSION_FIGURES)
    wrong = sizing.printed(run(tmp_path / "wrong", patched(tmp_path, patch), **span), sizing.COMPRESSION_FIGURES)
    print(f"{patch}: small-signal gain {right['gain_small_db']:.5f} dB at the stated counts, "
          f"{wrong['gain_small_db']:.5f} dB patched")

    # The stated window sees the limiter at its full gain only
    assert right["gain_small_db"] == pytest.approx(10 * math.log10(2 * GAIN ** 2), abs=0.02)
    assert abs(wrong["gain_small_db"] - right["gain_small_db"]) > 0.005


def amplitude_at_one_db():
    """The amplitude at IN of the first step whose compression reaches 1 dB, by hand."""
    stated = counts(BENCH.read_text())
    for step in range(int(stated["steps"])):
        amplitude = amplitude_at(stated["first_dbm"] + step * stated["step_db"])
        if -20 * math.log10(describing(CLIP / (GAIN * amplitude))) >= 1:
            return amplitude
    raise AssertionError("the limiter does not compress within the bench's steps")


@pytest.mark.parametrize("greatest", PAIRS)
def test_vce_peak_of_each_transistor(tmp_path, greatest):
    # Give the pair named the greatest peak and another pair a greater base but a smaller peak
    values = dict(QUIET)
    values[f"{greatest}_base"], values[f"{greatest}_slope"] = 1.2, 1.5
    other = PAIRS[(PAIRS.index(greatest) + 1) % len(PAIRS)]
    values[f"{other}_base"], values[f"{other}_slope"] = 1.25, 0.2
    amplitude = amplitude_at_one_db()
    expected = 1.2 + 1.5 * amplitude
    assert expected > 1.25 + 0.2 * amplitude
    found = sizing.printed(run(tmp_path, **values), sizing.COMPRESSION_FIGURES)
    print(f"{greatest}: vce_peak_v {found['vce_peak_v']:.5f} V, hand {expected:.5f} V")
    # Allow the linear interpolation of linearize between time points, which cuts the peak by up to (w dt)^2 / 8
    assert found["vce_peak_v"] == pytest.approx(expected, abs=1e-3)


def test_drive_that_never_compresses_fails(tmp_path):
    output = run(tmp_path, clip=100.0)
    assert "no 1 dB point" in output
    with pytest.raises(ValueError, match="printed no"):
        sizing.printed(output, sizing.COMPRESSION_FIGURES)


@pytest.mark.parametrize("text, message", [
    ("", "printed no"),
    ("gain_small_db = 6.5\nip1db_dbm = -5\nop1db_dbm = 0.5\n", "printed no"),
    ("gain_small_db = 6.5\nip1db_dbm = -5\nop1db_dbm = 0.5\nvce_peak_v = nan\n", "not finite"),
    ("gain_small_db = 6.5\nip1db_dbm = -5\nop1db_dbm = 0.5dBm\nvce_peak_v = 1.1\n", "could not|printed no"),
    ("gain_small_db = 6.5\nip1db_dbm = -5\nop1db_dbm = 0.5\nvce_peak_v = 1.1\nvce_peak_v = 1.2\n", "printed twice"),
])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(ValueError, match=message):
        sizing.printed(text, sizing.COMPRESSION_FIGURES)


def test_small_signal_gain_against_the_gain_bench(tmp_path):
    corners, _ = sizing.read_limits(ROOT / "signoff" / "driver.limits.toml")
    netlist = driver_netlist(read_design(ROOT / DESIGN))
    gain = sizing.run_gain(netlist, corners["typical"], tmp_path / "gain")
    compression = sizing.run_compression(netlist, corners["typical"], tmp_path / "compression")
    print(f"gain at 28 GHz: gain bench {gain['gain_db']:.4f} dB, compression bench {compression['gain_small_db']:.4f} dB")
    assert compression["gain_small_db"] == pytest.approx(gain["gain_db"], abs=0.2)
