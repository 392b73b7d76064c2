"""The logic flow's figures from its reports (flow/figures.py)."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
KNOWN = ROOT / "tests" / "cases" / "flow_known"
BAD = ROOT / "tests" / "cases" / "flow_bad"
SCRIPT = ROOT / "flow" / "figures.py"

FILES = {"route-json": KNOWN / "5_2_route.json", "drc-report": KNOWN / "5_route_drc.rpt",
         "finish-json": KNOWN / "6_report.json", "sta-slow": KNOWN / "sta_slow.rpt",
         "sta-fast": KNOWN / "sta_fast.rpt"}


def run(**replaced):
    files = dict(FILES, **{key.replace("_", "-"): value for key, value in replaced.items()})
    command = [sys.executable, str(SCRIPT)]
    for key, path in files.items():
        command += [f"--{key}", str(path)]
    print(" ".join(command))
    return subprocess.run(command, capture_output=True, text=True, check=False)


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_known_reports_give_known_figures():
    # 1 routing DRC + 2 antenna nets + 4 slew + 8 capacitance + 16 fanout: any term
    # left out or counted twice moves the sum off 31
    result = run()
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["violations"] == 31
    # slow: setup 12.5, hold 0.75 (hold worse); fast: setup -0.3, hold 0.4 (setup
    # worse, and negative): the worst of each pair, in both orders, with its sign
    assert values["slack_slow_ns"] == pytest.approx(0.75, abs=1e-4)
    assert values["slack_fast_ns"] == pytest.approx(-0.3, abs=1e-4)


def test_corners_are_not_swapped():
    result = run(sta_slow=FILES["sta-fast"], sta_fast=FILES["sta-slow"])
    assert result.returncode != 0
    assert "not a report at the slow corner" in result.stderr


@pytest.mark.parametrize("key, path", [
    ("sta_fast", BAD / "missing.rpt"),
    ("sta_fast", BAD / "sta_fast_garbled.rpt"),
    ("sta_fast", BAD / "sta_fast_untimed.rpt"),
    ("sta_fast", BAD / "sta_fast_unclocked.rpt"),
    ("sta_fast", BAD / "sta_fast_no_hold.rpt"),
    ("sta_fast", BAD / "sta_fast_cut.rpt"),
    ("route_json", BAD / "route_no_antenna.json"),
    ("route_json", BAD / "route_cut.json"),
    ("route_json", BAD / "route_float.json"),
    ("route_json", BAD / "missing.json"),
    ("finish_json", BAD / "finish_negative.json"),
    ("drc_report", BAD / "drc_two.rpt"),
    ("drc_report", BAD / "drc_garbled.rpt"),
    ("drc_report", BAD / "missing.rpt"),
])
def test_missing_or_garbled_report_fails(key, path):
    result = run(**{key: path})
    assert result.returncode == 1
    assert result.stderr.startswith("error:")
    assert figures(result.stdout) == {}
