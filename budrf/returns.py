"""Ground returns of the filter"""

import sys

from . import equations, inductance, sizing
from .blocks.filter import FilterLayout
from .netlist import read_design


def c3_return_inductance(drawing):
    """The partial inductance of the wiring in series with each C3: its strap and its return, with their mutual term."""
    segments = [inductance.Segment(start=start, end=end, width=width, thickness=inductance.LAYERS[layer].thickness,
                                   layer=layer) for _, start, end, width, layer in drawing.c3_branch()]
    return inductance.loop_inductance(segments, [1] * len(segments))


def study(design_path=sizing.DESIGN, folder="build/returns"):
    """Every row at the sign-off corners by the solve's nodal analysis on the filter's extraction, without the C3
    returns and with them; returns the inductance and the figures of both by corner."""
    design = read_design(design_path)
    drawing = FilterLayout(design)
    extra = c3_return_inductance(drawing)
    strip, wiring = sizing.extracted_filter()
    loaded = sizing.loaded_for(strip, folder, sizing.midpoint_line(design_path)["model"], sizing.CORNERS)
    loaded.wiring = wiring
    values = {element: design["capacitors"][name]["capacitance_ff"] * 1e-15
              for _, _, _, name, element in sizing.CAPACITORS if name in ("C2_in", "C3_a", "Cs")}
    found = {}
    for label, inductance_added in (("without", 0.0), ("with", extra)):
        for corner in sizing.CORNERS:
            caps = [equations.corner_capacitance(values[name], corner.cap) for name in ("C2", "C3", "Cs")]
            network = sizing.loaded_network(loaded.frequencies, loaded.strip[(corner.metal, corner.inductance, corner.cap)],
                                            equations.line_impedance(loaded.midpoint, loaded.frequencies, corner.metal),
                                            *caps, wiring=wiring, c3_return=inductance_added)
            found[(label, corner.name)] = sizing.sparams.figures(network)
    return extra, found


def report(extra, found):
    lines = [f"returns: each C3 has {extra * 1e12:.2f} pH of strap and return in series (partial inductance)",
             "returns: corner               C3 return   peak GHz   loss dB   return dB   14 GHz dB   56 GHz dB"]
    for (label, corner), figures in found.items():
        lines.append(f"returns: {corner:20s} {label:10s} {figures.peak_ghz:9.2f} {figures.insertion_loss_db:9.3f} "
                     f"{figures.return_loss_db:10.3f} {figures.rejection_14ghz_db:11.3f} {figures.rejection_56ghz_db:11.3f}")
    return lines


def main(argv=None):
    extra, found = study()
    for line in report(extra, found):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
