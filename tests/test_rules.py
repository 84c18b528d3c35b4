"""Own rule checks on planted cases, beside the kit's deck"""

import os
import pathlib
import random
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb
import pytest

from budrf import kitrules, rules
from cases import rule_cases
from cases.rule_cases import CASES

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN_DRC = kitrules.PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"

# Cases on which the kit's reading and the script's are documented to differ
READINGS_DIFFER = {"LU.b long strip", "LU.b off axis"}


def kit_tables(stem):
    """The deck's tables that hold a file's rule and the rules that its shapes must also meet."""
    if stem == "lu_b":
        return ["latchup", "activ", "psd"]
    if stem.startswith("m1_"):
        return ["metal1"]
    if stem.startswith("tm2_"):
        return ["topmetal2"]
    return ["metaln"]


def rules_at(found, window):
    """Rules with a marker inside a window."""
    left, bottom, right, top = window
    return {name for name, places in found.items()
            for x, y in places if left <= x <= right and bottom <= y <= top}


def stray_markers(found, stem, verdict):
    """Markers of a file that lie in no case window where that rule is expected."""
    cases = [case for case in CASES if case.gds == stem and verdict(case)]
    return [(name, place) for name, places in found.items() for place in places
            if not any(case.rule == name and rules_at({name: [place]}, case.window) for case in cases)]


def run_cli(*arguments, **environment):
    result = subprocess.run([sys.executable, "-m", "budrf.rules", *map(str, arguments)], cwd=ROOT,
                            env=dict(os.environ, **environment), capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    paths = rule_cases.draw(tmp_path_factory.mktemp("rule_cases"))
    print(f"drew {len(CASES)} cases into {len(paths)} files")
    return paths


@pytest.fixture(scope="module")
def own(planted):
    values = rules.rule_values()
    found = {}
    for stem, path in planted.items():
        found[stem] = rules.check(path, values)
        print(f"script on {stem}: {sum(map(len, found[stem].values()))} markers")
    return found


def read_kit_report(path):
    database = rdb.ReportDatabase("")
    database.load(str(path))
    found = {}
    for item in database.each_item():
        name = database.category_by_id(item.category_id()).name().strip("'")
        for value in item.each_value():
            kinds = [(value.is_polygon, value.polygon), (value.is_edge_pair, value.edge_pair),
                     (value.is_edge, value.edge), (value.is_box, value.box)]
            shapes = [shape() for is_kind, shape in kinds if is_kind()]
            assert shapes, f"a {name} marker of the kit's deck has no shape: {value}"
            center = shapes[0].bbox().center()
            found.setdefault(name, []).append((center.x, center.y))
    return found


@pytest.fixture(scope="module")
def kit(planted, tmp_path_factory):
    assert RUN_DRC.is_file(), f"no {RUN_DRC}"
    runs = tmp_path_factory.mktemp("kit_drc")
    found, logs = {}, {}
    for stem, path in planted.items():
        folder = runs / stem
        tables = [f"--table={table}" for table in kit_tables(stem)]
        print(f"running the kit's deck on {stem} ({', '.join(kit_tables(stem))})")

        # Run on one core, with the recommended rules left on for TM2.bR
        result = subprocess.run([sys.executable, RUN_DRC, f"--path={path}", *tables, "--mp=1", "--density_thr=1",
                                 f"--run_dir={folder}"], env=dict(os.environ, OMP_NUM_THREADS="1"),
                                capture_output=True, text=True, timeout=120)
        logs[stem] = result.stdout + result.stderr
        reports = list(folder.glob("*.lyrdb"))
        assert result.returncode in (0, 1) and len(reports) == 1, f"the kit's deck failed on {stem}:\n{logs[stem]}"
        found[stem] = read_kit_report(reports[0])
        print(f"kit on {stem}: {', '.join(sorted(found[stem])) or 'clean'}")
    return found, logs


# Check the script on the planted cases
@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_script_verdict(own, case):
    flagged = rules_at(own[case.gds], case.window)
    print(f"{case.name} ({case.drawn}): script flags {sorted(flagged) or 'nothing'}")
    assert flagged == ({case.rule} if case.script else set())


@pytest.mark.parametrize("stem", sorted({case.gds for case in CASES}))
def test_script_marks_nothing_else(own, stem):
    assert stray_markers(own[stem], stem, lambda case: case.script) == []


# Check the kit's deck on the same cases
@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_kit_verdict(kit, case):
    found, _ = kit
    flagged = rules_at(found[case.gds], case.window)
    print(f"{case.name}: the kit's deck flags {sorted(flagged) or 'nothing'}, the script {'flags' if case.script else 'passes'} it")
    assert flagged == ({case.rule} if case.kit else set())
    assert case.kit == case.script or case.name in READINGS_DIFFER


@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_kit_agrees_with_script(own, kit, case):
    found, _ = kit
    by_script = case.rule in rules_at(own[case.gds], case.window)
    by_kit = case.rule in rules_at(found[case.gds], case.window)
    if case.name in READINGS_DIFFER:
        assert (by_script, by_kit) == (True, False), "the documented difference of reading is gone"
    else:
        assert by_kit == by_script


@pytest.mark.parametrize("stem", sorted({case.gds for case in CASES}))
def test_kit_marks_nothing_else(kit, stem):
    found, logs = kit
    for rule in {case.rule for case in CASES if case.gds == stem}:
        assert f"Executing rule {rule}" in logs[stem], f"the kit's deck did not run {rule}"
    assert stray_markers(found[stem], stem, lambda case: case.kit) == []


# Run the command line
def test_cli_counts_the_planted_cases(planted):
    result = run_cli(*planted.values())
    expected = sum(case.script for case in CASES)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == f"rules: {expected} violations in {len(planted)} files"
    assert len(result.stdout.splitlines()) == len(planted) * len(rules.RULES) + 1


def test_cli_passes_the_clean_cases(tmp_path):
    paths = rule_cases.draw(tmp_path, [case for case in CASES if not case.script])
    result = run_cli(*paths.values())
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == f"rules: 0 violations in {len(paths)} files"


def test_cli_fails_on_a_missing_gds(tmp_path):
    clean = rule_cases.draw(tmp_path, [case for case in CASES if case.name == "M1.e at space"])["m1_e"]
    result = run_cli(clean, tmp_path / "missing.gds")
    assert result.returncode == 1
    assert "missing.gds: no such file" in result.stderr
    assert result.stdout.splitlines()[-1] == "rules: 0 violations in 1 files, 1 not read"


def test_cli_fails_on_a_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(4096))
    result = run_cli(garbled)
    assert result.returncode == 1
    assert "garbled.gds: cannot read" in result.stderr


def test_cli_fails_on_two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "two_tops.gds"))
    result = run_cli(tmp_path / "two_tops.gds")
    assert result.returncode == 1
    assert "has 2 top cells" in result.stderr


def test_cli_fails_without_the_rule_values(planted, tmp_path):
    result = run_cli(planted["m1_e"], PDK_ROOT=str(tmp_path))
    assert result.returncode == 1
    assert "cannot read the rule values" in result.stderr


def test_unknown_kit_has_no_rule_values():
    with pytest.raises(rules.CheckError, match="nokit"):
        rules.rule_values("nokit")
