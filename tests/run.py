"""Runs the measurement tests (tests/cases/test_*.py). A case named in tests/misses (one test id a
line, then its reason) may fail without failing the run; it is printed as a listed miss. Exit 1 on
any other failure or error, or on a listed miss that no longer exists."""
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))


def listed_misses():
    path = os.path.join(HERE, "misses")
    if not os.path.exists(path):
        return {}
    rows = [l.split(None, 1) for l in open(path) if l.strip() and not l.startswith("#")]
    return {r[0]: (r[1].strip() if len(r) > 1 else "") for r in rows}


def cases(suite):
    for t in suite:
        if isinstance(t, unittest.TestSuite):
            yield from cases(t)
        else:
            yield t


def main():
    suite = unittest.defaultTestLoader.discover(os.path.join(HERE, "cases"))
    ids = {t.id() for t in cases(suite)}
    result = unittest.TextTestRunner(verbosity=0, stream=sys.stdout).run(suite)
    misses = listed_misses()
    bad = 0
    for test, _ in result.failures + result.errors:
        if test.id() in misses:
            print("listed miss: %s (%s)" % (test.id(), misses[test.id()]))
        else:
            print("FAILED: %s" % test.id())
            bad += 1
    for tid in misses:
        if tid not in ids:
            print("tests/misses names a case that does not exist: %s" % tid)
            bad += 1
    print("tests: %d run, %d failed outside the listed misses" % (result.testsRun, bad))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
