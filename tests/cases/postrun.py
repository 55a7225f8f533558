"""Runs a bench post script's main() on a folder of test data, as signoff would ($SIGNOFF_DIR), and
returns the figures it printed ("name = value")."""
import contextlib
import io
import os


def figures(main, run):
    old = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = run
    buf = io.StringIO()
    try:
        with contextlib.redirect_stdout(buf), contextlib.redirect_stderr(io.StringIO()):
            main()
    finally:
        if old is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = old
    return dict((l.split(" = ")[0], float(l.split(" = ")[1])) for l in buf.getvalue().splitlines() if " = " in l)
