"""Schematic runs in place of blocked rows"""

import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"^row (\w+), (met|missed|not measured)( on the schematic)?: ")
PLACE = re.compile(r"\) at (\w+(?: sample \d+)?)(?:;|$)")


def row_verdicts(text):
    """Each row's verdict in the output of signoff sim: met, missed or not measured."""
    verdicts = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"cannot read the row line {line!r}")
        name, verdict, schematic = match.groups()
        if not schematic and verdict != "not measured":
            raise ValueError(f"row {name} was judged on the extracted netlist, not on the schematic: {line!r}")
        if name in verdicts:
            raise ValueError(f"row {name} is judged twice")
        verdicts[name] = verdict
    if not verdicts:
        raise ValueError("the output judges no row")
    return verdicts


def worst_places(text):
    """Where each row's worst figure lies in the output of signoff sim: a corner, or a corner and its sample."""
    verdicts = row_verdicts(text)
    places = {}
    for line in text.splitlines():
        match = ROW.match(line)
        if not match:
            continue
        name = match.group(1)
        if verdicts[name] == "not measured":
            raise ValueError(f"row {name} was not measured: {line!r}")
        place = PLACE.search(line)
        if not place:
            raise ValueError(f"cannot read where row {name}'s worst figure lies: {line!r}")
        places[name] = place.group(1)
    return places


def pending_keys(text):
    """The keys of the pending list, one per row."""
    return {line.split()[0] for line in text.splitlines() if line.strip()}


def stretch_rows(text):
    """The names of the rows marked stretch in a limits file, which gate nothing."""
    rows = tomllib.loads(text).get("spec", [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) and "name" in row for row in rows):
        raise ValueError("the limits file's [[spec]] rows have no names")
    return {row["name"] for row in rows if row.get("stretch") is True}


def unlisted_misses(verdicts, pending, design, stretch=()):
    """Rows missed or not measured that the pending list does not hold as DESIGN:spec:ROW, stretch rows aside.

    A key with * is taken as written and never expanded, so a row that the list names only by a pattern (for
    signoff's sake) still fails here when it is missed.
    """
    return sorted(name for name, verdict in verdicts.items()
                  if verdict != "met" and name not in stretch and f"{design}:spec:{name}" not in pending)


def uncaught(verdicts, rows):
    """Rows of a planted fault's run that the fault should make miss but that are met, or not measured at all."""
    absent = [name for name in rows if name not in verdicts]
    if absent:
        raise ValueError(f"the fault's run judges no {', '.join(absent)}")
    return sorted(name for name in rows if verdicts[name] != "missed")


def main(argv):
    """Usage: standin.py DESIGN PENDING [--limits LIMITS | --caught ROW,...] SIM_OUTPUT..."""
    stretch, caught = set(), None
    if len(argv) > 3 and argv[2] == "--limits":
        stretch = stretch_rows(Path(argv[3]).read_text())
        argv = argv[:2] + argv[4:]
    elif len(argv) > 3 and argv[2] == "--caught":
        caught = [name for name in argv[3].split(",") if name]
        argv = argv[:2] + argv[4:]
    if len(argv) < 3:
        print("usage: standin.py DESIGN PENDING [--limits LIMITS | --caught ROW,...] SIM_OUTPUT...", file=sys.stderr)
        return 2
    if caught is not None:
        failed = False
        for path in argv[2:]:
            verdicts = row_verdicts(Path(path).read_text())
            for name, verdict in sorted(verdicts.items()):
                print(f"standin: {path}: {name} {verdict}{' (the fault must make it miss)' if name in caught else ''}")
            missed = uncaught(verdicts, caught)
            if missed:
                print(f"standin: {path}: the planted fault is not caught by {', '.join(missed)}")
                failed = True
        return 1 if failed else 0
    design, pending = argv[0], pending_keys(Path(argv[1]).read_text())
    failed = False
    for path in argv[2:]:
        verdicts = row_verdicts(Path(path).read_text())
        for name, verdict in sorted(verdicts.items()):
            print(f"standin: {path}: {name} {verdict}{' (stretch, gates nothing)' if name in stretch else ''}")
        misses = unlisted_misses(verdicts, pending, design, stretch)
        if misses:
            print(f"standin: {path}: missed and not pending: {', '.join(misses)}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
