"""Tests of the real-number model (model/, Icarus) against hand-solved answers.

The channel's DC point and its 1 kHz gain are solved here as a linear network with each
op-amp as out = vtarget + A (vd - vnorm(code)), A = a0 / ((1 + jf/f1)(1 + jf/f2)); the
model must agree. A missing tool fails these tests; it does not skip them.
"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TT = CASES / "model_params_tt.txt"


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def write_params(path, values):
    Path(path).write_text("".join(f"{k} = {v!r}\n" for k, v in values.items()))


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    out = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), "-c", "model/sources.f"],
                   cwd=ROOT, check=True)
    return out


def run(model, *args, check=True):
    result = subprocess.run(["vvp", "-n", str(model), *args], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    if check:
        assert result.returncode == 0, result.stdout + result.stderr
    return result


def figures(text):
    return {m.group(1): m.group(2) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def vcal_code(p, k, code):
    v = p[f"vcal_{k}"]
    for b in range(9):
        v += p[f"wbit_{k}_{b}"] * (((code >> b) & 1) - (1 if b == 8 else 0))
    return v


def solve(p, codes, f_hz=0.0):
    """DC offset (uV, input-referred) and the differential gain at f_hz."""
    rs1 = p["rs_vref_ohm"] + p["r1_ohm"]
    r2, r3, r4 = p["r2_ohm"], p["r3_ohm"], p["r4_ohm"]

    def gain(k, f):
        return p[f"a0_{k}"] / ((1 + 1j * f / p[f"f1_{k}_hz"]) * (1 + 1j * f / p[f"f2_{k}_hz"]))

    def network(a1, a2):
        # unknowns O1, OUT, N1, N2
        return np.array([
            [-1 / r2, 0, 1 / rs1 + 1 / r2, 0],
            [-1 / r3, -1 / r4, 0, 1 / r3 + 1 / r4],
            [1, 0, a1, 0],
            [0, 1, 0, a2],
        ], dtype=complex)

    vn = [vcal_code(p, k, codes[k - 1]) + p[f"vnm_{k}"] for k in (1, 2)]
    a1, a2 = gain(1, 0.0), gain(2, 0.0)
    vcm = p["vcm_v"]
    rhs = np.array([p["vref_v"] / rs1 + p["ileak1_a"], p["ileak2_a"],
                    p["vtarget_1"] + a1 * (vcm - vn[0]), p["vtarget_2"] + a2 * (vcm - vn[1])])
    dc = np.linalg.solve(network(a1, a2), rhs)
    offset_uv = (dc[1].real - p["vref_v"]) / 20 * 1e6
    a1, a2 = gain(1, f_hz), gain(2, f_hz)
    rhs = np.array([0, 0, a1 * (-0.5), a2 * 0.5])
    ac = np.linalg.solve(network(a1, a2), rhs)
    return offset_uv, 20 * np.log10(abs(ac[1]))


def test_channel_known_answer(model):
    got = figures(run(model, f"+params={TT}", "+mode=channel").stdout)
    p = read_params(TT)
    # vcal_1 = +40 uV, 20 uV steps: the search keeps the largest word with vcal(code) <= 0
    assert (int(got["trim1_code"]), int(got["trim2_code"])) == (254, 257)
    # DONE 75 rising edges after a release half a cycle before one: 74.5 cycles, as in cal
    assert float(got["cal_cycles"]) == 74.5
    assert got["sat"] == "0"
    offset, gain_db = solve(p, (254, 257), 1e3)
    assert float(got["offset_uv"]) == pytest.approx(offset, abs=0.3)
    assert float(got["gain_db"]) == pytest.approx(gain_db, abs=0.002)


def test_latch_offset_moves_the_words(model, tmp_path):
    # vos_latch = 0.9 mV with g1 = -30: the trip point moves to -30 uV at the input
    p = read_params(TT)
    p["vos_latch_v"] = 0.9e-3
    path = tmp_path / "latch.txt"
    write_params(path, p)
    got = figures(run(model, f"+params={path}", "+mode=channel").stdout)
    assert (int(got["trim1_code"]), int(got["trim2_code"])) == (252, 256)


def test_drift_known_answer(model, tmp_path):
    cold, hot = CASES / "model_params_cold.txt", CASES / "model_params_hot.txt"
    out = tmp_path / "drift.csv"
    got = figures(run(model, f"+params={TT}", "+mode=drift", f"+params_cold={cold}",
                      f"+params_hot={hot}", f"+out={out}").stdout)
    codes = (int(got["trim1_code"]), int(got["trim2_code"]))
    expected = {t: solve(read_params(f), codes)[0] for t, f in ((-40, cold), (27, TT), (125, hot))}
    rows = [line.split(",") for line in out.read_text().splitlines() if not line.startswith("#")]
    assert rows[0] == ["temp_c", "offset_uv"]
    table = {round(float(t)): float(v) for t, v in rows[1:]}
    assert set(table) == {-40, 27, 125}
    for temp, offset in expected.items():
        assert table[temp] == pytest.approx(offset, abs=0.3)
    # words held: the hot trim steps are larger, so the trimmed A1 overshoots
    assert float(got["drift_uv_hot"]) == pytest.approx(expected[125] - expected[27], abs=0.3)
    assert float(got["drift_uv_cold"]) == pytest.approx(expected[-40] - expected[27], abs=0.3)


def test_draws_without_mismatch_repeat_the_nominal(model, tmp_path):
    sigmas = tmp_path / "sigmas.txt"
    sigmas.write_text("sigma_vos_v = 0\nsigma_ratio = 0\nsigma_latch_v = 0\nsigma_bit = 0\n")
    out = tmp_path / "draws.csv"
    got = figures(run(model, f"+params={TT}", "+mode=draws", "+draws=2", "+seed=3",
                      f"+mismatch={sigmas}", f"+out={out}").stdout)
    rows = [line for line in out.read_text().splitlines() if not line.startswith("#")]
    assert rows[0] == "draw,trim1_code,trim2_code,cal_cycles,sat,offset_uv"
    assert [r.split(",")[1:5] for r in rows[1:]] == [["254", "257", "74.5", "0"]] * 2
    offset, _ = solve(read_params(TT), (254, 257))
    assert float(got["offset_worst_uv"]) == pytest.approx(abs(offset), abs=0.3)


def test_draws_spread_with_mismatch(model, tmp_path):
    sigmas = tmp_path / "sigmas.txt"
    sigmas.write_text("sigma_vos_v = 300e-6\nsigma_ratio = 0\nsigma_latch_v = 0\nsigma_bit = 0\n")
    out = tmp_path / "draws.csv"
    run(model, f"+params={TT}", "+mode=draws", "+draws=3", "+seed=3", f"+mismatch={sigmas}",
        f"+out={out}")
    rows = [line.split(",") for line in out.read_text().splitlines()[3:]]
    # 300 uV of input offset moves the words by about 15 codes
    assert len({(r[1], r[2]) for r in rows}) == 3


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("a0_1 = 5600\n", ""), "missing a0_1"),
    (lambda t: t + "a0_3 = 1\n", "unknown name a0_3"),
    (lambda t: t.replace("a0_1 = 5600", "a0_1 = 56x0"), "garbled value"),
    (lambda t: t.replace("a0_1 = 5600", "a0_1 5600"), "not 'name = value'"),
    (lambda t: t + "a0_1 = 5600\n", "given twice"),
])
def test_bad_parameter_file_fails(model, tmp_path, change, message):
    path = tmp_path / "bad.txt"
    path.write_text(change(TT.read_text()))
    result = run(model, f"+params={path}", "+mode=channel", check=False)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_parameter_file_fails(model, tmp_path):
    result = run(model, f"+params={tmp_path / 'none.txt'}", "+mode=channel", check=False)
    assert result.returncode != 0


def test_garbled_mismatch_file_fails(model, tmp_path):
    sigmas = tmp_path / "sigmas.txt"
    sigmas.write_text("sigma_vos_v = 3e-4\nsigma_ratio = x\nsigma_latch_v = 0\nsigma_bit = 0\n")
    result = run(model, f"+params={TT}", "+mode=draws", "+draws=1", "+seed=1",
                 f"+mismatch={sigmas}", f"+out={tmp_path / 'd.csv'}", check=False)
    assert result.returncode != 0


def test_unknown_mode_fails(model):
    assert run(model, f"+params={TT}", "+mode=nokit", check=False).returncode != 0


def test_drift_with_an_offset_on_a2(model, tmp_path):
    # The same parameters at every temperature: a trimmed 1 mV on A2 must stay trimmed,
    # and A2's word must move by 1 mV over its 20 uV LSB (hand-written case), 50 codes down
    nominal = figures(run(model, f"+params={TT}", "+mode=drift", f"+params_cold={TT}",
                          f"+params_hot={TT}", f"+out={tmp_path / 'nominal.csv'}").stdout)
    shifted = figures(run(model, f"+params={TT}", "+mode=drift", f"+params_cold={TT}",
                          f"+params_hot={TT}", "+vos_uv=1000", f"+out={tmp_path / 'shifted.csv'}").stdout)
    assert int(nominal["trim2_code"]) - int(shifted["trim2_code"]) in (49, 50, 51)
    assert int(shifted["trim1_code"]) == int(nominal["trim1_code"])
    assert float(shifted["drift_uv_hot"]) == pytest.approx(0.0, abs=0.05)
    assert float(shifted["drift_uv_cold"]) == pytest.approx(0.0, abs=0.05)
    # trimmed to within one LSB of A2
    assert abs(float(shifted["offset_uv_trim"])) < abs(float(nominal["offset_uv_trim"])) + 20.0
