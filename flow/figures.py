"""MASCAL calibration sequencer: the flow's three figures from its reports.

    python3 flow/figures.py --route-json 5_2_route.json --drc-report 5_route_drc.rpt
        --finish-json 6_report.json --sta-slow sta_slow.rpt --sta-fast sta_fast.rpt

violations = the detailed router's DRC count after its last iteration
  (detailedroute__route__drc_errors in the route step's metrics, which must equal
  the markers in its DRC report) + the nets that fail the antenna check after
  detailed routing (detailedroute__antenna__violating__nets) + the max slew,
  max capacitance and max fanout violations of the final design
  (finish__timing__drv__max_slew, __max_cap, __max_fanout in the final report's
  metrics).
slack_slow_ns, slack_fast_ns = the worst of setup (and recovery) and hold (and
  removal) slack in OpenSTA's report at that corner (flow/sta.tcl).

A missing file, key or report line, or a value that doesn't parse, is an error
(exit 1), never a zero.
"""

import argparse
import json
import math
import re
import sys

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_KEYS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
               "finish__timing__drv__max_fanout")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except OSError as e:
        raise ReportError(f"can't read {path}: {e.strerror}") from e


def read_counts(path, keys):
    """Non-negative integer counts under keys in a flow metrics JSON file."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as e:
        raise ReportError(f"{path} is not JSON: {e}") from e
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    counts = {}
    for key in keys:
        if key not in metrics:
            raise ReportError(f"{path} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        counts[key] = value
    return counts


def drc_markers(path):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    text = read_text(path)
    markers = len(re.findall(r"(?m)^violation type:", text))
    if text.strip() and markers == 0:
        raise ReportError(f"{path} holds text but no 'violation type:' markers")
    return markers


def worst_slack(path, corner):
    """Worst of max (setup, recovery) and min (hold, removal) slack, in ns."""
    text = read_text(path)
    if not re.search(rf"(?m)^corner {re.escape(corner)}$", text):
        raise ReportError(f"{path} is not a report at the {corner} corner")
    setup = re.search(r"(?ms)^== check_setup\n(.*?)^== end check_setup$", text)
    if not setup:
        raise ReportError(f"{path} has no check_setup section")
    if setup.group(1).strip():
        raise ReportError(f"{path}: the timer can't time everything:\n{setup.group(1).strip()}")
    slacks = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"(?m)^worst slack {kind} (\S+)$", text)
        if len(lines) != 1:
            raise ReportError(f"{path} has {len(lines)} 'worst slack {kind}' lines, not one")
        try:
            value = float(lines[0])
        except ValueError as e:
            raise ReportError(f"{path}: worst slack {kind} is {lines[0]!r}") from e
        if not math.isfinite(value):
            raise ReportError(f"{path}: worst slack {kind} is {lines[0]} (nothing timed)")
        slacks[kind] = value
    return min(slacks.values()), slacks


def figures(args):
    route = read_counts(args.route_json, ROUTE_KEYS)
    markers = drc_markers(args.drc_report)
    drc = route["detailedroute__route__drc_errors"]
    if markers != drc:
        raise ReportError(f"{args.drc_report} lists {markers} violations, the route metrics {drc}")
    finish = read_counts(args.finish_json, FINISH_KEYS)
    antenna = route["detailedroute__antenna__violating__nets"]
    slew, cap, fanout = (finish[k] for k in FINISH_KEYS)
    slow, slow_parts = worst_slack(args.sta_slow, "slow")
    fast, fast_parts = worst_slack(args.sta_fast, "fast")
    print(f"flow: routing DRC {drc}, antenna nets {antenna}, max slew {slew}, "
          f"max capacitance {cap}, max fanout {fanout}")
    print(f"flow: slow corner setup {slow_parts['max']:.4f} ns, hold {slow_parts['min']:.4f} ns; "
          f"fast corner setup {fast_parts['max']:.4f} ns, hold {fast_parts['min']:.4f} ns")
    print(f"violations = {drc + antenna + slew + cap + fanout}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    for name in ("route-json", "drc-report", "finish-json", "sta-slow", "sta-fast"):
        parser.add_argument(f"--{name}", required=True)
    args = parser.parse_args(argv)
    try:
        figures(args)
    except ReportError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
