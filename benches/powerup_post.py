"""Post script of the power-up bench: the output after each power-up against the DC solution of the
same circuit. Reads powerup_dc.txt, powerup_fast.txt and powerup_slow.txt (wrdata: scale, i(vload),
scale, VBNC) in $SIGNOFF_DIR. Prints each case's error (out - DC, uA) and VBNC at its read time, and
out_err_ua, the largest error in magnitude."""
import os
import sys

import numpy as np

# read times, as in benches/powerup.sp: 40 us after each IF step (tup = 0.1 us for run 1, 200 us for run 2)
CASES = [("ramp", "powerup_fast.txt", 0.1e-6 + 60e-6),
         ("off", "powerup_fast.txt", 0.1e-6 + 130.3e-6),
         ("slow", "powerup_slow.txt", 200e-6 + 60e-6)]
# the DC output at 1 uA of IF is about 6 uA; under 1 uA the DC solution is not the live one
LIVE = 1e-6


def fail(msg):
    print("powerup_post: " + msg, file=sys.stderr)
    sys.exit(1)


def load(run, name, rows):
    try:
        d = np.loadtxt(os.path.join(run, name), ndmin=2)
    except (OSError, ValueError) as err:
        fail("%s: %s" % (name, err))
    if d.shape[1] != 4 or len(d) < rows:
        fail("%s: missing or malformed data" % name)
    return d


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    dc = load(run, "powerup_dc.txt", 1)
    out_dc = dc[0, 1]
    if out_dc < LIVE:
        fail("the DC output is %.4g uA: not the live solution" % (out_dc * 1e6))
    print("out_dc_ua = %.4f" % (out_dc * 1e6))
    print("vbnc_dc_v = %.4f" % dc[0, 3])
    worst = 0.0
    for case, name, t in CASES:
        d = load(run, name, 100)
        if d[-1, 0] < t - 1e-9:
            fail("%s ends at %.2f us, before the read at %.2f us" % (name, d[-1, 0] * 1e6, t * 1e6))
        err = np.interp(t, d[:, 0], d[:, 1]) - out_dc
        print("err_%s_ua = %.4f" % (case, err * 1e6))
        print("vbnc_%s_v = %.4f" % (case, np.interp(t, d[:, 2], d[:, 3])))
        if abs(err) > abs(worst):
            worst = err
    print("out_err_ua = %.4f" % (abs(worst) * 1e6))


if __name__ == "__main__":
    main()
