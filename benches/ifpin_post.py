"""Post script of the IF pin bench. Reads ifpin.txt in $SIGNOFF_DIR: one line a case in the order of
CASES, each a scale column before every value of v(vdd) v(if) i(vifm) v(r1..r5) i(vr1m..vr5m). Prints
the pins' voltages from ideal sources and the shortfall of sources on the supply:

    vif_pos_v, vif_neg_v  IF pin at +100 uA and -100 uA, ideal source
    if_room_v             the nearer of those to its rail (VDD above, VSS below)
    vref_max_v            highest reference pin at full current, selected or dumped, ideal sources
    ref_room_v            VDD - vref_max_v
    if_loss_db            worst |20 log10(I_in / 100 uA)| of the IF source on the supply, either sign
    ref_loss_db           worst |20 log10(I_in / I_k)| of R_k's source on the supply while SEL_k is set
"""
import math
import os
import sys

import numpy as np

IREF = [316.2e-9, 1e-6, 3.162e-6, 10e-6, 31.62e-6]
IIF = 100e-6
# (sources, IF current in units of 100 uA, selected reference or 0), as in benches/ifpin.sp
CASES = ([("ideal", 1, 0), ("ideal", -1, 0)] + [("ideal", 0, k) for k in range(1, 6)]
         + [("limited", 1, 0), ("limited", -1, 0)] + [("limited", 0, k) for k in range(1, 6)])
COLS = 13


def fail(msg):
    print("ifpin_post: " + msg, file=sys.stderr)
    sys.exit(1)


def loss_db(i_in, i_full):
    """deviation of the current put in from the full current, in dB; no current reads 120 dB"""
    return abs(20 * math.log10(max(i_in / i_full, 1e-6)))


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ifpin.txt")
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        fail("ifpin.txt: %s" % err)
    if d.shape != (len(CASES), 2 * COLS):
        fail("ifpin.txt: %d x %d values, expected %d x %d" % (d.shape + (len(CASES), 2 * COLS)))
    d = d[:, 1::2]
    vdd, vif, iif, vr, ir = d[:, 0], d[:, 1], d[:, 2], d[:, 3:8], d[:, 8:13]
    for n, (src, x, k) in enumerate(CASES):
        if src == "ideal" and abs(iif[n] - x * IIF) > 1e-3 * IIF:
            fail("case %d: %.4g A into IF from the ideal source, expected %.4g" % (n, iif[n], x * IIF))
        if src == "ideal" and np.any(np.abs(ir[n] - IREF) > 1e-3 * np.array(IREF)):
            fail("case %d: the ideal references put in %s A" % (n, ir[n]))
    ideal = [n for n, c in enumerate(CASES) if c[0] == "ideal"]
    vpos = vif[CASES.index(("ideal", 1, 0))]
    vneg = vif[CASES.index(("ideal", -1, 0))]
    vmax = max(vr[n].max() for n in ideal)
    print("vif_pos_v = %.4f" % vpos)
    print("vif_neg_v = %.4f" % vneg)
    print("if_room_v = %.4f" % min(vdd[0] - vpos, vneg))
    print("vref_max_v = %.4f" % vmax)
    print("ref_room_v = %.4f" % (vdd[0] - vmax))
    worst = 0.0
    for x in (1, -1):
        n = CASES.index(("limited", x, 0))
        worst = max(worst, loss_db(x * iif[n], IIF))
    print("if_loss_db = %.4f" % worst)
    worst = 0.0
    for k in range(1, 6):
        n = CASES.index(("limited", 0, k))
        worst = max(worst, loss_db(ir[n][k - 1], IREF[k - 1]))
    print("ref_loss_db = %.4f" % worst)


if __name__ == "__main__":
    main()
