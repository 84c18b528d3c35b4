"""Filter sizing"""

import argparse
import concurrent.futures
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from . import extract, ngspice, sparams
from .equations import (LOWER_ZERO, MIM_RESISTANCE, PROTOTYPE, Y0, corner_capacitance, dips, equations, inductance_at,
                        line_impedance, lower_zero, mim_capacitance, mim_side, paper_example)
from .netlist import CAPACITORS, filter_netlist, read_design

MODELS = ngspice.MODELS
LIBRARY = Path("models/inductors.spice")
BENCH = Path("benches/sparam.sp")
DESIGN = Path("designs/filter.toml")


# The sparam bench's grid, as three sweeps of ngspice
SWEEPS = ((190, 1e9, 19.9e9), (2000, 20e9, 39.99e9), (301, 40e9, 70e9))


# The drawn strip
def strip_dimensions(case):
    """The dimensions of one of the paper's strips: a table, or Table I with Lc swept as in Section II.C."""
    from . import readings
    found = {known.name: known.dimensions for known in readings.cases()}
    if case not in found:
        raise ValueError(f"no strip {case!r} in the paper; the strips are {', '.join(found)}")
    return found[case]


def extract_strip(case, folder):
    """Draw one of the paper's strips as the folded_line test cell, extract it, and find its notch with MID open."""
    from . import readings
    from .primitives.folded_line import FoldedLine
    folder = Path(folder)
    line, _, values = readings.extract_case(FoldedLine.reading, strip_dimensions(case), folder)
    notch, depth = readings.deepest(readings.local_minima(readings.run_sweep(folder)))
    print(f"size: {case}: notch {notch:.2f} GHz, {depth:.2f} dB deep, MID open", flush=True)
    return {"reading": FoldedLine.reading, "case": case, "sizes": line.deck_sizes(), "model": values,
            "notch_ghz": notch, "notch_depth_db": depth}


def read_table(path, columns):
    """ngspice wrdata of complex vectors: a frequency and a real and imaginary column each."""
    raw = np.loadtxt(path, ndmin=2)
    if raw.shape[1] != 3 * columns:
        raise ValueError(f"{path} holds {raw.shape[1]} columns, not {3 * columns}")
    return raw[:, 0], raw[:, 1::3] + 1j * raw[:, 2::3]


def port_admittances(strip, metal_scale, folder, cap=1.0):
    """The strip's three-port admittance (A, B, M to ground) on the bench's grid, from its model in ngspice."""
    folder = Path(folder)
    names = [f"S_{i}_{j}" for i in (1, 2, 3) for j in (1, 2, 3)]
    lines = ["Strip-line as a three-port, A B M", f".include {LIBRARY.resolve()}", f".param metal_scale={metal_scale:g}",
             f".param cap_cpara={cap:g}",
             extract.instance_line("XL1", ("A", "M", "B", "0"), strip["sizes"], strip["model"]),
             "v1 A 0 dc 0 ac 1 portnum 1 z0 50", "v2 B 0 dc 0 ac 0 portnum 2 z0 50", "v3 M 0 dc 0 ac 0 portnum 3 z0 50",
             ".control"]
    for index, (count, start, stop) in enumerate(SWEEPS):
        lines += [f"sp lin {count} {start:g} {stop:g}", f"wrdata part{index}.txt {' '.join(names)}"]
    lines += [".endc", ".end", ""]
    tables = [f"part{index}.txt" for index in range(len(SWEEPS))]
    ngspice.run(folder, "ports.sp", "\n".join(lines), tables)
    parts = [read_table(folder / f"part{index}.txt", 9) for index in range(len(SWEEPS))]
    frequencies = np.concatenate([part[0] for part in parts])
    s = np.concatenate([part[1] for part in parts]).reshape(-1, 3, 3)
    if not np.allclose(frequencies, sparams.grid(), rtol=1e-9):
        raise ValueError(f"the strip's sweep in {folder} is not on the bench's grid")
    identity = np.eye(3)
    return np.linalg.solve((identity + s).transpose(0, 2, 1), (identity - s).transpose(0, 2, 1)).transpose(0, 2, 1) * Y0


# The loaded circuit
@dataclasses.dataclass(frozen=True)
class Corner:
    """A corner as the solve sees it: the kit's cornerCAP factor (cap_carea on the MIM's area term, and cap_cpara on
    the strip's own capacitance, which move together), metal_scale, and a factor on every inductance of the strip and
    the midpoint line."""

    name: str
    cap: float
    metal: float
    inductance: float = 1.0


# The five locked corners, and the cap corners at both ends of the TopMetal2 sheet resistance (7.5 and 14.5 against
# 11 mohm/sq)
METAL_HIGH = 1.3182
METAL_LOW = 0.6818
CORNERS = (
    Corner("typical", 1.0, 1.0),
    Corner("cap_wcs_res_wcs", 1.1, 1.0),
    Corner("cap_bcs_res_bcs", 0.9, 1.0),
    Corner("cap_wcs_res_bcs", 1.1, 1.0),
    Corner("cap_bcs_res_wcs", 0.9, 1.0),
    Corner("cap_wcs_metal_high", 1.1, METAL_HIGH),
    Corner("cap_bcs_metal_high", 0.9, METAL_HIGH),
    Corner("cap_wcs_metal_low", 1.1, METAL_LOW),
    Corner("cap_bcs_metal_low", 0.9, METAL_LOW),
)

# The solve also holds every corner at both ends of the inductance's tolerance. The low end is the one scale of
# every inductance that best puts the model's dips on the paper's measured ones (MEASURED_DIPS, fitted in
# log frequency as f goes with L to the -1/2), since no ground the kit allows traced that gap; the high end is the
# drawn shield's charging current, +0.9% on a 100 um bar at 28 GHz (tests/test_ground.py)
MEASURED_DIPS = {"Table I": 46.0, "Table I, Lc = 172 um": 72.0, "Table I, Lc = 272 um": 46.0, "Table II": 58.0}
INDUCTANCE_TOLERANCE = (0.76, 1.01)
SOLVE_CORNERS = CORNERS + tuple(Corner(f"{corner.name}_inductance_{scale:g}", corner.cap, corner.metal, scale)
                                for scale in INDUCTANCE_TOLERANCE for corner in CORNERS)




def fitted_scale(model, measured):
    """The one inductance scale that best moves the model's dips onto the measured ones, both in GHz by case."""
    if not model or set(model) != set(measured):
        raise ValueError(f"the model's cases {sorted(model)} and the measured ones {sorted(measured)} differ")
    if any(not value > 0 for value in list(model.values()) + list(measured.values())):
        raise ValueError("every dip must lie above 0 GHz")
    return math.exp(sum(2 * math.log(model[case] / measured[case]) for case in model) / len(model))


WIRING_NODES = {"IN": 0, "OUT": 1, "A": 2, "B": 3, "M": 4, "GND": None}


def loaded_network(frequencies, strip_admittance, midpoint_impedance, c2_in, c3, cs, c2_out=None, wiring=None,
                   c3_return=0.0):
    """The whole filter by nodal analysis: the strip's three-port with the MIMs (each with its 55 mohm) and the
    midpoint line; C2 at OUT may differ from C2 at IN.

    wiring holds the extraction's capacitance between the filter's nets by pair, in F. Capacitance from S to GND is
    taken beside Cs, because S lies between the midpoint branch and Cs. c3_return is an inductance in series with
    each C3, in H.
    """
    c2_out = c2_in if c2_out is None else c2_out
    wiring = dict(wiring or {})
    for pair in list(wiring):
        if "S" in pair:
            if set(pair) != {"S", "GND"}:
                raise ValueError(f"the nodal analysis takes S only to GND, not {pair}")
            cs = cs + wiring.pop(pair)
    w = 2 * np.pi * frequencies
    count = len(frequencies)

    def mim(capacitance):
        return 1 / (MIM_RESISTANCE + 1 / (1j * w * capacitance))

    # Nodes IN, OUT, A, B, M
    matrix = np.zeros((count, 5, 5), complex)

    def add(first, second, admittance):
        matrix[:, first, first] += admittance
        if second is not None:
            matrix[:, second, second] += admittance
            matrix[:, first, second] -= admittance
            matrix[:, second, first] -= admittance

    add(0, 2, mim(c2_in))
    add(1, 3, mim(c2_out))
    shunt = 1 / (1 / mim(c3) + 1j * w * c3_return)
    add(2, None, shunt)
    add(3, None, shunt)
    add(4, None, 1 / (midpoint_impedance + MIM_RESISTANCE + 1 / (1j * w * cs)))
    for (first, second), capacitance in wiring.items():
        if first not in WIRING_NODES or second not in WIRING_NODES or first == second:
            raise ValueError(f"no wiring between {first} and {second} in the nodal analysis")
        ends = [WIRING_NODES[first], WIRING_NODES[second]]
        if None in ends:
            ends = [end for end in ends if end is not None] + [None]
        add(ends[0], ends[1], 1j * w * capacitance)
    order = [2, 3, 4]
    for row in range(3):
        for column in range(3):
            matrix[:, order[row], order[column]] += strip_admittance[:, row, column]

    # Reduce to the two ports and turn to S
    ports, inner = [0, 1], [2, 3, 4]
    reduced = matrix[:, :2, :2] - matrix[:, :2, 2:] @ np.linalg.solve(matrix[:, 2:, 2:], matrix[:, 2:, :2])
    identity = np.eye(2)
    scaled = reduced / Y0
    s = np.linalg.solve((identity + scaled).transpose(0, 2, 1), (identity - scaled).transpose(0, 2, 1)).transpose(0, 2, 1)
    return sparams.skrf.Network(frequency=sparams.skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=1 / Y0)


# Rows: held at every corner, and aimed at typical (the review's margins on the specification's limits)
HOLD = {"peak_ghz": (26.0, 31.0), "insertion_loss_db": (None, 3.5), "return_loss_db": (10.0, None),
        "rejection_14ghz_db": (20.0, None), "rejection_56ghz_db": (20.0, None)}
AIM = {"peak_ghz": (27.0, 30.0), "insertion_loss_db": (None, 3.2), "rejection_14ghz_db": (23.5, None)}


def margins(found, bounds):
    """Each figure's distance inside its bounds, negative outside, by (figure, side)."""
    result = {}
    for name, (low, high) in bounds.items():
        value = getattr(found, name)
        if low is not None:
            result[(name, "min")] = value - low
        if high is not None:
            result[(name, "max")] = high - value
    return result


def hold_margin(by_corner, names=None):
    """The smallest margin of the holds alone, at every corner or at the corners named."""
    return min(margin for name, found in by_corner.items() if names is None or name in names
               for margin in margins(found, HOLD).values())


def worst_margin(by_corner):
    """The smallest margin of all holds at every corner and all aims at typical, with where it lies."""
    entries = []
    for corner, found in by_corner.items():
        entries += [(margin, corner, key) for key, margin in margins(found, HOLD).items()]
        if corner == "typical":
            entries += [(margin, "typical aim", key) for key, margin in margins(found, AIM).items()]
    return min(entries)


# Design file
def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(float(f"{value:.6g}"))
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise TypeError(f"cannot write {value!r} to TOML")


def toml_table(name, table):
    lines = [f"[{name}]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in table.items() if not isinstance(value, dict)]
    text = "\n".join(lines) + "\n"
    for key, value in table.items():
        if isinstance(value, dict):
            text += "\n" + toml_table(f"{name}.{key}", value)
    return text


def design_text(design, comments=()):
    """The design file: a header that says what wrote it, then one table a section."""
    header = ["# Two-zero bandpass filter, written by budrf.sizing (make size); do not edit by hand."]
    header += [f"# {line}" for line in comments]
    return "\n".join(header) + "\n\n" + "\n".join(toml_table(name, table) for name, table in design.items())


# Solve on the loaded circuit
@dataclasses.dataclass
class Loaded:
    """The drawn strip's admittance by (metal_scale, inductance factor) and the midpoint line, on the bench's grid."""

    frequencies: np.ndarray
    strip: dict
    midpoint: dict
    wiring: dict = dataclasses.field(default_factory=dict)

    def network(self, corner, c2, c3, cs, c2_out=None):
        caps = [corner_capacitance(value, corner.cap) if value is not None else None for value in (c2, c3, cs, c2_out)]
        midpoint = scaled_inductance(self.midpoint, corner.inductance)
        return loaded_network(self.frequencies, self.strip[(corner.metal, corner.inductance, corner.cap)],
                              line_impedance(midpoint, self.frequencies, corner.metal), *caps, wiring=self.wiring)

    def figures(self, c2, c3, cs, corners=CORNERS, c2_out=None):
        found, seen = {}, {}
        for corner in corners:
            key = (corner.cap, corner.metal, corner.inductance)
            if key not in seen:
                seen[key] = sparams.figures(self.network(corner, c2, c3, cs, c2_out))
            found[corner.name] = seen[key]
        return found


# The margin kept on every hold at the sign-off corners before the aims and the inductance tolerance are served;
# make sensitivity reports the most that the strip allows there
RESERVE = 0.5
BOUNDS = {"C2": (10e-15, 400e-15), "C3": (2e-15, 400e-15), "Cs": (20e-15, 5000e-15)}


def solve_loaded(loaded, start, offsets=None, seed=1, corners=None):
    """C2, C3 and Cs that give the largest worst margin over every hold and aim, from the equations' start.

    offsets holds, by corner, what ngspice read past the solve's own figures in the last pass; each figure of
    the solve is moved by it, so the next pass aims at what the schematic will give.
    """
    offsets = offsets or {}
    names = list(BOUNDS)
    low = np.log([BOUNDS[name][0] for name in names])
    high = np.log([BOUNDS[name][1] for name in names])

    def shifted(found):
        result = {}
        for corner, figures in found.items():
            moved = {key: value + offsets.get(corner, {}).get(key, 0.0) for key, value in dataclasses.asdict(figures).items()}
            result[corner] = sparams.Figures(**moved)
        return result

    # Keep RESERVE on every hold at the sign-off corners first: a shortfall there costs ten times more than an aim
    # or a tolerance corner
    signoff = {corner.name for corner in CORNERS}

    def cost(x):
        found = shifted(loaded.figures(*np.exp(x), corners=corners or SOLVE_CORNERS))
        return -(worst_margin(found)[0] + 10 * min(hold_margin(found, signoff) - RESERVE, 0.0))

    x0 = np.clip(np.log([start[name] for name in names]), low, high)
    result = optimize.differential_evolution(cost, list(zip(low, high)), x0=x0, seed=seed, popsize=10, maxiter=60,
                                             tol=1e-6, polish=True, updating="immediate", workers=1)
    values = dict(zip(names, (float(value) for value in np.exp(result.x))))
    return values, -float(result.fun)


# The schematic in ngspice, as signoff will run it
CAP_SECTIONS = {1.0: "cap_typ", 1.1: "cap_wcs", 0.9: "cap_bcs"}
FIGURES = tuple(field.name for field in dataclasses.fields(sparams.Figures))


def read_figures(text):
    """The six figures that the sparam bench prints; a missing, repeated or garbled one is an error."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in FIGURES:
            if words[0] in found:
                raise ValueError(f"{words[0]} printed twice")
            found[words[0]] = float(words[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"the bench printed no {', '.join(missing)}")
    return sparams.Figures(**found)


def schematic_figures(netlist_text, folder, corners=CORNERS):
    """Run the sparam bench on the filter's schematic at each corner in plain ngspice, with the kit's cap_cmim."""
    bench = BENCH.read_text().splitlines()
    found = {}
    for corner in corners:
        header = [f".lib {MODELS / 'cornerCAP.lib'} {CAP_SECTIONS[corner.cap]}", f".include {LIBRARY.resolve()}",
                  f".param metal_scale={corner.metal:g}"]
        (Path(folder) / corner.name).mkdir(parents=True, exist_ok=True)
        (Path(folder) / corner.name / "filter.spice").write_text(netlist_text)
        deck = [bench[0], *header, ".include filter.spice", *bench[1:], ""]
        found[corner.name] = read_figures(ngspice.run(Path(folder) / corner.name, "sparam.sp", "\n".join(deck)))
    return found


# Strip candidates: the Lc of Section II.C's sweep, each with Table III's widths and steps
CANDIDATES = ("Table III", "Table I, Lc = 222 um", "Table I, Lc = 172 um")
MIDPOINT = {"length_um": 30.0, "width_um": 6.0}


def midpoint_line(design_path=DESIGN):
    """The midpoint branch as the filter draws it: the midpoint line of MIDPOINT, the strap into Cs and Cs's return.

    The return's length follows the MIMs of the design file, so a solve holds the branch of the last design fixed.
    """
    from .blocks.filter import FilterLayout
    design = read_design(design_path)
    design["midpoint"] |= MIDPOINT
    drawing = FilterLayout(design)
    values = extract.branch_parameters(extract.branch_pieces(drawing.branch()))
    return {**MIDPOINT, "sizes": drawing.midpoint_sizes(), "model": values}


def folder_name(case):
    return case.replace(" ", "_").replace(",", "").replace("=", "")


def candidate(case, folder):
    """One strip length: extract it, read its admittance, run the equations and the loaded solve."""
    folder = Path(folder)
    strip = extract_strip(case, folder / "strip")
    loaded = loaded_for(strip, folder)
    result, half, start = equations(strip, loaded)
    begin = {"C2": start.c2 if start else 100e-15, "C3": start.c3 if start else 100e-15,
             "Cs": result["cs_eq17_ff"] * 1e-15}
    values, _ = solve_loaded(loaded, begin)
    found = loaded.figures(values["C2"], values["C3"], values["Cs"], SOLVE_CORNERS)
    margin, corner, (figure, side) = worst_margin(found)
    holds = hold_margin(found, {corner.name for corner in CORNERS})
    worst = f"{figure} ({side}) at {corner}"
    print(f"size: {case}: C2 {values['C2'] * 1e15:.1f} fF, C3 {values['C3'] * 1e15:.1f} fF, "
          f"Cs {values['Cs'] * 1e15:.1f} fF, worst margin {margin:.2f}, {worst}; holds at the sign-off corners {holds:.2f}",
          flush=True)
    return {"case": case, "strip": strip, "equations": result, "start": begin, "solved": values, "margin": margin,
            "worst": worst, "holds": holds}


def loaded_for(strip, folder, midpoint=None, corners=SOLVE_CORNERS):
    """The strip's admittance at every metal_scale, inductance factor and parasitic corner that the corners name."""
    keys = sorted({(corner.metal, corner.inductance, corner.cap) for corner in corners})
    admittances = {}
    for metal, scale, cap in keys:
        scaled = {"sizes": strip["sizes"], "model": scaled_inductance(strip["model"], scale)}
        admittances[(metal, scale, cap)] = port_admittances(scaled, metal, Path(folder) / f"ports_{metal:g}_{scale:g}_{cap:g}", cap)
    return Loaded(sparams.grid(), admittances, midpoint or midpoint_line()["model"])


def design_tables(chosen, results, capacitances, solve, figures):
    """Every table of the design file, in the order the file holds them."""
    strip = chosen["strip"]
    midpoint = midpoint_line()
    dimensions = dataclasses.asdict(strip_dimensions(chosen["case"]))
    capacitors = {}
    for _, _, _, name, element in CAPACITORS:
        side = mim_side(capacitances[element])
        capacitors[name] = {"w_um": side, "l_um": side, "capacitance_ff": mim_capacitance(side, side) * 1e15}
    return {
        "target": {"centre_ghz": PROTOTYPE.centre / 1e9, "band_ghz": [PROTOTYPE.low / 1e9, PROTOTYPE.high / 1e9],
                   "g0": PROTOTYPE.g0, "g1": PROTOTYPE.g1, "lower_zero_ghz": LOWER_ZERO / 1e9},
        "strip": {"reading": strip["reading"], "case": strip["case"], **dimensions, "notch_ghz": strip["notch_ghz"],
                  "notch_depth_db": strip["notch_depth_db"],
                  "candidates": [result["case"] for result in results],
                  "candidates_margin": [result["margin"] for result in results],
                  "candidates_hold_margin": [result["holds"] for result in results],
                  "candidates_worst": [result["worst"] for result in results],
                  "candidates_notch_ghz": [result["strip"]["notch_ghz"] for result in results],
                  "sizes": strip["sizes"], "model": strip["model"]},
        "midpoint": {"length_um": midpoint["length_um"], "width_um": midpoint["width_um"],
                     "ls_ph": inductance_at(midpoint["model"], LOWER_ZERO) * 1e12,
                     "sizes": midpoint["sizes"], "model": midpoint["model"]},
        "capacitors": capacitors,
        "equations": chosen["equations"],
        "solve": solve,
        "figures": {corner: dataclasses.asdict(found) for corner, found in figures.items()},
    }


def pass_through(loaded, values, start, netlist_of, folder, passes=8):
    """Run the snapped design through ngspice at every corner, and solve again on what ngspice reads past the solve,
    until every row holds or another pass can't do better.

    netlist_of(values) gives the filter's netlist for the solved values. Returns the last values, their start, the
    offsets, the history of the passes and the figures that ngspice read in the last pass.
    """
    offsets, history = {}, []
    for index in range(1, passes + 1):
        snapped = {name: mim_capacitance(mim_side(value), mim_side(value)) for name, value in values.items()}
        measured = schematic_figures(netlist_of(values), Path(folder) / f"pass{index}")
        predicted = loaded.figures(snapped["C2"], snapped["C3"], snapped["Cs"])
        margin, corner, (figure, side) = worst_margin(measured)
        history.append({"margin": margin, "worst": f"{figure} ({side}) at {corner}", "hold_margin": hold_margin(measured),
                        **{f"{name}_ff": value * 1e15 for name, value in snapped.items()}})
        print(f"size: pass {index}: worst margin {margin:.3f} in ngspice, {figure} ({side}) at {corner}", flush=True)
        if margin >= 0:
            break

        # Stop where ngspice reads what the solve predicts, since another pass would give the same values
        offsets = {name: {key: getattr(measured[name], key) - getattr(predicted[name], key) for key in FIGURES}
                   for name in measured}
        if max(abs(value) for table in offsets.values() for value in table.values()) < 0.01:
            print("size: ngspice agrees with the solve within 0.01, so no pass can do better", flush=True)
            break
        start = values
        values, _ = solve_loaded(loaded, start, offsets)

        # Stop where the solve snaps to the MIMs just run, since ngspice would read the same again
        if {name: mim_side(value) for name, value in values.items()} == {name: mim_side(value) for name, value in start.items()}:
            print("size: the solve gives the same MIMs again, so no pass can do better", flush=True)
            break
    return values, start, offsets, history, measured


def solve_record(loaded, values, start, offsets, history, measured):
    """The design file's [solve] table for the last pass."""
    solve = {"passes": len(history), "margin": history[-1]["margin"], "worst": history[-1]["worst"],
             "hold_margin": history[-1]["hold_margin"],
             "start": {f"{name}_ff": value * 1e15 for name, value in start.items()},
             "solved": {f"{name}_ff": value * 1e15 for name, value in values.items()},
             "offsets": offsets, "history": {f"pass{index + 1}": entry for index, entry in enumerate(history)}}
    snapped = {name: mim_capacitance(mim_side(value), mim_side(value)) for name, value in values.items()}
    predicted = loaded.figures(snapped["C2"], snapped["C3"], snapped["Cs"])
    margin, corner, (figure, side) = worst_margin(loaded.figures(snapped["C2"], snapped["C3"], snapped["Cs"], SOLVE_CORNERS))
    solve["margin_with_inductance_tolerance"] = margin
    solve["worst_with_inductance_tolerance"] = f"{figure} ({side}) at {corner}"
    solve["nodal_against_ngspice"] = max(abs(getattr(predicted[name], key) - getattr(measured[name], key))
                                         for name in measured for key in FIGURES)
    solve["zeros_ghz"] = dips(loaded.network(CORNERS[0], snapped["C2"], snapped["C3"], snapped["Cs"]))
    solve["lower_zero_eq17_ghz"] = lower_zero(inductance_at(loaded.midpoint, LOWER_ZERO), snapped["Cs"]) / 1e9
    return solve, snapped


def size(folder=Path("build/size"), output=DESIGN, passes=8, workers=3):
    """Run the sizing on every candidate strip, then pass the chosen one through the schematic until it holds."""
    folder = Path(folder).resolve()
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(candidate, CANDIDATES, [folder / folder_name(case) for case in CANDIDATES]))

    # Take the first strip, in the order nearest Table III first, whose solve holds every row, or else the best
    holding = [result for result in results if result["holds"] >= 0]
    chosen = holding[0] if holding else max(results, key=lambda result: result["margin"])
    print(f"size: chose {chosen['case']}", flush=True)
    loaded = loaded_for(chosen["strip"], folder / folder_name(chosen["case"]))

    # Pass the snapped design through the schematic; move the solve's figures by what ngspice reads past them
    values, start, offsets, history, measured = pass_through(
        loaded, chosen["solved"], chosen["start"],
        lambda values: filter_netlist(design_tables(chosen, results, values, {}, {})), folder, passes)
    solve, snapped = solve_record(loaded, values, start, offsets, history, measured)
    solve["input_c2_doubled"] = doubled_input_prediction(loaded, chosen["equations"], snapped)
    tables = design_tables(chosen, results, values, solve, measured)
    comments = ["The strip is drawn and extracted as the folded_line test cell; make resize solves again on the filter's own extraction.",
                "Figures are the sparam bench on this schematic in plain ngspice at each corner (the last pass)."]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(design_text(tables, comments))
    print(f"size: wrote {output}", flush=True)
    return tables


# The loaded solve again, on the filter's own extraction
EXTRACTED = Path("build/extract/filter.spice")


def extracted_filter(path=EXTRACTED):
    """The strip-line's values and sizes, and the wiring's capacitance by pair of nets, from the filter's extraction."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no extracted filter {path}; run make extract")
    text = path.read_text()
    parameters = extract.instance_parameters(text, "inductor3")
    try:
        sizes = {name: float(parameters.pop(name).removesuffix("u")) for name in ("w", "s", "d")}
        sizes["nr_r"] = int(parameters.pop("nr_r"))
        model = {name: float(value) for name, value in parameters.items()}
    except (KeyError, ValueError) as error:
        raise ValueError(f"cannot read the strip-line's instance in {path}: {error}") from None
    wiring = {}
    for line in extract._joined(text):
        words = line.split()
        if words[0].startswith("Cw"):
            if len(words) != 4:
                raise ValueError(f"cannot read the wiring capacitor {line!r} in {path}")
            wiring[(words[1], words[2])] = float(words[3])
    if not wiring:
        raise ValueError(f"{path} holds no wiring capacitance")
    return {"sizes": sizes, "model": model}, wiring


def resized_tables(design, values, strip, midpoint, solve, figures):
    """The design file with new MIMs, the strip-line's and branch's models from the drawing, a solve and figures."""
    tables = {key: dict(value) if isinstance(value, dict) else value for key, value in design.items()}
    tables["strip"] = {**design["strip"], "sizes": strip["sizes"], "model": strip["model"]}
    tables["midpoint"] = {"length_um": midpoint["length_um"], "width_um": midpoint["width_um"],
                          "ls_ph": inductance_at(midpoint["model"], LOWER_ZERO) * 1e12,
                          "sizes": midpoint["sizes"], "model": midpoint["model"]}
    capacitors = {}
    for _, _, _, name, element in CAPACITORS:
        side = mim_side(values[element])
        capacitors[name] = {"w_um": side, "l_um": side, "capacitance_ff": mim_capacitance(side, side) * 1e15}
    tables["capacitors"] = capacitors
    tables["solve"] = solve
    tables["figures"] = {corner: dataclasses.asdict(found) for corner, found in figures.items()}
    return tables


def resize(folder=Path("build/resize"), design_path=DESIGN, passes=8):
    """Solve C2, C3 and Cs again on the filter's extraction: its strip-line with its own leads, the drawn midpoint
    branch and the wiring's capacitance, passing each result through the extracted netlist in ngspice."""
    folder = Path(folder).resolve()
    design = read_design(design_path)
    strip, wiring = extracted_filter()
    midpoint = midpoint_line(design_path)
    loaded = loaded_for(strip, folder, midpoint["model"])
    loaded.wiring = wiring
    start = {element: design["capacitors"][name]["capacitance_ff"] * 1e-15
             for _, _, _, name, element in CAPACITORS if name in ("C2_in", "C3_a", "Cs")}
    print(f"size: solving again on {EXTRACTED}, from C2 {start['C2'] * 1e15:.1f} fF, C3 {start['C3'] * 1e15:.1f} fF, "
          f"Cs {start['Cs'] * 1e15:.1f} fF", flush=True)
    values, _ = solve_loaded(loaded, start)

    def netlist_of(values):
        tables = resized_tables(design, values, strip, midpoint, {}, {})
        return extract.filter_netlist_text(tables, strip["model"], strip["sizes"], midpoint["model"],
                                           midpoint["sizes"], wiring)

    values, start, offsets, history, measured = pass_through(loaded, values, start, netlist_of, folder, passes)
    solve, _ = solve_record(loaded, values, start, offsets, history, measured)
    solve["on"] = str(EXTRACTED)
    solve["wiring_ff"] = {f"{a}_{b}": farads * 1e15 for (a, b), farads in sorted(wiring.items())}
    tables = resized_tables(design, values, strip, midpoint, solve, measured)
    comments = ["Solved again by make resize on the filter's own extraction: the strip-line with its leads as drawn, the",
                "midpoint branch as drawn and the wiring's capacitance. Figures are the sparam bench on that netlist with",
                "these MIMs in plain ngspice at each corner (the last pass)."]
    Path(design_path).write_text(design_text(tables, comments))
    print(f"size: wrote {design_path}", flush=True)
    return tables


# The input C2 doubled: the cascade's prediction on the fitted half circuit, beside the nodal analysis
def lumped_equivalent(equations, capacitances, midpoint):
    """The paper's circuit with the fitted half circuit, the midpoint line's Ls and the MIMs at typical."""
    return sparams.Lumped(c2=capacitances["C2"], c3=capacitances["C3"], cs=capacitances["Cs"],
                          ls=inductance_at(midpoint, LOWER_ZERO), rs=float(line_impedance(midpoint, np.array([28e9]))[0].real),
                          rc=MIM_RESISTANCE, **equations["lumped"])


def doubled_input_prediction(loaded, equations, capacitances):
    """Typical figures with the input C2 as solved and doubled, by the cascade and by the nodal analysis."""
    lumped = lumped_equivalent(equations, capacitances, loaded.midpoint)
    doubled = dataclasses.replace(lumped, c2=2 * lumped.c2, c2_out=lumped.c2)
    typical = CORNERS[:1]
    return {
        "cascade": dataclasses.asdict(sparams.figures(sparams.cascade(lumped, loaded.frequencies))),
        "cascade_doubled": dataclasses.asdict(sparams.figures(sparams.cascade(doubled, loaded.frequencies))),
        "nodal": dataclasses.asdict(loaded.figures(capacitances["C2"], capacitances["C3"], capacitances["Cs"], typical)["typical"]),
        "nodal_doubled": dataclasses.asdict(loaded.figures(2 * capacitances["C2"], capacitances["C3"], capacitances["Cs"],
                                                           typical, c2_out=capacitances["C2"])["typical"]),
    }


# Every inductance of the strip and the midpoint line scaled, on the committed design
def scaled_inductance(model, scale):
    """A model with every series and skin-section inductance times scale; the coupling factors stay."""
    return {key: value * scale if key.split("_")[0] in ("l", "ls1", "ls2") else value for key, value in model.items()}


def design_loaded(design, folder, corners):
    """The committed design's strip and midpoint branch at these corners, with the wiring its solve held, if any."""
    strip = {"sizes": design["strip"]["sizes"], "model": design["strip"]["model"]}
    loaded = loaded_for(strip, folder, design["midpoint"]["model"], corners)
    loaded.wiring = {tuple(pair.split("_")): value * 1e-15 for pair, value in design["solve"].get("wiring_ff", {}).items()}
    return loaded


# The input C2 doubled after the solve, for signoff's fault runs
FAULT = Path("tests/faults/input_c2_doubled.patch")


def doubled_input_patch(design_path=DESIGN):
    """A patch of the design file that doubles the input C2, keeping its MIM square."""
    import difflib
    old = Path(design_path).read_text()
    design = read_design(design_path)
    entry = design["capacitors"]["C2_in"]
    doubled = 2 * mim_capacitance(entry["w_um"], entry["l_um"])
    side = mim_side(doubled)
    lines = old.splitlines(keepends=True)
    start = lines.index("[capacitors.C2_in]\n")
    new = list(lines)
    for index in range(start + 1, len(lines)):
        key = lines[index].split(" = ")[0]
        if lines[index].startswith("["):
            break
        value = {"w_um": side, "l_um": side, "capacitance_ff": mim_capacitance(side, side) * 1e15}.get(key)
        if value is not None:
            new[index] = f"{key} = {toml_value(value)}\n"
    header = ["Deliberate test bug: the input C2 of the filter doubled in the design file after the solve.\n",
              "Written by budrf.sizing (make size) from the design file; signoff's fault runs apply it and rebuild the schematic.\n",
              "\n"]
    diff = difflib.unified_diff(lines, new, f"a/{design_path}", f"b/{design_path}")
    return "".join(header) + "".join(diff)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the two-zero filter, or recompute the paper's example")
    parser.add_argument("what", choices=("size", "resize", "paper"))
    parser.add_argument("--folder", default="build/size")
    parser.add_argument("--output", default=str(DESIGN))
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args(argv)
    if args.what == "paper":
        for line in paper_example():
            print(line)
        return 0
    if args.what == "resize":
        resize(Path(args.folder), Path(args.output))
    else:
        size(Path(args.folder), Path(args.output), workers=args.workers)
    FAULT.write_text(doubled_input_patch(Path(args.output)))
    print(f"size: wrote {FAULT}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
