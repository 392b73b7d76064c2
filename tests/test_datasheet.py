"""Datasheet generator."""

import importlib.util
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"

specification = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
sys.modules["datasheet"] = datasheet
specification.loader.exec_module(datasheet)


def copy_case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def generate(case, out, *extra):
    print(f"datasheet on {case}")
    return datasheet.main(["--run", str(case / "run"), "--model", str(case / "model"),
                           "--config", str(ROOT / "signoff" / "mascal.toml"), "--out", str(out), *extra])


def table_row(text, start):
    """The cells of the figures table's row whose description starts with start."""
    for line in text.splitlines():
        if line.startswith(f"| {start}"):
            return [cell.strip() for cell in line.strip().strip("|").split("|")]
    raise AssertionError(f"no row starting {start}")


def header(text):
    return table_row(text, "row |")


# Figures table

def test_known_table_cells(tmp_path):
    assert generate(CASE, tmp_path) == 0
    text = (tmp_path / "datasheet.md").read_text()
    columns = header(text)
    assert columns[2:4] == ["tt", "ss_hot"]
    noise = table_row(text, "Input-referred noise density at 10 kHz")
    assert noise[2:4] == ["13.5", "16.25"]
    gain = table_row(text, "Small-signal gain")
    assert gain[2:4] == ["25.99 to 26.02", "25.98 to 26.01"]
    offset = table_row(text, "Input-referred offset after calibration")
    assert offset[2:4] == ["61.5", "70.5"]
    assert "worst of 3 seeds" in offset[0]
    cmrr = table_row(text, "CMRR at 1 kHz, common-mode tone")
    assert cmrr[2:4] == ["65.25", ""]
    pm_a1 = table_row(text, "Phase margin of the first op-amp")
    assert pm_a1[2:4] == ["91.5", "75.25"]
    assert pm_a1[4].startswith("extracted") and pm_a1[5] == "R1" and pm_a1[6] == "met"
    assert table_row(text, "Supply current")[2] == "not run"


@pytest.mark.parametrize("numbers", [[1.0, 2.0, 1.5], [2.0, 1.5, 1.0], [1.5, 1.0, 2.0]])
def test_worst_in_any_order(numbers):
    upper = datasheet.Row("noise_10k", "noise", "en_10k_nv", high=20)
    lower = datasheet.Row("pm_a1", "stab", "pm_a1_deg", low=55)
    both = datasheet.Row("gain", "ac", "gain_db", low=25.6, high=26.4)
    assert datasheet.worst(upper, numbers) == 2.0
    assert datasheet.worst(lower, numbers) == 1.0
    assert datasheet.cell_text(both, numbers) == "1 to 2"


def test_places_of_values():
    assert datasheet.parse_where("tt") == ("tt", 0)
    assert datasheet.parse_where("ss_hot sample 7") == ("ss_hot", 7)
    assert datasheet.parse_where("tt vdd=1.62") == ("tt vdd=1.62", 0)
    # a statistic over the samples is the corner's one value
    assert datasheet.parse_where("tt, sigma of 30 samples") == ("tt", 0)


def test_schematic_columns_beside_extracted(tmp_path):
    case = copy_case(tmp_path)
    schematic = tmp_path / "schematic"
    shutil.copytree(case / "run", schematic)
    (schematic / "report.json").unlink()
    for cells in schematic.rglob("cells.spice"):
        cells.write_text("* The cells of bench\n.subckt mascal_opamp VDD VSS\n.ends\n")
    assert generate(case, tmp_path / "out", "--schematic-run", str(schematic)) == 0
    text = (tmp_path / "out" / "datasheet.md").read_text()
    assert header(text)[2:6] == ["tt extracted", "ss_hot extracted", "tt schematic", "ss_hot schematic"]
    assert "--schematic" in text
    assert table_row(text, "Phase margin of the first op-amp")[6] == "extracted (mascal_opamp); schematic"


# Decision noise

def test_decision_noise_known_density():
    # 10 nV/rtHz over 1 us: bandwidth 1/(2 T) = 500 kHz, 10e-9 * sqrt(5e5) = 7.071 uV
    assert datasheet.decision_noise_uv(10.0) == pytest.approx(7.0711, rel=1e-4)
    assert datasheet.decision_noise_uv(10.0, 4e-6) == pytest.approx(7.0711 / 2, rel=1e-4)
    with pytest.raises(datasheet.DataError):
        datasheet.decision_noise_uv(0.0)


def test_decision_noise_in_the_document(tmp_path):
    assert generate(CASE, tmp_path) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "| tt | 10 | 7.07 | 21.2 | 42.4 |" in text
    assert "| ss_hot | 20 | 14.1 | 42.4 | 84.9 |" in text
    assert "estimate" in text


def test_density_read_at_10k_on_a_log_axis(tmp_path):
    columns = {"frequency": [1e3, 1e5], "density_nv": [30.0, 10.0]}
    value = datasheet.at_frequency({name: datasheet.np.array(data) for name, data in columns.items()}, "density_nv", 1e4)
    assert value == pytest.approx(20.0)
    with pytest.raises(datasheet.DataError):
        datasheet.at_frequency({name: datasheet.np.array(data) for name, data in columns.items()}, "density_nv", 1e6)


# Generated files

def test_generated_files_say_so(tmp_path):
    assert generate(CASE, tmp_path) == 0
    first = (tmp_path / "datasheet.md").read_text().splitlines()[:4]
    assert any("Generated by `make datasheet`" in line and "tools/datasheet.py" in line for line in first)
    plots = sorted(tmp_path.glob("*.png"))
    assert len(plots) == 8
    for plot in plots:
        data = plot.read_bytes()
        assert plot.stat().st_size < 100_000, plot
        assert b"Generated by python3 tools/datasheet.py" in data[:4096], plot


def test_without_model_says_so(tmp_path):
    case = copy_case(tmp_path)
    shutil.rmtree(case / "model")
    assert datasheet.main(["--run", str(case / "run"), "--no-model", "--out", str(tmp_path / "out")]) == 0
    text = (tmp_path / "out" / "datasheet.md").read_text()
    assert "`--no-model`" in text and "left out" in text
    assert not (tmp_path / "out" / "mascal_offset_histogram.png").exists()


def test_model_tree_from_its_own_record(tmp_path):
    case = copy_case(tmp_path)
    summary = case / "model" / "summary.txt"
    summary.write_text(summary.read_text().replace("corner = tt", "corner = tt\ntree = abc1234", 1))
    assert generate(case, tmp_path / "with") == 0
    text = (tmp_path / "with" / "datasheet.md").read_text()
    model_row = table_row(text, "model |")
    assert model_row[-1] == "abc1234"
    assert "records of" in text and "tree abc1234" in text


def test_model_without_tree_names_none(tmp_path):
    assert generate(CASE, tmp_path) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert table_row(text, "model |")[-1] == "unknown"


# Missing and garbled inputs

def test_missing_values_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    (case / "run" / "spec" / "values.csv").unlink()
    assert generate(case, tmp_path / "out") == 1
    assert "values.csv: no such file" in capsys.readouterr().err


@pytest.mark.parametrize("change", [
    ("noise_10k,tt,13.5,", "noise_10k,tt,thirteen,"),
    ("row,where,value,unit,netlist", "row,value,unit"),
    ("gain,tt,26.0,dB,schematic", "gain,tt,26.0,dB"),
    ("pm_a1,tt,91.5,", "pm_a1,tt,nan,"),
])
def test_garbled_values_fails(tmp_path, capsys, change):
    case = copy_case(tmp_path)
    values = case / "run" / "spec" / "values.csv"
    text = values.read_text()
    assert change[0] in text
    values.write_text(text.replace(change[0], change[1]))
    assert generate(case, tmp_path / "out") == 1
    assert "values.csv" in capsys.readouterr().err


def test_missing_curve_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    (case / "run" / "spec" / "noise" / "ss_hot" / "noise_curve.txt").unlink()
    assert generate(case, tmp_path / "out") == 1
    assert "noise_curve.txt: no such file" in capsys.readouterr().err
    assert not list((tmp_path / "out").iterdir())


@pytest.mark.parametrize("name, column", [("noise/tt/noise_curve.txt", "density_nv"), ("stab/tt/loop_a2.txt", "loop_db")])
def test_garbled_curve_fails(tmp_path, capsys, name, column):
    case = copy_case(tmp_path)
    curve = case / "run" / "spec" / name
    lines = curve.read_text().splitlines()
    lines[3] = lines[3].rsplit(" ", 2)[0] + " garbled"
    curve.write_text("\n".join(lines) + "\n")
    assert generate(case, tmp_path / "out") == 1
    assert name.rsplit("/", 1)[1] in capsys.readouterr().err


def test_curve_without_its_column_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    curve = case / "run" / "spec" / "ac" / "tt" / "ac_curve.txt"
    curve.write_text(curve.read_text().replace("gain_curve_db", "gain"))
    assert generate(case, tmp_path / "out") == 1
    assert "no column gain_curve_db" in capsys.readouterr().err


@pytest.mark.parametrize("record", ["draws.csv", "drift.csv", "drift_1mv.csv", "thd.csv", "summary.txt"])
def test_missing_model_record_fails(tmp_path, capsys, record):
    case = copy_case(tmp_path)
    (case / "model" / record).unlink()
    assert generate(case, tmp_path / "out") == 1
    assert f"{record}: no such file" in capsys.readouterr().err


def test_garbled_model_record_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    draws = case / "model" / "draws.csv"
    draws.write_text(draws.read_text().replace("74.5", "many", 1))
    assert generate(case, tmp_path / "out") == 1
    assert "draws.csv" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path / "nowhere"), "--no-model", "--out", str(tmp_path / "out")]) == 1
    assert "no such run folder" in capsys.readouterr().err


def test_decision_noise_scales_as_root_bandwidth():
    assert datasheet.decision_noise_uv(13.0) / datasheet.decision_noise_uv(13.0, 2e-6) == pytest.approx(math.sqrt(2))


def test_harmonics_known_answer():
    # 0.5 V at 1 kHz with 0.5 mV of third harmonic: -60 dBc at the third, nothing at the second
    time = datasheet.np.linspace(0, 2e-3, 40001)
    phase = 2 * math.pi * 1e3 * time
    columns = {"time": time, "v(out)": 0.9 + 0.5 * datasheet.np.sin(phase) + 0.5e-3 * datasheet.np.sin(3 * phase)}
    levels = datasheet.harmonics_dbc(columns, 1e3, 0.5e-3)
    assert levels[1] == pytest.approx(-60.0, abs=0.01)
    assert levels[0] < -100
