"""Touchstone models of the filter"""

import argparse
import dataclasses
import hashlib
import math
import re
import shlex
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf

from . import ngspice, sparams
from .standin import worst_places

MODELS = ngspice.MODELS
CELL = "filter"
BENCH = "sparam"
CONFIG = Path("signoff/filter.toml")

# 1 to 70 GHz in 100 MHz steps
GRID = np.arange(10, 701) * 1e8
OPTION_LINE = "# HZ S RI R 50"
HEADER_KEYS = ("netlist", "corner", "command")

# Peak and return loss against the stand-in, whose 10 MHz grid from 20 to 40 GHz holds every point of the file's.
# Around a single-topped passband the file's highest |S21| is one of its two points beside the stand-in's peak,
# so it lies within one 100 MHz step of it. The coarser grid can only miss the top of an |S11| or |S22| hump in
# the band, so the file may read a better return loss than the stand-in, and a worse one only by the stand-in's
# rounding to five digits. The humps found in the band bend by under 1 dB/GHz^2, and 0.01 dB above the stand-in
# covers one that bends by 8 dB/GHz^2 with its top halfway between two of the file's points.
PEAK_TOLERANCE_GHZ = 0.1
RETURN_LOSS_BELOW_DB = 0.001
RETURN_LOSS_ABOVE_DB = 0.01

# The kit's sections that a process names
MOS_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
DIODE_PROCESSES = ("tt", "ss", "ff")
SPLIT_CORNERS = ("typ", "bcs", "wcs")


def number(value):
    return f"{value:.12g}"


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"
    res: str = "typ"
    hbt: str = "typ"
    params: tuple = ()

    def __post_init__(self):
        if self.process not in MOS_PROCESSES:
            raise ValueError(f"corner {self.name}: process {self.process!r} is none of {', '.join(MOS_PROCESSES)}")
        if self.process not in DIODE_PROCESSES:
            raise ValueError(f"corner {self.name}: the kit's cornerDIO has no section for process {self.process}")
        for key in ("cap", "res", "hbt"):
            if getattr(self, key) not in SPLIT_CORNERS:
                raise ValueError(f"corner {self.name}: {key} {getattr(self, key)!r} is none of {', '.join(SPLIT_CORNERS)}")
        for key in ("vdd", "temp"):
            value = getattr(self, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"corner {self.name}: {key} is {value!r}, not a number")
        for name, value in self.params:
            if not re.fullmatch(r"[A-Za-z_]\w*", name):
                raise ValueError(f"corner {self.name}: cannot use {name!r} as a parameter name")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"corner {self.name}: parameter {name} is {value!r}, not a number")

    def describe(self):
        words = [f"process {self.process}", f"vdd {self.vdd:g} V", f"temp {self.temp:g} C", f"cap {self.cap}",
                 f"res {self.res}", f"hbt {self.hbt}"]
        words += [f"{name}={number(value)}" for name, value in self.params]
        return f"{self.name} ({', '.join(words)})"


# Sign-off configuration

def load_config(path, root="."):
    """The corners, the [spice] includes and options of a sign-off configuration and the file it includes.

    The included file and the [spice] includes are named from the project's root, as sign-off names them.
    """
    path, root = Path(path), Path(root)
    config = tomllib.loads(path.read_text())
    entries = list(config.get("corner", []))
    spice = dict(config.get("spice", {}))
    included = config.get("include")
    if included is not None:
        if not isinstance(included, str):
            raise ValueError(f"{path}: include is {included!r}, not one file")
        other = tomllib.loads((root / included).read_text())
        entries += other.get("corner", [])
        if "spice" in other:
            raise ValueError(f"{included}: a [spice] table in an included file is not read here")
    unknown = sorted(set(spice) - {"include", "options"})
    if unknown:
        raise ValueError(f"{path}: [spice] {', '.join(unknown)} is not carried into the deck here")

    # Read each corner
    corners = {}
    for entry in entries:
        entry = dict(entry)
        name = entry.pop("name", None)
        if not isinstance(name, str) or not name:
            raise ValueError(f"{path}: a corner has no name")
        if name in corners:
            raise ValueError(f"{path}: corner {name} is given twice")
        params = entry.pop("params", {})
        if not isinstance(params, dict):
            raise ValueError(f"{path}: corner {name}'s params are not a table")
        fields = {field.name for field in dataclasses.fields(Corner)} - {"name", "params"}
        extra = sorted(set(entry) - fields)
        if extra:
            raise ValueError(f"{path}: corner {name} sets {', '.join(extra)}, which the deck does not carry")
        missing = sorted({"process", "vdd", "temp"} - set(entry))
        if missing:
            raise ValueError(f"{path}: corner {name} has no {', '.join(missing)}")
        corners[name] = Corner(name=name, params=tuple(sorted(params.items())), **entry)
    if not corners:
        raise ValueError(f"{path}: no corners")
    includes = spice.get("include", [])
    if not isinstance(includes, list) or not all(isinstance(item, str) for item in includes):
        raise ValueError(f"{path}: [spice] include is not a list of files")
    options = spice.get("options", "")
    if not isinstance(options, str):
        raise ValueError(f"{path}: [spice] options is not a string")
    return corners, [root / item for item in includes], options


# Stand-in output

FIGURES = re.compile(rf"{BENCH} (\w+): (.+)")
MISMATCH = re.compile(rf"{BENCH} \w+ mismatch: ")


def standin_corners(text):
    """Typical, then the worst corner of each row of the stand-in's output that is not a mismatch row."""
    found = ["typical"]
    for place in worst_places(text).values():
        if " sample " not in place and place not in found:
            found.append(place)
    return found


def standin_figures(text):
    """Each corner's figures in the stand-in's output, from its lines `sparam CORNER: name=value, ...`."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(f"{BENCH} ") or MISMATCH.match(line):
            continue
        match = FIGURES.fullmatch(line)
        if not match:
            raise ValueError(f"cannot read the stand-in's line {line!r}")
        corner, items = match.groups()
        if corner in found:
            raise ValueError(f"the stand-in gives corner {corner} twice")
        values = {}
        for item in items.split(", "):
            name, _, value = item.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                raise ValueError(f"cannot read {item!r} at corner {corner} of the stand-in") from None
            if not math.isfinite(values[name]):
                raise ValueError(f"{item!r} at corner {corner} of the stand-in is not a finite number")
        found[corner] = values
    return found


# Comparison with the stand-in

def check_standin(standin, corner):
    if corner not in standin:
        raise ValueError(f"the stand-in has no {BENCH} line at corner {corner}")
    missing = [name for name in ("peak_ghz", "return_loss_db") if name not in standin[corner]]
    if missing:
        raise ValueError(f"the stand-in gives no {', '.join(missing)} at corner {corner}")


def disagreement(figures, standin, corner):
    """A one-line account of how the file's peak and return loss miss the stand-in's at a corner, or None."""
    check_standin(standin, corner)
    peak, return_loss = standin[corner]["peak_ghz"], standin[corner]["return_loss_db"]
    if abs(figures.peak_ghz - peak) > PEAK_TOLERANCE_GHZ:
        return (f"{corner}: peak at {figures.peak_ghz:.3f} GHz against the stand-in's {peak:g} GHz, "
                f"more than {PEAK_TOLERANCE_GHZ:g} GHz apart")
    if figures.return_loss_db < return_loss - RETURN_LOSS_BELOW_DB:
        return (f"{corner}: return loss {figures.return_loss_db:.4f} dB, below the stand-in's {return_loss:g} dB "
                f"by more than {RETURN_LOSS_BELOW_DB:g} dB")
    if figures.return_loss_db > return_loss + RETURN_LOSS_ABOVE_DB:
        return (f"{corner}: return loss {figures.return_loss_db:.4f} dB, above the stand-in's {return_loss:g} dB "
                f"by more than {RETURN_LOSS_ABOVE_DB:g} dB")
    return None


# Deck

def corner_lines(corner):
    """The deck lines that set a corner as sign-off sets it: the kit's corner libraries, temperature and parameters."""
    lines = [
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {MODELS / 'cornerMOShv.lib'} mos_{corner.process}",
        f".lib {MODELS / 'cornerRES.lib'} res_{corner.res}",
        f".lib {MODELS / 'cornerCAP.lib'} cap_{corner.cap}",
        f".lib {MODELS / 'cornerHBT.lib'} hbt_{corner.hbt}",
        f".lib {MODELS / 'cornerDIO.lib'} dio_{corner.process}",
        f".include {MODELS / 'sg13g2_bondpad.lib'}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    return lines + [f".param {name}={number(value)}" for name, value in corner.params]


def deck(netlist, corner, includes=(), options=""):
    """An ngspice deck of the filter between two 50 ohm ports, swept by .sp over the grid."""
    lines = [f"Filter {Path(netlist).name} at {corner.name}, S-parameters from 1 to 70 GHz"]
    lines += [f".option {options}"] if options else []
    lines += corner_lines(corner)

    # Include the models, then set the corner's parameters again, since a model file's own .param would override them
    lines += [f'.include "{Path(path).resolve()}"' for path in includes]
    lines += [f".param {name}={number(value)}" for name, value in corner.params]
    lines += [f'.include "{Path(netlist).resolve()}"']

    # Sweep the ports
    lines += [
        f"xdut IN OUT 0 {CELL}",
        f"v1 IN 0 dc 0 ac 1 portnum 1 z0 {sparams.Z0:g}",
        f"v2 OUT 0 dc 0 ac 0 portnum 2 z0 {sparams.Z0:g}",
        ".control",
        "set wr_singlescale",
        "set numdgt=15",
        f"sp lin {len(GRID)} {GRID[0]:.12g} {GRID[-1]:.12g}",
        f"wrdata {sparams.TABLE} {' '.join(sparams.VECTORS)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(netlist, corner, folder, includes=(), options=""):
    """The filter's network at a corner, from ngspice's .sp analysis on the grid."""
    return sparams.run_deck(deck(netlist, corner, includes, options), GRID, folder)


# Touchstone file

def touchstone_text(network, netlist, corner, command):
    """A Touchstone 1.0 file of a two-port on the grid, real and imaginary parts, with its origin in the header."""
    s = sparams.two_port(network)
    if not np.allclose(network.f, GRID, rtol=1e-7, atol=0):
        raise ValueError("the network is not on the 1 to 70 GHz grid in 100 MHz steps")
    digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    lines = [
        "! Filter two-port written by budrf.touchstone from an ngspice .sp run; do not edit",
        f"! netlist: {netlist} (sha256 {digest})",
        f"! corner: {corner.describe()}",
        f"! command: {command}",
        "! ports: 1 IN, 2 OUT, 50 ohm; 691 points from 1 to 70 GHz in 100 MHz steps",
        "! columns: f, S11, S21, S12, S22 as real and imaginary parts",
        OPTION_LINE,
    ]

    # Write each point in a fixed format
    for frequency, matrix in zip(GRID, s):
        values = (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1])
        numbers = " ".join(f"{part: .9e}" for value in values for part in (value.real, value.imag))
        lines.append(f"{frequency:.0f} {numbers}")
    return "\n".join(lines) + "\n"


def header(lines):
    """The named lines of a Touchstone header, `! key: value`."""
    found = {}
    for line in lines:
        match = re.fullmatch(r"!\s*(\w+):\s*(\S.*)", line.strip())
        if match and match.group(1) in HEADER_KEYS:
            if match.group(1) in found:
                raise ValueError(f"the header names its {match.group(1)} twice")
            found[match.group(1)] = match.group(2)
    return found


def read(path):
    """The network in a Touchstone file that touchstone_text() wrote, refusing a truncated or garbled one."""
    path = Path(path)
    lines = path.read_text().splitlines()
    options = [index for index, line in enumerate(lines) if line.startswith("#")]
    if len(options) != 1:
        raise ValueError(f"{path} holds {len(options)} option lines, not one")
    start = options[0]
    if lines[start] != OPTION_LINE:
        raise ValueError(f"{path}: the option line is {lines[start]!r}, not {OPTION_LINE!r}")

    # Check the header
    above = lines[:start]
    strays = [line for line in above if not line.startswith("!")]
    if strays:
        raise ValueError(f"{path}: the header holds a line that is no comment: {strays[0]!r}")
    named = header(above)
    missing = [key for key in HEADER_KEYS if key not in named]
    if missing:
        raise ValueError(f"{path}: the header names no {', '.join(missing)}")

    # Read the data lines
    rows = []
    for number, line in enumerate(lines[start + 1:], start + 2):
        words = line.split()
        if len(words) != 9:
            raise ValueError(f"{path}, line {number}: {len(words)} fields, not 9 numbers")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}, line {number}: not 9 numbers: {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}, line {number}: a number is not finite")
        rows.append(row)
    table = np.array(rows).reshape(-1, 9)
    if len(table) != len(GRID) or not np.array_equal(table[:, 0], GRID):
        raise ValueError(f"{path}: {len(table)} points that are not the 691 of 1 to 70 GHz in 100 MHz steps")

    # Read it with scikit-rf, and hold its reading to the table
    network = skrf.Network(str(path))
    values = table[:, 1::2] + 1j * table[:, 2::2]
    expected = values.reshape(-1, 2, 2).transpose(0, 2, 1)
    if (network.s.shape != expected.shape or not np.array_equal(network.f, GRID)
            or not np.allclose(network.s, expected, rtol=1e-12, atol=0) or not np.all(network.z0 == sparams.Z0)):
        raise ValueError(f"{path}: scikit-rf reads another network than the file's table")
    return network


def file_name(corner):
    return f"{CELL}_{corner}.s2p"


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m budrf.touchstone", description=__doc__)
    parser.add_argument("netlist", help="the filter's extracted netlist, subcircuit filter with ports IN OUT GND")
    parser.add_argument("folder", help="where the .s2p files go")
    parser.add_argument("--standin", required=True, help="the stand-in's output, whose rows name the worst corners")
    parser.add_argument("--config", default=str(CONFIG), help="the sign-off configuration that gives the corners")
    parser.add_argument("--work", help="the folder of the ngspice runs (default: FOLDER/runs)")
    arguments = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "budrf.touchstone", *(sys.argv[1:] if argv is None else argv)])
    folder = Path(arguments.folder)
    work = Path(arguments.work) if arguments.work else folder / "runs"

    try:
        # Read the corners and the stand-in's figures
        corners, includes, options = load_config(arguments.config)
        text = Path(arguments.standin).read_text()
        names = standin_corners(text)
        standin = standin_figures(text)
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise ValueError(f"{arguments.config} gives no corner {', '.join(unknown)}")
        for name in names:
            check_standin(standin, name)
        if not Path(arguments.netlist).is_file():
            raise ValueError(f"no netlist {arguments.netlist}")
        print(f"touchstone: {len(names)} corners: {', '.join(names)}", flush=True)

        # Remove the files of an earlier run, so that a failed run leaves none behind
        folder.mkdir(parents=True, exist_ok=True)
        for old in sorted(folder.glob(f"{CELL}_*.s2p")):
            old.unlink()
            print(f"touchstone: removed {old}", flush=True)

        # Write each corner's file, read it back and hold it to the stand-in
        for name in names:
            corner = corners[name]
            run = work / name
            network = simulate(arguments.netlist, corner, run, includes, options)
            draft = run / file_name(name)
            draft.write_text(touchstone_text(network, arguments.netlist, corner, command))
            found = sparams.figures(read(draft))
            problem = disagreement(found, standin, name)
            print(f"touchstone: {name}: peak {found.peak_ghz:.2f} GHz (stand-in {standin[name]['peak_ghz']:g}), "
                  f"return loss {found.return_loss_db:.4f} dB (stand-in {standin[name]['return_loss_db']:g})", flush=True)
            if problem:
                print(f"touchstone: {problem}", file=sys.stderr)
                return 1
            shutil.copyfile(draft, folder / file_name(name))
            print(f"touchstone: wrote {folder / file_name(name)}", flush=True)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
