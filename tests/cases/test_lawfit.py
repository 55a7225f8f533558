import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import lawfit  # noqa: E402

X = np.geomspace(100e-9, 100e-6, 600)


def law(ec_scale=(1, 1, 1, 1, 1)):
    """the ideal law with each cell's E_c scaled: its knee moves by the same factor"""
    return lawfit.M_LIN * X + sum(lawfit.W * np.minimum(s * X, lawfit.E_NOM * e)
                                  for s, e in zip(lawfit.S_K, ec_scale))


class Knee(unittest.TestCase):
    def test_ideal_law_reads_every_breakpoint(self):
        y = law()
        for xk in lawfit.X_K:
            self.assertAlmostEqual(lawfit.knee(X, y, xk) / xk, 1, places=9)

    def test_a_moved_breakpoint_reads_its_own_shift_and_sign(self):
        y = law((1, 1, 1.1, 1, 1))
        err = [20 * np.log10(lawfit.knee(X, y, xk) / xk) for xk in lawfit.X_K]
        self.assertAlmostEqual(err[2], 20 * np.log10(1.1), places=6)
        for k in (0, 1, 3, 4):
            self.assertAlmostEqual(err[k], 0, places=6)

    def test_low_breakpoint_reads_negative(self):
        y = law((0.9, 1, 1, 1, 1))
        self.assertAlmostEqual(20 * np.log10(lawfit.knee(X, y, lawfit.X_K[0]) / lawfit.X_K[0]),
                               20 * np.log10(0.9), places=6)

    def test_order_of_samples_does_not_matter(self):
        y = law((1, 1.05, 1, 1, 1))
        order = np.random.default_rng(1).permutation(len(X))
        self.assertAlmostEqual(lawfit.knee(X[order], y[order], lawfit.X_K[1]),
                               lawfit.knee(X, y, lawfit.X_K[1]), places=15)

    def test_negative_currents_read_as_their_magnitude(self):
        y = law((1, 1, 1, 0.95, 1))
        self.assertAlmostEqual(lawfit.knee(-X, y, lawfit.X_K[3]), lawfit.knee(X, y, lawfit.X_K[3]))

    def test_too_few_points_fails(self):
        y = law()
        with self.assertRaises(ValueError):
            lawfit.knee(X[::60], y[::60], lawfit.X_K[2])

    def test_no_step_fails(self):
        with self.assertRaises(ValueError):
            lawfit.knee(X, 3 * X, lawfit.X_K[2])

    def test_knee_out_of_its_windows_fails(self):
        with self.assertRaises(ValueError):
            lawfit.knee(X, law((1, 1, 1.6, 1, 1)), lawfit.X_K[2])

    def test_garbled_input_fails(self):
        y = law()
        y[300] = np.nan
        with self.assertRaises(ValueError):
            lawfit.knee(X, y, lawfit.X_K[2])
        with self.assertRaises(ValueError):
            lawfit.knee(X[:-1], law(), lawfit.X_K[2])


class Worst(unittest.TestCase):
    def test_picks_the_largest_magnitude_in_either_order(self):
        self.assertEqual(lawfit.worst_db([0.2, -0.3]), -0.3)
        self.assertEqual(lawfit.worst_db([-0.3, 0.2]), -0.3)
        self.assertEqual(lawfit.worst_db([0.4, -0.3]), 0.4)
        self.assertEqual(lawfit.worst_db([-0.3, 0.4]), 0.4)

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            lawfit.worst_db([])


class LawFigures(unittest.TestCase):
    def test_ideal_law_known_answer(self):
        x = lawfit.staircase()
        f = lawfit.law_figures(x, lawfit.ideal_out(x))
        self.assertAlmostEqual(f["law_err_db"], 0.71, delta=0.01)
        self.assertAlmostEqual(f["slope_ua_db"], 0.25, delta=0.005)
        self.assertAlmostEqual(f["zero_na"], 63.7, delta=0.5)

    def test_doubled_output_doubles_the_slope_not_the_error(self):
        x = lawfit.staircase()
        f1 = lawfit.law_figures(x, lawfit.ideal_out(x))
        f2 = lawfit.law_figures(x, 2 * lawfit.ideal_out(x))
        self.assertAlmostEqual(f2["slope_ua_db"] / f1["slope_ua_db"], 2, places=6)
        self.assertAlmostEqual(f2["law_err_db"], f1["law_err_db"], places=6)


if __name__ == "__main__":
    unittest.main()
