"""Trace of the chosen reading's notch through the model"""

# Run from the project's root as: .venv/bin/python doc/notch/trace.py
# Draws and extracts the chosen reading's Table I test cell as make extract does, then sweeps it from 1 to 150 GHz
# with MID open, as the resonator bench does: with values of the extracted instance changed on its instance line,
# each for one physical reason, then re-extracted with 2, 4 and 8 sections an arm. With --sections-of it re-extracts
# other readings with 2 and 8 sections an arm. The ladders are fitted from
# 10 to 70 GHz, so a dip above 70 GHz is an estimate. Attempts 6 to 9 ran an earlier form of this script on the
# mirrored reading, at commit 4278514.

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from budrf import extract, readings  # noqa: E402
from budrf.primitives.folded_line import READINGS, TABLE_I, FoldedLine  # noqa: E402

FOLDER = ROOT / "build" / "study" / "trace"

# Series inductance of the bare strip over a solid ground against the model's over the patterned shield, at 3 GHz
# (the design review's full-wave solve, third round)
SOLID_GROUND = 315 / 500


def scaled(defaults, prefixes, factor):
    return {key: float(value) * factor for key, value in defaults.items() if key.startswith(prefixes)}


def magic_coupling(extraction, defaults):
    """Magic's sidewall coupling in place of the cross-section solve, on every pair of facing pieces."""
    by_name = {piece.name: piece for piece in extraction.pieces}
    changes = {}
    for key in defaults:
        if key.startswith("c_"):
            a, b = key[2:].split("_", 1)
            if extract.facing(by_name[a], by_name[b]):
                changes[key] = extraction.capacitance.magic_coupling.get(tuple(sorted((a, b))), 0.0)
    return changes


def variants(extraction, defaults):
    return [
        ("as extracted", {}),
        ("coupling: Magic's sidewall figure on every facing pair (attempt 11)", magic_coupling(extraction, defaults)),
        ("shield: series inductance x 0.8 (attempt 12)", scaled(defaults, ("l_", "ls"), 0.8)),
        (f"shield: series inductance x {SOLID_GROUND:.2f}, a solid ground's image currents (attempt 12)",
         scaled(defaults, ("l_", "ls"), SOLID_GROUND)),
    ]


def run(folder, defaults, name, index, changes):
    """Sweep the extracted cell with the instance's values changed, and print its dips."""
    unknown = sorted(set(changes) - set(defaults))
    if unknown:
        raise ValueError(f"the instance has no values {', '.join(unknown)}")
    sizes = FoldedLine(TABLE_I).deck_sizes()
    lines = [f"* Trace variant {index}: {name}", ".subckt folded_line P1 P2 MID GND",
             extract.instance_line("XL1", ["P1", "MID", "P2", "GND"], sizes, defaults | changes),
             ".ends folded_line", ""]
    variant = folder / f"variant_{index}"
    variant.mkdir(parents=True, exist_ok=True)
    (variant / "inductors.spice").write_text((folder / "inductors.spice").read_text())
    (variant / "folded_line.spice").write_text("\n".join(lines))
    dips = readings.local_minima(readings.run_sweep(variant))
    shown = ", ".join(f"{frequency:.2f} GHz {depth:.2f} dB" for frequency, depth in dips) or "none"
    print(f"trace: {name}: dips {shown}", flush=True)
    return dips


def sections(reading, counts):
    """A reading's Table I cell re-extracted with more sections an arm (attempts 10 and 13)."""
    for count in counts:
        folder = FOLDER / f"{reading}_sections_{count}"
        readings.extract_case(reading, TABLE_I, folder, sections=count)
        dips = readings.local_minima(readings.run_sweep(folder))
        shown = ", ".join(f"{frequency:.2f} GHz {depth:.2f} dB" for frequency, depth in dips) or "none"
        print(f"trace: sections: {reading} reading, {count} an arm: dips {shown}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trace the chosen reading's notch through the model")
    parser.add_argument("--sections-of", action="append", choices=sorted(READINGS),
                        help="only re-extract these readings with 2 and 8 sections an arm")
    args = parser.parse_args(argv)
    if args.sections_of:
        for reading in args.sections_of:
            sections(reading, (2, 8))
        return 0
    folder = FOLDER / "extracted"
    _, extraction, defaults = readings.extract_case(FoldedLine.reading, TABLE_I, folder)
    for index, (name, changes) in enumerate(variants(extraction, defaults)):
        run(folder, defaults, name, index, changes)
    sections(FoldedLine.reading, (2, 4, 8))
    return 0


if __name__ == "__main__":
    sys.exit(main())
