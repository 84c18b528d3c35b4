"""ngspice runs of the benches"""

import math
import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = NGSPICE / "models"


def run_bench(deck, folder, includes, libraries=()):
    """Run a copy of a deck with the given models and cells after its title line, on one thread."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    spiceinit = NGSPICE / ".spiceinit"
    assert spiceinit.is_file(), f"no {spiceinit}"
    for path, _ in libraries:
        assert pathlib.Path(path).is_file(), f"no {path}"
    for path in includes:
        assert pathlib.Path(path).is_file(), f"no {path}"

    # Add the models and the cell after the title line, as signoff does
    lines = pathlib.Path(deck).read_text().splitlines()
    lines[1:1] = [f".lib {path} {section}" for path, section in libraries] + [f".include {path}" for path in includes]
    scratch_deck = pathlib.Path(folder) / pathlib.Path(deck).name
    scratch_deck.write_text("\n".join(lines) + "\n")
    (pathlib.Path(folder) / ".spiceinit").write_text(spiceinit.read_text() + "set num_threads=1\n")

    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print(f"running ngspice on {scratch_deck}")
    result = subprocess.run([ngspice, "-b", scratch_deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    (pathlib.Path(folder) / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}:\n{output}")
    return output


CAP_TYPICAL = ((MODELS / "cornerCAP.lib", "cap_typ"),)


def ac_points(folder, name, circuit, frequencies, expressions, includes, libraries=()):
    """Run one AC point a frequency and return, for each frequency, the named expressions' real values in order."""
    deck = pathlib.Path(folder) / f"{name}.sp"
    names = list(expressions)
    deck.write_text("\n".join([
        f"AC points of {name}",
        *circuit,
        ".control",
        *[line for frequency in frequencies for line in (
            f"ac lin 1 {frequency:g} {frequency:g}",
            *[f"let {key} = {expressions[key].format(frequency=f'{frequency:g}')}" for key in names],
            *[f"print {key}" for key in names])],
        ".endc",
        ".end",
        "",
    ]))
    output = run_bench(deck, folder, includes, libraries)
    pattern = r"^(" + "|".join(names) + r")\s*=\s*(\S+)\s*$"
    found = re.findall(pattern, output, re.MULTILINE)
    expected = [key for _ in frequencies for key in names]
    assert [key for key, _ in found] == expected, f"expected {expected}, got {found}:\n{output}"
    values = [float(value) for _, value in found]
    return {frequency: values[index * len(names):(index + 1) * len(names)] for index, frequency in enumerate(frequencies)}


def read_figure(text, name):
    """The one plain, finite value that a bench printed as `name = value`."""
    values = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"expected one {name} line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"{name} is not a number: {values[0]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {values[0]!r}")
    return value
