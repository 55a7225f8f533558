import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import ifpin_post  # noqa: E402

import postrun  # noqa: E402

IREF = ifpin_post.IREF


def write(run, vpos=1.2, vneg=0.5, vref=None, iif_lim=(100e-6, -100e-6), iref_lim=None, cases=None, cols=13,
          dumped=1.0):
    """ifpin.txt for VDD 1.62 V: reference pins 1.0 V unless vref gives case -> (k, voltage); in the
    limited cases the references not selected put in `dumped` times their current"""
    rows = []
    for n, (src, x, k) in enumerate(cases or ifpin_post.CASES):
        vif = {1: vpos, -1: vneg}.get(x, 0.8)
        iif = x * 100e-6 if src == "ideal" else {1: iif_lim[0], -1: iif_lim[1]}.get(x, 0.0)
        vr = [1.0] * 5
        if vref and n in vref:
            vr[vref[n][0] - 1] = vref[n][1]
        ir = list(IREF)
        if src == "limited":
            ir = [i * dumped if j + 1 != k else i for j, i in enumerate(IREF)]
        if src == "limited" and iref_lim and k in iref_lim:
            ir[k - 1] = iref_lim[k]
        vals = ([1.62, vif, iif] + vr + ir)[:cols]
        rows.append([v for val in vals for v in (1.62, val)])
    np.savetxt(os.path.join(run, "ifpin.txt"), rows)


def figures(run):
    return postrun.figures(ifpin_post.main, run)


class IfPin(unittest.TestCase):
    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, vpos=1.5, vneg=0.3, vref={3: (2, 1.4)}, iif_lim=(50e-6, -100e-6), iref_lim={5: 31.62e-6 / 2})
            f = figures(run)
        self.assertAlmostEqual(f["vif_pos_v"], 1.5, places=4)
        self.assertAlmostEqual(f["vif_neg_v"], 0.3, places=4)
        self.assertAlmostEqual(f["if_room_v"], 0.12, places=4)
        self.assertAlmostEqual(f["vref_max_v"], 1.4, places=4)
        self.assertAlmostEqual(f["ref_room_v"], 0.22, places=4)
        self.assertAlmostEqual(f["if_loss_db"], 6.0206, places=3)
        self.assertAlmostEqual(f["ref_loss_db"], 6.0206, places=3)

    def test_room_takes_the_nearer_rail(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, vpos=1.0, vneg=0.1)
            self.assertAlmostEqual(figures(run)["if_room_v"], 0.1, places=4)

    def test_full_currents_read_zero_loss(self):
        with tempfile.TemporaryDirectory() as run:
            write(run)
            f = figures(run)
        self.assertAlmostEqual(f["if_loss_db"], 0.0, places=6)
        self.assertAlmostEqual(f["ref_loss_db"], 0.0, places=6)

    def test_worst_sign_in_either_order(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, iif_lim=(90e-6, -50e-6))
            self.assertAlmostEqual(figures(run)["if_loss_db"], 6.0206, places=3)
            write(run, iif_lim=(50e-6, -90e-6))
            self.assertAlmostEqual(figures(run)["if_loss_db"], 6.0206, places=3)

    def test_worst_reference_in_either_order(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, iref_lim={1: IREF[0] * 0.9, 4: IREF[3] * 0.5})
            self.assertAlmostEqual(figures(run)["ref_loss_db"], 6.0206, places=3)
            write(run, iref_lim={1: IREF[0] * 0.5, 4: IREF[3] * 0.9})
            self.assertAlmostEqual(figures(run)["ref_loss_db"], 6.0206, places=3)

    def test_reference_read_while_selected_not_while_dumped(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, dumped=0.5)
            self.assertAlmostEqual(figures(run)["ref_loss_db"], 0.0, places=6)

    def test_reversed_if_current_fails(self):
        with tempfile.TemporaryDirectory() as run:
            cases = list(ifpin_post.CASES)
            cases[0], cases[1] = cases[1], cases[0]
            write(run, cases=cases)
            with self.assertRaises(SystemExit):
                figures(run)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as run:
            with self.assertRaises(SystemExit):
                figures(run)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, cols=12)
            with self.assertRaises(SystemExit):
                figures(run)

    def test_missing_case_fails(self):
        with tempfile.TemporaryDirectory() as run:
            write(run, cases=ifpin_post.CASES[:-1])
            with self.assertRaises(SystemExit):
                figures(run)


if __name__ == "__main__":
    unittest.main()
