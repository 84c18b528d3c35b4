"""Hdl21 filter generator against the plain writer"""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

import benchrun
from budrf.netlist import DESIGN, filter_netlist, read_design
from budrf.netlist import main as netlist_main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HDL21_PYTHON = ROOT / "venv-hdl21" / "bin" / "python"
INDUCTORS = ROOT / "models" / "inductors.spice"
TOLERANCE = 1e-9

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
NAME = re.compile(r"[a-z_][a-z0-9_]*", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist line that the parser can't read."""


def value(text):
    """A parameter value such as 6.925u, '6.925E-6' or {55m}, as a number."""
    for opening, closing in ("''", "{}"):
        if text[:1] == opening and text[-1:] == closing and len(text) > 1:
            text = text[1:-1].strip()
    match = VALUE.fullmatch(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    number, suffix = match.groups()
    return float(number) * SUFFIXES.get((suffix or "").lower(), 1.0)


def logical_lines(text):
    """The lines of a netlist with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with no line before it")
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([number, line])
    return lines


def instance(number, words):
    """The (model, nodes, parameters) of a subcircuit instance's words."""
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    names, pairs = words[1:first], words[first:]
    if len(names) < 2:
        raise NetlistError(f"line {number}: {words[0]} has no nodes or no model")
    parameters = {}
    for pair in pairs:
        key, _, text = pair.partition("=")
        if not NAME.fullmatch(key) or not text or key in parameters:
            raise NetlistError(f"line {number}: can't read {pair!r} on {words[0]}")
        try:
            parameters[key] = value(text)
        except NetlistError as error:
            raise NetlistError(f"line {number}: {key} of {words[0]}: {error}") from None
    return names[-1], tuple(names[:-1]), parameters


def read_netlist(text):
    """Every subcircuit of ngspice netlist text as {name: (ports, {instance: (model, nodes, parameters)})}.

    Names of subcircuits and instances are in lower case, as ngspice reads them, and an instance's
    name has no leading x, which the Hdl21 netlister writes before its own. Nodes, models and
    parameter names keep their case, so that a writer that changes it is caught.
    """
    circuits = {}
    current = None
    for number, line in logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()

        # Open and close subcircuits
        if keyword == ".subckt":
            if current is not None or len(words) < 2 or "=" in words[1] or words[1].lower() in circuits:
                raise NetlistError(f"line {number}: can't open a subcircuit here: {line}")
            ports = tuple(word for word in words[2:] if "=" not in word and word.lower() != "params:")
            current = {}
            circuits[words[1].lower()] = (ports, current)
            continue
        if keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends with no subcircuit open")
            current = None
            continue

        # Read the instances
        if keyword[0] != "x" or current is None:
            raise NetlistError(f"line {number}: can't read {line[:60]!r}")
        name = keyword[1:]
        if not name or name in current:
            raise NetlistError(f"line {number}: no name or a second {words[0]}")
        current[name] = instance(number, words)
    if current is not None:
        raise NetlistError("a subcircuit has no .ends")
    return circuits


def differences(first, second, tolerance=TOLERANCE):
    """What tells the circuits of netlist text `first` from those of `second`, one sentence each."""
    found = []
    left, right = read_netlist(first), read_netlist(second)
    for circuit in sorted(left.keys() ^ right.keys()):
        found.append(f"subcircuit {circuit} is in only one netlist")
    for circuit in sorted(left.keys() & right.keys()):
        (ports, devices), (other_ports, other_devices) = left[circuit], right[circuit]
        if ports != other_ports:
            found.append(f"{circuit}: ports {ports} against {other_ports}")
        for name in sorted(devices.keys() ^ other_devices.keys()):
            found.append(f"{circuit}: instance {name} is in only one netlist")
        for name in sorted(devices.keys() & other_devices.keys()):
            (model, nodes, parameters), (other_model, other_nodes, other_parameters) = devices[name], other_devices[name]
            if model != other_model:
                found.append(f"{circuit}.{name}: model {model} against {other_model}")
            if nodes != other_nodes:
                found.append(f"{circuit}.{name}: nodes {nodes} against {other_nodes}")
            for key in sorted(parameters.keys() ^ other_parameters.keys()):
                found.append(f"{circuit}.{name}: parameter {key} is on only one instance")
            for key in sorted(parameters.keys() & other_parameters.keys()):
                if not math.isclose(parameters[key], other_parameters[key], rel_tol=tolerance, abs_tol=0):
                    found.append(f"{circuit}.{name}: {key}={parameters[key]:.9g} against {other_parameters[key]:.9g}")
    return found


def run_generator(output, design, python=HDL21_PYTHON):
    """Run budrf.generators.filter in the Hdl21 venv, and return the finished process."""
    if not Path(python).is_file():
        pytest.fail(f"no {python}; run make hdl21 to make the Hdl21 venv")
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    command = [str(python), "-m", "budrf.generators.filter", str(output), "--design", str(design)]
    print(f"running {' '.join(command[1:])}")
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def plain_text():
    return filter_netlist(read_design(ROOT / DESIGN), DESIGN)


@pytest.fixture(scope="module")
def hdl21_text(tmp_path_factory):
    output = tmp_path_factory.mktemp("hdl21") / "filter.spice"
    result = run_generator(output, ROOT / DESIGN)
    assert result.returncode == 0, f"the generator exited with {result.returncode}:\n{result.stdout}{result.stderr}"
    return output.read_text()


# Parser

def test_parser_reads_plain_form():
    circuits = read_netlist((CASES / "generator_plain.spice").read_text())
    print(f"plain form: {circuits}")
    ports, devices = circuits["pair"]
    assert ports == ("P", "Q", "GND")
    assert devices["c1"][:2] == ("cap_cmim", ("P", "GND"))
    assert devices["c1"][2] == pytest.approx({"w": 6.925e-6, "l": 6.925e-6}, rel=TOLERANCE)
    assert devices["l1"][:2] == ("inductor2", ("P", "Q", "GND"))
    assert devices["l1"][2] == pytest.approx({"w": 6e-6, "s": 2e-6, "d": 30e-6, "nr_r": 1, "l_s00": 1.36575e-11,
                                              "r_s00": 0.055}, rel=TOLERANCE)


def test_parser_reads_hdl21_form():
    plain = (CASES / "generator_plain.spice").read_text()
    hdl21 = (CASES / "generator_hdl21.spice").read_text()
    print(f"Hdl21 form: {read_netlist(hdl21)}")
    assert differences(plain, hdl21) == []


def test_parser_reads_suffixes():
    for text, number in (("6.925u", 6.925e-6), ("'6.925U'", 6.925e-6), ("{55m}", 0.055), ("2meg", 2e6),
                         ("-4.5e-3", -4.5e-3), ("1", 1.0), ("'13.6575p'", 13.6575e-12)):
        print(f"{text} -> {value(text):g}")
        assert math.isclose(value(text), number, rel_tol=TOLERANCE)


@pytest.mark.parametrize("text", ["6.9.25u", "6.925x", "'6.925u", "", "u", "w"])
def test_parser_refuses_a_garbled_value(text):
    with pytest.raises(NetlistError) as error:
        value(text)
    print(error.value)


def test_parser_refuses_a_second_subcircuit_of_a_name():
    text = (CASES / "generator_plain.spice").read_text()
    with pytest.raises(NetlistError) as error:
        read_netlist(text + text)
    print(error.value)


# Comparison

# Each garble as a pattern on the first capacitor's line, or on the file, and what replaces it
GARBLES = {
    "a parameter with no value": (r"^(XC\S+ .* l=)\S+$", r"\1"),
    "a value that is no number": (r"^(XC\S+ .* l=)(\S+)$", r"\1x\2"),
    "a word after the parameters": (r"^(XC\S+ .*)$", r"\1 GND"),
    "an instance with no nodes": (r"^(XC\S+) \S+ \S+ ", r"\1 "),
    "a line that is no instance": (r"^X(C\S+ )", r"\1"),
    "a continuation at the top": (r"\A", "+ w=1u\n"),
    "no .ends": (r"^\.ends.*$", ""),
}


def first_match(text, pattern):
    """The first match of `pattern` on a line of `text`."""
    match = re.search(pattern, text, re.MULTILINE)
    assert match, f"no line of the plain netlist matches {pattern}"
    return match


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_line_fails(plain_text, garble):
    pattern, replacement = GARBLES[garble]
    garbled = re.sub(pattern, replacement, plain_text, count=1, flags=re.MULTILINE)
    assert garbled != plain_text
    with pytest.raises(NetlistError) as error:
        differences(plain_text, garbled)
    print(f"{garble}: {error.value}")


def test_missing_instance_fails(plain_text):
    lines = plain_text.splitlines()
    shorter = "\n".join(line for line in lines if not line.startswith("XC3_B "))
    assert len(shorter.splitlines()) == len(lines) - 1
    found = differences(plain_text, shorter)
    print(found)
    assert found == ["filter: instance c3_b is in only one netlist"]


def test_changed_value_fails(plain_text):
    match = first_match(plain_text, r"^\+ (\w+)=(\S+)$")
    key, text = match.groups()
    changed = plain_text[:match.start(2)] + f"{value(text) * (1 + 1e-6):.9g}" + plain_text[match.end(2):]
    found = differences(plain_text, changed)
    print(found)
    assert len(found) == 1 and found[0].startswith(f"filter.l1: {key}=")


def test_value_within_tolerance_passes(plain_text):
    match = first_match(plain_text, r"^XC\S+ \S+ \S+ cap_cmim w=(\S+)")
    closer = plain_text[:match.start(1)] + f"{value(match.group(1)) * (1 + 1e-12)!r}" + plain_text[match.end(1):]
    assert closer != plain_text
    print(f"w={match.group(1)} against {value(match.group(1)) * (1 + 1e-12)!r}")
    assert differences(plain_text, closer) == []


def test_swapped_nodes_fail(plain_text):
    swapped = re.sub(r"^(XC2_IN) (\S+) (\S+) ", r"\1 \3 \2 ", plain_text, count=1, flags=re.MULTILINE)
    assert swapped != plain_text
    found = differences(plain_text, swapped)
    print(found)
    assert len(found) == 1 and found[0].startswith("filter.c2_in: nodes")


# Generator

def test_generator_needs_its_venv(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="run make hdl21"):
        run_generator(tmp_path / "filter.spice", ROOT / DESIGN, python=tmp_path / "no-venv" / "bin" / "python")


def test_writers_agree(plain_text, hdl21_text):
    circuits = read_netlist(hdl21_text)
    print(f"Hdl21 netlist: {sum(len(devices) for _, devices in circuits.values())} instances, "
          f"{sum(len(parameters) for _, devices in circuits.values() for _, _, parameters in devices.values())} parameters")
    found = differences(plain_text, hdl21_text)
    assert found == [], "\n".join(found)


def test_hdl21_netlist_title(hdl21_text):
    title = hdl21_text.splitlines()[0]
    print(title)
    assert title.startswith("* ")
    assert "budrf.generators.filter" in title and "Hdl21" in title
    assert str(DESIGN) in title and "do not edit" in title


def test_hdl21_netlist_names(hdl21_text):
    """Ports keep their case, and no instance name doubles the x."""
    assert re.search(r"^\.SUBCKT filter\s*\n\+ IN OUT GND\s*$", hdl21_text, re.MULTILINE | re.IGNORECASE)
    instances = re.findall(r"^x\S*", hdl21_text, re.MULTILINE | re.IGNORECASE)
    print(f"instances: {instances}")
    assert instances and not [name for name in instances if name[:2].lower() == "xx"]
    assert not re.search(r"\bm\s*=", hdl21_text, re.IGNORECASE)


def test_hdl21_netlist_runs_in_ngspice(tmp_path, plain_text, hdl21_text):
    responses = {}
    for writer, text in (("plain", plain_text), ("hdl21", hdl21_text)):
        folder = tmp_path / writer
        folder.mkdir()
        netlist = folder / "filter.spice"
        netlist.write_text(text)
        deck = folder / "filter_ac.sp"
        deck.write_text("\n".join([
            f"filter at 28 GHz, {writer} netlist",
            "Vin source 0 dc 0 ac 1",
            "Rin source IN 50",
            "Rout OUT 0 50",
            "Xfilter IN OUT 0 filter",
            ".control",
            "ac lin 1 28e9 28e9",
            "let gain = vm(OUT)",
            "print gain",
            ".endc",
            ".end",
            "",
        ]))
        output = benchrun.run_bench(deck, folder, [INDUCTORS, netlist], [(benchrun.MODELS / "cornerCAP.lib", "cap_typ")])
        found = re.findall(r"^gain\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        assert len(found) == 1, f"no gain in the {writer} run:\n{output}"
        responses[writer] = float(found[0])
        print(f"{writer}: |V(OUT)| {responses[writer]:.6g} at 28 GHz")
    assert responses["hdl21"] > 0
    assert math.isclose(responses["hdl21"], responses["plain"], rel_tol=1e-6)


def test_generator_stops_on_missing_design(tmp_path):
    missing = tmp_path / "missing.toml"
    output = tmp_path / "filter.spice"
    result = run_generator(output, missing)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert f"no design file {missing}" in result.stderr
    assert "Traceback" not in result.stderr
    assert not output.exists()


def test_generator_stops_on_design_without_capacitors(tmp_path):
    # Copy the design without the capacitors' tables
    kept, skipping = [], False
    for line in (ROOT / DESIGN).read_text().splitlines():
        if line.startswith("["):
            skipping = line.startswith("[capacitors")
        if not skipping:
            kept.append(line)
    design = tmp_path / "no_capacitors.toml"
    design.write_text("\n".join(kept) + "\n")
    assert "[capacitors" not in design.read_text() and "[strip]" in design.read_text()
    output = tmp_path / "filter.spice"
    result = run_generator(output, design)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert f"{design} has no [capacitors]" in result.stderr
    assert not output.exists()


def test_plain_writer_stops_on_missing_design(tmp_path, capsys):
    missing = tmp_path / "missing.toml"
    output = tmp_path / "filter.spice"
    code = netlist_main([str(output), "--design", str(missing)])
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1
    assert f"no design file {missing}" in error
    assert not output.exists()
