"""python -m bowgm.equations [NAME ...]: check() the named formulas (all when none are named).

Prints `NAME = pass` with the largest relative difference of the three points, or
`NAME = FAIL` with check()'s message, one line a formula; exit status 1 if any fails.
"""
import sys
from pathlib import Path

from . import FORMULAS, REL_TOL, CheckError, check, compare


def main(argv):
    print(f"package = {Path(__file__).resolve().parent}")
    failed = 0
    for name in argv or list(FORMULAS):
        try:
            rows = compare(name)
            check(name)
        except CheckError as err:
            failed += 1
            print(f"{name} = FAIL: {err}")
            continue
        worst = max(rel for _, _, _, rel in rows)
        print(f"{name} = pass (3 points, largest relative difference {worst:.1e}, limit {REL_TOL:g})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
