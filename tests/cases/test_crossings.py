import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import crossings  # noqa: E402

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


class ParseTable(unittest.TestCase):
    def test_a_row_keeps_escaped_pipes_and_its_status(self):
        t = HEAD + "| copy of \\|x\\| | at most 50 | 61.2 | mV | fs vdd=1.62 | 61.2 | 61.2 | missed on the schematic |\n"
        self.assertEqual(crossings.parse_table(t, "headroom"),
                         ["| headroom | copy of \\|x\\| | at most 50 | 61.2 | mV | missed on the schematic |"])

    def test_no_rows_says_so(self):
        self.assertEqual(crossings.parse_table(HEAD, "loop"), ["| loop: no row judged here | | | | | |"])

    def test_garbled_row_fails(self):
        with self.assertRaises(ValueError):
            crossings.parse_table(HEAD + "| only | three | cells |\n", "sign")


if __name__ == "__main__":
    unittest.main()
