"""scrpwl model: the law composed from block figures.

    out(x) = S( XLIN(|x|) + sum_k Y( XC_k(|x|) ) )

XC_k(|x|) = g_k(|x|) * s_k * |x| and XLIN(|x|) = g_lin(|x|) * m_lin * |x| are rect's copies, Y(i) is
the breakpoint cell's output against its input current (ideally w*min(i, E_c)), S(i) the summer's
output against its input. Each is a table measured on one block (benches/model_rect.sp, model_cell.sp, model_summer.sp); the model
interpolates them, log-linearly in current. The ideal law is the same formula with g = 1,
Y(i) = w*min(i, E_c) and S(i) = i (benches/lawfit.py).

Trim steps: E_c(code) from the DAC table; a breakpoint moves by 20*log10(E_c(c+1)/E_c(c)) dB a code.
Output noise: from .noise on the whole circuit, read as a level error: i_rms / slope (dB).
"""
import numpy as np


class Blocks:
    """Block tables: each a pair of increasing arrays (input current, output current)."""

    def __init__(self, rect_x, rect_xc, rect_xlin, cell_in, cell_y, sum_in, sum_out, dac_ec):
        self.rect_x = np.asarray(rect_x)          # |x|, the 31 staircase points
        self.rect_xc = np.asarray(rect_xc)        # XC_k at those points, shape (5, 31)
        self.rect_xlin = np.asarray(rect_xlin)
        self.cell_in, self.cell_y = np.asarray(cell_in), np.asarray(cell_y)
        self.sum_in, self.sum_out = np.asarray(sum_in), np.asarray(sum_out)
        self.dac_ec = np.asarray(dac_ec)          # E_c at codes 0..31


def _loglin(x, xs, ys):
    """Interpolate y(x) with x on a log scale (the copies are tabled on a log staircase)."""
    return np.interp(np.log(x), np.log(xs), ys)


def xc(b, k, ax):
    """rect's copy to cell k+1: XC_k(|x|)."""
    return _loglin(ax, b.rect_x, b.rect_xc[k])


def xlin(b, ax):
    """rect's copy to the summer: XLIN(|x|)."""
    return _loglin(ax, b.rect_x, b.rect_xlin)


def cell(b, i):
    """Breakpoint cell: Y(i), its output against its input current."""
    return np.interp(i, b.cell_in, b.cell_y)


def summer(b, i):
    """Summer: S(i)."""
    return np.interp(i, b.sum_in, b.sum_out)


def law(b, x):
    """out(x) = S( XLIN(|x|) + sum_k Y(XC_k(|x|)) )."""
    ax = np.abs(np.asarray(x, float))
    total = xlin(b, ax) + sum(cell(b, xc(b, k, ax)) for k in range(5))
    return summer(b, total)


def trim_steps_db(b):
    """Breakpoint move per code, dB: 20*log10(E_c(c+1)/E_c(c)), codes 0..30."""
    ec = b.dac_ec
    return 20 * np.log10(ec[1:] / ec[:-1])


def noise_db(i_rms, slope=0.25e-6):
    """Output noise read as a level error: i_rms / slope (slope in A/dB)."""
    return i_rms / slope
