"""Post script of the sine bench: the averaged transient output against the DC law averaged over the
same waveform. err_db = |mean(out) - mean(law)| / (0.25 uA/dB): the output error read as a level
error, as every law figure is (architecture.md, "Best-fit line"; a ratio would hide offsets)."""
import os
import sys

import numpy as np

SLOPE = 0.25e-6          # A/dB, the law's slope
F = 250e3
AVG_FROM = 16e-6         # average over the last 8 of 12 periods


def fail(msg):
    print("sine_post: " + msg, file=sys.stderr)
    sys.exit(1)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    dc = np.loadtxt(os.path.join(run, "sine_dc.txt"))
    tr = np.loadtxt(os.path.join(run, "sine_tran.txt"))
    if dc.ndim != 2 or tr.ndim != 2 or dc.shape[1] != 4 or tr.shape[1] != 4:
        fail("missing or malformed data")
    x_dc, out_dc = dc[:, 1], dc[:, 3]
    iamp = float(np.abs(x_dc).max())
    order = np.argsort(x_dc)
    x_dc, out_dc = x_dc[order], out_dc[order]
    t, out = tr[:, 0], tr[:, 3]
    sel = t >= AVG_FROM
    if sel.sum() < 100:
        fail("too few transient points")
    tt = t[sel]
    # mean of the transient output: time-weighted (trapezoid) over whole periods
    mean_out = np.trapezoid(out[sel], tt) / (tt[-1] - tt[0])
    # the DC law over the same waveform
    tg = np.linspace(tt[0], tt[-1], 20001)
    law = np.interp(iamp * np.sin(2 * np.pi * F * tg), x_dc, out_dc)
    mean_law = np.trapezoid(law, tg) / (tg[-1] - tg[0])
    print("iamp_ua = %.4f" % (iamp * 1e6))
    print("mean_out_ua = %.5f" % (mean_out * 1e6))
    print("mean_law_ua = %.5f" % (mean_law * 1e6))
    print("err_db = %.4f" % (abs(mean_out - mean_law) / SLOPE))


if __name__ == "__main__":
    main()
