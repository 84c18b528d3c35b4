"""Trace of the chosen reading's notch through the model"""

# Run from the project's root as: .venv/bin/python doc/notch/trace.py
# Each variant changes values of the committed inductor3 on its instance line, for one physical reason, and
# sweeps the Table I resonator from 1 to 150 GHz as the resonator bench does, MID open. The ladders are fitted
# from 10 to 70 GHz, so a notch above 70 GHz is an estimate.

import dataclasses
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from budrf import capacitance, extract  # noqa: E402

LIBRARY = ROOT / "models" / "inductors.spice"
FOLDER = ROOT / "build" / "study" / "trace"
NITRIDE = 6.6

# The arms of Table I across the strip, left to right, and their gaps
ROW = ([8, 4, 2, 2, 4, 8], [2, 2, 32, 2, 2])


def nitride_stack():
    """The kit's stack with the gaps between the TopMetal2 strips filled with nitride instead of oxide."""
    stack = capacitance.read_stack()
    metal = stack.conductor("TopMetal2")
    layers = []
    for layer in stack.dielectrics:
        inside = layer.bottom >= metal.bottom - 1e-9 and layer.top <= metal.top + 1e-9
        layers.append(dataclasses.replace(layer, permittivity=NITRIDE) if inside else layer)
    return dataclasses.replace(stack, dielectrics=tuple(layers))


def passivation_ratio():
    """The coupling of the arms' gaps with nitride in the gaps over that with the planar layers, per pair."""
    planar = capacitance.row_capacitance(*ROW)
    filled = capacitance.row_capacitance(*ROW, stack=nitride_stack())
    ratios = [b / a for a, b in zip(planar.coupling, filled.coupling)]
    print(f"trace: arms' coupling {planar.coupling[0]:.1f} and {planar.coupling[1]:.1f} aF/um planar, "
          f"{filled.coupling[0]:.1f} and {filled.coupling[1]:.1f} aF/um with nitride in the gaps")
    return max(ratios[0], ratios[1])


def scaled(defaults, prefix, factor):
    return {key: float(value) * factor for key, value in defaults.items() if key.startswith(prefix)}


def variants(defaults):
    ratio = passivation_ratio()
    return [
        ("as committed (attempt 6)", {}),
        (f"passivation: nitride in the gaps, coupling x {ratio:.3f} (attempt 7)", scaled(defaults, "c_", ratio)),
        ("shield: no ground capacitance", scaled(defaults, "cg_", 1e-6)),
        ("shield: ground capacitance x 2 (attempt 8)", scaled(defaults, "cg_", 2.0)),
        ("ends and bends: coupling x 1.05, series inductance x 0.99 (attempt 9)",
         scaled(defaults, "c_", 1.05) | scaled(defaults, "l_", 0.99)),
        ("bound: coupling x 4", scaled(defaults, "c_", 4.0)),
        ("bound: coupling x 8", scaled(defaults, "c_", 8.0)),
        ("bound: coupling x 8, series inductance x 1.2", scaled(defaults, "c_", 8.0) | scaled(defaults, "l_", 1.2)),
    ]


def run(name, index, changes):
    lines = [f"Trace variant {index}: {name}", f".include {LIBRARY}", "xcell P1 MID P2 0 inductor3"]
    lines += [f"+ {key}={value:.6g}" for key, value in changes.items()]
    lines += ["v1 P1 0 dc 0 ac 1 portnum 1 z0 50", "v2 P2 0 dc 0 ac 0 portnum 2 z0 50", ".control",
              "sp lin 2981 1G 150G", "let s21_db = db(S_2_1)", f"wrdata variant_{index}.txt s21_db",
              ".endc", ".end", ""]
    deck = FOLDER / f"variant_{index}.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run([shutil.which("ngspice"), "-b", deck.name], cwd=FOLDER, capture_output=True, text=True,
                            timeout=600)
    output = result.stdout + result.stderr
    table = FOLDER / f"variant_{index}.txt"
    if result.returncode != 0 or not table.exists():
        raise RuntimeError(f"ngspice gave no sweep for {name}:\n{output}")
    notches = local_minima(read_sweep(table.read_text()))
    shown = ", ".join(f"{frequency:.2f} GHz {depth:.2f} dB" for frequency, depth in notches) or "none"
    print(f"trace: {name}: notches {shown}", flush=True)
    return notches


def read_sweep(text):
    """(Hz, dB) pairs from ngspice's wrdata table; an empty or garbled table is an error."""
    points = []
    for row in text.splitlines():
        words = row.split()
        if not words:
            continue
        if len(words) < 2:
            raise ValueError(f"cannot read the sweep row {row!r}")
        points.append((float(words[0]), float(words[1])))
    if len(points) < 3:
        raise ValueError(f"the sweep holds {len(points)} points, too few to find a dip")
    return points


def local_minima(points, low=10e9, high=150e9, least=3.0):
    """The dips of |S21| from low to high that are at least `least` dB deep, as (GHz, dB deep), edges left out."""
    found = []
    for (_, before), (frequency, value), (_, after) in zip(points, points[1:], points[2:]):
        if low < frequency < high and value < before and value <= after and -value >= least:
            found.append((frequency / 1e9, -value))
    return found


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / ".spiceinit").write_text("set num_threads=1\n")
    defaults = extract.subcircuit_defaults(LIBRARY.read_text())
    for index, (name, changes) in enumerate(variants(defaults)):
        run(name, index, changes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
