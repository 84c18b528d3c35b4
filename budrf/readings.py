"""Readings of the folded strip-line against the measured resonator"""

import argparse
import concurrent.futures
import dataclasses
import re
import sys
from pathlib import Path

from . import extract, ngspice
from .build import save_cell
from .cells import folded_line_cell
from .primitives import new_layout
from .primitives.folded_line import READINGS, TABLE_I, TABLE_II, TABLE_III, FoldedLine

# Sweep of the resonator with MID open, and the ladders' fitted band
LOW = 10e9
HIGH = 150e9
STEP = 50e6
FITTED = 70e9
DEPTH = 3.0

# Table I with Lc swept as in Section II.C, La and Lb moved by Table I's steps (Lc - 10 and Lc - 6)
SWEEP = (172, 222, 272)


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    dimensions: object
    paper: str


def cases():
    """The tables and the Lc sweep, each with the figure that the paper gives for it."""
    found = [
        Case("Table I", TABLE_I, "notch at 46 GHz, 28 dB deep, measured; 47 GHz and 25 dB simulated (Section V)"),
        Case("Table II", TABLE_II, "the first filter's zero at 58 GHz, set by the resonator alone (Sections III and V)"),
        Case("Table III", TABLE_III, "none for the strip alone"),
    ]
    paper = {172: "72 GHz (Section II.C, Fig. 5(a))", 222: "between 72 and 46 GHz (Fig. 5(a))",
             272: "46 GHz (Section II.C, Fig. 5(a))"}
    for lc in SWEEP:
        dimensions = dataclasses.replace(TABLE_I, La=lc - 10, Lb=lc - 6, Lc=lc)
        found.append(Case(f"Table I, Lc = {lc} um", dimensions, paper[lc]))
    return found


# Sweep tables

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


def local_minima(points, low=LOW, high=HIGH, least=DEPTH):
    """The dips of |S21| from low to high that are at least `least` dB deep, as (GHz, dB deep), edges left out."""
    found = []
    for (_, before), (frequency, value), (_, after) in zip(points, points[1:], points[2:]):
        if low < frequency < high and value < before and value <= after and -value >= least:
            found.append((frequency / 1e9, -value))
    return found


def value_at(points, frequency):
    """|S21| in dB at a frequency, linear between the two points beside it."""
    for (f1, v1), (f2, v2) in zip(points, points[1:]):
        if f1 <= frequency <= f2:
            return v1 + (v2 - v1) * (frequency - f1) / (f2 - f1)
    raise ValueError(f"the sweep from {points[0][0] / 1e9:g} to {points[-1][0] / 1e9:g} GHz misses {frequency / 1e9:g} GHz")


# One case

def sweep_deck(folder, title="Folded strip-line swept from 1 to 150 GHz, MID open",
               includes=("inductors.spice", "folded_line.spice"), instance="xdut P1 P2 MID 0 folded_line", params=()):
    """A two-port fed end to end between two 50 ohm ports and swept to 150 GHz; by default the resonator, MID open."""
    count = int(round((HIGH - 1e9) / STEP)) + 1
    lines = [title]
    lines += [f".include {folder / name}" for name in includes]
    lines += [".param cap_cpara=1", *params]
    lines += [instance,
              "v1 P1 0 dc 0 ac 1 portnum 1 z0 50",
              "v2 P2 0 dc 0 ac 0 portnum 2 z0 50",
              ".control",
              f"sp lin {count} 1G {HIGH / 1e9:g}G",
              "let s21_db = db(S_2_1)",
              "wrdata sweep.txt s21_db",
              ".endc",
              ".end",
              ""]
    deck = folder / "sweep.sp"
    deck.write_text("\n".join(lines))
    return deck


def run_sweep(folder, deck=None):
    """Run a sweep deck (by default the resonator's) in its folder on one thread and return its (Hz, dB) points."""
    folder = Path(folder).resolve()
    deck = Path(deck) if deck else sweep_deck(folder)
    ngspice.run(folder, deck.name, outputs=("sweep.txt",))
    table = folder / "sweep.txt"
    return read_sweep(table.read_text())


def extract_case(reading, dimensions, folder, sections=extract.SECTIONS, ground="across"):
    """Draw the test cell of one reading and one set, extract it, and write its model and netlist."""
    line = READINGS[reading](dimensions)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    gds = save_cell(folded_line_cell(layout, line, pattern=extract.GROUNDS[ground]), folder / "folded_line.gds")
    text, extraction, values, sizes = extract.extract_folded_line(gds, folder / "extract", line, sections=sections,
                                                                  plane=extract.ground_plane(ground))
    (folder / "inductors.spice").write_text(extract.library_text(extraction, values, sizes))
    (folder / "folded_line.spice").write_text(text)
    return line, extraction, values


def study_case(reading, case, folder, ground="across"):
    """The dips and the two marked figures of one reading on one case, or the reason it can't be drawn."""
    try:
        READINGS[reading].check(case.dimensions)
    except ValueError as error:
        return {"reading": reading, "case": case.name, "refused": str(error)}
    extract_case(reading, case.dimensions, folder, ground=ground)
    points = run_sweep(folder)
    result = {"reading": reading, "case": case.name, "dips": local_minima(points),
              "s21_46g": value_at(points, 46.5e9), "s21_58g": value_at(points, 58e9)}
    shown = ", ".join(f"{f:.2f} GHz {d:.2f} dB" for f, d in result["dips"]) or "none"
    print(f"readings: {reading}, {case.name}, {ground} ground: dips {shown}; |S21| {result['s21_46g']:.2f} dB at 46.5 GHz, "
          f"{result['s21_58g']:.2f} dB at 58 GHz", flush=True)
    return result


def deepest(dips):
    """The deepest of a list of (GHz, dB deep) dips; none is an error."""
    if not dips:
        raise ValueError(f"no dip deeper than {DEPTH:g} dB")
    return max(dips, key=lambda dip: dip[1])


def table_i_notch(reading=None, folder=Path("build/readings/check")):
    """The deepest dip of one reading's Table I test cell from 10 to 150 GHz, as (GHz, dB deep)."""
    reading = reading or FoldedLine.reading
    extract_case(reading, TABLE_I, Path(folder))
    return deepest(local_minima(run_sweep(Path(folder))))


DIP = re.compile(r"^(\d+\.\d+) GHz, (\d+\.\d+) dB( \(past the fitted band\))?$")


def committed_dips(text, reading, case="Table I"):
    """The dips that a report gives for one reading on one case, as (GHz, dB deep); a missing or garbled row fails."""
    lines = text.splitlines()
    try:
        start = lines.index(f"## {case}")
    except ValueError:
        raise ValueError(f"the report has no section {case!r}") from None
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] != reading:
            continue
        if len(cells) != 4:
            raise ValueError(f"cannot read the row {line!r}")
        if cells[1] == f"none deeper than {DEPTH:g} dB":
            return []
        dips = []
        for word in cells[1].split("; "):
            match = DIP.match(word)
            if not match:
                raise ValueError(f"cannot read the dip {word!r} in the row {line!r}")
            dips.append((float(match[1]), float(match[2])))
        return dips
    raise ValueError(f"the report's section {case!r} has no row for the {reading} reading")


# Report

def dips_text(dips):
    if not dips:
        return f"none deeper than {DEPTH:g} dB"
    words = []
    for frequency, depth in dips:
        mark = " (past the fitted band)" if frequency > FITTED / 1e9 else ""
        words.append(f"{frequency:.2f} GHz, {depth:.2f} dB{mark}")
    return "; ".join(words)


def report(results, all_cases, readings=tuple(READINGS), ground="across"):
    """doc/readings.md from the results of every reading on every case, or a ground's page for some readings."""
    title = "# Readings against the measured resonator"
    command = "`make readings` (`budrf.readings`)"
    if ground != "across":
        title += f", {ground} ground"
        command = f"`python -m budrf.readings --ground {ground}`"
    lines = [title, "", f"This page was generated by {command}; do not edit it by hand.", "",
             "Each reading of Fig. 2 is drawn as the `folded_line` test cell on each case, extracted as `make extract` "
             "does, and swept from 1 to 150 GHz between two 50 ohm ports with MID open, in plain ngspice at "
             "typical. A dip is a local minimum of |S21| from 10 to 150 GHz at least "
             f"{DEPTH:g} dB deep. The ladders are fitted from 10 to {FITTED / 1e9:g} GHz, so a dip past "
             f"{FITTED / 1e9:g} GHz is an estimate and is marked. A refused case is one that the reading can't draw "
             "with the table as printed and every facing gap Wg.", ""]
    if ground != "across":
        lines += [f"The model takes in the image current of the {ground} ground (`budrf.extract.ground_plane`), and the "
                  f"test cell is drawn over the \"{extract.GROUNDS[ground]}\" shield.", ""]
    by_key = {(result["reading"], result["case"]): result for result in results}
    for case in all_cases:
        lines += [f"## {case.name}", "", f"The paper: {case.paper}.", "",
                  "| Reading | Dips from 10 to 150 GHz | \\|S21\\| at 46.5 GHz | \\|S21\\| at 58 GHz |",
                  "| --- | --- | --- | --- |"]
        for reading in readings:
            result = by_key[(reading, case.name)]
            if "refused" in result:
                lines.append(f"| {reading} | refused: {result['refused']} | | |")
            else:
                lines.append(f"| {reading} | {dips_text(result['dips'])} | {result['s21_46g']:.2f} dB | "
                             f"{result['s21_58g']:.2f} dB |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw, extract and sweep every reading on every case")
    parser.add_argument("--folder", default="build/readings")
    parser.add_argument("--report", default="doc/readings.md")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--reading", action="append", choices=sorted(READINGS), help="run only these readings")
    parser.add_argument("--ground", choices=sorted(extract.GROUNDS), default="across",
                        help="the ground under the strip; any but across writes its own page, doc/readings_GROUND.md")
    args = parser.parse_args(argv)
    readings = args.reading or list(READINGS)
    all_cases = cases()

    # Give every case its own folder and worker
    folder = Path(args.folder) if args.ground == "across" else Path(args.folder) / args.ground
    jobs = [(reading, case, folder / reading / case.name.replace(" ", "_").replace(",", "").replace("=", ""), args.ground)
            for reading in readings for case in all_cases]
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(study_case, *zip(*jobs)))
    if args.reading and args.ground == "across":
        print("readings: some readings left out, so the report is not written")
        return 0
    if args.ground != "across":
        args.report = str(Path(args.report).with_name(f"readings_{args.ground}.md"))
    Path(args.report).write_text(report(results, all_cases, readings, args.ground))
    print(f"readings: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
