"""Record of a full sign-off run (make signoff): its verdict, each group's items and the spec table,
read from build/signoff/NAME/report.json and spec/table.md (a group's notes stay in report.json). A
missing file or key fails."""
import json
import sys


def record(build, name, run):
    with open(f"{build}/{name}/report.json") as f:
        rep = json.load(f)
    with open(f"{build}/{name}/spec/table.md") as f:
        table = f.read().strip()
    out = [f"# {name}: full sign-off, {run}", "",
           f"Written by benches/results.py, which make signoff runs, from build/signoff/{name}/report.json",
           "and spec/table.md. Only SIGNOFF PASS is signed off; every failure of an OPEN run is in signoff/pending.",
           "", f"Verdict: SIGNOFF {rep['verdict']}", "",
           "| group | status | seconds | items |", "|---|---|---|---|"]
    for group, check in rep["checks"].items():
        if group == "spec":
            items = "the table below"
        else:
            items = "; ".join(f"{i['name']}: {i['status']}, {i['text']}" for i in check["items"])
        out.append(f"| {group} | {check['status']} | {check['seconds']:.0f} | {items.replace('|', '/')} |")
    out += ["", table, ""]
    return "\n".join(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: results.py BUILD_SIGNOFF_DIR NAME RUN_LABEL")
    sys.stdout.write(record(*sys.argv[1:]))
