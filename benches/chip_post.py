"""Post script of the chip bench: reads chip.txt (wrdata of benches/chip.sp) from $SIGNOFF_DIR and
prints law_err_db lsq_err_db slope_ua_db zero_na bp_pre_db bp_post_db iq_ua and the trim codes.
Every law and breakpoint figure is the worse of the two signs, read on held DC levels: the law and the
breakpoints after trim on the 31-point staircase, the breakpoints before trim on the knee points (the
staircase's points on either side of each breakpoint); a breakpoint is the knee of out(|x|)
(lawfit.knee). Each SIGN's trip on the post-trim ramps is printed beside them (a ramp reading). Exits non-zero when the run is unusable (no data, calibration never done). A knee that cannot be
read leaves the breakpoint figures unprinted, with the reason on stderr, so the row reads "not
measured" while the law figures still print."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lawfit  # noqa: E402

COLS = ["i_vdd", "i_load", "i_if", "sign1", "sign2", "sign3", "sign4", "sign5", "done"] + \
       ["t%d" % i for i in range(25)]
# The time line of benches/chip.sp
KNEES = {+1: 15e-6, -1: 91e-6}           # pre-trim knee points, codes 16
KNEE_N = [5 * (i // 2) + 2 + i % 2 for i in range(12)]   # their staircase indices, kneek() in the deck
CAL = 170e-6                             # reset released: calibration starts
RAMP_POST, RAMP_POST_T = 460e-6, 25e-6   # the four post-trim ramps: SIGN's trips
IDLE = (565e-6, 575e-6)
STAIR = {+1: 575e-6, -1: 738e-6}


def dwell_window(t0, d):
    """the last 40 % of a dwell"""
    return t0 + 0.6 * d, t0 + d - 0.1e-6


def stair_window(i):
    """Averaging window of staircase point i (stairk() in the deck: 28 us for the first point, 8 us
    up to point 10, then 3 us)."""
    if i == 0:
        return dwell_window(0.0, 28e-6)
    if i < 10:
        return dwell_window(28e-6 + 8e-6 * (i - 1), 8e-6)
    return dwell_window(100e-6 + 3e-6 * (i - 10), 3e-6)


def knee_window(i):
    """Averaging window of knee point i (kneei() in the deck: 28 us, then 8 us for three, then 3 us)."""
    if i == 0:
        return dwell_window(0.0, 28e-6)
    if i < 4:
        return dwell_window(28e-6 + 8e-6 * (i - 1), 8e-6)
    return dwell_window(52e-6 + 3e-6 * (i - 4), 3e-6)


def fail(msg):
    print("chip_post: " + msg, file=sys.stderr)
    sys.exit(1)


def load(path):
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 2 * len(COLS):
        fail("%s: expected %d columns, got %s" % (path, 2 * len(COLS), raw.shape))
    d = {"t": raw[:, 0]}
    for i, name in enumerate(COLS):
        d[name] = raw[:, 2 * i + 1]
    return d


def window_mean(d, name, t0, t1):
    sel = (d["t"] >= t0) & (d["t"] <= t1)
    if sel.sum() < 3:
        fail("too few points of %s in %.1f-%.1f us" % (name, t0 * 1e6, t1 * 1e6))
    return float(d[name][sel].mean())


def crossing(d, sig, t0, t1, vth, rising, last=False):
    """Time of the first (or last) crossing of vth in [t0, t1], linearly interpolated."""
    sel = np.where((d["t"] >= t0) & (d["t"] <= t1))[0]
    v = d[sig][sel] - vth
    idx = np.where((v[:-1] < 0) & (v[1:] >= 0))[0] if rising else \
        np.where((v[:-1] >= 0) & (v[1:] < 0))[0]
    if len(idx) == 0:
        return None
    i = idx[-1] if last else idx[0]
    ta, tb = d["t"][sel[i]], d["t"][sel[i + 1]]
    va, vb = v[i], v[i + 1]
    return ta + (tb - ta) * (-va) / (vb - va)


def x_at(d, t):
    return float(np.interp(t, d["t"], d["i_if"]))


def held(d, start, windows):
    """(|x|, out) averaged over each window after start"""
    w = [tuple(start + t for t in win) for win in windows]
    return (np.abs([window_mean(d, "i_if", *v) for v in w]), np.array([window_mean(d, "i_load", *v) for v in w]))


def breakpoints(points):
    """Breakpoint errors (dB) read from the law on held DC levels: lawfit.knee on the points of each
    sign, per breakpoint the worse of the two signs. None, with the reason on stderr, where a knee
    cannot be read. points: {sign: (|x|, out)}."""
    per = []
    for sgn, (x, out) in sorted(points.items()):
        try:
            per.append([20 * np.log10(lawfit.knee(x, out, xk, outer=2.6, least=2) / xk) for xk in lawfit.X_K])
        except ValueError as err:
            print("chip_post: %s sign: %s" % ("+" if sgn > 0 else "-", err), file=sys.stderr)
            return None
    return [lawfit.worst_db(pair) for pair in zip(*per)]


def sign_trips(d, start, ramp, vth):
    """SIGN_k's trip on the same ramps (printed beside the law's knee): the last rise on the up ramp,
    the first fall on the down ramp, averaged geometrically; per breakpoint the worse sign. None for a
    SIGN that does not cross."""
    per = []
    for t_up in (start, start + 2 * ramp):
        errs = []
        for k in range(5):
            s = "sign%d" % (k + 1)
            tu = crossing(d, s, t_up, t_up + ramp, vth, rising=True, last=True)
            td = crossing(d, s, t_up + ramp, t_up + 2 * ramp, vth, rising=False)
            if tu is None or td is None:
                return None
            xs = np.sqrt(abs(x_at(d, tu)) * abs(x_at(d, td)))
            errs.append(20 * np.log10(xs / lawfit.X_K[k]))
        per.append(errs)
    return [lawfit.worst_db(pair) for pair in zip(*per)]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = load(os.path.join(run, "chip.txt"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    vth = vdd / 2
    t_done = crossing(d, "done", CAL, RAMP_POST, vth, rising=True)
    if t_done is None:
        fail("DONE never rose before the post-trim ramps")
    codes = []
    for k in range(5):
        bits = [d["t%d" % (5 * k + b)][-1] > vth for b in range(5)]
        codes.append(sum(1 << b for b, on in enumerate(bits) if on))
    stair = {sgn: held(d, STAIR[sgn], [stair_window(i) for i in range(len(lawfit.staircase()))])
             for sgn in (+1, -1)}
    knees = {sgn: held(d, KNEES[sgn], [knee_window(i) for i in range(len(KNEE_N))]) for sgn in (+1, -1)}
    bps = {"pre": breakpoints(knees), "post": breakpoints(stair)}
    trips = {"post": sign_trips(d, RAMP_POST, RAMP_POST_T, vth)}
    figs = {}
    for sgn, (x, out) in stair.items():
        figs[sgn] = lawfit.law_figures(x, out)
        np.savetxt(os.path.join(run, "law_%s.txt" % ("pos" if sgn > 0 else "neg")),
                   np.column_stack([x, out]), header="x_A out_A")
    worse = max(figs.values(), key=lambda f: f["law_err_db"])
    iq = -window_mean(d, "i_vdd", *IDLE)
    print("law_err_db = %.4f" % worse["law_err_db"])
    print("lsq_err_db = %.4f" % max(f["lsq_err_db"] for f in figs.values()))
    # slope and zero: the sign farther from nominal is the worse one
    print("slope_ua_db = %.5f" % max((f["slope_ua_db"] for f in figs.values()), key=lambda s: abs(s - 0.25)))
    print("zero_na = %.3f" % max((f["zero_na"] for f in figs.values()), key=lambda z: abs(z - 63.7)))
    for sgn, name in ((+1, "pos"), (-1, "neg")):
        print("law_err_%s_db = %.4f" % (name, figs[sgn]["law_err_db"]))
        print("zero_%s_na = %.3f" % (name, figs[sgn]["zero_na"]))
    for name in ("pre", "post"):
        if bps[name] is not None:
            print("bp_%s_db = %.4f" % (name, max(abs(e) for e in bps[name])))
            for k, e in enumerate(bps[name]):
                print("bp%d_%s_db = %.4f" % (k + 1, name, e))
        if trips.get(name) is not None:
            for k, e in enumerate(trips[name]):
                print("bp%d_sign_%s_db = %.4f" % (k + 1, name, e))
    print("iq_ua = %.3f" % (iq * 1e6))
    print("t_done_us = %.2f" % (t_done * 1e6))
    for k, c in enumerate(codes):
        print("code%d = %d" % (k + 1, c))


if __name__ == "__main__":
    main()
