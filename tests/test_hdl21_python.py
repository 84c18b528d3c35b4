"""Choice of the Hdl21 venv's Python"""

import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")


def interpreter(version):
    """The path of a Python of the version, found by its versioned name."""
    for folder in ("/usr/bin", "/usr/local/bin"):
        path = pathlib.Path(folder) / f"python{version}"
        if path.is_file():
            return path
    pytest.fail(f"no python{version} in /usr/bin or /usr/local/bin to build the case from")


def chosen(tmp_path, links):
    """What make hdl21-python prints on a PATH that holds only the given links."""
    folder = tmp_path / "bin"
    folder.mkdir()
    # Give make's own recipe lines their tools, and nothing else
    tools = {name: shutil.which(name) for name in ("echo", "test")}
    for name, target in {**tools, **links}.items():
        (folder / name).symlink_to(target)
    result = subprocess.run([MAKE, "-s", "--no-print-directory", "hdl21-python"], cwd=ROOT, capture_output=True,
                            text=True, env=dict(os.environ, PATH=str(folder)), timeout=120)
    print(result.stdout + result.stderr)
    return result


def test_python3_of_3_13_alone_is_refused_with_the_need(tmp_path):
    result = chosen(tmp_path, {"python3": interpreter("3.13")})
    assert result.returncode != 0
    assert "needs Python 3.11 or 3.12" in result.stderr


def test_python3_11_is_taken_before_a_python3_of_3_13(tmp_path):
    result = chosen(tmp_path, {"python3": interpreter("3.13"), "python3.11": interpreter("3.11")})
    assert result.returncode == 0 and result.stdout.strip() == "python3.11"


def test_python3_of_3_11_is_taken(tmp_path):
    result = chosen(tmp_path, {"python3": interpreter("3.11")})
    assert result.returncode == 0 and result.stdout.strip() == "python3"
