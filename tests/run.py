#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py    runs the project's own tests
# ------------------------------------------------------------------------------

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MISSES = ROOT / "tests" / "misses"


def cases(suite):
    for item in suite:
        if isinstance(item, unittest.TestSuite):
            yield from cases(item)
        else:
            yield item


def main():
    # A listed miss is a known failing case: it still runs and is printed, and fails nothing.
    listed = set()
    if MISSES.exists():
        listed = {line.split()[0] for line in MISSES.read_text().splitlines() if line.strip() and not line.startswith("#")}
    suite = unittest.defaultTestLoader.discover(str(ROOT / "tests"), pattern="test_*.py", top_level_dir=str(ROOT))
    found = list(cases(suite))
    if not found:
        print("tests: no test was found")
        return 1
    result = unittest.TextTestRunner(verbosity=1).run(unittest.TestSuite(found))
    failed = {test.id() for test, _ in result.failures + result.errors}
    misses = sorted(failed & listed)
    unexpected = sorted(failed - listed)
    stale = sorted(listed - failed)
    for name in misses:
        print(f"listed miss: {name}")
    for name in stale:
        print(f"listed miss now passes, take it off tests/misses: {name}")
    passed = result.testsRun - len(failed)
    print(f"tests: {passed} passed, {len(unexpected)} failed")
    return 1 if unexpected or stale or result.testsRun == 0 else 0


if __name__ == "__main__":
    sys.exit(main())
