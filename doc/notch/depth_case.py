"""Depth of a reading-free case: two coupled arms in sections"""

# Run from the project's root as: .venv/bin/python doc/notch/depth_case.py
# Two parallel TopMetal2 arms joined at their far ends (a hairpin), fed at their near ends between two 50 ohm
# ports. No reading of Fig. 2 is involved. The arms are cut into 1 to 16 sections and modelled by the project's own
# extraction code (ladders and mutual terms from the filament solve, coupling and ground from the cross-section
# solve), so the only thing that changes from run to run is how finely the distributed line is lumped. The sweep
# runs from 1 to 150 GHz with the model's losses, and again without the oxide loss and the pieces' DC resistance
# (the skin sections stay, since they carry part of the inductance).

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from budrf import capacitance, extract, readings  # noqa: E402

FOLDER = ROOT / "build" / "study" / "depth"

# Arms as wide as the middle arms of Table I, one gap Wg apart, long enough to put the dip in the fitted band
WIDTH = 4.0
GAP = 2.0
LENGTH = 600.0
SECTIONS = (1, 2, 4, 8, 16)


def hairpin(sections, width=WIDTH, gap=GAP, length=LENGTH):
    """The pieces of two arms joined by a fold at the bottom: down the left arm from la, across, up to lb."""
    if sections < 1:
        raise ValueError("an arm needs at least one section")
    left, right = -(gap + width) / 2, (gap + width) / 2
    found, node = [], "la"

    def add(rect, start, end, following):
        nonlocal node
        found.append(extract.Piece(f"s{len(found):02d}", rect, start, end, width, node, following))
        node = following

    step = length / sections
    for part in range(sections):
        top, bottom = -part * step, -(part + 1) * step
        add((left - width / 2, bottom, left + width / 2, top), (left, top), (left, bottom), f"n{len(found) + 1}")
    # Clip the fold to the gap between the arms, as extract.pieces clips a bar
    add((-gap / 2, -length, gap / 2, -length + width), (left, -length + width / 2), (right, -length + width / 2),
        f"n{len(found) + 1}")
    for part in range(sections):
        bottom, top = -length + part * step, -length + (part + 1) * step
        following = "lb" if part == sections - 1 else f"n{len(found) + 1}"
        add((right - width / 2, bottom, right + width / 2, top), (right, bottom), (right, top), following)
    return found


def ground_capacitors(found, width=WIDTH, gap=GAP):
    """Each piece's capacitance to the shield from the cross-section solve of the two arms, in place of Magic's."""
    per_um = capacitance.row_capacitance([width, width], [gap]).ground[0] * 1e-18
    return [(piece.net, "GND", per_um * piece.length) for piece in found]


def model_text(sections):
    found = hairpin(sections)
    extraction = extract.model(found, ground_capacitors(found), {}, extract.crosssection_row)
    values = extract.model_parameters(extraction)
    sizes = {"w": WIDTH, "s": GAP, "d": LENGTH, "nr_r": 1}
    return (".param metal_scale=1\n"
            + extract.subcircuit(found, values, sizes, name="hairpin", ports=("la", "lb", "sub"))), values


def sweep(folder, model, values, lossless):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hairpin.spice").write_text(model)
    changes = " ".join(f"{key}=0" for key in values if key.startswith("r_")) if lossless else ""
    deck = readings.sweep_deck(folder, title="Two coupled arms joined at the far end, swept from 1 to 150 GHz",
                               includes=("hairpin.spice",), instance=f"xdut P1 P2 0 hairpin {changes}",
                               params=(f".param tan_delta={0 if lossless else extract.TAN_DELTA:g}",))
    return readings.run_sweep(folder, deck=deck)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep two coupled arms lumped in 1 to 16 sections")
    parser.add_argument("--sections", type=int, nargs="*", default=list(SECTIONS))
    args = parser.parse_args(argv)
    for sections in args.sections:
        model, values = model_text(sections)
        for lossless in (False, True):
            points = sweep(FOLDER / f"n{sections}_{'lossless' if lossless else 'lossy'}", model, values, lossless)
            shown = "; ".join(f"{f:.2f} GHz {d:.2f} dB" for f, d in readings.local_minima(points)) or "none"
            kind = "without oxide loss and DC resistance" if lossless else "with the model's losses"
            print(f"depth: {sections} sections an arm, {kind}: dips {shown}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
