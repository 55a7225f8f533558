"""Post script of the sine bench: the averaged transient output against the DC law averaged over the
same waveform. err_db = |mean(out) - mean(law)| / (0.25 uA/dB): the output error read as a level
error, as every law figure is (a ratio would hide offsets). The law comes from DC operating points of
the same circuit (two .dc sweeps of IF), interpolated linearly."""
import os
import sys

import numpy as np

SLOPE = 0.25e-6          # A/dB, the law's slope
F = 250e3
AVG = (16e-6, 40e-6)     # the last 6 of the 10 sine periods


def fail(msg):
    print("sine_post: " + msg, file=sys.stderr)
    sys.exit(1)


def load(run, name):
    d = np.loadtxt(os.path.join(run, name), ndmin=2)
    if d.shape[1] != 4 or len(d) < 100:
        fail("%s: missing or malformed data" % name)
    return d[:, 0], d[:, 1], d[:, 3]


def load_dc(run, name):
    """A .dc sweep's wrdata: (sweep, IF current, sweep, output current)."""
    d = np.loadtxt(os.path.join(run, name), ndmin=2)
    if d.shape[1] != 4 or len(d) < 5:
        fail("%s: missing or malformed data" % name)
    return d[:, 1], d[:, 3]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    t, x, out = load(run, "sine_tran.txt")
    x1, out1 = load_dc(run, "sine_dc1.txt")
    x2, out2 = load_dc(run, "sine_dc2.txt")
    x_dc = np.concatenate((x1, x2))
    out_dc = np.concatenate((out1, out2))
    order = np.argsort(x_dc, kind="stable")
    x_dc, out_dc = x_dc[order], out_dc[order]
    keep = np.concatenate(([True], np.diff(x_dc) > 1e-15))
    x_dc, out_dc = x_dc[keep], out_dc[keep]
    iamp = float(np.abs(x).max())
    if x_dc[0] > -0.99 * iamp or x_dc[-1] < 0.99 * iamp:
        fail("the DC law does not span the sine")
    sel = (t >= AVG[0]) & (t <= AVG[1])
    ts = t[sel]
    mean_out = np.trapezoid(out[sel], ts) / (ts[-1] - ts[0])
    # the law over the same waveform: the source's own current, sampled finely
    tg = np.linspace(ts[0], ts[-1], 20001)
    law = np.interp(np.interp(tg, t, x), x_dc, out_dc)
    mean_law = np.trapezoid(law, tg) / (tg[-1] - tg[0])
    print("sine_post: reference law from %d DC operating points (.dc sweeps of IF), not a ramp" % len(x_dc))
    print("law_points = %d" % len(x_dc))
    print("iamp_ua = %.4f" % (iamp * 1e6))
    print("mean_out_ua = %.5f" % (mean_out * 1e6))
    print("mean_law_ua = %.5f" % (mean_law * 1e6))
    print("err_db = %.4f" % (abs(mean_out - mean_law) / SLOPE))


if __name__ == "__main__":
    main()
