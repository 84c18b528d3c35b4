"""Filter sensitivity studies"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from .netlist import CAPACITORS, read_design
from .sizing import (BOUNDS, CORNERS, DESIGN, HOLD, INDUCTANCE_TOLERANCE, METAL_HIGH, METAL_LOW, RESERVE,
                     SOLVE_CORNERS, Corner,
                     design_loaded, hold_margin, margins, solve_loaded, worst_margin)

# The sizing's tolerance ends, the old 5% ends, and 1
INDUCTANCE_SCALES = (INDUCTANCE_TOLERANCE[0], 0.95, 1.0, INDUCTANCE_TOLERANCE[1], 1.05)


def inductance_study(design_path=DESIGN, folder=Path("build/sensitivity"), scales=INDUCTANCE_SCALES):
    """The committed design at every corner with every inductance scaled, by the solve's nodal analysis."""
    design = read_design(design_path)
    capacitances = {element: design["capacitors"][name]["capacitance_ff"] * 1e-15
                    for _, _, _, name, element in CAPACITORS}
    results = {}
    for scale in scales:
        corners = tuple(dataclasses.replace(corner, inductance=scale) for corner in CORNERS)
        loaded = design_loaded(design, folder, corners)
        found = loaded.figures(capacitances["C2"], capacitances["C3"], capacitances["Cs"], corners)
        margin, corner, (figure, side) = worst_margin(found)
        misses = [f"{key[0]} ({key[1]}) at {name}" for name, figures in found.items()
                  for key, value in margins(figures, HOLD).items() if value < 0]
        results[scale] = {"figures": found, "margin": margin, "worst": f"{figure} ({side}) at {corner}", "misses": misses}
        print(f"sensitivity: inductance x{scale:g}: worst margin {margin:.2f}, {figure} ({side}) at {corner}; "
              f"{len(misses)} holds missed", flush=True)
    return results


# Crossings of the cap corners with both ends of the TopMetal2 sheet resistance
CROSSINGS = tuple(Corner(f"cap_{cap}_metal_{metal}", factor, scale)
                  for cap, factor in (("bcs", 0.9), ("typ", 1.0), ("wcs", 1.1))
                  for metal, scale in (("low", METAL_LOW), ("typ", 1.0), ("high", METAL_HIGH)))


# The kit's temperature coefficient of its aluminium wiring (Rparasitic, TC1) and the specification's temperatures
ALUMINIUM_TC = 3.53e-3
TEMPERATURES = (-40.0, 125.0)


def metal_at(scale, temperature):
    """metal_scale at a temperature, from its value at 27 C and the kit's linear coefficient of aluminium."""
    return scale * (1 + ALUMINIUM_TC * (temperature - 27.0))


TEMPERATURE_CROSSINGS = tuple(Corner(f"cap_{cap}_metal_{metal}_{temperature:g}C", factor, metal_at(scale, temperature))
                              for temperature in TEMPERATURES
                              for cap, factor in (("bcs", 0.9), ("typ", 1.0), ("wcs", 1.1))
                              for metal, scale in (("low", METAL_LOW), ("typ", 1.0), ("high", METAL_HIGH)))


def crossing_study(design_path=DESIGN, folder=Path("build/sensitivity"), crossings=CROSSINGS):
    """The committed design at every crossing of cap corner and metal corner, by the solve's nodal analysis."""
    design = read_design(design_path)
    capacitances = {element: design["capacitors"][name]["capacitance_ff"] * 1e-15
                    for _, _, _, name, element in CAPACITORS}
    loaded = design_loaded(design, folder, crossings)
    found = loaded.figures(capacitances["C2"], capacitances["C3"], capacitances["Cs"], crossings)
    for name, figures in found.items():
        misses = [f"{key[0]} ({key[1]})" for key, value in margins(figures, HOLD).items() if value < 0]
        print(f"crossings: {name}: peak {figures.peak_ghz:.2f} GHz, return loss {figures.return_loss_db:.2f} dB; "
              f"misses {', '.join(misses) or 'none'}", flush=True)
    return found


def reach_study(scale=INDUCTANCE_TOLERANCE[0], design_path=DESIGN, folder=Path("build/sensitivity")):
    """The best worst margin that a solve reaches when it also holds every corner with all inductance times scale."""
    design = read_design(design_path)
    extra = () if scale in INDUCTANCE_TOLERANCE else CORNERS
    corners = SOLVE_CORNERS + tuple(dataclasses.replace(corner, name=f"{corner.name}_inductance_{scale:g}", inductance=scale)
                                    for corner in extra)
    loaded = design_loaded(design, folder, corners)
    start = {name.removesuffix("_ff"): value * 1e-15 for name, value in design["solve"]["solved"].items()}
    values, _ = solve_loaded(loaded, start, corners=corners)
    reach = reach_summary(loaded.figures(values["C2"], values["C3"], values["Cs"], corners), scale, values)
    print(f"reach: holding inductance x{scale:g} too, the best worst margin is {reach['margin']:.2f}, {reach['worst']}",
          flush=True)
    return reach


def reach_summary(found, scale, values):
    """The worst margin of the solved values over holds and aims, without the solve's penalty on the reserve."""
    margin, corner, (figure, side) = worst_margin(found)
    return {"scale": scale, "values": values, "margin": margin, "worst": f"{figure} ({side}) at {corner}"}


def best_hold_margin(design_path=DESIGN, folder=Path("build/sensitivity"), seed=1):
    """The largest margin on every hold at the sign-off corners that any C2, C3 and Cs give the committed strip."""
    design = read_design(design_path)
    loaded = design_loaded(design, folder, CORNERS)
    names = list(BOUNDS)
    bounds = [(math.log(BOUNDS[name][0]), math.log(BOUNDS[name][1])) for name in names]
    result = optimize.differential_evolution(lambda x: -hold_margin(loaded.figures(*np.exp(x))), bounds, seed=seed,
                                             popsize=10, maxiter=60, tol=1e-6, polish=True, updating="immediate")
    values = dict(zip(names, (float(value) for value in np.exp(result.x))))
    print(f"best holds: {-result.fun:.2f} at the sign-off corners", flush=True)
    return {"margin": -float(result.fun), "values": values}


def crossing_table(crossings):
    """Table lines of the figures at each crossing and the holds it misses."""
    lines = ["| Crossing | Peak | Insertion loss | Return loss | Rejection at 14 GHz | Rejection at 56 GHz | Holds missed |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for name, figures in crossings.items():
        misses = "; ".join(f"{key[0]} ({key[1]})" for key, value in margins(figures, HOLD).items() if value < 0)
        lines.append(f"| {name} | {figures.peak_ghz:.2f} GHz | {figures.insertion_loss_db:.3f} dB | "
                     f"{figures.return_loss_db:.3f} dB | {figures.rejection_14ghz_db:.3f} dB | "
                     f"{figures.rejection_56ghz_db:.3f} dB | {misses or 'none'} |")
    return lines + [""]


def study_report(results, crossings=None, reach=None, best=None, temperatures=None):
    """doc/sensitivity.md from the study's results."""
    lines = ["# Inductance sensitivity of the filter", "",
             "This page was generated by `make sensitivity` (`budrf.studies`); do not edit it by hand.", "",
             "Every series and skin-section inductance of the strip-line and the midpoint line is scaled, with the "
             "coupling factors kept, and the committed design is run by the sizing's nodal analysis at every corner. "
             f"A scale of {INDUCTANCE_TOLERANCE[0]:g} is the one that best puts the model's dips on the paper's measured "
             "ones (the sizing's tolerance, `doc/sizing.md`), as if the model's inductance were high by that much.", "",
             "| Inductance | Peak | Insertion loss | Return loss | Rejection at 14 GHz | Rejection at 56 GHz | Holds missed |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for scale, result in results.items():
        found = result["figures"].values()

        def span(key, unit):
            values = [getattr(figures, key) for figures in found]
            return f"{min(values):.2f} to {max(values):.2f} {unit}"

        misses = "; ".join(result["misses"]) or "none"
        lines.append(f"| x{scale:g} | {span('peak_ghz', 'GHz')} | {span('insertion_loss_db', 'dB')} | "
                     f"{span('return_loss_db', 'dB')} | {span('rejection_14ghz_db', 'dB')} | "
                     f"{span('rejection_56ghz_db', 'dB')} | {misses} |")
    lines += ["", "Each span runs over the nine corners of the filter's sign-off: the five locked ones and cap_wcs and cap_bcs at "
              "both metal ends.", ""]
    if crossings:
        lines += ["## Corner crossings", "",
                  "Every cap corner, typical included, crossed with both ends of the TopMetal2 sheet resistance "
                  "(`metal_scale` = 0.6818 and 1.3182).", ""]
        lines += crossing_table(crossings)
    if temperatures:
        lines += ["## Temperature crossings", "",
                  f"The same crossings at {TEMPERATURES[0]:g} C and {TEMPERATURES[1]:g} C, with the strip's and the "
                  f"branch's metal scaled by the kit's {ALUMINIUM_TC:g} per K for aluminium (its `Rparasitic` "
                  "subcircuit) from 27 C. The MIMs keep their 27 C values, and the strip models have no temperature "
                  "coefficient of their own, so signoff's runs at other temperatures don't move the strip.", ""]
        lines += crossing_table(temperatures)
    if reach:
        lines += ["## Holding the paper's scale", "",
                  f"The sizing's solve, asked to hold every corner with all inductance times {reach['scale']:g} too, beside "
                  f"the tolerance's {INDUCTANCE_TOLERANCE[0]:g} and {INDUCTANCE_TOLERANCE[1]:g}, ends at a worst margin of {reach['margin']:.2f} ({reach['worst']}), with C2 = "
                  f"{reach['values']['C2'] * 1e15:.1f} fF, C3 = {reach['values']['C3'] * 1e15:.1f} fF and Cs = "
                  f"{reach['values']['Cs'] * 1e15:.1f} fF. A negative margin means that no C2, C3 and Cs holds every row "
                  "over that spread of inductance.", ""]
    if best:
        lines += ["## The most margin the strip allows", "",
                  f"Solved for the holds at the nine sign-off corners alone, any C2, C3 and Cs leave at most "
                  f"{best['margin']:.2f} dB or GHz on the tightest of them (C2 = {best['values']['C2'] * 1e15:.1f} fF, "
                  f"C3 = {best['values']['C3'] * 1e15:.1f} fF, Cs = {best['values']['Cs'] * 1e15:.1f} fF). The sizing "
                  f"asks for {RESERVE:g} on every hold there before it serves the aims and the inductance tolerance"
                  + (", which this strip can't give, so the sizing holds the sign-off corners first."
                     if best["margin"] < RESERVE else "."), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the committed filter over scaled inductance and crossed corners")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--report", default="doc/sensitivity.md")
    args = parser.parse_args(argv)
    design = Path(args.design)
    Path(args.report).write_text(study_report(
        inductance_study(design), crossing_study(design), reach_study(design_path=design), best_hold_margin(design),
        crossing_study(design, crossings=TEMPERATURE_CROSSINGS)))
    print(f"sensitivity: wrote {args.report}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
