"""Figures of the cal_ctrl OpenROAD flow (make flow), read from the flow's own reports.

    python3 benches/flow_post.py [WORK_HOME]      (default build/flow)

Prints
    violations = N        routing DRC + antenna + every other violation count the flow reports
    setup_slack_ns = X    worst setup slack of the final design, worst of the slow and fast corners
    hold_slack_ns = X     worst hold slack, the same
A missing report or key, or a DRC report that cannot be read, exits 1.
"""
import json
import re
import sys
from pathlib import Path

STEM = "sky130hd/cal_ctrl/base"


def fail(msg):
    print(f"flow_post: {msg}", file=sys.stderr)
    sys.exit(1)


def load(path):
    if not path.is_file():
        fail(f"missing report {path}")
    try:
        return json.loads(path.read_text())
    except ValueError as err:
        fail(f"unreadable report {path}: {err}")


def get(metrics, path, key):
    if key not in metrics:
        fail(f"no {key} in {path}")
    value = metrics[key]
    if not isinstance(value, (int, float)):
        fail(f"{key} in {path} is not a number: {value!r}")
    return value


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else "build/flow")
    logs = work / "logs" / STEM
    reports = work / "reports" / STEM

    route_json = logs / "5_2_route.json"
    place_json = logs / "3_5_place_dp.json"
    final_json = logs / "6_report.json"
    route = load(route_json)
    place = load(place_json)
    final = load(final_json)

    # Routing DRC: the router's count, and the violations listed in its DRC report (empty when clean).
    drc_rpt = reports / "5_route_drc.rpt"
    if not drc_rpt.is_file():
        fail(f"missing report {drc_rpt}")
    text = drc_rpt.read_text()
    drc_listed = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and drc_listed == 0:
        fail(f"{drc_rpt} is not empty but lists no 'violation type:' line")
    drc = max(get(route, route_json, "detailedroute__route__drc_errors"), drc_listed)

    counts = {
        "drc": drc,
        "antenna_nets": get(route, route_json, "detailedroute__antenna__violating__nets"),
        "antenna_pins": get(route, route_json, "detailedroute__antenna__violating__pins"),
        "placement": get(place, place_json, "detailedplace__design__violations"),
        "max_slew": get(final, final_json, "finish__timing__drv__max_slew"),
        "max_cap": get(final, final_json, "finish__timing__drv__max_cap"),
        "max_fanout": get(final, final_json, "finish__timing__drv__max_fanout"),
        "setup_paths": get(final, final_json, "finish__timing__drv__setup_violation_count"),
        "hold_paths": get(final, final_json, "finish__timing__drv__hold_violation_count"),
        "flow_errors": get(final, final_json, "finish__flow__errors__count"),
    }
    # The stock flow reports its worst slack over every corner it loaded (CORNERS = slow fast).
    setup = get(final, final_json, "finish__timing__setup__ws")
    hold = get(final, final_json, "finish__timing__hold__ws")

    finish_rpt = reports / "6_finish.rpt"
    if not finish_rpt.is_file():
        fail(f"missing report {finish_rpt}")
    m = re.search(r"^worst slack max\s+(-?[0-9.]+)", finish_rpt.read_text(), re.M)
    if not m:
        fail(f"no 'worst slack max' line in {finish_rpt}")
    if abs(float(m.group(1)) - setup) > 0.01:
        fail(f"{finish_rpt} gives worst setup slack {m.group(1)} against {setup} in {final_json}")

    cells = final.get("finish__design__instance__count__stdcell", "?")
    area = final.get("finish__design__die__area", "?")
    print("flow: cal_ctrl on sky130hd, " + ", ".join(f"{k} {int(v)}" for k, v in counts.items())
          + f"; {cells} instances, die {area} um2")
    print(f"violations = {int(sum(counts.values()))}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


if __name__ == "__main__":
    main()
