"""Driver sizing"""

import argparse
import concurrent.futures
import dataclasses
import math
import re
import sys
import tomllib
from pathlib import Path

from . import ngspice
from .driver_netlist import CAPACITORS, RESISTORS, TRANSISTORS, driver_netlist, elements, read_design
from .equations import mim_capacitance, mim_side
from .sizing import toml_table

MODELS = ngspice.MODELS
LIMITS = Path("signoff/driver.limits.toml")
BENCH = Path("benches/driver_gain.sp")
COMPRESSION_BENCH = Path("benches/driver_compression.sp")
DESIGN = Path("designs/driver.toml")

FREQUENCY = 28e9
Z0 = 50.0

# Figures of the gain bench, and the rows of the locked file that judge them
FIGURES = ("gain_db", "input_return_loss_db", "mu_min", "amplitude_balance_db", "phase_error_deg", "supply_current_ma")
COMPRESSION_FIGURES = ("gain_small_db", "ip1db_dbm", "op1db_dbm", "vce_peak_v")

# Emitter resistance of one stripe from the card: re = 7.13 ohm (4/Nx) vbic_re
CARD_RE_OHM = 7.13 * 4

# Stripe sweep: the currents and the collector held 0.1 V above the base, which puts VCE near 1 V
STRIPE_CURRENTS_MA = (0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
STRIPE_TEMPERATURES = (27, 125)

# Counts a side tried, and the fixed parts of the circuit
COUNTS = (4, 5, 6, 7, 8, 9)
TAIL_NX = 4
MIRROR_RATIO = 8
TAIL_OHM = 6.0
BASE_FEED_OHM = 2000.0
BIAS_OHM = 2500.0
DUMMIES = 2

# Rows that the count and input steps weigh
STEP_ROWS = ("gain_floor", "input_return_loss", "amplitude_balance")
INPUT_ROWS = ("gain_floor", "input_return_loss")

# Targets of the bias, current and load steps
SUPPLY_TARGET_MA = 28.0
TAIL_VCB_V = -0.15
PAIR_VCB_V = -0.30

# Input resistances tried, and the MIMs' reactance at 28 GHz as a share of 50 ohm
INPUT_OHMS = (50.0, 55.0, 60.0, 65.0, 70.0, 75.0, 80.0, 85.0, 90.0)
COUPLING_SHARE = 0.10
GROUND_SHARE = 0.05

# Damping resistors tried under the AC-grounded base, the inductance range of the study, and the bound aimed at:
# about three times the 30 pH of a return drawn across the block
DAMPING_OHMS = (0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0)
BOUND_AIM_PH = 100.0
START_DAMPING_OHM = 20.0
INDUCTANCE_RANGE_PH = (0.0, 400.0)
INDUCTANCE_STEPS = 7

# rppd: segments of at most 2 kohm, and a width of at least 1 um for each 1 mA of the largest DC current
UNIT_OHM = 2000.0
CURRENT_PER_UM_MA = 1.0
WIDTHS_UM = (1.0, 2.0, 4.0, 6.0, 8.0, 12.0, 16.0, 24.0, 32.0, 40.0, 48.0, 56.0, 64.0, 80.0)


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    hbt: str
    res: str
    cap: str


def corner_of(entry):
    """A [[corner]] entry of a limits or configuration file as a Corner."""
    return Corner(entry["name"], float(entry["vdd"]), float(entry["temp"]), entry.get("hbt", "typ"),
                  entry.get("res", "typ"), entry.get("cap", "typ"))


def read_limits(path=LIMITS):
    """The locked corners and the rows of the gain bench that gate, as {figure: (min, max)}."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no {path}; run make lock")
    limits = tomllib.loads(path.read_text())
    corners = {entry["name"]: corner_of(entry) for entry in limits.get("corner", [])}
    rows = {}
    for row in limits.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench != "gain" or row.get("stretch") or row.get("samples"):
            continue
        rows[row["name"]] = (figure, row.get("min"), row.get("max"))
    if not corners or not rows:
        raise ValueError(f"{path} has no corners or no gain rows")
    return corners, rows


def margins(figures, rows):
    """Each gating row's distance inside its bound, in the row's unit, negative outside."""
    found = {}
    for name, (figure, low, high) in rows.items():
        if figure not in figures:
            raise ValueError(f"the bench printed no {figure}")
        value = figures[figure]
        found[name] = min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)
    return found


def least(by_corner, rows, names=None):
    """The least margin over every corner and every row (or the rows named), with its row and corner."""
    entries = [(margin, row, corner) for corner, figures in by_corner.items()
               for row, margin in margins(figures, rows).items() if names is None or row in names]
    if not entries:
        raise ValueError("no figures to judge")
    return min(entries)


# ngspice runs
def header(corner):
    """The corner's models, temperature and supply, as signoff writes them."""
    return [f".lib {MODELS / 'cornerHBT.lib'} hbt_{corner.hbt}", f".lib {MODELS / 'cornerRES.lib'} res_{corner.res}",
            f".lib {MODELS / 'cornerCAP.lib'} cap_{corner.cap}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def kit_init():
    """The .spiceinit lines: one thread, and the kit's rppd model, which is compiled for OSDI."""
    return ["set num_threads=1", "set ng_nomodcheck", f"osdi {ngspice.OSDI / 'r3_cmc.osdi'}"]


def printed(text, names):
    """The values printed as 'name = number'; a missing, repeated or garbled one is an error."""
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        if name in names:
            if name in found:
                raise ValueError(f"{name} printed twice")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise ValueError(f"ngspice printed a value that is not finite: {found}")
    return found


def run_deck(bench, names, netlist, corner, folder):
    """The figures that a bench prints on a driver netlist at one corner."""
    lines = Path(bench).read_text().splitlines()
    deck = [lines[0], *header(corner), ".include driver.spice", *lines[1:], ""]
    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "driver.spice").write_text(netlist)
    return printed(ngspice.run(folder, Path(bench).name, "\n".join(deck), init=kit_init()), names)


def run_gain(netlist, corner, folder):
    """The gain bench's six figures on a driver netlist at one corner."""
    return run_deck(BENCH, FIGURES, netlist, corner, folder)


def run_compression(netlist, corner, folder):
    """The compression bench's figures on a driver netlist at one corner."""
    return run_deck(COMPRESSION_BENCH, COMPRESSION_FIGURES, netlist, corner, folder)


# Terminals of every transistor, for the collector-emitter voltages at the operating point
NODES = ("C1", "C2", "B1", "B2", "E", "T", "BT", "R", "BIAS", "D", "DR")


def run_op(netlist, corner, folder, nodes=NODES):
    """The voltages of `nodes` and the supply current at the operating point of one corner."""
    lines = ["Driver operating point", *header(corner), ".include driver.spice",
             "xdut IN OUTP OUTN VCC 0 driver", "vcc VCC 0 dc {vdd}", "rin IN 0 50", "rp OUTP 0 50", "rn OUTN 0 50",
             ".control", "op", "let supply_ma = -i(vcc) * 1000"]
    lines += [f"let v_{node.lower()} = v(xdut.{node})" for node in nodes]
    lines += ["print supply_ma " + " ".join(f"v_{node.lower()}" for node in nodes), ".endc", ".end", ""]
    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "driver.spice").write_text(netlist)
    names = ["supply_ma"] + [f"v_{node.lower()}" for node in nodes]
    values = printed(ngspice.run(folder, "op.sp", "\n".join(lines), init=kit_init()), names)
    return {"supply_ma": values["supply_ma"], **{node: values[f"v_{node.lower()}"] for node in nodes}}


def vce(voltages):
    """Each transistor's collector-emitter voltage from the node voltages."""
    value = dict(voltages, GND=0.0)
    return {name: value[collector] - value[emitter] for name, collector, _, emitter in TRANSISTORS if name != "QDUMMY"}


# Step 1: the stripe
def stripe_sweep(folder, temperatures=STRIPE_TEMPERATURES, currents=STRIPE_CURRENTS_MA):
    """Transit frequency, gm and the emitter resistance's share of the degeneration of one npn13G2 stripe, hbt typ."""
    found = {}
    for temp in temperatures:
        lines = [f"npn13G2 stripe at {temp} C", f".lib {MODELS / 'cornerHBT.lib'} hbt_typ", f".temp {temp}",
                 "xq C B E 0 npn13G2 Nx=1", "iemitter E 0 dc 1m", "cemitter E 0 1", "lchoke B 0 1",
                 "iinput 0 B dc 0 ac 1", "vcollector C 0 dc 0.1", ".control"]
        for current in currents:
            lines += [f"alter iemitter dc={current}m", "op", "let ic_ma = -i(vcollector) * 1000",
                      "let gm_ms = @q.xq.qnpn13g2[gm] * 1000", "let vbe = -v(E)", "print ic_ma gm_ms vbe",
                      "ac lin 1 20G 20G", "let ft_ghz = 20 * mag(i(vcollector))", "print ft_ghz"]
        lines += [".endc", ".end", ""]
        output = ngspice.run(Path(folder) / f"stripe_{temp}", "stripe.sp", "\n".join(lines), init=kit_init())
        rows = re.findall(r"^ic_ma = (\S+)\s*\ngm_ms = (\S+)\s*\nvbe = (\S+)\s*\n(?:.*\n)*?ft_ghz = (\S+)",
                          output, re.MULTILINE)
        if len(rows) != len(currents):
            raise ValueError(f"the stripe sweep at {temp} C printed {len(rows)} points, not {len(currents)}")
        points = []
        for ic, gm, vbe_value, ft in rows:
            gm_s = float(gm) / 1000
            points.append({"ic_ma": float(ic), "gm_ms": float(gm), "vbe_v": float(vbe_value), "ft_ghz": float(ft),
                           "re_share": CARD_RE_OHM * gm_s / (1 + CARD_RE_OHM * gm_s)})
        found[temp] = points
    return found


def peak_ft_current(points):
    """The current of the highest transit frequency, the upper bound on the current a stripe."""
    return max(points, key=lambda point: point["ft_ghz"])["ic_ma"]


# Parts
def resistor(ohm, current_ma):
    """An rppd of `ohm` in segments of at most UNIT_OHM, wide enough for its current and a PCell length."""
    from .primitives.resistor import BiasResistor
    least_width = max(1.0, current_ma / CURRENT_PER_UM_MA)
    for width in WIDTHS_UM:
        if width < least_width:
            continue
        try:
            part = BiasResistor(resistance=ohm, unit=UNIT_OHM, w=width)
        except ValueError:
            continue
        return {"ohm": ohm, "w_um": width, "l_um": part.l, "segments": part.segments, "drawn_ohm": part.drawn_ohm,
                "current_ma": current_ma}
    raise ValueError(f"no rppd width in {WIDTHS_UM} gives {ohm:.1f} ohm at {current_ma:.2f} mA")


def capacitor(share):
    """A square MIM whose reactance at 28 GHz is `share` of 50 ohm."""
    target = 1 / (2 * math.pi * FREQUENCY * share * Z0)
    side = mim_side(target)
    value = mim_capacitance(side, side)
    return {"w_um": side, "l_um": side, "pf": value * 1e12, "reactance_ohm": 1 / (2 * math.pi * FREQUENCY * value),
            "share": share}


@dataclasses.dataclass
class Values:
    """The values that the steps choose."""

    count: int = 7
    reference_ohm: float = 500.0
    load_ohm: float = 80.0
    stack_ohm: float = 1500.0
    input_ohm: float = 60.0
    damping_ohm: float = START_DAMPING_OHM


def currents(values, supply_ma):
    """A DC current for each resistor's width, from the supply current at the corner of the most current."""
    tail = supply_ma * MIRROR_RATIO / (MIRROR_RATIO + 1.3)
    return {"RIN": 0.0, "RB1": 0.05, "RB2": 0.05, "RDAMP": 0.0, "RL1": tail / 2, "RL2": tail / 2, "RT": tail,
            "RR": tail / MIRROR_RATIO, "RREF": tail / MIRROR_RATIO, "RBIAS": 0.6, "RD": 0.6}


def design_of(values, supply_ma=SUPPLY_TARGET_MA):
    """The design tables for a set of values."""
    # Keep a drawable damping resistor in the tables of a study without one, whose netlist shorts it
    damping = values.damping_ohm or min(ohm for ohm in DAMPING_OHMS if ohm > 0)
    ohms = {"RIN": values.input_ohm, "RB1": BASE_FEED_OHM, "RB2": BASE_FEED_OHM, "RDAMP": damping,
            "RL1": values.load_ohm, "RL2": values.load_ohm, "RT": TAIL_OHM, "RR": TAIL_OHM * MIRROR_RATIO,
            "RREF": values.reference_ohm, "RBIAS": BIAS_OHM, "RD": values.stack_ohm}
    flows = currents(values, supply_ma)
    transistors = {"Q1": {"count": values.count, "nx": 1}, "Q2": {"count": values.count, "nx": 1},
                   "QDUMMY": {"count": DUMMIES, "nx": 1}, "QT": {"count": 1, "nx": TAIL_NX},
                   "QR": {"count": 1, "nx": 1}, "QD1": {"count": 1, "nx": 1}, "QD2": {"count": 1, "nx": 1}}
    resistors = {name: resistor(ohms[name], flows[name]) for name, _, _ in RESISTORS}
    shares = {"CIN": COUPLING_SHARE, "CG": GROUND_SHARE, "COUTP": COUPLING_SHARE, "COUTN": COUPLING_SHARE}
    capacitors = {name: capacitor(shares[name]) for name, _, _ in CAPACITORS}
    return {"transistors": transistors, "resistors": resistors, "capacitors": capacitors}


def netlist_of(values, inductance_ph=0.0, supply_ma=SUPPLY_TARGET_MA):
    design = design_of(values, supply_ma)
    found = elements(design)
    if values.damping_ohm == 0:
        found = shorted(found, "RDAMP", "B2", "G")
    if inductance_ph:
        found = with_inductance(found, inductance_ph)
    return driver_netlist(design, found=found)


def shorted(found, name, keep, drop):
    """The elements with resistor `name` removed and its node `drop` joined to `keep`."""
    result = []
    for instance, nodes, model, parameters in found:
        if instance.startswith(f"X{name}"):
            continue
        result.append((instance, tuple(keep if node == drop else node for node in nodes), model, parameters))
    return result


# Return and lead inductance of the study, on a copy of the schematic only
def with_inductance(found, inductance_ph):
    """The elements with an inductor in the AC-ground's return, the common emitter node and each base lead."""
    result = []
    for instance, nodes, model, parameters in found:
        nodes = list(nodes)
        if instance.startswith("XCG"):
            nodes[1] = "G_RETURN"
        if model == "npn13G2" and instance.startswith(("XQ1", "XQ2")):
            nodes[1] = f"{nodes[1]}_LEAD"
            nodes[2] = "E_PAIR"
        result.append((instance, tuple(nodes), model, parameters))
    value = f"{inductance_ph:g}p"
    result += [("LRETURN", ("G_RETURN", "GND"), "", {}), ("LEMITTER", ("E_PAIR", "E"), "", {}),
               ("LBASE1", ("B1", "B1_LEAD"), "", {}), ("LBASE2", ("B2", "B2_LEAD"), "", {})]
    return [(instance, nodes, model, parameters) if model else (instance, nodes, value, {})
            for instance, nodes, model, parameters in result]


def gain_at_corners(netlist, corners, folder):
    return {corner.name: run_gain(netlist, corner, folder) for corner in corners}


def bisect(function, low, high, target, rising, steps=10):
    """The argument within [low, high] where function crosses target, by halving; function must be monotonic."""
    for _ in range(steps):
        middle = (low + high) / 2
        above = function(middle) > target
        if above == rising:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# Step 2: current, bias and load for one count
def size_count(count, corners, rows, folder):
    """Reference, bias stack and load for `count` stripes a side, then the gain bench at every corner."""
    folder = Path(folder) / f"count_{count}"
    values = Values(count=count)
    hot_high, slow_hot = corners["fast_hot_high"], corners["slow_hot"]

    def op(corner, **changes):
        return run_op(netlist_of(dataclasses.replace(values, **changes)), corner, folder / "op")

    for _ in range(2):
        # Tail current: the supply at fast_hot_high on its target
        values.reference_ohm = bisect(lambda ohm: op(hot_high, reference_ohm=ohm)["supply_ma"],
                                      200.0, 1500.0, SUPPLY_TARGET_MA, rising=False)

        # Bias stack: the tail's collector no more than TAIL_VCB_V below its base at slow_hot
        values.stack_ohm = bisect(lambda ohm: (lambda v: v["E"] - v["BT"])(op(slow_hot, stack_ohm=ohm)),
                                  200.0, 6000.0, TAIL_VCB_V, rising=True)

        # Load: the pair's least collector-base voltage over the corners on its target
        def least_vcb(ohm):
            return min((lambda v: min(v["C1"] - v["B1"], v["C2"] - v["B2"]))(op(corner, load_ohm=ohm))
                       for corner in corners.values())
        values.load_ohm = bisect(least_vcb, 30.0, 200.0, PAIR_VCB_V, rising=False)

    figures = gain_at_corners(netlist_of(values), corners.values(), folder / "gain")
    margin = least(figures, rows, names=STEP_ROWS)
    print(f"driver_sizing: {count} a side: reference {values.reference_ohm:.1f} ohm, stack {values.stack_ohm:.0f} ohm, "
          f"load {values.load_ohm:.1f} ohm, least margin {margin[0]:.3f} ({margin[1]} at {margin[2]})", flush=True)
    return values, figures, margin


def choose_count(corners, rows, folder, counts=COUNTS, workers=2):
    """The count a side whose gain floor, return loss and balance keep the greatest least margin."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda count: size_count(count, corners, rows, folder), counts))
    return max(results, key=lambda result: result[2][0]), results


# Step 3: the input resistance
def choose_input(values, corners, rows, folder, ohms=INPUT_OHMS):
    """The input resistance whose gain floor and return loss keep the greatest least margin; the balance does not
    follow it."""
    results = []
    for ohm in ohms:
        trial = dataclasses.replace(values, input_ohm=ohm)
        figures = gain_at_corners(netlist_of(trial), corners.values(), Path(folder) / f"input_{ohm:g}")
        results.append((least(figures, rows, names=INPUT_ROWS)[0], ohm, figures))
        print(f"driver_sizing: input {ohm:g} ohm: least margin {results[-1][0]:.3f}", flush=True)
    best = max(results)
    return dataclasses.replace(values, input_ohm=best[1]), results


# Step 4: the return and lead inductance
def inductance_bound(values, corners, rows, folder, steps=INDUCTANCE_STEPS):
    """The largest inductance in every return and lead for which every row holds at every corner, by halving."""
    low, high = INDUCTANCE_RANGE_PH
    trials = {}

    def holds(inductance):
        figures = gain_at_corners(netlist_of(values, inductance), corners.values(),
                                  Path(folder) / f"damping_{values.damping_ohm:g}" / f"inductance_{inductance:g}")
        trials[inductance] = least(figures, rows)
        return trials[inductance][0] >= 0

    if not holds(low):
        return 0.0, trials
    if holds(high):
        return high, trials
    for _ in range(steps):
        middle = (low + high) / 2
        if holds(middle):
            low = middle
        else:
            high = middle
    return low, trials


def choose_damping(values, corners, rows, folder, ohms=DAMPING_OHMS):
    """The smallest damping resistor whose inductance bound reaches BOUND_AIM_PH, else the one of the largest bound."""
    results = []
    for ohm in ohms:
        bound, trials = inductance_bound(dataclasses.replace(values, damping_ohm=ohm), corners, rows, folder)
        results.append((bound, -ohm, trials))
        print(f"driver_sizing: damping {ohm:g} ohm: every row holds up to {bound:.1f} pH", flush=True)

    # Choose among drawn resistors only; the bound without one is printed for comparison
    drawn = [result for result in results if result[1] < 0]
    reaching = [result for result in drawn if result[0] >= BOUND_AIM_PH]
    best = max(reaching, key=lambda result: result[1]) if reaching else max(drawn, key=lambda result: result[:2])
    return dataclasses.replace(values, damping_ohm=-best[1]), best[0], results


def first_miss(by_damping, damping_ohm):
    """The least inductance tried past the chosen bound, with the row that it misses and where."""
    trials = next(trials for _, ohm, trials in by_damping if -ohm == damping_ohm)
    missed = sorted((inductance, found) for inductance, found in trials.items() if found[0] < 0)
    if not missed:
        return {}
    inductance, (margin, row, corner) = missed[0]
    return {"missed_ph": inductance, "missed_row": row, "missed_corner": corner, "missed_margin": margin}


# Design file
def design_text(design, comments=()):
    header_lines = ["# HBT LO driver, written by budrf.driver_sizing (make size-driver); do not edit by hand."]
    header_lines += [f"# {line}" for line in comments]
    return "\n".join(header_lines) + "\n\n" + "\n".join(toml_table(name, table) for name, table in design.items())


def size(folder=Path("build/size_driver"), output=DESIGN, limits=LIMITS, workers=2):
    """Every step of the sizing, and the design file."""
    folder = Path(folder)
    corners, rows = read_limits(limits)

    # Step 1: the stripe
    sweep = stripe_sweep(folder / "stripe")
    bounds = {temp: peak_ft_current(points) for temp, points in sweep.items()}
    stripe_bound = min(bounds.values())
    for temp, points in sweep.items():
        for point in points:
            print(f"driver_sizing: stripe at {temp} C, {point['ic_ma']:.2f} mA: fT {point['ft_ghz']:.1f} GHz, "
                  f"gm {point['gm_ms']:.2f} mS, RE share {point['re_share']:.3f}", flush=True)

    # Step 2: count, current and load
    (values, _, _), by_count = choose_count(corners, rows, folder, workers=workers)

    # Step 3: the input resistance
    values, by_input = choose_input(values, corners, rows, folder)

    # Step 4: damping and the inductance bound
    values, bound, by_damping = choose_damping(values, corners, rows, folder)

    # Figures of the chosen design at every corner, and its operating point
    netlist = netlist_of(values)
    figures = gain_at_corners(netlist, corners.values(), folder / "chosen")
    points = {name: run_op(netlist, corner, folder / "chosen_op") for name, corner in corners.items()}
    design = design_of(values)

    tables = {
        "stripe": {"re_ohm": CARD_RE_OHM, "peak_ft_ma": {f"temp_{temp}": bounds[temp] for temp in bounds},
                   "bound_ma": stripe_bound,
                   **{f"sweep_{temp}": {key: [point[key] for point in points_at] for key in points_at[0]}
                      for temp, points_at in sweep.items()}},
        "choice": {"count": values.count, "tail_nx": TAIL_NX, "mirror_ratio": MIRROR_RATIO,
                   "reference_ohm": values.reference_ohm, "load_ohm": values.load_ohm,
                   "stack_ohm": values.stack_ohm, "input_ohm": values.input_ohm, "damping_ohm": values.damping_ohm,
                   "supply_target_ma": SUPPLY_TARGET_MA, "tail_vcb_v": TAIL_VCB_V, "pair_vcb_v": PAIR_VCB_V,
                   "counts": [value.count for value, _, _ in by_count],
                   "counts_margin": [margin[0] for _, _, margin in by_count],
                   "counts_worst": [f"{margin[1]} at {margin[2]}" for _, _, margin in by_count],
                   "inputs_ohm": [ohm for _, ohm, _ in by_input], "inputs_margin": [margin for margin, _, _ in by_input]},
        "inductance": {"bound_ph": bound, "aim_ph": BOUND_AIM_PH, **first_miss(by_damping, values.damping_ohm),
                       "damping_ohms": [-ohm for _, ohm, _ in by_damping],
                       "bounds_ph": [found for found, _, _ in by_damping]},
        **design,
        "figures": {name: dict(found) for name, found in figures.items()},
        "operating_point": {name: {"supply_ma": point["supply_ma"],
                                   **{f"vce_{device}": value for device, value in vce(point).items()}}
                            for name, point in points.items()},
    }
    text = design_text(tables, comments=[
        "Figures are the gain bench on this schematic in plain ngspice at each locked corner, with no return or",
        "lead inductance; [inductance] is the study's bound with every return and lead at that inductance."])
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    read_design(output)
    print(f"driver_sizing: wrote {output}", flush=True)
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the HBT LO driver and write its design file")
    parser.add_argument("--folder", default="build/size_driver")
    parser.add_argument("--output", default=str(DESIGN))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    size(Path(args.folder), Path(args.output), workers=args.workers)
    return 0


if __name__ == "__main__":
    sys.exit(main())
