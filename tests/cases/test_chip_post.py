import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import chip_post  # noqa: E402
import lawfit  # noqa: E402


def points(index, ec_scale):
    x = lawfit.staircase()[index]
    out = lawfit.M_LIN * x + sum(lawfit.W * np.minimum(s * x, lawfit.E_NOM * e)
                                 for s, e in zip(lawfit.S_K, ec_scale))
    return x, out


class KneePoints(unittest.TestCase):
    def test_knee_points_flank_every_breakpoint(self):
        self.assertEqual(chip_post.KNEE_N, [2, 3, 7, 8, 12, 13, 17, 18, 22, 23, 27, 28])

    def test_windows_follow_the_deck_dwells(self):
        self.assertAlmostEqual(chip_post.knee_window(0)[1], 28e-6 - 0.1e-6)
        self.assertAlmostEqual(chip_post.knee_window(3)[1], 52e-6 - 0.1e-6)
        self.assertAlmostEqual(chip_post.knee_window(11)[1], 76e-6 - 0.1e-6)
        self.assertAlmostEqual(chip_post.stair_window(30)[1], 163e-6 - 0.1e-6)


class Breakpoints(unittest.TestCase):
    def test_known_shifts_on_the_knee_points(self):
        idx = chip_post.KNEE_N
        bp = chip_post.breakpoints({+1: points(idx, (1, 1.06, 1, 1, 1)), -1: points(idx, (1, 1, 1, 0.94, 1))})
        self.assertAlmostEqual(bp[1], 20 * np.log10(1.06), places=6)
        self.assertAlmostEqual(bp[3], 20 * np.log10(0.94), places=6)
        self.assertAlmostEqual(bp[0], 0, places=6)

    def test_worse_sign_in_both_orders(self):
        idx = list(range(31))
        a, b = points(idx, (1.03, 1, 1, 1, 1)), points(idx, (0.95, 1, 1, 1, 1))
        for pos, neg in ((a, b), (b, a)):
            self.assertAlmostEqual(chip_post.breakpoints({+1: pos, -1: neg})[0], 20 * np.log10(0.95), places=6)

    def test_unreadable_knee_gives_no_figure(self):
        x, out = points(chip_post.KNEE_N, (1, 1, 1, 1, 1))
        self.assertIsNone(chip_post.breakpoints({+1: (x[:6], out[:6]), -1: (x, out)}))


if __name__ == "__main__":
    unittest.main()
