"""Bias settling measurement."""

import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "settle.py"

specification = importlib.util.spec_from_file_location("settle", SCRIPT)
settle = importlib.util.module_from_spec(specification)
specification.loader.exec_module(settle)

# The cases' records end at 160 us: 159.01 us past the 1 us ramp's 99 % point, 61 us past
# the 100 us ramp's
FAST_RECORD = 159.01
SLOW_RECORD = 61.0


def run(case):
    print(f"settle on {case}")
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / case))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True, check=False)


def figures(output, name="settle_us"):
    return [float(line.split("=")[1]) for line in output.splitlines()
            if line.startswith(f"{name} =")]


def test_known_answer_for_each_ramp():
    # 4.00 us after the 1 us ramp's 99 % point, 2.00 us after the 100 us ramp's; the last
    # entry into the band counts, not the first
    result = run("settle_known")
    assert result.returncode == 0, result.stderr
    fast, slow = figures(result.stdout)
    assert fast == pytest.approx(4.0, abs=0.01)
    assert slow == pytest.approx(2.0, abs=0.01)


def test_known_current_error_for_each_ramp():
    # IBD1 at 1.08 uA on the 1 us ramp, IBD2 at 0.88 uA on the 100 us ramp
    result = run("settle_known")
    assert result.returncode == 0, result.stderr
    fast, slow = figures(result.stdout, "current_error_pct")
    assert fast == pytest.approx(8.0, abs=0.01)
    assert slow == pytest.approx(12.0, abs=0.01)


def test_worst_output_is_reported_in_both_orders():
    for case in ("settle_order_a", "settle_order_b"):
        result = run(case)
        assert result.returncode == 0, result.stderr
        fast, slow = figures(result.stdout)
        assert fast == pytest.approx(6.0, abs=0.01), case
        assert slow == 0.0, case
        fast, slow = figures(result.stdout, "current_error_pct")
        assert fast == pytest.approx(9.0, abs=0.01), case
        assert slow == pytest.approx(7.0, abs=0.01), case


def test_output_ending_outside_its_band_counts_the_record():
    result = run("settle_outside")
    assert result.returncode == 0, result.stderr
    assert "ta1 ends at" in result.stdout and "100 us ramp" in result.stdout
    fast, slow = figures(result.stdout)
    assert fast == pytest.approx(4.0, abs=0.01)
    assert slow == pytest.approx(SLOW_RECORD, abs=0.01)


def test_bias_that_never_starts_fails_both_rows():
    result = run("settle_never_starts")
    assert result.returncode == 0, result.stderr
    fast, slow = figures(result.stdout)
    assert fast == pytest.approx(4.0, abs=0.01)
    assert slow == pytest.approx(SLOW_RECORD, abs=0.01)
    assert slow > 20
    fast, slow = figures(result.stdout, "current_error_pct")
    assert slow == pytest.approx(100.0, abs=0.01)


def test_dead_reference_point_counts_the_record():
    result = run("settle_dead")
    assert result.returncode == 0, result.stderr
    assert "not the started state" in result.stdout
    fast, slow = figures(result.stdout)
    assert slow == pytest.approx(SLOW_RECORD, abs=0.01)
    fast, slow = figures(result.stdout, "current_error_pct")
    assert slow == pytest.approx(100.0, abs=0.01)


def test_record_length_is_measured_from_each_ramps_own_point():
    # Every fast output ends outside its band when the references are moved 5 % up
    point = settle.read_table(CASES / "settle_known" / "startup_op.txt")
    record = settle.read_table(CASES / "settle_known" / "startup_tran.txt")
    moved = {name: values * 1.05 if name.startswith("i(") else values
             for name, values in point.items()}
    seconds, settled = settle.settle_time(moved, record, "fast", "1 us ramp")
    assert not settled
    assert seconds * 1e6 == pytest.approx(FAST_RECORD, abs=0.01)


def test_missing_file_fails():
    result = run("settle_missing")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert figures(result.stdout) == []


def test_garbled_file_fails():
    result = run("settle_garbled")
    assert result.returncode != 0
    assert "garbled" in result.stderr
    assert figures(result.stdout) == []


def test_short_record_fails():
    result = run("settle_short")
    assert result.returncode != 0
    assert "recorded for only" in result.stderr
    assert figures(result.stdout) == []


def test_missing_bias_output_fails():
    result = run("settle_no_output")
    assert result.returncode != 0
    assert "ibd2" in result.stderr
    assert figures(result.stdout, "current_error_pct") == []


def test_unset_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0


def test_crossing_interpolates_between_samples():
    time = [0.0, 1.0, 2.0]
    assert settle.crossing(time, settle.np.array([0.0, 1.0, 2.0]), 1.5) == pytest.approx(1.5)
