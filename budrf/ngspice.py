"""Plain ngspice runs"""

import os
import re
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"


def run(folder, name, text=None, outputs=(), timeout=900, init=("set num_threads=1",)):
    """Run the deck `name` in its folder in batch mode on one thread, writing it first where text is given.

    A non-zero exit, an error line in ngspice's output or a missing output file is an error that points at
    the folder's ngspice.out. `init` is the folder's .spiceinit, one line each.
    """
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise RuntimeError("ngspice is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if text is not None:
        (folder / name).write_text(text)
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in init))
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    # Run in batch mode
    print(f"ngspice: running {folder / name}", flush=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run([ngspice, "-b", name], cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=timeout)
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} in {folder}; see {folder / 'ngspice.out'}")
    # Match a word that starts with error, since a figure such as phase_error_deg holds it inside
    if re.search(r"(?<!\w)error", output, re.IGNORECASE) and "no error" not in output.lower():
        raise RuntimeError(f"ngspice reported an error in {folder}; see {folder / 'ngspice.out'}")
    missing = [output_name for output_name in outputs if not (folder / output_name).is_file()]
    if missing:
        raise RuntimeError(f"ngspice wrote no {', '.join(missing)} in {folder}; see {folder / 'ngspice.out'}")
    return output
