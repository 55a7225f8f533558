"""The law figures (the law and its best-fit line), shared by the bench post scripts.

Best-fit line: the minimax (Chebyshev) line of out against 20*log10(|x|) over the DC points of one
sign. law_err_db = worst |out - line| / slope. The least-squares error is printed beside it.
"""
import math
import numpy as np

# The ideal law: out(x) = m_lin*|x| + sum_k w*min(s_k*|x|, E_c)
E_NOM = 316.2e-9
S_K = (1.0, 0.3162, 0.1, 0.03162, 0.01)
W = 7.906
M_LIN = 0.0366
X_K = tuple(E_NOM / s for s in S_K)          # breakpoints: 316 nA .. 31.6 uA


def ideal_out(x):
    """Ideal five-breakpoint law, amperes in and out."""
    ax = np.abs(np.asarray(x, dtype=float))
    return M_LIN * ax + sum(W * np.minimum(s * ax, E_NOM) for s in S_K)


def staircase(n=31, lo=100e-9, hi=100e-6):
    """The 31 log-spaced DC points, 100 nA to 100 uA."""
    return lo * (hi / lo) ** (np.arange(n) / (n - 1))


def _spread(db, out, m):
    r = out - m * db
    return (r.max() - r.min()) / 2.0, (r.max() + r.min()) / 2.0


def minimax_line(db, out):
    """Chebyshev line out = m*db + c: the spread of out - m*db is convex in m; golden-section search."""
    db = np.asarray(db, float)
    out = np.asarray(out, float)
    m0 = np.polyfit(db, out, 1)[0]
    lo, hi = m0 * 0.5 - 1e-12, m0 * 1.5 + 1e-12
    g = (math.sqrt(5) - 1) / 2
    a, b = hi - g * (hi - lo), lo + g * (hi - lo)
    for _ in range(200):
        if _spread(db, out, a)[0] < _spread(db, out, b)[0]:
            hi = b
        else:
            lo = a
        a, b = hi - g * (hi - lo), lo + g * (hi - lo)
    m = (lo + hi) / 2
    err, c = _spread(db, out, m)
    return m, c, err


def knee(x, out, xk, inner=1.5, outer=2.5, least=5):
    """Breakpoint read from the law: where the straight lines fitted to out(|x|) on either side of the
    nominal breakpoint xk meet. The windows xk/outer..xk/inner and xk*inner..xk*outer hold no other
    breakpoint (they are 3.16x apart). Raises ValueError on too few points, no step down in slope, or a
    knee outside xk/inner..xk*inner."""
    x = np.abs(np.asarray(x, float))
    out = np.asarray(out, float)
    if x.shape != out.shape or not (np.isfinite(x).all() and np.isfinite(out).all()):
        raise ValueError("knee: x and out must be finite and of one length")
    lo = (x >= xk / outer) & (x <= xk / inner)
    hi = (x >= xk * inner) & (x <= xk * outer)
    if lo.sum() < least or hi.sum() < least:
        raise ValueError("knee at %.3g A: %d and %d points in the windows" % (xk, lo.sum(), hi.sum()))
    b1, a1 = np.polyfit(x[lo], out[lo], 1)
    b2, a2 = np.polyfit(x[hi], out[hi], 1)
    if not b1 > b2:
        raise ValueError("knee at %.3g A: slope does not step down (%.4g, %.4g)" % (xk, b1, b2))
    xs = (a2 - a1) / (b1 - b2)
    if not xk / inner <= xs <= xk * inner:
        raise ValueError("knee at %.3g A: lines meet at %.3g A, outside the windows" % (xk, xs))
    return float(xs)


def worst_db(errs):
    """The error of largest magnitude, with its sign."""
    errs = list(errs)
    if not errs:
        raise ValueError("worst_db: no values")
    return max(errs, key=abs)


def law_figures(x, out):
    """Figures of one sign: x (A, one sign) and out (A). Returns a dict in the bench's units."""
    db = 20 * np.log10(np.abs(np.asarray(x, float)) / 1e-9)      # dB re 1 nA
    out = np.asarray(out, float)
    m, c, err = minimax_line(db, out)
    ls_m, ls_c = np.polyfit(db, out, 1)
    ls_r = out - (ls_m * db + ls_c)
    return {
        "law_err_db": err / m,
        "lsq_err_db": float(np.abs(ls_r).max() / ls_m),
        "slope_ua_db": m * 1e6,
        "zero_na": 10 ** (-c / m / 20),
    }
