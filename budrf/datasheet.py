"""Filter datasheet"""

import argparse
import csv
import dataclasses
import json
import os
import pathlib
import re
import subprocess
import sys
import tomllib

CELL = "filter"

# Name the corners to plot, and each port's meaning
PORT_MEANINGS = {
    "IN": "input from the doubler, 50 ohm, through C2 to A",
    "OUT": "output to the LO driver, 50 ohm, through C2 to B",
    "GND": "ground of the MIMs, shield and substrate ties; a pin at each end",
}
CAPACITORS = {
    "C2_in": "C2, IN to A",
    "C3_a": "C3, A to GND",
    "Cs": "Cs, S to GND",
    "C3_b": "C3, B to GND",
    "C2_out": "C2, B to OUT",
}

STANDIN_RUN = "`make standin` (`signoff sim signoff/filter.toml sparam` on `build/extract/filter.spice`)"
LAYOUT_RUN = "`make figures` from `build/gds/filter.gds`"


class DatasheetError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    """A row of the specification with its limits."""

    name: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool

    def margin(self, value):
        """How far a value lies inside the row's limits, negative outside."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}"
        if self.low is not None:
            return f"at least {self.low:g} {self.unit}"
        return f"at most {self.high:g} {self.unit}"


@dataclasses.dataclass(frozen=True)
class Figure:
    """One row's figures: typical, the worst corner and the spread of the mismatch samples."""

    row: Row
    typical: float
    worst: float
    worst_at: str
    samples: tuple | None
    count: int = 0

    @property
    def margin(self):
        values = [self.worst] + (list(self.samples) if self.samples else [])
        return min(self.row.margin(value) for value in values)


def read_limits(path):
    """The rows of the limits file that the sparam bench measures, by name, and the area's row."""
    try:
        limits = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the limits: {error}") from error
    rows, area = {}, None
    for spec in limits.get("spec", []):
        row = Row(spec["name"], spec["about"], spec["unit"], spec.get("min"), spec.get("max"), bool(spec.get("stretch")))
        if spec.get("figure") == f"{CELL}.area_um2":
            area = row
        elif spec.get("figure", "").startswith("sparam.") and not spec.get("samples"):
            rows[spec["name"]] = row
    if not rows or area is None:
        raise DatasheetError(f"{path}: no row of the sparam bench, or no area row")
    return rows, area


def read_values(path):
    """The stand-in's values by row, as (where, value) pairs in the file's order."""
    path = pathlib.Path(path)
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise DatasheetError(f"{path}: the header is {reader.fieldnames}, not the stand-in's")
            values = {}
            for line, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}:{line}: cannot read the value {record['value']!r}") from None
                values.setdefault(record["row"], []).append((record["where"], value))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the stand-in's values: {error}") from error
    return values


def figures(rows, values):
    """Each row's typical, worst-corner and mismatch figures; a row without its values stops."""
    found = []
    for name, row in rows.items():
        corners = values.get(name)
        if not corners:
            raise DatasheetError(f"the stand-in has no values of row {name}")
        typical = [value for where, value in corners if where == "typical"]
        if len(typical) != 1:
            raise DatasheetError(f"the stand-in has {len(typical)} typical values of row {name}, not one")
        worst_at, worst = min(corners, key=lambda item: row.margin(item[1]))
        samples = values.get(f"mismatch_{name}")
        spread = (min(value for _, value in samples), max(value for _, value in samples)) if samples else None
        if not row.stretch and spread is None:
            raise DatasheetError(f"the stand-in has no mismatch samples of row {name}")
        found.append(Figure(row, typical[0], worst, worst_at, spread, len(samples or ())))
    return found


def read_report(path):
    """DRC, LVS, LEF and area from signoff's report.json; a missing section stops."""
    try:
        report = json.loads(pathlib.Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read signoff's report: {error}") from error
    checks = report.get("checks")
    if not isinstance(checks, dict):
        raise DatasheetError(f"{path}: no checks section")
    found = {"version": report.get("version"), "verdict": report.get("verdict")}
    for name in ("drc", "lvs", "lef"):
        check = checks.get(name)
        if not isinstance(check, dict) or "status" not in check or not check.get("items"):
            raise DatasheetError(f"{path}: no {name} section with items")
        found[name] = (check["status"], "; ".join(item["text"] for item in check["items"]))
    area = report.get("figures", {}).get(f"{CELL}.area_um2")
    if not isinstance(area, (int, float)):
        raise DatasheetError(f"{path}: no figure {CELL}.area_um2")
    found["area"] = float(area)
    if not found["version"] or not found["verdict"]:
        raise DatasheetError(f"{path}: no version or verdict")
    return found


def read_ports(configuration, lef):
    """The cell's ports in the configuration's order, each with its layer and direction from the LEF."""
    try:
        config = tomllib.loads(pathlib.Path(configuration).read_text())
        text = pathlib.Path(lef).read_text()
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the ports: {error}") from error
    cells = [cell for cell in config.get("cell", []) if cell.get("name") == CELL]
    if len(cells) != 1 or "ports" not in cells[0]:
        raise DatasheetError(f"{configuration}: no ports of {CELL}")
    ports = []
    for name in cells[0]["ports"].split():
        block = re.search(rf"^\s*PIN {name}\n(.*?)^\s*END {name}\n", text, re.S | re.M)
        if not block:
            raise DatasheetError(f"{lef}: no PIN {name}")
        direction = re.search(r"DIRECTION (\w+) ;", block.group(1))
        layers = sorted(set(re.findall(r"LAYER (\w+) ;", block.group(1))))
        if not direction or not layers:
            raise DatasheetError(f"{lef}: PIN {name} has no direction or layer")
        ports.append((name, ", ".join(layers), direction.group(1).lower(), PORT_MEANINGS.get(name, "")))
    return ports


def read_design(path):
    try:
        design = tomllib.loads(pathlib.Path(path).read_text())
        capacitors = [(CAPACITORS[name], name, entry["w_um"], entry["capacitance_ff"])
                      for name, entry in design["capacitors"].items()]
        strip, midpoint = design["strip"], design["midpoint"]
        return capacitors, strip, midpoint
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise DatasheetError(f"{path}: cannot read the element values: {error}") from error


def checkout():
    """The commit of the checkout, with a note where the work tree differs from it."""
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty=, with uncommitted changes", "--abbrev=7"],
                                capture_output=True, text=True, check=True, timeout=30)
    except (OSError, subprocess.SubprocessError) as error:
        raise DatasheetError(f"cannot name the checkout: {error}") from error
    return result.stdout.strip()


# Plots
def plot(networks, folder, run):
    """|S21| and |S11| of every corner, each a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = []
    for name, index, title in (("s21", (1, 0), "|S21|"), ("s11", (0, 0), "|S11|")):
        figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
        for corner, network in networks.items():
            axes.plot(network.f / 1e9, network.s_db[:, index[0], index[1]], label=corner, linewidth=1)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(f"{title} (dB)")
        axes.set_xlim(1, 70)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
        axes.set_title(f"{title} of the extracted filter ({run})", fontsize=8)
        path = pathlib.Path(folder) / f"{CELL}_{name}.png"
        figure.savefig(path, metadata={"Software": None})
        plt.close(figure)
        written.append(path)
    return written


def read_networks(folder):
    """The Touchstone files of the filter by corner, each refused unless it reads whole."""
    from . import touchstone

    paths = sorted(pathlib.Path(folder).glob(f"{CELL}_*.s2p"))
    if not any(path.stem == f"{CELL}_typical" for path in paths):
        raise DatasheetError(f"{folder}: no {CELL}_typical.s2p")
    networks = {}
    for path in paths:
        try:
            networks[path.stem.removeprefix(f"{CELL}_")] = touchstone.read(path)
        except (OSError, ValueError) as error:
            raise DatasheetError(f"{path}: {error}") from error
    return networks


# Text
def escaped(text):
    """Text for a table cell, its bars escaped."""
    return text.replace("|", "\\|")


def number(value, unit):
    if unit == "GHz":
        return f"{value:.2f} {unit}"
    if unit == "um2":
        return f"{value:,.0f} {unit}"
    return f"{value:.3f} {unit}"


def write(out, ports, design, found, area, report, networks, layout, commit):
    capacitors, strip, midpoint = design
    out = pathlib.Path(out)
    relative_layout = os.path.relpath(layout, out)
    plots = plot(networks, out, f"make touchstone, {commit}")
    least = min((figure for figure in found if not figure.row.stretch), key=lambda figure: figure.margin)
    count = max(figure.count for figure in found)

    lines = [
        "# Two-zero filter datasheet",
        "",
        f"Generated by `make datasheet` (`python -m budrf.datasheet`) on checkout {commit}, from the runs named "
        "under each table. Do not edit it by hand.",
        "",
        "The `filter` cell is a two-zero bandpass filter for the 28 GHz LO path on IHP SG13G2. It passes the "
        "doubler's 28 GHz output and rejects the 14 GHz fundamental and the 56 GHz fourth harmonic. A folded "
        "strip-line on TopMetal2 over a patterned Metal1 shield is fed at each end through C2 in series and C3 "
        "to ground, and Cs hangs from the strip's midpoint. `doc/filter.md` is its user guide.",
        "",
        "## Ports",
        "",
        "From `signoff/filter.toml` and `lef/filter.lef`.",
        "",
        "| Port | Layer | Direction | Meaning |",
        "| --- | --- | --- | --- |",
    ]
    lines += [f"| {name} | {layer} | {direction} | {meaning} |" for name, layer, direction, meaning in ports]
    lines += [
        "",
        "## Element values",
        "",
        "From `designs/filter.toml` (`make size`, then `make resize`).",
        "",
        "| Element | Instance | Drawn as | Value at typical |",
        "| --- | --- | --- | --- |",
    ]
    lines += [f"| {about} | X{name.upper()} | `cap_cmim`, {side:g} um square | {value:.2f} fF |"
              for about, name, side, value in capacitors]
    sizes = strip["sizes"]
    lines += [
        f"| strip-line, A to M to B | XL1 | `inductor3`, w = {sizes['w']:g} um, s = {sizes['s']:g} um, "
        f"d = {sizes['d']:g} um ({strip['case']}) | {strip['notch_ghz']:.2f} GHz bare notch |",
        f"| midpoint branch, S to M | XL2 | `inductor2`, line {midpoint['length_um']:g} um by "
        f"{midpoint['width_um']:g} um | {midpoint['ls_ph']:.2f} pH |",
        "",
        "## Specification",
        "",
        f"From {STANDIN_RUN}, at typical, at every corner of `signoff/filter.toml` and in {count} fixed-seed samples "
        "of cap_cmim mismatch at typical. The worst corner is the one with the least margin to the row's limits.",
        "",
        f"| Row | Limit | Typical | Worst corner | {count} mismatch samples | Status |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for figure in found:
        row = figure.row
        spread = (f"{number(figure.samples[0], row.unit)} to {number(figure.samples[1], row.unit)}"
                  if figure.samples else "")
        status = "met" if figure.margin >= 0 else "missed"
        if row.stretch:
            status += " (stretch)"
        lines.append(f"| {escaped(row.about)} (`{row.name}`) | {row.limit} | {number(figure.typical, row.unit)} | "
                     f"{number(figure.worst, row.unit)} ({figure.worst_at}) | {spread} | {status} |")
    lines += [
        f"| {escaped(area.about)} (`{area.name}`) | {area.limit} | {number(report['area'], 'um2')} | | | "
        f"{'met' if area.margin(report['area']) >= 0 else 'missed'} |",
        "",
        f"The least margin of a binding row is {least.margin:.3f} {least.row.unit}, on `{least.row.name}`, over "
        "the corners and the samples.",
        "",
        "## Sign-off",
        "",
        f"From `signoff run signoff/filter.toml` (signoff {report['version']}, verdict {report['verdict']}). Only "
        "SIGNOFF PASS is signed off, and every open item stands in `signoff/pending` with its reason.",
        "",
        "| Check | Status | Result |",
        "| --- | --- | --- |",
    ]
    lines += [f"| {name.upper()} | {report[name][0]} | {escaped(report[name][1])} |" for name in ("drc", "lvs", "lef")]
    lines += [f"| area | | {number(report['area'], 'um2')} |", ""]
    lines += [
        "## S-parameters",
        "",
        f"From `make touchstone` (the files `views/{CELL}_CORNER.s2p`, each of which names its netlist, corner and "
        f"command), at {', '.join(networks)}.",
        "",
    ]
    lines += [f"![{plot_path.stem}]({plot_path.name})" for plot_path in plots]
    lines += [
        "",
        "## Layout",
        "",
        f"From {LAYOUT_RUN}.",
        "",
        f"![The filter]({relative_layout})",
        "",
    ]
    path = out / f"{CELL}.md"
    path.write_text("\n".join(lines))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m budrf.datasheet", description=__doc__)
    parser.add_argument("--standin", default="build/standin/filter/spec/values.csv", help="the stand-in's values")
    parser.add_argument("--report", default="build/signoff/filter/report.json", help="signoff's report")
    parser.add_argument("--views", default="views", help="the folder of the Touchstone files")
    parser.add_argument("--limits", default="signoff/filter.limits.toml")
    parser.add_argument("--configuration", default="signoff/filter.toml")
    parser.add_argument("--lef", default="lef/filter.lef")
    parser.add_argument("--design", default="designs/filter.toml")
    parser.add_argument("--layout", default="doc/figures/filter.png", help="the picture of the layout")
    parser.add_argument("--out", default="doc/datasheet", help="the folder to write into")
    arguments = parser.parse_args(argv)

    try:
        if not pathlib.Path(arguments.layout).is_file():
            raise DatasheetError(f"{arguments.layout}: no picture of the layout")
        rows, area = read_limits(arguments.limits)
        found = figures(rows, read_values(arguments.standin))
        report = read_report(arguments.report)
        ports = read_ports(arguments.configuration, arguments.lef)
        design = read_design(arguments.design)
        networks = read_networks(arguments.views)
        commit = checkout()
        pathlib.Path(arguments.out).mkdir(parents=True, exist_ok=True)
        path = write(arguments.out, ports, design, found, area, report, networks, arguments.layout, commit)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
