"""Notch of the reading that was not chosen"""

# Run from the project's root as: .venv/bin/python doc/notch/other_reading.py
# Draws the nested reading's folded_line cell, extracts it as make extract does, and runs the resonator bench
# on the extracted cell, whose values equal the model's defaults, at typical, with plain ngspice. The figures are a study; they never change
# the reading (doc/geometry.md).

import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from budrf import extract  # noqa: E402
from budrf.build import save_cell  # noqa: E402
from budrf.cells import folded_line_cell  # noqa: E402
from budrf.primitives import new_layout  # noqa: E402
from budrf.primitives.folded_line import NestedLine  # noqa: E402

FOLDER = ROOT / "build" / "study" / "nested"


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    line = NestedLine()

    # Draw the cell as budrf.build does
    layout = new_layout()
    gds = save_cell(folded_line_cell(layout, line), FOLDER / "folded_line.gds")

    # Extract it and write its model and the extracted cell, whose instance plain ngspice reads as a subcircuit
    text, extraction, values, sizes = extract.extract_folded_line(gds, FOLDER / "extract", line)
    (FOLDER / "inductors.spice").write_text(extract.library_text(extraction, values, sizes))
    (FOLDER / "folded_line.spice").write_text(text)

    # Run the resonator bench on the cell with that model
    lines = (ROOT / "benches" / "resonator.sp").read_text().splitlines()
    lines[1:1] = [f".include {FOLDER / 'inductors.spice'}", f".include {FOLDER / 'folded_line.spice'}"]
    deck = FOLDER / "resonator.sp"
    deck.write_text("\n".join(lines) + "\n")
    (FOLDER / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([shutil.which("ngspice"), "-b", deck.name], cwd=FOLDER, capture_output=True, text=True,
                            timeout=600)
    output = result.stdout + result.stderr
    found = dict(re.findall(r"^(notch_frequency_ghz|notch_depth_db)\s*=\s*(\S+)\s*$", output, re.MULTILINE))
    if result.returncode != 0 or len(found) != 2:
        print(output)
        print("other reading: the bench printed no notch")
        return 1
    print(f"other reading (nested): notch {float(found['notch_frequency_ghz']):.2f} GHz, "
          f"depth {float(found['notch_depth_db']):.2f} dB at typical")
    return 0


if __name__ == "__main__":
    sys.exit(main())
