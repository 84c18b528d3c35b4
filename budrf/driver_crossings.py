"""Driver crossings"""

import argparse
import concurrent.futures
import itertools
import sys
import tomllib
from pathlib import Path

from . import driver_sizing as sizing

SCHEMATIC = Path("netlists/driver.spice")

# Process pairings: the transistors' corner, then the rppd's and the MIM's together
PROCESSES = {"slow": ("wcs", "wcs"), "fast": ("bcs", "bcs"), "slow_hbt_fast_rc": ("wcs", "bcs"),
             "fast_hbt_slow_rc": ("bcs", "wcs")}
TEMPERATURES = {"cold": -40.0, "hot": 125.0}
SUPPLIES = {"low": 2.25, "high": 2.75}


def read_rows(path=sizing.LIMITS):
    """Every row of the locked file that is judged without samples, as {name: (bench, figure, min, max, stretch)}."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no {path}; run make lock")
    rows = {}
    for row in tomllib.loads(path.read_text()).get("spec", []):
        if row.get("samples"):
            continue
        bench, _, figure = row["figure"].partition(".")
        if not figure:
            raise ValueError(f"{path}: row {row['name']} names no bench figure: {row['figure']!r}")
        rows[row["name"]] = (bench, figure, row.get("min"), row.get("max"), bool(row.get("stretch")))
    if not rows:
        raise ValueError(f"{path} has no rows")
    return rows


def crossings(locked):
    """Every pairing of process, temperature and supply at the ends of the ranges that no locked corner holds."""
    held = {(corner.hbt, corner.res, corner.cap, corner.temp, corner.vdd) for corner in locked.values()}
    found = []
    for (process, (hbt, passives)), (heat, temp), (level, vdd) in itertools.product(
            PROCESSES.items(), TEMPERATURES.items(), SUPPLIES.items()):
        if (hbt, passives, passives, temp, vdd) not in held:
            found.append(sizing.Corner(f"{process}_{heat}_{level}", vdd, temp, hbt, passives, passives))
    return found


def keyed(rows):
    """The rows as the sizing judges them, each figure named BENCH.FIGURE."""
    return {name: (f"{bench}.{figure}", low, high) for name, (bench, figure, low, high, _) in rows.items()}


def judge(figures, rows):
    """Each row's margin inside its bound in the row's unit, negative outside; a figure not printed is an error."""
    return sizing.margins(figures, keyed(rows))


def worst(results, rows, stretch=False):
    """The least margin over every corner and row (binding rows, or stretch rows), with its row and corner."""
    names = [name for name, row in rows.items() if row[4] == stretch]
    return sizing.least(results, keyed(rows), names=names)


def run_corner(netlist, corner, folder):
    """Both benches at one corner, with their figures keyed as BENCH.FIGURE."""
    gain = sizing.run_gain(netlist, corner, Path(folder) / "gain")
    compression = sizing.run_compression(netlist, corner, Path(folder) / "compression")
    figures = {f"gain.{name}": value for name, value in gain.items()}
    figures |= {f"compression.{name}": value for name, value in compression.items()}
    print(f"driver_crossings: {corner.name} (hbt {corner.hbt}, res and cap {corner.res}, {corner.temp:g} C, "
          f"{corner.vdd:g} V): gain {gain['gain_db']:.3f} dB, 1 dB point {compression['op1db_dbm']:.3f} dBm, "
          f"VCE {compression['vce_peak_v']:.3f} V", flush=True)
    return figures


COLUMNS = (("gain.gain_db", "Gain (dB)", 3), ("gain.input_return_loss_db", "Return loss (dB)", 3),
           ("gain.mu_min", "mu", 3), ("gain.amplitude_balance_db", "Balance (dB)", 3),
           ("gain.phase_error_deg", "Phase (deg)", 3), ("gain.supply_current_ma", "Current (mA)", 3),
           ("compression.op1db_dbm", "OP1dB (dBm)", 2), ("compression.vce_peak_v", "VCE (V)", 3))


def table(results, corners, rows):
    """A Markdown table of every corner's figures, with the binding rows that each misses."""
    lines = ["| Corner | hbt | res, cap | Temp (C) | VCC (V) | " + " | ".join(title for _, title, _ in COLUMNS)
             + " | Binding rows missed |",
             "|" + " --- |" * (len(COLUMNS) + 6)]
    for corner in corners:
        figures = results[corner.name]
        missed = [row for row, margin in judge(figures, rows).items() if margin < 0 and not rows[row][4]]
        cells = [f"{figures[key]:.{digits}f}" for key, _, digits in COLUMNS]
        lines.append(f"| {corner.name} | {corner.hbt} | {corner.res} | {corner.temp:g} | {corner.vdd:g} | "
                     + " | ".join(cells) + f" | {', '.join(missed) or 'none'} |")
    return "\n".join(lines) + "\n"


def study(folder=Path("build/driver_crossings"), schematic=SCHEMATIC, limits=sizing.LIMITS, workers=2):
    """Both benches on the schematic at the locked corners and at every crossing."""
    locked, _ = sizing.read_limits(limits)
    rows = read_rows(limits)
    corners = list(locked.values()) + crossings(locked)
    netlist = Path(schematic).read_text()
    print(f"driver_crossings: {len(corners)} corners, {len(corners) * 2} bench runs on {schematic}", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(lambda corner: run_corner(netlist, corner, Path(folder)), corners))
    results = {corner.name: figures for corner, figures in zip(corners, found)}
    text = table(results, corners, rows)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "table.md").write_text(text)
    print(text)
    margin, row, corner = worst(results, rows)
    print(f"driver_crossings: least binding margin {margin:.3f} ({row} at {corner})", flush=True)
    stretch = worst(results, rows, stretch=True)
    print(f"driver_crossings: least stretch margin {stretch[0]:.3f} ({stretch[1]} at {stretch[2]})", flush=True)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the driver's benches at the corner crossings")
    parser.add_argument("--folder", default="build/driver_crossings")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    study(Path(args.folder), workers=args.workers)
    return 0


if __name__ == "__main__":
    sys.exit(main())
