import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import sine_post  # noqa: E402

import postrun  # noqa: E402

IAMP = 30e-6


def law(x):
    return 1e-6 + 0.05 * np.abs(x) + 2e-6 * np.minimum(np.abs(x) / 1e-6, 1.0)


def write(run, offset, columns=4, span=1.0):
    t = np.arange(0, 40e-6, 10e-9)
    x = IAMP * np.sin(2 * np.pi * sine_post.F * t)
    np.savetxt(os.path.join(run, "sine_tran.txt"), np.column_stack([t, x, t, law(x) + offset])[:, :columns])
    for name, step in (("sine_dc1.txt", 0.01), ("sine_dc2.txt", 0.0025)):
        lim = span if name == "sine_dc1.txt" else 0.05
        v = np.arange(-lim, lim + step / 2, step)
        xs = IAMP * v
        np.savetxt(os.path.join(run, name), np.column_stack([v, xs, v, law(xs)]))


def figures(run):
    return postrun.figures(sine_post.main, run)


class SineAverage(unittest.TestCase):
    def test_known_offset_reads_as_level_error(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, 0.25e-6)
            f = figures(run)
        self.assertAlmostEqual(f["err_db"], 1.0, delta=0.02)
        self.assertAlmostEqual(f["iamp_ua"], 30.0, delta=0.01)

    def test_low_output_reads_positive_error(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, -0.5e-6)
            f = figures(run)
        self.assertAlmostEqual(f["err_db"], 2.0, delta=0.02)
        self.assertLess(f["mean_out_ua"], f["mean_law_ua"])

    def test_exact_law_reads_zero(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, 0.0)
            self.assertLess(figures(run)["err_db"], 0.01)

    def test_garbled_transient_fails(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, 0.0, columns=3)
            with self.assertRaises(SystemExit):
                figures(run)

    def test_missing_dc_sweep_fails(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, 0.0)
            os.remove(os.path.join(run, "sine_dc2.txt"))
            with self.assertRaises((SystemExit, OSError)):
                figures(run)

    def test_law_short_of_the_sine_fails(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, 0.0, span=0.5)
            with self.assertRaises(SystemExit):
                figures(run)


if __name__ == "__main__":
    unittest.main()
