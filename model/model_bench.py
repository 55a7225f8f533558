"""Command bench `model` (signoff/scrpwl.toml): block figures, the model, and the transistors.

Runs benches/model_rect.sp, model_cell.sp, model_summer.sp and model_top.sp through ngspice after the kit header and the
cells' netlist that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), in $SIGNOFF_DIR; composes the
law from the block tables (model/scrpwl_model.py); compares its law-error curve with the whole
circuit's, both at code 16, point by point, each against its own best-fit line.
Prints delta_db (the row), the two law errors, the trim steps and the output noise.
Exits non-zero when a simulation fails or leaves no data.
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import lawfit          # noqa: E402
import scrpwl_model    # noqa: E402


def fail(msg):
    print("model_bench: " + msg, file=sys.stderr)
    sys.exit(1)


def run_deck(name, run, extra=()):
    """Write RUN/name = header + netlist (+ extra includes) + the deck's body, run ngspice, return its log."""
    src = open(os.path.join(ROOT, "benches", name)).read().splitlines()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    deck = [src[0], ".include %s" % header, ".include %s" % netlist] + \
        [".include %s" % e for e in extra] + src[1:]
    path = os.path.join(run, name)
    open(path, "w").write("\n".join(deck) + "\n")
    res = subprocess.run(["ngspice", "-b", name], cwd=run, capture_output=True, text=True)
    log = res.stdout + res.stderr
    open(path + ".log", "w").write(log)
    if res.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Fatal", log, re.M):
        fail("%s failed; see %s.log" % (name, path))
    return log


def table(run, name, ncols):
    """wrdata file: (scale, value) pairs; returns the scale and the ncols values."""
    path = os.path.join(run, name)
    if not os.path.exists(path):
        fail("no %s" % path)
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 2 * ncols:
        fail("%s: %d columns, expected %d" % (name, d.shape[1], 2 * ncols))
    return d[:, 0], [d[:, 2 * i + 1] for i in range(ncols)]


def error_curve(x, out):
    """Law error of each point, dB, against the curve's own best-fit (minimax) line."""
    db = 20 * np.log10(np.abs(x) / 1e-9)
    m, c, _ = lawfit.minimax_line(db, out)
    return (out - (m * db + c)) / m


def main():
    run = os.environ.get("SIGNOFF_DIR") or fail("SIGNOFF_DIR is not set")
    for deck in ("model_rect.sp", "model_cell.sp", "model_summer.sp"):
        run_deck(deck, run)
    log = run_deck("model_top.sp", run, [os.path.join(ROOT, "spice", "scrpwl.spice")])

    _, (xp, *pos) = table(run, "model_rect_pos.txt", 7)
    _, (xn, *neg) = table(run, "model_rect_neg.txt", 7)
    cell_in, (cell_y,) = table(run, "model_cell.txt", 1)
    knee_in, (knee_y,) = table(run, "model_cell_knee.txt", 1)
    keep = (cell_in < knee_in[0]) | (cell_in > knee_in[-1])
    cell_in = np.concatenate([cell_in[keep], knee_in])
    cell_y = np.concatenate([cell_y[keep], knee_y])
    order = np.argsort(cell_in)
    cell_in, cell_y = cell_in[order], cell_y[order]
    sum_in, (sum_out,) = table(run, "model_summer.txt", 1)
    _, (dac_ec,) = table(run, "model_dac.txt", 1)
    if len(dac_ec) != 32:
        fail("DAC table has %d codes" % len(dac_ec))

    worst = {}
    for sgn, x_b, cols in ((+1, xp, pos), (-1, xn, neg)):
        blocks = scrpwl_model.Blocks(np.abs(x_b), cols[:5], cols[5], cell_in, cell_y,
                                     sum_in, sum_out, dac_ec)
        _, (xt, out_t) = table(run, "model_top_%s.txt" % ("pos" if sgn > 0 else "neg"), 2)
        out_m = scrpwl_model.law(blocks, xt)
        e_t, e_m = error_curve(xt, out_t), error_curve(xt, out_m)
        worst[sgn] = (float(np.abs(e_m - e_t).max()), float(np.abs(e_t).max()), float(np.abs(e_m).max()))
        np.savetxt(os.path.join(run, "model_law_%s.txt" % ("pos" if sgn > 0 else "neg")),
                   np.column_stack([xt, out_t, out_m, e_t, e_m]),
                   header="x_A out_transistors_A out_model_A err_transistors_dB err_model_dB")
    steps = scrpwl_model.trim_steps_db(blocks)
    print("delta_db = %.4f" % max(w[0] for w in worst.values()))
    print("law_err_transistors_db = %.4f" % max(w[1] for w in worst.values()))
    print("law_err_model_db = %.4f" % max(w[2] for w in worst.values()))
    print("trim_step_min_db = %.4f" % steps.min())
    print("trim_step_max_db = %.4f" % steps.max())
    print("trim_low_pct = %.2f" % (100 * (dac_ec[0] / dac_ec[16] - 1)))
    print("trim_high_pct = %.2f" % (100 * (dac_ec[31] / dac_ec[16] - 1)))
    for name in ("noise_1u_na", "noise_10u_na"):
        m = re.search(r"^%s = ([-+0-9.eE]+)" % name, log, re.M)
        if not m:
            fail("no %s in the top deck's log" % name)
        n = float(m.group(1))
        print("%s = %.4f" % (name, n))
        print("%s = %.5f" % (name.replace("_na", "_db"), scrpwl_model.noise_db(n * 1e-9)))


if __name__ == "__main__":
    main()
