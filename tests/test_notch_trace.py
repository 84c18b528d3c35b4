"""Dips of the notch trace against hand values"""

import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("trace", ROOT / "doc" / "notch" / "trace.py")
trace = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trace)


def tank_db(frequency, notch, ohms, port_ohms=50.0, inductance=50e-12):
    """Hand value: |S21| in dB of a parallel RLC tank in series between two ports."""
    capacitance = 1 / ((2 * math.pi * notch) ** 2 * inductance)
    w = 2 * math.pi * frequency
    admittance = complex(1 / ohms, w * capacitance - 1 / (w * inductance))
    return 20 * math.log10(abs(2 * port_ohms / (2 * port_ohms + 1 / admittance)))


def sweep(*tanks, step=50e6):
    frequencies = [1e9 + step * index for index in range(int(149e9 / step) + 1)]
    return [(f, sum(tank_db(f, notch, ohms) for notch, ohms in tanks)) for f in frequencies]


def test_one_dip_at_its_hand_frequency_and_depth():
    found = trace.local_minima(sweep((80e9, 900)))
    print(f"trace: {found}")
    assert len(found) == 1
    assert found[0][0] == pytest.approx(80.0, abs=0.05)
    assert found[0][1] == pytest.approx(20 * math.log10((100 + 900) / 100), abs=0.05)


@pytest.mark.parametrize("tanks", [((50e9, 9000), (120e9, 900)), ((50e9, 900), (120e9, 9000))])
def test_both_dips_in_either_order(tanks):
    found = trace.local_minima(sweep(*tanks))
    assert [round(frequency) for frequency, _ in found] == [50, 120]
    deeper = max(found, key=lambda dip: dip[1])[0]
    assert round(deeper) == (50 if tanks[0][1] > tanks[1][1] else 120)


def test_dip_at_the_edge_is_no_dip():
    assert trace.local_minima(sweep((150e9, 900))) == []
    assert trace.local_minima(sweep((5e9, 900))) == []


def test_shallow_dip_is_left_out():
    # 2.9 dB and 3.2 dB deep, either side of the 3 dB floor
    assert trace.local_minima(sweep((60e9, 39.8))) == []
    assert len(trace.local_minima(sweep((60e9, 44.5)))) == 1


@pytest.mark.parametrize("text", ["", "1e9\n2e9\n", "1e9 -1\n2e9 x\n3e9 -2\n", "1e9 -1\n"])
def test_missing_or_garbled_sweep_fails(text):
    with pytest.raises(ValueError):
        trace.read_sweep(text)
