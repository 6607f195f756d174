"""A committed file (Liberty, DATASHEET.md) against the text a fresh run writes now: the words
must be the same, line by line, and each number must agree within the stated repeatability.

Numbers are compared one by one, in order, so a value that moved from one place to another
(a rise table in the fall table's place, a positive_unate where negative_unate stood) is a
difference too.  Two numbers agree when they are equal, or differ by at most REL (0.5 %) of the
larger, or, for numbers printed with a decimal point, by at most one unit of the committed
number's last printed digit (a re-run may round the other way).  Integers need REL: an error
count of 0 against 1 is a difference.  A factor of 2, a swapped rise/fall pair (2.6 % apart at
the closest, the driver's tt tables) and a swapped min/max are all differences."""
from __future__ import annotations

import re

REL = 0.005
NUM = re.compile(r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?")


def _unit(s: str) -> float:
    """One unit of the last printed digit of a number written with a decimal point."""
    mant, _, exp = s.lower().partition("e")
    if "." not in mant:
        return 0.0
    dec = len(mant.split(".")[1])
    return 10.0 ** (-dec) * 10.0 ** (int(exp) if exp else 0)


def agree(committed: str, fresh: str, rel: float = REL) -> bool:
    a, b = float(committed), float(fresh)
    if a == b:
        return True
    if abs(a - b) <= rel * max(abs(a), abs(b)):
        return True
    u = _unit(committed)
    return u > 0 and abs(a - b) <= u * (1 + 1e-9)


def split(line: str) -> tuple[list[str], list[str]]:
    """(words, numbers) of a line: the line with each number replaced by '#', and the numbers."""
    nums = NUM.findall(line)
    return NUM.sub("#", line).split(), nums


def differences(committed: str, fresh: str, rel: float = REL, limit: int = 20) -> list[str]:
    """Where the texts differ beyond the repeatability (empty = the same): line numbers of the
    committed text with the committed and the fresh line."""
    a, b = committed.splitlines(), fresh.splitlines()
    out = []
    if len(a) != len(b):
        out.append(f"{len(a)} lines committed, {len(b)} written now")
    for i, (x, y) in enumerate(zip(a, b), 1):
        wx, nx = split(x)
        wy, ny = split(y)
        if wx != wy or len(nx) != len(ny) or not all(agree(p, q, rel) for p, q in zip(nx, ny)):
            out.append(f"line {i}: committed {x.strip()!r}; now {y.strip()!r}")
            if len(out) >= limit:
                out.append("...")
                break
    return out
