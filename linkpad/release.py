"""The release gate: `make release` tags only while UNMET.md (the one list of figures not yet
met and of checks not run in CI) holds no row.  Standard library only, so the gate runs before
the project's environment exists.

    python3 -m linkpad.release [UNMET.md]     exit 0: empty list; 1: refused (rows, or a list
                                              that is missing or cannot be read)

The list holds the figures table (header linkpad.targets.HEADER) and may hold the table of
checks not run in CI (header linkpad.targets.CHECK_HEADER), each header followed by its
separator line; every later line that starts with '|' is a row of that table and must have as
many non-empty columns.  A table line before a header, a header given twice, an unknown table
or a missing figures table is a garbled list: refused, never read as empty."""
from __future__ import annotations

import sys
from pathlib import Path

from linkpad.targets import CHECK_HEADER, HEADER, UNMET


class ListError(ValueError):
    pass


def rows(path=UNMET) -> list[list[str]]:
    """The rows of both tables (each a list of its columns); ListError if the file is missing
    or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ListError(f"{path}: no such file")
    heads = {tuple(HEADER): HEADER, tuple(CHECK_HEADER): CHECK_HEADER}
    out, seen, head, state = [], set(), None, "out"
    for i, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("|"):
            state = "out"
            continue
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if state == "out":
            if tuple(cols) not in heads:
                raise ListError(f"{path}:{i}: a table line that is not a known header "
                                f"({HEADER} or {CHECK_HEADER})")
            if tuple(cols) in seen:
                raise ListError(f"{path}:{i}: the table {cols} given twice")
            seen.add(tuple(cols))
            head, state = heads[tuple(cols)], "sep"
        elif state == "sep":
            if len(cols) != len(head) or not all(c and set(c) <= set("-: ") for c in cols):
                raise ListError(f"{path}:{i}: the header's separator line is malformed")
            state = "rows"
        else:
            if len(cols) != len(head) or not all(cols):
                raise ListError(f"{path}:{i}: a row needs {len(head)} non-empty columns")
            out.append(cols)
    if state == "sep":
        raise ListError(f"{path}: a header without its separator line")
    if tuple(HEADER) not in seen:
        raise ListError(f"{path}: no table with the header {HEADER}")
    return out


def main(argv) -> int:
    path = argv[0] if argv else UNMET
    try:
        n = len(rows(path))
    except ListError as e:
        print(f"release refused: {e}")
        return 1
    if n:
        print(f"release refused: {path} holds {n} row(s)")
        return 1
    print(f"{path}: no row")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
