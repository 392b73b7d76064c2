"""Tests of tools/model_sigmas.py on sample folders written here."""

import math
import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_sigmas  # noqa: E402



def write_bench(root, bench, logs):
    for n, text in enumerate(logs, start=1):
        run = root / bench / "spec" / bench / f"tt_sample_{n}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("Circuit: test\nNo. of Data Rows : 1\n" + text + "\n")


def write_all(root, vos=None, ratio1=None, ratio2=None, dnl=None, latch=None, n=12):
    vos = vos if vos is not None else [100.0 * (i - (n - 1) / 2) for i in range(n)]
    ratio1 = ratio1 if ratio1 is not None else [0.1 * (-1) ** i for i in range(n)]
    ratio2 = ratio2 if ratio2 is not None else [0.1 * (-1) ** i for i in range(n)]
    dnl = dnl if dnl is not None else [0.5] * n
    latch = latch if latch is not None else [1.5 * (-1) ** i for i in range(n)]
    write_bench(root, "opamp_offset", [f"vos_uv = {v:.6e}\nbalance_mv = 1.0" for v in vos])
    write_bench(root, "rnet", [f"ratio1_err_pct = {a}\nratio2_err_pct = {b}" for a, b in zip(ratio1, ratio2)])
    write_bench(root, "trimdac", [f"i_lsb_na = 10\ndnl_mid_lsb = {d}" for d in dnl])
    write_bench(root, "latch", [f"offset_mv = {v}\noffset_lo_mv = 0.1\noffset_hi_mv = 0.2" for v in latch])


def test_known_answers(tmp_path):
    vos = [-300.0, 300.0] * 6
    write_all(tmp_path, vos=vos, dnl=[math.sqrt(511) * 0.02] * 12, latch=[-2.0, 2.0] * 6)
    assert model_sigmas.sigma_vos(tmp_path)[0] == pytest.approx(statistics.stdev(vos) * 1e-6)
    # 0.1 % both ways in both networks: sample sigma 0.1 * sqrt(12/11) %
    assert model_sigmas.sigma_ratio(tmp_path)[0] == pytest.approx(1e-3 * math.sqrt(12 / 11))
    assert model_sigmas.sigma_bit(tmp_path)[0] == pytest.approx(0.02)
    sigma, n = model_sigmas.sigma_latch(tmp_path)
    assert n == 12
    # +-2 mV: sample sigma 2 * sqrt(12/11) mV, in volts
    assert sigma == pytest.approx(2e-3 * math.sqrt(12 / 11))


def test_latch_sigma_reads_the_offset_not_the_other_common_modes(tmp_path):
    write_all(tmp_path / "a", latch=[1.0 * (-1) ** i for i in range(12)])
    write_all(tmp_path / "b", latch=[3.0 * (-1) ** i for i in range(12)])
    assert model_sigmas.sigma_latch(tmp_path / "b")[0] == pytest.approx(3 * model_sigmas.sigma_latch(tmp_path / "a")[0])


def test_ratio_pools_both_networks(tmp_path):
    # One network spread, the other still: pooled sigma is 1/sqrt(2) of the spread one's,
    # whichever network carries it
    spread = [0.2 * (-1) ** i for i in range(12)]
    still = [0.0] * 12
    write_all(tmp_path / "a", ratio1=spread, ratio2=still)
    write_all(tmp_path / "b", ratio1=still, ratio2=spread)
    a = model_sigmas.sigma_ratio(tmp_path / "a")[0]
    b = model_sigmas.sigma_ratio(tmp_path / "b")[0]
    assert a == pytest.approx(b)
    assert a == pytest.approx(statistics.stdev(spread) / 100 / math.sqrt(2))


def test_main_writes_table(tmp_path):
    write_all(tmp_path / "runs")
    out = tmp_path / "mismatch.txt"
    assert model_sigmas.main([str(tmp_path / "runs"), "-o", str(out)]) == 0
    names = [line.split(" = ")[0] for line in out.read_text().splitlines() if not line.startswith("#")]
    assert names == ["sigma_vos_v", "sigma_ratio", "sigma_latch_v", "sigma_bit"]


def test_missing_bench_fails(tmp_path):
    write_all(tmp_path)
    for path in sorted((tmp_path / "rnet").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    (tmp_path / "rnet").rmdir()
    assert model_sigmas.main([str(tmp_path)]) != 0


def test_missing_figure_fails(tmp_path):
    write_all(tmp_path)
    log = tmp_path / "opamp_offset" / "spec" / "opamp_offset" / "tt_sample_3" / "run.log"
    log.write_text("balance_mv = 1.0\n")
    assert model_sigmas.main([str(tmp_path)]) != 0


def test_garbled_figure_fails(tmp_path):
    write_all(tmp_path)
    log = tmp_path / "trimdac" / "spec" / "trimdac" / "tt_sample_2" / "run.log"
    log.write_text("dnl_mid_lsb = 0.3x\n")
    assert model_sigmas.main([str(tmp_path)]) != 0


def test_too_few_samples_fails(tmp_path):
    write_all(tmp_path, n=5, vos=[1.0, 2.0, 3.0, 4.0, 5.0], ratio1=[0.1] * 5, ratio2=[0.1] * 5,
              dnl=[0.1] * 5, latch=[0.5] * 5)
    assert model_sigmas.main([str(tmp_path)]) != 0


def test_latch_run_without_figures_fails(tmp_path):
    write_all(tmp_path)
    log = tmp_path / "latch" / "spec" / "latch" / "tt_sample_1" / "run.log"
    log.write_text("Error: simulation aborted\n")
    assert model_sigmas.main([str(tmp_path)]) != 0
