"""Writes the datasheet's plots (doc/*.png) from the last sign-off run's chip bench at tt.

    build/venv/bin/pip install matplotlib     (once; the plots are not part of CI)
    build/venv/bin/python3 doc/plots.py [RUN [LABEL]]

RUN defaults to build/signoff/scrpwl/spec/chip/tt, the folder of make signoff's chip run at tt; LABEL
(for example the commit that was run) and RUN are written into each plot's title. The PNGs are
generated files, committed with this generator.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import lawfit  # noqa: E402


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/scrpwl/spec/chip/tt"
    tag = "run: " + run + ("" if len(sys.argv) < 3 else ", " + sys.argv[2])
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7, 7), sharex=True)
    for name, style in (("pos", "o-"), ("neg", "s--")):
        d = np.loadtxt(os.path.join(run, "law_%s.txt" % name))
        x, out = d[:, 0], d[:, 1]
        db = 20 * np.log10(x / 1e-9)
        m, c, err = lawfit.minimax_line(db, out)
        ax1.plot(x * 1e6, out * 1e6, style, ms=3, label="%s input, after trim" % ("+" if name == "pos" else "-"))
        ax2.plot(x * 1e6, (out - (m * db + c)) / m, style, ms=3,
                 label="%s: worst %.2f dB" % ("+" if name == "pos" else "-", err / m))
    xi = lawfit.staircase()
    ax1.plot(xi * 1e6, lawfit.ideal_out(xi) * 1e6, "k:", label="ideal five-breakpoint law")
    xi_db = 20 * np.log10(xi / 1e-9)
    mi, ci, ei = lawfit.minimax_line(xi_db, lawfit.ideal_out(xi))
    ax2.plot(xi * 1e6, (lawfit.ideal_out(xi) - (mi * xi_db + ci)) / mi, "k:", label="ideal law: %.2f dB" % (ei / mi))
    for a in (ax1, ax2):
        a.set_xscale("log")
        a.grid(True, which="both", alpha=0.3)
        a.legend(fontsize=8)
    ax1.set_ylabel("output current (uA)")
    ax2.set_ylabel("law error against the minimax line of its sign (dB)")
    ax2.axhline(1.5, color="r", lw=0.8)
    ax2.axhline(-1.5, color="r", lw=0.8)
    ax2.set_xlabel("IF current (uA)")
    ax1.set_title("scrpwl DC law at tt, 1.8 V, 27 C\n" + tag, fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "law_tt.png"), dpi=90)
    print("wrote doc/law_tt.png from", run)


if __name__ == "__main__":
    main()
