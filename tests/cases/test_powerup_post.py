import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import powerup_post  # noqa: E402

import postrun  # noqa: E402

DC = 6e-6


def step(t, before, after, at):
    return np.where(t < at, before, after)


def write(run, fast=(DC, DC), slow=DC, dc=DC, fast_end=130.4e-6, columns=4):
    """run 1's output is fast[0] until 100 us (its power-down) and fast[1] after; VBNC 0.8 V, 0.3 V after"""
    np.savetxt(os.path.join(run, "powerup_dc.txt"), [[dc, dc, dc, 0.8]])
    t = np.linspace(0, fast_end, 1305)
    d = np.column_stack([t, step(t, fast[0], fast[1], 100e-6), t, step(t, 0.8, 0.3, 100e-6)])
    np.savetxt(os.path.join(run, "powerup_fast.txt"), d[:, :columns])
    t = np.linspace(0, 260e-6, 521)
    np.savetxt(os.path.join(run, "powerup_slow.txt"), np.column_stack([t, t * 0 + slow, t, t * 0 + 0.8]))


def figures(run):
    return postrun.figures(powerup_post.main, run)


class PowerUp(unittest.TestCase):
    def test_each_case_reads_its_own_time_and_sign(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, fast=(DC - 0.1e-6, DC - 6e-6), slow=DC + 0.2e-6)
            f = figures(run)
        self.assertAlmostEqual(f["err_ramp_ua"], -0.1, places=4)
        self.assertAlmostEqual(f["err_off_ua"], -6.0, places=4)
        self.assertAlmostEqual(f["err_slow_ua"], 0.2, places=4)
        self.assertAlmostEqual(f["vbnc_ramp_v"], 0.8, places=4)
        self.assertAlmostEqual(f["vbnc_off_v"], 0.3, places=4)
        self.assertAlmostEqual(f["out_err_ua"], 6.0, places=4)
        self.assertAlmostEqual(f["out_dc_ua"], 6.0, places=4)

    def test_worst_is_largest_magnitude_in_either_order(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, fast=(DC - 0.3e-6, DC), slow=DC + 0.4e-6)
            self.assertAlmostEqual(figures(run)["out_err_ua"], 0.4, places=4)
            write(run, fast=(DC + 0.4e-6, DC), slow=DC - 0.3e-6)
            self.assertAlmostEqual(figures(run)["out_err_ua"], 0.4, places=4)

    def test_live_power_up_reads_zero(self):
        with tempfile.TemporaryDirectory() as run:
            write(run)
            self.assertAlmostEqual(figures(run)["out_err_ua"], 0.0, places=6)

    def test_dead_dc_solution_fails(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, fast=(0.2e-9, 0.2e-9), slow=0.2e-9, dc=0.2e-9)
            with self.assertRaises(SystemExit):
                figures(run)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, columns=3)
            with self.assertRaises(SystemExit):
                figures(run)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as run:
            write(run)
            os.remove(os.path.join(run, "powerup_slow.txt"))
            with self.assertRaises(SystemExit):
                figures(run)

    def test_run_short_of_its_read_fails(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, fast_end=120e-6)
            with self.assertRaises(SystemExit):
                figures(run)


if __name__ == "__main__":
    unittest.main()
