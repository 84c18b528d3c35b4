"""Driver lever study"""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import statistics
import sys
import threading
import time
import tomllib
from pathlib import Path

from . import driver_sizing as sizing
from . import ngspice
from .driver_netlist import PORTS, instance_names, netlist_lines, um

CONFIG = Path("signoff/driver.toml")
GUIDE = Path("doc/driver_levers.md")
COMMAND = "make driver-levers"

# Reserve: 3.5 sigma of a 200-sample draw at each corner. signoff's fixed samples take seeds 1 and up, so the
# study's seeds start far above any sample count that signoff is given.
SAMPLES = 200
FIRST_SEED = 70001
RESERVE_SIGMAS = 3.5

# Signed figures that the gain bench's measures print, read in place of the magnitudes for sigma, because the
# magnitude of a balance that straddles zero folds its spread
SIGNED = {"amplitude_balance_db": "balance_28", "phase_error_deg": "phase_28"}
GAIN_NAMES = sizing.FIGURES + tuple(SIGNED.values())


@dataclasses.dataclass(frozen=True)
class Allowance:
    """The plan's parasitic allowance, added to a study copy of the schematic only."""

    collector_ff: float = 30.0
    emitter_ff: float = 20.0
    base_ff: float = 15.0
    difference_ff: float = 5.0
    strap_ohm: float = 0.5
    tail_lead_ohm: float = 0.5
    base_lead_ohm: float = 2.0
    inductance_ph: float = sizing.BOUND_AIM_PH


ALLOWANCE = Allowance()


# Candidates
@dataclasses.dataclass(frozen=True)
class Levers:
    """One candidate circuit: the converting stage, an optional second stage, and the bias."""

    count: int
    load_ohm: float
    input_ohm: float
    damping_ohm: float
    stack_ohm: float
    reference_ohm: float
    name: str = "baseline"
    # Reference: "supply" draws RREF from VCC, "regulated" from a two-diode shunt node fed by RFEED
    reference: str = "supply"
    feed_ohm: float = 150.0
    # Mirror: the reference and tail transistors as repeated stripes, and the degeneration at the reference
    reference_count: int = 1
    tail_count: int = 1
    tail_nx: int = sizing.TAIL_NX
    mirror_ratio: float = sizing.MIRROR_RATIO
    tail_ohm: float = sizing.TAIL_OHM
    mirror_width_um: float = 0.0
    # Second stage: stripes a side (0 for none), load, and its tail's share of the stage currents
    second_count: int = 0
    second_load_ohm: float = 75.0
    second_share: float = 0.65
    second_degeneration_ohm: float = 0.0
    # Coupling of the second stage's bases: "dc" to the first stage's collectors, "ac" through MIMs with RB3 and
    # RB4 from the bias node
    second_coupling: str = "dc"


@dataclasses.dataclass(frozen=True)
class Pair:
    """The nodes and device names of one differential stage, for the allowance copy."""

    sides: tuple          # instance-name prefixes of side a and side b
    collectors: tuple
    bases: tuple
    emitter: str          # the node of the tail's collector
    tail: str             # instance-name prefix of the stage's tail transistor
    outputs: tuple = ()
    emitters: tuple = ()  # each side's emitter node where it is degenerated, else the tail's node

    def side_emitters(self):
        return self.emitters or (self.emitter, self.emitter)


def npn(name, count, collector, base, emitter, nx=1):
    return [(instance, (collector, base, emitter, "GND"), "npn13G2", {"Nx": str(nx)})
            for instance in instance_names(name, count)]


def rppd(name, ohm, current_ma, first, second, width_um=0.0):
    """An rppd in unit segments, sized for its current as the sizing sizes it, and at least width_um wide."""
    entry = sizing.resistor(ohm, max(current_ma, width_um * sizing.CURRENT_PER_UM_MA))
    nodes = [first] + [f"{name}_{index}" for index in range(1, entry["segments"])] + [second]
    return [(instance, (nodes[index], nodes[index + 1], "GND"), "rppd",
             {"w": um(entry["w_um"]), "l": um(entry["l_um"]), "b": "0"})
            for index, instance in enumerate(instance_names(name, entry["segments"]))]


def mim(name, share, top, bottom):
    entry = sizing.capacitor(share)
    return [(f"X{name}", (top, bottom), "cap_cmim", {"w": um(entry["w_um"]), "l": um(entry["l_um"])})]


def build(levers):
    """The candidate's devices as (instance, nodes, model, parameters), and its pairs for the allowance copy."""
    two = levers.second_count > 0
    total = sizing.currents(levers, sizing.SUPPLY_TARGET_MA)["RT"]
    first_ma = total * (1 - levers.second_share) if two else total
    second_ma = total * levers.second_share if two else 0.0
    reference_ma = total / levers.mirror_ratio
    degeneration_ohm = levers.tail_ohm * levers.mirror_ratio
    first_out = ("C3", "C4") if two else ("C2", "C1")
    found = []

    # Converting stage: IN drives Q1's base, Q2's base sits at AC ground through RDAMP and CG
    found += npn("Q1", levers.count, "C1", "B1", "E")
    found += npn("Q2", levers.count, "C2", "B2", "E")
    found += npn("QDUMMY", 2, "GND", "GND", "GND")
    first_tails = max(1, round(levers.tail_count * (1 - levers.second_share))) if two else levers.tail_count
    found += npn("QT", first_tails, "E", "BT", "T", levers.tail_nx)
    pairs = [Pair(("XQ1", "XQ2"), ("C1", "C2"), ("B1", "B2"), "E", "XQT", () if two else ("OUTN", "OUTP"))]

    # Second stage, fed from the first stage's collectors directly or through MIMs
    if two:
        degenerated = levers.second_degeneration_ohm > 0
        emitters = ("E3", "E4") if degenerated else ("E2", "E2")
        if levers.second_coupling not in ("dc", "ac"):
            raise ValueError(f"no coupling {levers.second_coupling!r}")
        bases = ("B3", "B4") if levers.second_coupling == "ac" else ("C1", "C2")
        found += npn("Q3", levers.second_count, "C3", bases[0], emitters[0])
        found += npn("Q4", levers.second_count, "C4", bases[1], emitters[1])
        found += npn("QDUMMY2", 2, "GND", "GND", "GND")
        found += npn("QT2", max(1, levers.tail_count - first_tails), "E2", "BT", "T2", levers.tail_nx)
        pairs.append(Pair(("XQ3", "XQ4"), ("C3", "C4"), bases, "E2", "XQT2", ("OUTP", "OUTN"),
                          emitters if degenerated else ()))

    # Mirror and bias stack
    found += npn("QR", levers.reference_count, "BT", "BT", "R")
    found += npn("QD1", 1, "BIAS", "BIAS", "D")
    found += npn("QD2", 1, "D", "D", "DR")
    if levers.reference == "regulated":
        found += npn("QS1", 1, "REG", "REG", "S")
        found += npn("QS2", 1, "S", "S", "GND")
    elif levers.reference != "supply":
        raise ValueError(f"no reference {levers.reference!r}")

    # Resistors
    found += rppd("RIN", levers.input_ohm, 0.0, "IN", "GND")
    found += rppd("RB1", sizing.BASE_FEED_OHM, 0.05, "BIAS", "B1")
    found += rppd("RB2", sizing.BASE_FEED_OHM, 0.05, "BIAS", "B2")
    found += rppd("RDAMP", levers.damping_ohm, 0.0, "B2", "G")
    found += rppd("RL1", levers.load_ohm, first_ma / 2, "VCC", "C1")
    found += rppd("RL2", levers.load_ohm, first_ma / 2, "VCC", "C2")
    if two:
        found += rppd("RL3", levers.second_load_ohm, second_ma / 2, "VCC", "C3")
        found += rppd("RL4", levers.second_load_ohm, second_ma / 2, "VCC", "C4")
    found += rppd("RT", levers.tail_ohm / (1 - levers.second_share) if two else levers.tail_ohm, first_ma, "T", "GND")
    if two:
        found += rppd("RT2", levers.tail_ohm / levers.second_share, second_ma, "T2", "GND")
    if two and degenerated:
        found += rppd("RE3", levers.second_degeneration_ohm, second_ma / 2, "E3", "E2")
        found += rppd("RE4", levers.second_degeneration_ohm, second_ma / 2, "E4", "E2")
    found += rppd("RR", degeneration_ohm, reference_ma, "R", "GND", levers.mirror_width_um)
    found += rppd("RREF", levers.reference_ohm, reference_ma, "REG" if levers.reference == "regulated" else "VCC",
                  "BT", levers.mirror_width_um)
    if levers.reference == "regulated":
        found += rppd("RFEED", levers.feed_ohm, reference_ma * 2, "VCC", "REG")
    if two and levers.second_coupling == "ac":
        found += rppd("RB3", sizing.BASE_FEED_OHM, 0.05, "BIAS", "B3")
        found += rppd("RB4", sizing.BASE_FEED_OHM, 0.05, "BIAS", "B4")
    found += rppd("RBIAS", sizing.BIAS_OHM, 0.6, "VCC", "BIAS")
    found += rppd("RD", levers.stack_ohm, 0.6, "DR", "GND")

    # MIMs
    found += mim("CIN", sizing.COUPLING_SHARE, "IN", "B1")
    found += mim("CG", sizing.GROUND_SHARE, "G", "GND")
    found += mim("COUTP", sizing.COUPLING_SHARE, first_out[0], "OUTP")
    found += mim("COUTN", sizing.COUPLING_SHARE, first_out[1], "OUTN")
    if two and levers.second_coupling == "ac":
        found += mim("CC3", sizing.COUPLING_SHARE, "C1", "B3")
        found += mim("CC4", sizing.COUPLING_SHARE, "C2", "B4")
    return found, pairs


def subcircuit(found, title):
    return "\n".join([f"* {title}", f".subckt driver {' '.join(PORTS)}", *netlist_lines(found), ".ends driver", ""])


def netlist(levers):
    found, _ = build(levers)
    return subcircuit(found, f"driver lever candidate {levers.name}, written by budrf.driver_levers")


# Allowance copy
def allowance_copy(found, pairs, extra_side, allowance=ALLOWANCE):
    """The devices with the allowance added: node capacitance, the difference on side `extra_side` (0 or 1),
    series resistance and inductance in the emitter straps, the tails' and the base leads, and the AC-ground's
    return. The added elements are ideal, for the study's copy only."""
    if extra_side not in (0, 1):
        raise ValueError(f"extra_side must be 0 or 1, not {extra_side!r}")
    henry = f"{allowance.inductance_ph:g}p" if allowance.inductance_ph else None
    added = []
    capacitance = {}

    def add_capacitance(node, femtofarad):
        capacitance[node] = capacitance.get(node, 0.0) + femtofarad

    renamed = {}
    for stage, pair in enumerate(pairs, start=1):
        for side, prefix in enumerate(pair.sides):
            emitter = pair.side_emitters()[side]
            strap = f"{emitter}_S{side + 1}"
            lead = f"{pair.bases[side]}_L{stage}"
            renamed[prefix] = {2: strap, 1: lead}
            added += [(f"RSTRAP{stage}{side + 1}", (strap, emitter), f"{allowance.strap_ohm:g}"),
                      (f"RBASE{stage}{side + 1}", (pair.bases[side], f"{lead}_M"), f"{allowance.base_lead_ohm:g}"),
                      (f"LBASE{stage}{side + 1}", (f"{lead}_M", lead), henry)]
            extra = allowance.difference_ff if side == extra_side else 0.0
            add_capacitance(pair.collectors[side], allowance.collector_ff + extra)
            add_capacitance(pair.bases[side], allowance.base_ff + extra)
            if pair.outputs:
                add_capacitance(pair.outputs[side], allowance.collector_ff + extra)
        added += [(f"LEMITTER{stage}", (pair.emitter, f"{pair.emitter}_L"), henry),
                  (f"RTAIL{stage}", (f"{pair.emitter}_L", f"{pair.emitter}_TAIL"), f"{allowance.tail_lead_ohm:g}")]
        renamed[pair.tail] = {0: f"{pair.emitter}_TAIL"}
        for node in sorted(set(pair.side_emitters()) | {pair.emitter}):
            add_capacitance(node, allowance.emitter_ff)

    result = []
    for instance, nodes, model, parameters in found:
        nodes = list(nodes)
        for prefix, changes in renamed.items():
            if model == "npn13G2" and (instance == prefix or instance.startswith(prefix + "_")):
                for position, node in changes.items():
                    nodes[position] = node
        if instance == "XCG":
            nodes[1] = "G_RETURN"
        result.append((instance, tuple(nodes), model, parameters))
    added.append(("LRETURN", ("G_RETURN", "GND"), henry))
    added += [(f"CALLOW_{node}", (node, "GND"), f"{femtofarad:g}f") for node, femtofarad in sorted(capacitance.items())]
    # Write a zero inductance as a zero-volt source, which ngspice takes for a short
    return result + [(name if value else f"V{name}", nodes, value or "0", {}) for name, nodes, value in added]


# Runs
def corners(config=CONFIG, limits=sizing.LIMITS):
    """The locked corners and the configuration's own, in that order."""
    locked, _ = sizing.read_limits(limits)
    found = dict(locked)
    path = Path(config)
    if not path.is_file():
        raise FileNotFoundError(f"no {path}")
    found |= {entry["name"]: sizing.corner_of(entry) for entry in tomllib.loads(path.read_text()).get("corner", [])}
    return found


def header(corner, seed=None):
    """The corner's models as sizing.header gives them, or their mismatch sections with a seed."""
    if seed is None:
        return sizing.header(corner)
    models = sizing.MODELS
    return [f".lib {models / 'cornerHBT.lib'} hbt_{corner.hbt}_mismatch",
            f".lib {models / 'cornerRES.lib'} res_{corner.res}_mismatch",
            f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}_mismatch", f".option seed={seed}",
            f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


class Counter:
    """Bench runs made, for the study's report."""

    def __init__(self):
        self.runs = 0
        self.lock = threading.Lock()

    def add(self):
        with self.lock:
            self.runs += 1


RUNS = Counter()


def run_gain(text, corner, folder, seed=None):
    """The gain bench's figures and its signed balance on a driver netlist at one corner, nominal or one sample."""
    lines = sizing.BENCH.read_text().splitlines()
    deck = [lines[0], *header(corner, seed), ".include driver.spice", *lines[1:], ""]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "driver.spice").write_text(text)
    output = ngspice.run(folder, sizing.BENCH.name, "\n".join(deck), init=sizing.kit_init())
    RUNS.add()
    return sizing.printed(output, GAIN_NAMES)


def run_operating_point(levers, corner, folder):
    """Each transistor group's collector-emitter and collector-base voltages at the operating point of one corner,
    dummies aside, as {group: (vce, vcb)}."""
    found, _ = build(levers)
    groups = {}
    for instance, nodes, model, _ in found:
        group = instance[1:].split("_")[0]
        if model == "npn13G2" and not group.startswith("QDUMMY"):
            groups.setdefault(group, nodes[:3])
    nodes = sorted({node for terminals in groups.values() for node in terminals} - {"GND"})
    point = sizing.run_op(subcircuit(found, f"driver lever candidate {levers.name}"), corner, folder, nodes)
    RUNS.add()
    voltage = {node: point[node] for node in nodes} | {"GND": 0.0}
    return {group: (voltage[collector] - voltage[emitter], voltage[collector] - voltage[base])
            for group, (collector, base, emitter) in groups.items()}


# The first sizing's collector-base targets: the pairs' and the tails' transistors
HEADROOM_V = {"Q1": sizing.PAIR_VCB_V, "Q2": sizing.PAIR_VCB_V, "Q3": sizing.PAIR_VCB_V, "Q4": sizing.PAIR_VCB_V,
              "QT": sizing.TAIL_VCB_V, "QT2": sizing.TAIL_VCB_V}


def least_vce(points):
    """The least collector-emitter voltage over every corner and transistor group, with the group and corner."""
    entries = [(vce, group, corner) for corner, found in points.items() for group, (vce, _) in found.items()]
    if not entries:
        raise ValueError("no operating points to judge")
    return min(entries)


def least_headroom(points):
    """The least margin of a pair's or tail's collector-base voltage over its target, with the group and corner."""
    entries = [(vcb - HEADROOM_V[group], group, corner) for corner, found in points.items()
               for group, (_, vcb) in found.items() if group in HEADROOM_V]
    if not entries:
        raise ValueError("no pair or tail transistor to judge")
    return min(entries)


# Reserve
def sigmas(samples):
    """Each figure's sample standard deviation over a list of sample figures; signed figures stand in for the
    magnitudes that have them."""
    if len(samples) < 2:
        raise ValueError(f"sigma needs at least 2 samples, not {len(samples)}")
    found = {}
    for figure in sizing.FIGURES:
        key = SIGNED.get(figure, figure)
        values = [sample.get(key) for sample in samples]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"a sample of {key} is missing or not finite")
        found[figure] = statistics.stdev(values)
    return found


def reserves(sigma_by_corner, factor=RESERVE_SIGMAS):
    return {corner: {figure: factor * sigma for figure, sigma in found.items()}
            for corner, found in sigma_by_corner.items()}


def judged(figures_by_corner, reserve_by_corner, rows):
    """Each row's margin at each corner less the reserve of its figure there, as {corner: {row: margin}}."""
    found = {}
    for corner, figures in figures_by_corner.items():
        if corner not in reserve_by_corner:
            raise ValueError(f"no reserve at {corner}")
        margins = sizing.margins(figures, rows)
        found[corner] = {row: margin - reserve_by_corner[corner][rows[row][0]] for row, margin in margins.items()}
    return found


def shares(by_corner, rows):
    """Each margin as a share of its row's bound, so that rows in dB, degrees, mA and mu can be ranked together."""
    found = {}
    for corner, margins in by_corner.items():
        found[corner] = {}
        for row, margin in margins.items():
            _, low, high = rows[row]
            bound = low if low is not None else high
            if not bound:
                raise ValueError(f"row {row} has no bound to scale its margin by")
            found[corner][row] = margin / abs(bound)
    return found


def least(by_corner, rows):
    """The least margin as a share of its bound, with its margin in the row's unit, its row and its corner."""
    entries = [(share, by_corner[corner][row], row, corner)
               for corner, found in shares(by_corner, rows).items() for row, share in found.items()]
    if not entries:
        raise ValueError("no margins to judge")
    return min(entries)


def holds(by_corner):
    """Whether every row keeps its reserve at every corner."""
    margins = [margin for found in by_corner.values() for margin in found.values()]
    if not margins:
        raise ValueError("no margins to judge")
    return min(margins) >= 0


def worse(first, second, rows):
    """Per figure, the figures of two runs that are worse for the rows that judge them."""
    found = dict(first)
    for figure, low, high in rows.values():
        if low is not None and second[figure] < found[figure]:
            found[figure] = second[figure]
        if high is not None and second[figure] > found[figure]:
            found[figure] = second[figure]
    return found


class Study:
    """Runs of one candidate: nominal with the allowance on either side, and the mismatch draw."""

    def __init__(self, folder, corners_found, rows, workers, samples=SAMPLES, allowance=ALLOWANCE):
        self.folder = Path(folder)
        self.corners = corners_found
        self.rows = rows
        self.workers = workers
        self.samples = samples
        self.allowance = allowance

    def map(self, function, items):
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(function, items))

    def nominal(self, levers, tag):
        """The figures at each corner with the allowance, the worse of each figure over the extra capacitance on
        either side and the inductance at none and at the aim, since the base leads' inductance peaks the gain."""
        found, pairs = build(levers)
        cases = [(side, inductance) for side in (0, 1) for inductance in (0.0, self.allowance.inductance_ph)]
        texts = {case: subcircuit(allowance_copy(found, pairs, case[0],
                                                 dataclasses.replace(self.allowance, inductance_ph=case[1])),
                                  f"driver lever candidate {levers.name} with the allowance, extra on side "
                                  f"{case[0] + 1}, {case[1]:g} pH")
                 for case in cases}
        jobs = [(corner, case) for corner in self.corners.values() for case in cases]
        results = self.map(lambda job: run_gain(texts[job[1]], job[0], self.folder / levers.name / tag
                                                / f"{job[0].name}_side{job[1][0] + 1}_{job[1][1]:g}pH"), jobs)
        by_corner = {}
        for (corner, _), figures in zip(jobs, results):
            by_corner[corner.name] = worse(by_corner[corner.name], figures, self.rows) \
                if corner.name in by_corner else figures
        return by_corner

    def plain(self, levers, tag):
        """The figures at each corner on the candidate's own schematic."""
        text = netlist(levers)
        results = self.map(lambda corner: run_gain(text, corner, self.folder / levers.name / tag / corner.name),
                           list(self.corners.values()))
        return {corner.name: figures for corner, figures in zip(self.corners.values(), results)}

    def operating(self, levers, tag):
        """Each corner's operating point on the candidate's own schematic."""
        results = self.map(lambda corner: run_operating_point(levers, corner, self.folder / levers.name / tag),
                           list(self.corners.values()))
        return {corner.name: found for corner, found in zip(self.corners.values(), results)}

    def draw(self, levers, tag):
        """Each figure's sigma at each corner over the samples that ran, on the candidate's own schematic, and the
        seeds whose bench failed at each corner."""
        text = netlist(levers)
        jobs = [(corner, FIRST_SEED + index) for corner in self.corners.values() for index in range(self.samples)]
        print(f"driver_levers: {levers.name}: drawing {self.samples} samples at {len(self.corners)} corners",
              flush=True)

        # Keep a sample whose operating point does not converge as a failure, since signoff fails such a sample
        def sample_run(job):
            corner, seed = job
            try:
                return run_gain(text, corner, self.folder / levers.name / tag / corner.name / f"seed_{seed}", seed=seed)
            except RuntimeError as error:
                print(f"driver_levers: {levers.name}: sample {seed} at {corner.name} failed: {error}", flush=True)
                return None

        results = self.map(sample_run, jobs)
        by_corner, failed = {}, {}
        for (corner, seed), figures in zip(jobs, results):
            if figures is None:
                failed.setdefault(corner.name, []).append(seed)
            else:
                by_corner.setdefault(corner.name, []).append(figures)
        missing = [corner for corner in self.corners if corner not in by_corner]
        if missing:
            raise ValueError(f"no sample ran at {', '.join(missing)}")
        return {corner: sigmas(samples) for corner, samples in by_corner.items()}, failed


# Search
@dataclasses.dataclass(frozen=True)
class Knob:
    """A value that the search steps: by factors for a float field, by whole steps for a count."""

    field: str
    steps: tuple
    low: float
    high: float


def stepped(levers, knob, step):
    """The candidate with one knob stepped and held inside its range, or None where the step leaves it unchanged."""
    value = getattr(levers, knob.field)
    moved = value + step if isinstance(value, int) else value * step
    moved = min(max(moved, knob.low), knob.high)
    if isinstance(value, int):
        moved = int(round(moved))
    return None if moved == value else dataclasses.replace(levers, **{knob.field: moved})


def ranked(by_corner, rows):
    """Every margin as a share of its bound in rising order, so that candidates compare by their least margin,
    then the next."""
    return sorted(share for found in shares(by_corner, rows).values() for share in found.values())


def better(first, second, rows):
    """Whether margins `first` rank above `second`: the larger least share, then the next, and so on."""
    return ranked(first, rows) > ranked(second, rows)


def search(study, levers, knobs, reserve, passes=3):
    """Each knob stepped in turn at nominal with the allowance, keeping a step that ranks the margins higher."""
    cache = {}
    failed = []

    # Refuse a step whose bench fails, since signoff would fail the same netlist, and rank a step that takes a
    # pair or a tail past its collector-base target below every step that does not
    def evaluate(candidate):
        if candidate not in cache:
            try:
                margins = judged(study.nominal(candidate, "search"), reserve, study.rows)
                cache[candidate] = (least_headroom(study.operating(candidate, "search_op"))[0] >= 0, margins)
            except RuntimeError as error:
                print(f"driver_levers: {candidate.name}: refused a step whose bench failed: {error}", flush=True)
                cache[candidate] = (False, {"failed": {row: -math.inf for row in study.rows}})
                failed.append(candidate)
        return cache[candidate]

    best = evaluate(levers)
    for number in range(passes):
        moved = False
        for knob in knobs:
            for step in knob.steps:
                trial = stepped(levers, knob, step)
                if trial is None:
                    continue
                found = evaluate(trial)
                if found[0] > best[0] or (found[0] == best[0] and better(found[1], best[1], study.rows)):
                    levers, best, moved = trial, found, True
        share, margin, row, corner = least(best[1], study.rows)
        print(f"driver_levers: {levers.name}: pass {number + 1}: least margin {margin:.3f} ({row} at {corner}, "
              f"{share:.3f} of its bound), headroom {'held' if best[0] else 'missed'}", flush=True)
        if not moved:
            break
    return levers, len(cache), failed


SCALE = (0.85, 0.93, 1.07, 1.18)
ROUNDS = 3
COUNT = (-1, 1)

def landed(path=sizing.DESIGN):
    """The landed circuit's values, from its design file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no design file {path}; run make size-driver")
    choice = tomllib.loads(path.read_text()).get("choice", {})
    fields = ("count", "load_ohm", "input_ohm", "damping_ohm", "stack_ohm", "reference_ohm", "tail_nx", "mirror_ratio")
    missing = [field for field in fields if field not in choice]
    if missing:
        raise ValueError(f"{path} gives no {', '.join(missing)} in [choice]")
    return Levers(**{field: choice[field] for field in fields})


# Candidates: the landed circuit, each lever alone, and the levers together
MATCHED = dict(reference_count=2, tail_count=4, tail_nx=1, tail_ohm=9.0, mirror_width_um=8.0)
REGULATED = dict(reference="regulated", reference_ohm=300.0, feed_ohm=120.0)
SECOND = dict(count=4, load_ohm=100.0, second_count=7, second_load_ohm=75.0, second_share=0.65,
              reference_ohm=700.0, tail_count=4, tail_nx=1)
ONE_STAGE_KNOBS = (Knob("reference_ohm", SCALE, 150.0, 2000.0), Knob("load_ohm", SCALE, 40.0, 400.0),
                   Knob("count", COUNT, 4, 10), Knob("stack_ohm", SCALE, 500.0, 6000.0))
SECOND_KNOBS = (Knob("second_load_ohm", SCALE, 30.0, 200.0), Knob("second_count", COUNT, 3, 10),
                Knob("second_share", (0.9, 1.1), 0.4, 0.8))
AC = dict(second_coupling="ac")
DEGENERATION_KNOBS = (Knob("second_degeneration_ohm", SCALE, 2.0, 60.0),)


def candidates(design=sizing.DESIGN):
    """Each candidate's starting values and the knobs that its search steps."""
    baseline = landed(design)
    return {
        "baseline": (baseline, ONE_STAGE_KNOBS),
        "regulated": (dataclasses.replace(baseline, name="regulated", **REGULATED),
                      ONE_STAGE_KNOBS + (Knob("feed_ohm", SCALE, 50.0, 1000.0),)),
        "matched": (dataclasses.replace(baseline, name="matched", **MATCHED),
                    ONE_STAGE_KNOBS + (Knob("tail_ohm", SCALE, 3.0, 20.0),)),
        "second_stage": (dataclasses.replace(baseline, name="second_stage", **SECOND),
                         ONE_STAGE_KNOBS + SECOND_KNOBS),
        "second_stage_matched": (dataclasses.replace(baseline, name="second_stage_matched",
                                                     **(SECOND | MATCHED | {"tail_count": 6})),
                                 ONE_STAGE_KNOBS + SECOND_KNOBS + (Knob("tail_ohm", SCALE, 3.0, 20.0),)),
        "second_stage_degenerated": (dataclasses.replace(baseline, name="second_stage_degenerated",
                                                         **(SECOND | {"second_degeneration_ohm": 10.0})),
                                     ONE_STAGE_KNOBS + SECOND_KNOBS + DEGENERATION_KNOBS),
        "second_stage_ac": (dataclasses.replace(baseline, name="second_stage_ac", **(SECOND | AC)),
                            ONE_STAGE_KNOBS + SECOND_KNOBS),
        "second_stage_ac_matched": (dataclasses.replace(baseline, name="second_stage_ac_matched",
                                                        **(SECOND | MATCHED | AC | {"tail_count": 6})),
                                    ONE_STAGE_KNOBS + SECOND_KNOBS + (Knob("tail_ohm", SCALE, 3.0, 20.0),)),
    }


# Study
CIRCUITS = {
    "baseline": "the landed circuit: one stage, the mirror's reference drawn from VCC",
    "regulated": "one stage, the reference drawn from a two-diode shunt node fed from VCC",
    "matched": "one stage, the mirror as repeated Nx = 1 stripes with a larger degeneration",
    "second_stage": "a second differential stage, DC-coupled, both tails on one mirror",
    "second_stage_matched": "the second stage with the matched mirror",
    "second_stage_degenerated": "the second stage with rppd in its emitters",
    "second_stage_ac": "the second stage coupled through MIMs, its bases fed from the bias node",
    "second_stage_ac_matched": "the MIM-coupled second stage with the matched mirror",
}


@dataclasses.dataclass
class Outcome:
    """One candidate's result: its values, sigmas, margins and the figures for the table."""

    levers: Levers
    sigma: dict
    margins: dict
    plain: dict
    allowed: dict
    evaluations: int
    failed: list
    rows: dict
    points: dict = dataclasses.field(default_factory=dict)
    failed_samples: dict = dataclasses.field(default_factory=dict)
    rounds: int = 1
    kept_round: int = 1

    def least(self):
        return least(self.margins, self.rows)

    def failed_count(self):
        return sum(len(seeds) for seeds in self.failed_samples.values())

    def headroom_held(self):
        return least_headroom(self.points)[0] >= 0

    def rank(self):
        """A candidate whose samples all ran ranks above any whose did not, then one that holds the headroom
        above one that does not, then by its margins."""
        return self.failed_count() == 0, self.headroom_held(), ranked(self.margins, self.rows)

    def currents(self):
        values = [figures["supply_current_ma"] for figures in self.plain.values()]
        return min(values), max(values)


def study_candidate(study, name, rounds=ROUNDS):
    """Draw, judge and search in rounds, each search on the reserve of the draw before it, and keep the values
    whose margins on their own draw rank highest."""
    levers, knobs = candidates()[name]
    print(f"driver_levers: {name}: {CIRCUITS[name]}", flush=True)
    evaluations, refused, judged_rounds = 0, [], []
    for number in range(rounds + 1):
        sigma, failed_samples = study.draw(levers, f"draw_{number + 1}")
        allowed = study.nominal(levers, f"judge_{number + 1}")
        outcome = Outcome(levers, sigma, judged(allowed, reserves(sigma), study.rows), {}, allowed, 0, [],
                          study.rows, study.operating(levers, f"op_{number + 1}"), failed_samples)
        judged_rounds.append(outcome)
        share, margin, row, corner = outcome.least()
        print(f"driver_levers: {name}: round {number + 1}: least margin after the reserve {margin:.3f} ({row} at "
              f"{corner}, {share:.3f} of its bound) on its own draw, headroom "
              f"{'held' if outcome.headroom_held() else 'missed'}", flush=True)
        if number == rounds:
            break
        found, tried, failed = search(study, levers, knobs, reserves(sigma))
        evaluations += tried
        refused += failed
        if found == levers:
            break
        levers = found

    # Keep the best round, judged on its own draw
    kept = max(judged_rounds, key=Outcome.rank)
    outcome = dataclasses.replace(kept, plain=study.plain(kept.levers, "plain"), evaluations=evaluations,
                                  failed=refused, rounds=len(judged_rounds),
                                  kept_round=judged_rounds.index(kept) + 1)
    share, margin, row, corner = outcome.least()
    print(f"driver_levers: {name}: kept round {outcome.kept_round}: least margin after the reserve {margin:.3f} "
          f"({row} at {corner}, {share:.3f} of its bound), {evaluations} sets of values tried, "
          f"{outcome.failed_count()} samples failed", flush=True)
    return outcome


def best(outcomes):
    """The candidate whose margins rank highest."""
    if not outcomes:
        raise ValueError("no candidates to compare")
    return max(outcomes, key=lambda name: outcomes[name].rank())


# Guide
FIGURE_TITLES = {"gain_db": "Gain (dB)", "input_return_loss_db": "Return loss (dB)", "mu_min": "mu",
                 "amplitude_balance_db": "Balance (dB)", "phase_error_deg": "Phase (deg)",
                 "supply_current_ma": "Current (mA)"}
VALUE_TITLES = {"count": "stripes a side, first stage", "load_ohm": "first load (ohm)",
                "reference_ohm": "RREF (ohm)", "stack_ohm": "RD (ohm)", "feed_ohm": "RFEED (ohm)",
                "reference_count": "reference stripes", "tail_count": "tail stripes", "tail_nx": "tail Nx",
                "tail_ohm": "tail degeneration (ohm)", "mirror_ratio": "mirror ratio",
                "second_count": "stripes a side, second stage", "second_load_ohm": "second load (ohm)",
                "second_share": "second stage's share of the tail current",
                "second_degeneration_ohm": "second stage's emitter rppd (ohm)",
                "second_coupling": "second stage's coupling"}


def failed_cell(by_corner):
    if not any(by_corner.values()):
        return "none"
    return ", ".join(f"{len(seeds)} at {corner}" for corner, seeds in by_corner.items() if seeds)


def point_cell(entry):
    value, group, corner = entry
    return f"{value:.3f} ({group} at {corner})"


def value_rows(levers):
    rows = []
    for field, title in VALUE_TITLES.items():
        value = getattr(levers, field)
        if field.startswith("second") and not levers.second_count:
            continue
        if field == "second_degeneration_ohm" and not value:
            continue
        if field == "feed_ohm" and levers.reference != "regulated":
            continue
        if isinstance(value, str):
            rows.append(f"| {title} | {value} |")
        else:
            rows.append(f"| {title} | {value:g} |" if isinstance(value, int) else f"| {title} | {value:.4g} |")
    return rows


def guide(outcomes, chosen, runs, samples, bound_ph, allowance=ALLOWANCE):
    """doc/driver_levers.md as text."""
    lines = ["# Driver levers", "",
             f"This page is written by `{COMMAND}` (`python -m budrf.driver_levers`); do not edit it. It compares "
             "the driver's candidate circuits by the least margin that each keeps on the schematic at every corner "
             "of signoff/driver.toml, with the parasitic allowance added and a mismatch reserve taken off. The "
             "re-sized driver takes the chosen circuit.", "",
             "## Comparison", "",
             "| Candidate | Circuit | Least margin after the reserve | Share of the bound | Row | Corner "
             "| Current over the corners (mA) | Gain at typical (dB) | Gain at typical with the allowance (dB) "
             "| Least gain with the allowance (dB) | Least VCE (V) | Least headroom (V) | Samples whose bench failed |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, outcome in outcomes.items():
        share, margin, row, corner = outcome.least()
        low, high = outcome.currents()
        lowest = min(figures["gain_db"] for figures in outcome.allowed.values())
        lines.append(f"| {name} | {CIRCUITS[name]} | {margin:.3f} | {share:.3f} | {row} | {corner} "
                     f"| {low:.2f} to {high:.2f} "
                     f"| {outcome.plain['typical']['gain_db']:.2f} | {outcome.allowed['typical']['gain_db']:.2f} "
                     f"| {lowest:.2f} | {point_cell(least_vce(outcome.points))} "
                     f"| {point_cell(least_headroom(outcome.points))} | {failed_cell(outcome.failed_samples)} |")
    ranking = sorted(outcomes, key=lambda name: outcomes[name].rank(), reverse=True)
    share, margin, row, corner = outcomes[chosen].least()
    verdict = ("keeps every row with its reserve" if holds(outcomes[chosen].margins)
               else "still misses a row with its reserve")
    if outcomes[chosen].failed_count():
        verdict += f", but the bench failed on {failed_cell(outcomes[chosen].failed_samples)} of its samples"
    lines += ["", "The margin is in the row's own unit (dB, degrees, mA, or mu less its bound), and its share of "
              "the bound ranks rows of different units together (3.5 dB of gain, 10 dB of return loss, a mu of 1, "
              "1 dB of balance, 10 degrees of phase, 30 mA). The current and the gain at typical are on the "
              "candidate's schematic, and the least gain is over the corners with the allowance. The least VCE is "
              "at the operating point on the schematic, over every transistor but the dummies and every corner. "
              "The headroom is the least margin of a collector-base voltage over the first sizing's targets, "
              f"{sizing.PAIR_VCB_V:g} V on a pair's transistors and {sizing.TAIL_VCB_V:g} V on a tail's, and a "
              "candidate that misses it ranks below every candidate that holds it. A "
              "sample whose bench failed (an operating point that does not converge) would fail signoff's run, so "
              "a candidate with one ranks below every candidate without, and its sigma comes from the samples "
              "that ran.", "",
              "## Chosen circuit", "",
              f"The study keeps `{chosen}` ({CIRCUITS[chosen]}), because its least margin after the reserve, "
              f"{margin:.3f} in {row} at {corner} ({share:.3f} of the bound), is the greatest of the candidates, "
              f"and it {verdict}."]
    if len(ranking) > 1:
        runner = outcomes[ranking[1]].least()
        lines[-1] += (f" The next is `{ranking[1]}` with {runner[1]:.3f} in {runner[2]} at {runner[3]} "
                      f"({runner[0]:.3f} of the bound).")
    lines += ["", "| Value | Chosen |", "| --- | --- |", *value_rows(outcomes[chosen].levers), "",
              "## Margins of the chosen circuit", "",
              "Each row's margin at each corner with the allowance, after the reserve:", "",
              "| Corner | " + " | ".join(next(iter(outcomes[chosen].margins.values()))) + " |",
              "| --- |" + " --- |" * len(next(iter(outcomes[chosen].margins.values())))]
    for corner, margins in outcomes[chosen].margins.items():
        lines.append(f"| {corner} | " + " | ".join(f"{value:.3f}" for value in margins.values()) + " |")
    lines += ["", "## Reserve", "",
              f"Each figure's sigma comes from {samples} mismatch samples at each corner on the candidate's own "
              f"schematic, with seeds {FIRST_SEED} to {FIRST_SEED + samples - 1} (signoff's 40 fixed samples take "
              f"seeds from 1). The reserve is {RESERVE_SIGMAS:g} sigma. The balance's sigma is taken from the "
              "signed amplitude and phase differences, not from their magnitudes. Each table below is the draw at "
              "the values kept.", ""]
    for name, outcome in outcomes.items():
        lines += [f"Sigma of `{name}` at its chosen values:", "",
                  "| Corner | " + " | ".join(FIGURE_TITLES.values()) + " |",
                  "| --- |" + " --- |" * len(FIGURE_TITLES)]
        for corner, found in outcome.sigma.items():
            lines.append(f"| {corner} | " + " | ".join(f"{found[figure]:.4f}" for figure in FIGURE_TITLES) + " |")
        lines.append("")
    lines += ["## Allowance", "",
              "A study copy of each candidate's schematic adds the plan's allowance as ideal elements. The "
              "block's own schematic holds none of them.", "",
              "| Parasitic | Allowance |", "| --- | --- |",
              f"| capacitance to GND on each collector and output node | {allowance.collector_ff:g} fF |",
              f"| capacitance to GND on each emitter node | {allowance.emitter_ff:g} fF |",
              f"| capacitance to GND on each base | {allowance.base_ff:g} fF |",
              f"| difference between the two sides | {allowance.difference_ff:g} fF on every node of one side |",
              f"| series resistance in each side's emitter strap | {allowance.strap_ohm:g} ohm |",
              f"| series resistance in each tail's lead | {allowance.tail_lead_ohm:g} ohm |",
              f"| series resistance in each base lead | {allowance.base_lead_ohm:g} ohm |",
              f"| inductance in the AC-ground's return, each emitter node and each base lead "
              f"| 0 and {allowance.inductance_ph:g} pH |", "",
              "Each corner runs four copies: the difference on either side, each with no inductance and with the "
              "inductance at the aim, because the base leads' inductance peaks the gain. Each figure takes the "
              "worst of the four. A DC-coupled second stage's bases are the first stage's collectors, so those "
              "nodes carry both allowances. The inductance is the first sizing's aim, not its bound of "
              f"{bound_ph:.1f} pH, which was found without the reserve and the rest of the allowance. The re-sized "
              "driver states its own bound.", "",
              "## Search", "",
              "Each candidate starts from values set by hand and steps one value at a time: resistances by the "
              f"factors {', '.join(f'{factor:g}' for factor in SCALE)}, counts by one stripe, and the second stage's "
              "share by 0.9 and 1.1. A step is kept where it raises the least share after the reserve, or keeps it "
              "and raises the next. A search stops after three passes or a pass with no step kept. A step whose "
              "bench fails (an operating point that does not converge) is refused.", "",
              f"The reserve holds still during a search, but the sigma moves with the values, so the search runs "
              f"up to {ROUNDS} times. Before each search and after the last, the samples are drawn again at the "
              "values reached, and those values are judged on that draw, so up to "
              f"{ROUNDS + 1} sets of values are judged. The study keeps the set that ranks highest on its own "
              "draw. The searches stop early where a search keeps its starting values.", "",
              "| Candidate | Sets judged on a draw | Set kept | Sets of values tried | Steps refused |",
              "| --- | --- | --- | --- | --- |"]
    for name, outcome in outcomes.items():
        lines.append(f"| {name} | {outcome.rounds} | {outcome.kept_round} | {outcome.evaluations} "
                     f"| {len(outcome.failed)} |")
    lines += ["", f"The study made {runs} bench runs in all."]
    return "\n".join(lines) + "\n"


def save(outcomes, chosen, path):
    """Each candidate's values, margins and figures as JSON, for the re-sizing to start from."""
    found = {"chosen": chosen, "candidates": {}}
    for name, outcome in outcomes.items():
        found["candidates"][name] = {"levers": dataclasses.asdict(outcome.levers), "sigma": outcome.sigma,
                                     "margins": outcome.margins, "plain": outcome.plain,
                                     "allowed": outcome.allowed, "points": outcome.points,
                                     "failed_samples": outcome.failed_samples, "least": outcome.least()}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(found, indent=1, default=list) + "\n")


def run(folder=Path("build/driver_levers"), output=GUIDE, workers=7, samples=SAMPLES, names=None):
    """Every candidate, the comparison and the guide."""
    corners_found = corners()
    _, rows = sizing.read_limits()
    study = Study(folder, corners_found, rows, workers, samples)
    started = time.monotonic()
    outcomes = {name: study_candidate(study, name) for name in (names or CIRCUITS)}
    chosen = best(outcomes)
    bound_ph = tomllib.loads(sizing.DESIGN.read_text())["inductance"]["bound_ph"]
    text = guide(outcomes, chosen, RUNS.runs, samples, bound_ph)
    save(outcomes, chosen, Path(folder) / "outcomes.json")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    print(f"driver_levers: kept {chosen}; {RUNS.runs} bench runs in {time.monotonic() - started:.0f} s; "
          f"wrote {output}", flush=True)
    return outcomes, chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the driver's levers for its margins")
    parser.add_argument("--folder", default="build/driver_levers")
    parser.add_argument("--output", default=str(GUIDE))
    parser.add_argument("--workers", type=int, default=7)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--candidates", nargs="*", choices=list(CIRCUITS))
    args = parser.parse_args(argv)
    run(Path(args.folder), Path(args.output), args.workers, args.samples, args.candidates)
    return 0


if __name__ == "__main__":
    sys.exit(main())
