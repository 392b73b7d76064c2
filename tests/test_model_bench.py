"""The model bench's arithmetic: parsing, the two poles and the trim bits' weights."""

import cmath
import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_bench"
SCRIPT = ROOT / "benches" / "model.py"

specification = importlib.util.spec_from_file_location("model_bench", SCRIPT)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def test_parse_takes_the_last_value_of_each_name():
    figures = bench.parse_figures((CASES / "deck_known.log").read_text(), ["vnorm", "g1"])
    assert figures["vnorm"] == pytest.approx(2.240707877943e-05)
    assert figures["g1"] == pytest.approx(-3443.64214340)


def test_parse_fails_on_a_garbled_value():
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse_figures((CASES / "deck_garbled.log").read_text(), ["vnorm", "g1"])


def test_parse_fails_on_a_missing_name():
    with pytest.raises(bench.BenchError, match="not printed: vcal"):
        bench.parse_figures((CASES / "deck_known.log").read_text(), ["vnorm", "vcal"])


def two_pole_margin(a0, f1, f2):
    """Phase margin of a0/((1+jf/f1)(1+jf/f2)), by a fine sweep."""
    f = f1
    while a0 / abs((1 + 1j * f / f1) * (1 + 1j * f / f2)) > 1:
        f *= 1.0001
    return 180 + math.degrees(cmath.phase(1 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))))


def test_dominant_pole_gives_the_gain_at_1_khz():
    # a one-pole gain 3 dB down at 1 kHz has its pole there; 1/10 of a0 puts it near 100 Hz
    assert bench.dominant_pole(1000.0, 1000.0 / math.sqrt(2)) == pytest.approx(1000.0)
    assert bench.dominant_pole(1e4, 1e3) == pytest.approx(1e3 / math.sqrt(99))


def test_dominant_pole_fails_when_the_gain_rises():
    with pytest.raises(bench.BenchError):
        bench.dominant_pole(1e3, 2e3)


def test_second_pole_gives_back_a_known_pole():
    a0, f1, f2 = 5000.0, 300.0, 3e6
    margin = two_pole_margin(a0, f1, f2)
    assert 40 < margin < 70
    assert bench.second_pole(a0, f1, margin) == pytest.approx(f2, rel=2e-3)


def test_second_pole_fails_outside_90_degrees():
    with pytest.raises(bench.BenchError):
        bench.second_pole(5000.0, 300.0, 95.0)


def currents(word, ta_step, tb_step):
    """DAC currents whose bit k moves TA by ta_step*2^k and TB by tb_step*2^k."""
    table = {}
    for code in [0, 256] + bench.BIT_CODES:
        table[f"ita{word}_{code}"] = 1e-6 + ta_step * code
        table[f"itb{word}_{code}"] = 2e-6 + tb_step * code
    return table


def test_bit_weights_are_binary_and_signed():
    # 10 nA a unit into TA and out of TB; the balance moves +1 mV/uA from TA, -1 from TB
    weights = bench.bit_weights(currents(1, 1e-8, -1e-8), 1, 1e3, -1e3)
    assert weights == pytest.approx([2e-5 * 2 ** k for k in range(9)])
    # TA and TB swapped: every weight changes sign
    swapped = bench.bit_weights(currents(1, -1e-8, 1e-8), 1, 1e3, -1e3)
    assert swapped == pytest.approx([-2e-5 * 2 ** k for k in range(9)])


def test_bench_needs_the_sign_off_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "sign-off environment" in result.stderr
