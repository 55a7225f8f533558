import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import results  # noqa: E402

TABLE = "| Row | Limit | Worst |\n|---|---|---|\n| law | at most 1.5 | 2.5646 |\n"


def build(root, report, table=TABLE):
    os.makedirs(os.path.join(root, "x", "spec"))
    with open(os.path.join(root, "x", "report.json"), "w") as f:
        f.write(report if isinstance(report, str) else json.dumps(report))
    if table is not None:
        with open(os.path.join(root, "x", "spec", "table.md"), "w") as f:
            f.write(table)


REPORT = {"verdict": "OPEN", "checks": {
    "spec": {"status": "open", "seconds": 5752.1, "items": []},
    "faults": {"status": "pass", "seconds": 557.8,
               "items": [{"name": "flip_ratio", "status": "pass", "text": "caught by spec:a|b"}]},
    "goals": {"status": "n/a", "seconds": 0.0, "items": [], "notes": ["no [[goal]] has a bound"]}}}


class Results(unittest.TestCase):
    def test_record(self):
        with tempfile.TemporaryDirectory() as d:
            build(d, REPORT)
            text = results.record(d, "x", "run Z")
        self.assertIn("# x: full sign-off, run Z", text)
        self.assertIn("Verdict: SIGNOFF OPEN", text)
        self.assertIn("| spec | open | 5752 | the table below |", text)
        self.assertIn("| faults | pass | 558 | flip_ratio: pass, caught by spec:a/b |", text)
        self.assertIn("| goals | n/a | 0 |  |", text)
        self.assertIn("| law | at most 1.5 | 2.5646 |", text)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            build(d, REPORT, table=None)
            with self.assertRaises(OSError):
                results.record(d, "x", "run Z")

    def test_garbled_report_fails(self):
        with tempfile.TemporaryDirectory() as d:
            build(d, '{"verdict": "OPEN", "checks": {')
            with self.assertRaises(ValueError):
                results.record(d, "x", "run Z")

    def test_no_verdict_fails(self):
        with tempfile.TemporaryDirectory() as d:
            build(d, {"checks": {}})
            with self.assertRaises(KeyError):
                results.record(d, "x", "run Z")


if __name__ == "__main__":
    unittest.main()
