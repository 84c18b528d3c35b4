"""Schematic runs in place of blocked rows"""

import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\w+), (met|missed|not measured)( on the schematic)?: ")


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


def pending_keys(text):
    """The keys of the pending list, one per row."""
    return {line.split()[0] for line in text.splitlines() if line.strip()}


def unlisted_misses(verdicts, pending, design):
    """Rows missed or not measured that the pending list does not hold as DESIGN:spec:ROW.

    A key with * is taken as written and never expanded, so a row that the list names only by a pattern (for
    signoff's sake) still fails here when it is missed.
    """
    return sorted(name for name, verdict in verdicts.items()
                  if verdict != "met" and f"{design}:spec:{name}" not in pending)


def main(argv):
    """Usage: standin.py DESIGN PENDING SIM_OUTPUT..."""
    if len(argv) < 3:
        print("usage: standin.py DESIGN PENDING SIM_OUTPUT...", file=sys.stderr)
        return 2
    design, pending = argv[0], pending_keys(Path(argv[1]).read_text())
    failed = False
    for path in argv[2:]:
        verdicts = row_verdicts(Path(path).read_text())
        for name, verdict in sorted(verdicts.items()):
            print(f"standin: {path}: {name} {verdict}")
        misses = unlisted_misses(verdicts, pending, design)
        if misses:
            print(f"standin: {path}: missed and not pending: {', '.join(misses)}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
