"""Post script of the chip bench: reads chip.txt (wrdata of benches/chip.sp) from $SIGNOFF_DIR and
prints law_err_db lsq_err_db slope_ua_db zero_na bp_pre_db bp_post_db iq_ua and the trim codes.
Every law and breakpoint figure is the worse of the two signs (architecture.md, "Best-fit line").
Exits non-zero when the run is unusable (no data, calibration never done). A breakpoint whose SIGN
never crosses in its ramps (it lies outside 200 nA..50 uA) leaves that breakpoint figure unprinted,
with the reason on stderr, so the row reads "not measured" while the law figures still print."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lawfit  # noqa: E402

COLS = ["i_vdd", "i_load", "i_if", "sign1", "sign2", "sign3", "sign4", "sign5", "done"] + \
       ["t%d" % i for i in range(25)]
# The time line of benches/chip.sp
RAMP_PRE, RAMP_PRE_T = 15e-6, 25e-6      # the four pre-trim ramps (up +, down +, up -, down -)
CAL = 120e-6                             # reset released: calibration starts
RAMP_POST, RAMP_POST_T = 410e-6, 50e-6   # the four post-trim ramps
IDLE = (615e-6, 625e-6)
STAIR = {+1: 625e-6, -1: 788e-6}


def stair_window(i):
    """Averaging window of staircase point i: the last 40 % of its dwell (28 us for the first point,
    8 us up to point 10, then 3 us), as stairk() in the deck."""
    if i == 0:
        t0, d = 0.0, 28e-6
    elif i < 10:
        t0, d = 28e-6 + 8e-6 * (i - 1), 8e-6
    else:
        t0, d = 100e-6 + 3e-6 * (i - 10), 3e-6
    return t0 + 0.6 * d, t0 + d - 0.1e-6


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


def breakpoints(d, start, ramp, vth):
    """Worst location error (dB) of the five breakpoints over both signs, up and down averaged."""
    worst = 0.0
    per = []
    for sgn, t_up in ((+1, start), (-1, start + 2 * ramp)):
        for k in range(5):
            s = "sign%d" % (k + 1)
            # up ramp: the last rise (a ramp that starts with a sign reversal can glitch first);
            # down ramp: the first fall (it starts from the up ramp's top with no jump)
            tu = crossing(d, s, t_up, t_up + ramp, vth, rising=True, last=True)
            td = crossing(d, s, t_up + ramp, t_up + 2 * ramp, vth, rising=False)
            if tu is None or td is None:
                print("chip_post: SIGN%d never crossed in the %s ramps starting at %.0f us"
                      % (k + 1, "+" if sgn > 0 else "-", t_up * 1e6), file=sys.stderr)
                return None, None
            xu, xd = abs(x_at(d, tu)), abs(x_at(d, td))
            err = 20 * np.log10(np.sqrt(xu * xd) / lawfit.X_K[k])
            per.append(err)
            worst = max(worst, abs(err))
    return worst, per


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
    bp_pre, per_pre = breakpoints(d, RAMP_PRE, RAMP_PRE_T, vth)
    bp_post, per_post = breakpoints(d, RAMP_POST, RAMP_POST_T, vth)
    figs = {}
    for sgn in (+1, -1):
        wins = [tuple(STAIR[sgn] + t for t in stair_window(i)) for i in range(len(lawfit.staircase()))]
        out = [window_mean(d, "i_load", *w) for w in wins]
        xin = [window_mean(d, "i_if", *w) for w in wins]
        figs[sgn] = lawfit.law_figures(np.abs(xin), np.array(out))
        np.savetxt(os.path.join(run, "law_%s.txt" % ("pos" if sgn > 0 else "neg")),
                   np.column_stack([np.abs(xin), out]), header="x_A out_A")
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
    for name, worst, per in (("pre", bp_pre, per_pre), ("post", bp_post, per_post)):
        if worst is None:
            continue
        print("bp_%s_db = %.4f" % (name, worst))
        for k in range(5):
            print("bp%d_%s_db = %.4f" % (k + 1, name, max(per[k], per[k + 5], key=abs)))
    print("iq_ua = %.3f" % (iq * 1e6))
    print("t_done_us = %.2f" % (t_done * 1e6))
    for k, c in enumerate(codes):
        print("code%d = %d" % (k + 1, c))


if __name__ == "__main__":
    main()
