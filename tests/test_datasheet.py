"""Datasheet generator and the tree record of its runs."""

import importlib.util
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
TREE = ROOT / "tools" / "tree_record.sh"


def load(name, path):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    sys.modules[name] = module
    specification.loader.exec_module(module)
    return module


datasheet = load("datasheet", ROOT / "tools" / "datasheet.py")
maker = load("make_datasheet_case", ROOT / "tests" / "cases" / "make_datasheet_case.py")


def copy_case(tmp_path):
    """The case in a scratch folder, with the core's GDS files that its report names."""
    case = tmp_path / "case"
    shutil.copytree(CASE, case)
    maker.write_gds(case)
    return case


def generate(case, out, *extra):
    print(f"datasheet on {case}")
    return datasheet.main(["--run", str(case / "runs" / "mascal"), "--core-run", str(case / "runs" / "mascal_core"),
                           "--model", str(case / "model"), "--config", str(ROOT / "signoff" / "mascal.toml"),
                           "--out", str(out), *extra])


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    """The datasheet of the unchanged case."""
    tmp_path = tmp_path_factory.mktemp("sheet")
    case = copy_case(tmp_path)
    assert generate(case, tmp_path / "out") == 0
    return (tmp_path / "out" / "datasheet.md").read_text(), tmp_path / "out", case


def table_row(text, start, section=None):
    """The cells of the first table row whose first cell starts with start, in a section if named."""
    if section:
        text = text[text.index(f"## {section}\n"):]
        text = text[:text.find("\n## ", 1)]
    for line in text.splitlines():
        if line.startswith(f"| {start}"):
            return [cell.strip() for cell in line.strip().strip("|").split("|")]
    raise AssertionError(f"no row starting {start}")


def rows(text, start, section):
    text = text[text.index(f"## {section}\n"):]
    text = text[:text.find("\n## ", 1)]
    return [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in text.splitlines() if line.startswith(f"| {start}")]


def set_tree(folder, **changes):
    record = folder / "tree.txt"
    text = record.read_text()
    for key, value in changes.items():
        text = re.sub(rf"(?m)^{key} = .*$", f"{key} = {value}", text)
    record.write_text(text)


# Summary: min, typical and max over the corners and seeds

def test_summary_known_cells(sheet):
    text = sheet[0]
    offset = table_row(text, "Input-referred offset after calibration |", "Summary")
    assert offset[2:6] == ["12", "40.433", "70.5", "uV"]
    assert "3 seeds a corner" in offset[1] and "mean" in offset[1]
    assert offset[6].startswith("extracted") and offset[7] == "R1, `runs/mascal` at 0123456789"
    # The least at ss_hot in one row, the greatest at ss_hot in the other
    assert table_row(text, "Phase margin of the first", "Summary")[2:5] == ["75.25", "91.5", "91.5"]
    assert table_row(text, "Phase margin of the second", "Summary")[2:5] == ["93", "93", "93.75"]
    # Several values at tt: the span
    assert table_row(text, "Input-referred noise density at 10 kHz", "Summary")[2:5] == ["12", "12 to 13.5", "16.25"]
    assert table_row(text, "Bias settling", "Summary")[6] == "not run"


def test_summary_printed_figures(sheet):
    text = sheet[0]
    assert table_row(text, "Input-referred offset in the state the part stays in", "Summary")[2:5] == ["13", "40.5", "64.5"]
    assert table_row(text, "Offset move from the DONE edge", "Summary")[2:5] == ["-6", "0.083333", "2.5"]
    assert table_row(text, "Output swing within -70 dBc", "Summary")[2:6] == ["0.8", "1.3", "1.3", "Vpp"]
    model = table_row(text, "Model bench: thd_err_db", "Summary")
    assert model[2:6] == ["0.75", "0.75", "1", "dB"] and "1000 Hz" in model[1]
    slack = table_row(text, "Worst setup or hold slack of the logic at the slow corner", "Summary")
    assert "max and min RC corners, worst kept" in slack[1] and slack[2:5] == ["0.9073"] * 3


@pytest.mark.parametrize("numbers", [[1.0, 2.0, 1.5], [2.0, 1.5, 1.0], [1.5, 1.0, 2.0]])
def test_min_typ_max_in_any_order(numbers):
    values = [datasheet.Value("r", corner, 0, number) for corner, number in zip(["ss_cold", "tt", "ff_hot"], numbers)]
    assert datasheet.min_typ_max(values) == ("1", f"{numbers[1]:g}", "2")
    seeds = [datasheet.Value("r", "tt", seed, number) for seed, number in enumerate(numbers, start=1)]
    seeds.append(datasheet.Value("r", "ss_hot", 1, 5.0))
    assert datasheet.min_typ_max(seeds) == ("1", "1.5", "5")
    with pytest.raises(datasheet.DataError):
        datasheet.min_typ_max([])


@pytest.mark.parametrize("numbers", [[1.0, 2.0, 1.5], [2.0, 1.5, 1.0], [1.5, 1.0, 2.0]])
def test_worst_in_any_order(numbers):
    upper = datasheet.Row("noise_10k", "noise", "en_10k_nv", high=20)
    lower = datasheet.Row("pm_a1", "stab", "pm_a1_deg", low=55)
    both = datasheet.Row("gain", "ac", "gain_db", low=25.6, high=26.4)
    assert datasheet.worst(upper, numbers) == 2.0
    assert datasheet.worst(lower, numbers) == 1.0
    assert datasheet.cell_text(both, numbers) == "1 to 2"


def test_places_of_values():
    assert datasheet.parse_where("tt") == ("tt", 0, "")
    assert datasheet.parse_where("ss_hot sample 7") == ("ss_hot", 7, "")
    assert datasheet.parse_where("tt vdd=1.62") == ("tt vdd=1.62", 0, "")
    # a statistic over the samples is the corner's one value
    assert datasheet.parse_where("tt, sigma of 30 samples") == ("tt", 0, "sigma of 30 samples")
    assert datasheet.place_of("ss_hot_sample_12") == ("ss_hot", 12)
    assert datasheet.place_of("tt_temp_27.0") == ("tt_temp_27.0", 0)


def test_about_split_keeps_brackets():
    row = datasheet.Row("bias_current", "startup", "x", about="Worst error (10 uA for IB1, 1 uA for IBD1), magnitude. More")
    assert datasheet.split_about(row) == ("Worst error (10 uA for IB1, 1 uA for IBD1)", "magnitude")


# Sign-off table

def test_signoff_table_known_cells(sheet):
    text = sheet[0]
    section = "Sign-off table"
    assert table_row(text, "row |", section)[2:4] == ["tt", "ss_hot"]
    assert table_row(text, "Input-referred noise density at 10 kHz", section)[2:4] == ["13.5", "16.25"]
    assert table_row(text, "Small-signal gain", section)[2:4] == ["25.99 to 26.02", "25.98 to 26.01"]
    offset = table_row(text, "Input-referred offset after calibration", section)
    assert offset[2:4] == ["61.5", "70.5"] and "worst of 3 seeds" in offset[0]
    assert table_row(text, "CMRR at 1 kHz,", section)[2:4] == ["65.25", ""]
    pm_a1 = table_row(text, "Phase margin of the first op-amp", section)
    assert pm_a1[2:4] == ["91.5", "75.25"]
    # The status as the run's table prints it, not reworded
    assert pm_a1[4].startswith("extracted") and pm_a1[5] == "R1" and pm_a1[6] == "met on the schematic"
    assert table_row(text, "Supply current", section)[2] == "not run"


def test_noise_rows_name_the_trim_words(sheet):
    text = sheet[0]
    conditions = table_row(text, "Input-referred noise density at 10 kHz", "Summary")[1]
    assert "with both trim words equal (256, 0 or 511)" in conditions
    assert "trim words" not in table_row(text, "Input-referred noise density at 10 Hz", "Summary")[1]


# A row held at a moved supply and temperature

def test_moved_row_in_its_corner_column(sheet):
    text = sheet[0]
    section = "Sign-off table"
    moved = table_row(text, "Phase margin of the first op-amp in its loop at 1.62 V, -40 C", section)
    assert moved[2:4] == ["", "74.75"] and moved[6] == "met on the schematic"
    # The row held at the bare corners keeps its own values
    assert table_row(text, "Phase margin of the first op-amp in its loop |", section)[2:4] == ["91.5", "75.25"]
    line = [row for row in rows(text, "Phase margin of the first", "Summary") if "1.62 V" in row[1]]
    assert len(line) == 1 and line[0][2:5] == ["74.75", "", "74.75"]
    assert "corner ss_hot temp=-40 vdd=1.62" in line[0][1]
    assert "ss_hot at 1.62 V, -40 C" in text.split("## Stability")[1].split("\n## ")[0]


def test_moved_places():
    assert datasheet.split_place("ff_hot temp=-40 vdd=1.62") == ("ff_hot", {"temp": -40.0, "vdd": 1.62})
    assert datasheet.split_place("tt") == ("tt", {})
    for garbled in ("ff_hot temp", "ff_hot temp=cold", "temp=-40", "ff_hot =1.62"):
        with pytest.raises(datasheet.DataError):
            datasheet.split_place(garbled)
    assert datasheet.moved_place("ff_hot_temp_-40_vdd_1.62") == "ff_hot temp=-40 vdd=1.62"
    assert datasheet.moved_place("ss_cold_vdd_1.8") == "ss_cold vdd=1.8"
    for other in ("ff_hot", "ss_cold", "ff_hot_sample_3", "ff_hot_temp_-40_vdd_1.62_sample_2", "ff_low_hot"):
        assert datasheet.moved_place(other) == ""
    assert datasheet.place_label("ff_hot temp=-40 vdd=1.62") == "ff_hot at 1.62 V, -40 C"
    assert datasheet.place_label("ff_hot vdd=1.62 temp=-40") == "ff_hot at 1.62 V, -40 C"
    assert datasheet.place_label("tt") == "tt"


def test_place_words_in_corner_order():
    places = ["ff_hot temp=-40 vdd=1.62", "tt temp=-40 vdd=1.62", "ss_cold", "ss_hot temp=-40 vdd=1.62"]
    for given in (places, places[::-1]):
        values = [datasheet.Value("r", place, 0, 1.0) for place in given]
        assert datasheet.place_words(values) == ("corners tt temp=-40 vdd=1.62, ss_cold, ss_hot temp=-40 vdd=1.62, "
                                                 "ff_hot temp=-40 vdd=1.62")


def test_row_holds_only_its_own_place():
    moved = datasheet.Row("pm_a1_low_cold", "stab", "pm_a1_deg", low=55, at={"vdd": 1.62, "temp": -40})
    plain = datasheet.Row("pm_a1", "stab", "pm_a1_deg", low=55)
    assert moved.holds("ff_hot temp=-40 vdd=1.62", "ff_hot")
    assert moved.holds("ff_hot vdd=1.62 temp=-40.0", "ff_hot")
    assert not moved.holds("ff_hot", "ff_hot")
    assert not moved.holds("ff_hot temp=-40 vdd=1.8", "ff_hot")
    assert not moved.holds("ff_hot temp=-40", "ff_hot")
    assert not moved.holds("tt temp=-40 vdd=1.62", "ff_hot")
    assert plain.holds("ff_hot", "ff_hot") and not plain.holds("ff_hot temp=-40 vdd=1.62", "ff_hot")
    swept = datasheet.Row("r", "stab", "x", low=55, at={"temp": [-40, 125]})
    assert swept.holds("tt temp=125", "tt") and swept.holds("tt temp=-40", "tt") and not swept.holds("tt temp=27", "tt")


def test_garbled_place_fails(tmp_path):
    case = copy_case(tmp_path)
    values = case / "runs" / "mascal" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("ss_hot temp=-40 vdd=1.62", "ss_hot temp=cold vdd=1.62"))
    assert generate(case, tmp_path / "out") == 1


def schematic_copy(case):
    """The case's channel run as a schematic run beside it."""
    schematic = case / "runs" / "schematic"
    shutil.copytree(case / "runs" / "mascal", schematic)
    for name in ("report.json", "signoff.log"):
        (schematic / name).unlink()
    set_tree(schematic, path="runs/schematic", command="signoff sim signoff/mascal.toml tran --schematic")
    for cells in schematic.rglob("cells.spice"):
        cells.write_text("* The cells of bench\n.subckt mascal_opamp VDD VSS\n.ends\n")
    return schematic


def test_schematic_columns_beside_extracted(tmp_path):
    case = copy_case(tmp_path)
    schematic = schematic_copy(case)
    assert generate(case, tmp_path / "out", "--schematic-run", str(schematic)) == 0
    text = (tmp_path / "out" / "datasheet.md").read_text()
    section = "Sign-off table"
    assert table_row(text, "row |", section)[2:6] == ["tt extracted", "ss_hot extracted", "tt schematic", "ss_hot schematic"]
    assert table_row(text, "Phase margin of the first op-amp", section)[6] == "extracted (mascal_opamp); schematic"
    lines = [line for line in rows(text, "Phase margin of the first", "Summary") if "1.62 V" not in line[1]]
    assert [line[6] for line in lines] == ["extracted (mascal_opamp)", "schematic"]
    assert lines[1][7] == "R3, `runs/schematic` at 0123456789"
    assert "| R3 | `runs/schematic` | 0123456789 | `signoff sim signoff/mascal.toml tran --schematic` |" in text
    assert table_row(text, "figure |", "Output range")[1:5] == ["tt extracted", "ss_hot extracted", "tt schematic", "ss_hot schematic"]


# Runs: trees and verdicts

def test_runs_named_by_path_and_commit(sheet):
    text, _, case = sheet
    assert "| R1 | `runs/mascal` | 0123456789 | `signoff run signoff/mascal.toml -j 8` |" in text
    assert "| R2 | `runs/mascal_core` | 0123456789 |" in text
    assert "| R3 | `model` | 0123456789 | `make model MODEL_DRAWS=40 MODEL_SEED=1 JOBS=2` | model |" in text
    # No place outside the clone, beyond the generator's own command line
    body = text.split("\n", 3)[3]
    assert str(case) not in body and "/tmp" not in body


def test_verdicts_quoted_as_printed(sheet):
    text = sheet[0]
    assert f"`{maker.VERDICT}`" in text
    assert f"`{maker.CORE_VERDICT}`" in text


@pytest.mark.parametrize("folder", ["runs/mascal", "runs/mascal_core", "model"])
def test_run_without_tree_fails(tmp_path, capsys, folder):
    case = copy_case(tmp_path)
    (case / folder / "tree.txt").unlink()
    assert generate(case, tmp_path / "out") == 1
    assert "no tree record" in capsys.readouterr().err
    assert not list((tmp_path / "out").iterdir())


def test_schematic_run_without_tree_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    schematic = schematic_copy(case)
    (schematic / "tree.txt").unlink()
    assert generate(case, tmp_path / "out", "--schematic-run", str(schematic)) == 1
    assert "schematic: no tree record" in capsys.readouterr().err


def test_run_from_a_dirty_tree_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    set_tree(case / "runs" / "mascal", uncommitted="1 paths: M benches/tran.sp")
    assert generate(case, tmp_path / "out") == 1
    error = capsys.readouterr().err
    assert "uncommitted changes" in error and "benches/tran.sp" in error


@pytest.mark.parametrize("change, words", [
    ({"commit": "unknown"}, "is unknown"),
    ({"commit": "0123456"}, "is unknown"),
    ({"path": "build/signoff/mascal"}, "not of this folder"),
    ({"path": "/work/clone/runs/mascal"}, "not a folder inside the project"),
    ({"path": "../runs/mascal"}, "not a folder inside the project"),
    ({"ended": ""}, "no ended"),
])
def test_garbled_tree_fails(tmp_path, capsys, change, words):
    case = copy_case(tmp_path)
    set_tree(case / "runs" / "mascal", **change)
    assert generate(case, tmp_path / "out") == 1
    assert words in capsys.readouterr().err


def test_tree_line_not_a_record_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    record = case / "model" / "tree.txt"
    record.write_text(record.read_text() + "commit 0123\n")
    assert generate(case, tmp_path / "out") == 1
    assert "not a 'name = value' line" in capsys.readouterr().err


@pytest.mark.parametrize("last, words", [
    ("SIGNOFF PASS mascal: 9 passed", "not the report's OPEN"),
    ("FAIL  spec         8 of 9 items passed", "not sign-off's verdict"),
    ("SIGNOFF MAYBE mascal", "not sign-off's verdict"),
])
def test_verdict_not_as_reported_fails(tmp_path, capsys, last, words):
    case = copy_case(tmp_path)
    (case / "runs" / "mascal" / "signoff.log").write_text(f"PASS  spec         8 of 9 items passed, 900 s\n{last}\n")
    assert generate(case, tmp_path / "out") == 1
    assert words in capsys.readouterr().err


@pytest.mark.parametrize("name, words", [("signoff.log", "signoff.log: no such file"), ("report.json", "report.json")])
def test_core_run_without_its_verdict_fails(tmp_path, capsys, name, words):
    case = copy_case(tmp_path)
    (case / "runs" / "mascal_core" / name).unlink()
    assert generate(case, tmp_path / "out") == 1
    assert words in capsys.readouterr().err


def test_run_of_another_configuration_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    values = case / "runs" / "mascal" / "spec" / "values.csv"
    values.write_text(values.read_text() + "pm_a3,tt,90.0,deg,configured\n")
    assert generate(case, tmp_path / "out") == 1
    assert "rows pm_a3 are not in" in capsys.readouterr().err


def test_garbled_report_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    (case / "runs" / "mascal" / "report.json").write_text('{"verdict": "OPEN",')
    assert generate(case, tmp_path / "out") == 1
    assert "report.json" in capsys.readouterr().err


# Every figure from a run

def test_introduction_from_the_run(tmp_path):
    case = copy_case(tmp_path)
    values = case / "runs" / "mascal" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("noise_10k,ss_hot,16.25", "noise_10k,ss_hot,17.75"))
    assert generate(case, tmp_path / "out") == 0
    introduction = (tmp_path / "out" / "datasheet.md").read_text().split("## Runs")[0]
    assert "noise at 10 kHz, with both trim words equal (256, 0 or 511), 12 to 17.75 nV/rtHz" in introduction
    assert "gain after calibration is 25.95 to 26.01 dB" in introduction
    assert "1.62 to 1.98 V and -40 to 125 C" in introduction
    assert "1 kohm arms" in introduction and "5 pF || 100 kohm" in introduction and "0.9 V reference" in introduction


def test_fixture_read_and_missing_line(tmp_path):
    assert datasheet.read_fixture() == {"arm": "1 kohm", "cload": "5 pF", "rload": "100 kohm", "vref": "0.9 V"}
    fixture = tmp_path / "fixture.spice"
    fixture.write_text(datasheet.FIXTURE.read_text().replace("cload out 0 5p", "* no load"))
    with pytest.raises(datasheet.DataError, match="cload"):
        datasheet.read_fixture(fixture)
    assert datasheet.spice_number("2.5meg") == 2.5e6 and datasheet.spice_number("10u") == pytest.approx(1e-5)
    with pytest.raises(datasheet.DataError):
        datasheet.spice_number("five")


def test_cell_sizes_from_the_core_run(sheet):
    text = sheet[0]
    assert table_row(text, "mascal_opamp", "Layout")[1:4] == ["120.5", "250.2", "30,155"]
    assert table_row(text, "mascal_trimdac", "Layout")[1:4] == ["80.0", "40.0", "3,200"]
    assert "345 x" not in text and "15 nV" not in text


def test_gds_not_the_one_judged_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    gds = case / "build" / "layout" / "mascal_opamp.gds"
    gds.write_bytes(maker.gds_bytes("mascal_opamp", 121.0, 250.25))
    assert generate(case, tmp_path / "out") == 1
    assert "not the GDS that runs/mascal_core judged" in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    (case / "build" / "layout" / "mascal_trimdac.gds").unlink()
    assert generate(case, tmp_path / "out") == 1
    assert "mascal_trimdac.gds: no such file" in capsys.readouterr().err


def test_area_against_the_gds(tmp_path, capsys):
    case = copy_case(tmp_path)
    report = case / "runs" / "mascal_core" / "report.json"
    data = json.loads(report.read_text())
    data["figures"]["mascal_trimdac.area_um2"] = 6400.0
    report.write_text(json.dumps(data))
    assert generate(case, tmp_path / "out") == 1
    assert "not the run's area of 6400" in capsys.readouterr().err


# Output range

def test_output_range_per_corner(sheet):
    text = sheet[0]
    section = "Output range"
    assert table_row(text, "figure |", section)[1:3] == ["tt", "ss_hot"]
    assert table_row(text, "output swing within -70 dBc", section)[1:4] == ["1.3", "0.8", "R1"]
    assert table_row(text, "its low end", section)[1:3] == ["0.25", "0.5"]
    assert table_row(text, "its high end", section)[1:3] == ["1.55", "1.3"]
    assert table_row(text, "THD at 1 Vpp, 1000 Hz, after calibration", section)[1:3] == ["-88.5", "-57"]
    assert "twelve swings" in text and "quasi-static" not in text
    assert "mascal_swing.png" in text
    assert "1 Vpp at OUT (0.4 to 1.4 V)" not in text


def test_tran_without_swing_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    post = case / "runs" / "mascal" / "spec" / "tran" / "ss_hot" / "post.log"
    post.write_text("".join(line + "\n" for line in post.read_text().splitlines() if "swing_thd70_high_v" not in line))
    assert generate(case, tmp_path / "out") == 1
    assert "printed no swing_thd70_high_v" in capsys.readouterr().err


# Decision noise

def test_decision_noise_known_density():
    # 10 nV/rtHz over 1 us: bandwidth 1/(2 T) = 500 kHz, 10e-9 * sqrt(5e5) = 7.071 uV
    assert datasheet.decision_noise_uv(10.0) == pytest.approx(7.0711, rel=1e-4)
    assert datasheet.decision_noise_uv(10.0, 4e-6) == pytest.approx(7.0711 / 2, rel=1e-4)
    with pytest.raises(datasheet.DataError):
        datasheet.decision_noise_uv(0.0)


def test_decision_noise_in_the_document(sheet):
    text = sheet[0]
    assert "| tt | 10 | 7.07 | 21.2 | 42.4 |" in text
    assert "| ss_hot | 20 | 14.1 | 42.4 | 84.9 |" in text
    assert "estimate" in text and "500 kHz" in text


def test_density_read_at_10k_on_a_log_axis():
    columns = {"frequency": datasheet.np.array([1e3, 1e5]), "density_nv": datasheet.np.array([30.0, 10.0])}
    assert datasheet.at_frequency(columns, "density_nv", 1e4) == pytest.approx(20.0)
    with pytest.raises(datasheet.DataError):
        datasheet.at_frequency(columns, "density_nv", 1e6)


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


# Generated files

def test_generated_files_say_so(sheet):
    text, out, _ = sheet
    first = text.splitlines()[:4]
    assert any("Generated by `make datasheet`" in line and "tools/datasheet.py" in line for line in first)
    plots = sorted(out.glob("*.png"))
    assert [plot.name for plot in plots if "layout" in plot.name] == ["mascal_opamp_layout.png", "mascal_trimdac_layout.png"]
    assert len(plots) == 11
    for plot in plots:
        data = plot.read_bytes()
        assert plot.stat().st_size < 100_000, plot
        assert b"Generated by python3 tools/datasheet.py" in data[:4096], plot


def test_png_tag_after_the_header(tmp_path):
    png = next(iter(sorted((ROOT / "doc").glob("*.png"))))
    copy = tmp_path / "copy.png"
    shutil.copy(png, copy)
    datasheet.tag_png(copy, "Generated by test")
    data = copy.read_bytes()
    assert data[:33] == png.read_bytes()[:33] and data[37:41] == b"tEXt"
    (tmp_path / "not.png").write_bytes(b"GIF89a")
    with pytest.raises(datasheet.DataError):
        datasheet.tag_png(tmp_path / "not.png", "x")


def test_without_model_says_so(tmp_path):
    case = copy_case(tmp_path)
    shutil.rmtree(case / "model")
    assert datasheet.main(["--run", str(case / "runs" / "mascal"), "--core-run", str(case / "runs" / "mascal_core"),
                           "--no-model", "--out", str(tmp_path / "out")]) == 0
    text = (tmp_path / "out" / "datasheet.md").read_text()
    assert "`--no-model`" in text and "left out" in text
    assert not (tmp_path / "out" / "mascal_offset_histogram.png").exists()


# Missing and garbled inputs

def test_missing_values_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    (case / "runs" / "mascal" / "spec" / "values.csv").unlink()
    assert generate(case, tmp_path / "out") == 1
    assert "values.csv: no such file" in capsys.readouterr().err


@pytest.mark.parametrize("change", [
    ("noise_10k,tt,13.5,", "noise_10k,tt,thirteen,"),
    ("row,where,value,unit,netlist", "row,value,unit"),
    ("gain,tt,26.0,dB,configured", "gain,tt,26.0,dB"),
    ("pm_a1,tt,91.5,", "pm_a1,tt,nan,"),
])
def test_garbled_values_fails(tmp_path, capsys, change):
    case = copy_case(tmp_path)
    values = case / "runs" / "mascal" / "spec" / "values.csv"
    text = values.read_text()
    assert change[0] in text
    values.write_text(text.replace(change[0], change[1]))
    assert generate(case, tmp_path / "out") == 1
    assert "values.csv" in capsys.readouterr().err


def test_missing_curve_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    (case / "runs" / "mascal" / "spec" / "noise" / "ss_hot" / "noise_curve.txt").unlink()
    assert generate(case, tmp_path / "out") == 1
    assert "noise_curve.txt: no such file" in capsys.readouterr().err
    assert not list((tmp_path / "out").iterdir())


@pytest.mark.parametrize("name, column", [("noise/tt/noise_curve.txt", "density_nv"), ("stab/tt/loop_a2.txt", "loop_db")])
def test_garbled_curve_fails(tmp_path, capsys, name, column):
    case = copy_case(tmp_path)
    curve = case / "runs" / "mascal" / "spec" / name
    lines = curve.read_text().splitlines()
    lines[3] = lines[3].rsplit(" ", 2)[0] + " garbled"
    curve.write_text("\n".join(lines) + "\n")
    assert generate(case, tmp_path / "out") == 1
    assert name.rsplit("/", 1)[1] in capsys.readouterr().err


def test_curve_without_its_column_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    curve = case / "runs" / "mascal" / "spec" / "ac" / "tt" / "ac_curve.txt"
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


# Tree record (the Makefile's step after each run)

def git(where, *args):
    subprocess.run(["git", "-c", "user.email=test@mascal", "-c", "user.name=test", *args], cwd=where, check=True, capture_output=True)


def record(where, folder, before, *log):
    done = subprocess.run([str(TREE), folder, before, "signoff sim x", *log], cwd=where, capture_output=True, text=True)
    return done.returncode, done.stderr


def tree_project(tmp_path):
    project = tmp_path / "project"
    project.mkdir()
    git(project, "init", "-q")
    (project / ".gitignore").write_text("build/\n")
    (project / "a.sp").write_text("* a\n")
    git(project, "add", ".")
    git(project, "commit", "-qm", "a")
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=project, capture_output=True, text=True).stdout.strip()
    (project / "build" / "run").mkdir(parents=True)
    return project, head


def test_tree_record_of_a_clean_tree(tmp_path):
    project, head = tree_project(tmp_path)
    (project / "build" / "out.log").write_text("SIGNOFF PASS x: 1 passed\n")
    assert record(project, "build/run", head, "build/out.log")[0] == 0
    tree = datasheet.read_tree(project / "build" / "run")
    assert (tree.path, tree.commit, tree.command) == ("build/run", head, "signoff sim x")
    assert tree.root == project.resolve()
    assert (project / "build" / "run" / "signoff.log").read_text() == "SIGNOFF PASS x: 1 passed\n"


def test_tree_record_of_a_dirty_tree(tmp_path):
    project, head = tree_project(tmp_path)
    (project / "a.sp").write_text("* changed\n")
    (project / "b.sp").write_text("* new\n")
    assert record(project, "build/run", head)[0] == 0
    text = (project / "build" / "run" / "tree.txt").read_text()
    assert "uncommitted = 2 paths: M a.sp, ?? b.sp" in text
    with pytest.raises(datasheet.DataError, match="uncommitted changes"):
        datasheet.read_tree(project / "build" / "run")


def test_tree_record_of_a_moved_commit(tmp_path):
    project, head = tree_project(tmp_path)
    assert record(project, "build/run", "f" * 40)[0] == 0
    assert "commit = unknown" in (project / "build" / "run" / "tree.txt").read_text()
    with pytest.raises(datasheet.DataError, match="is unknown"):
        datasheet.read_tree(project / "build" / "run")
    common = subprocess.run([str(TREE), "common", "build/run"], cwd=project, capture_output=True, text=True)
    assert common.stdout.strip() == "unknown"


def test_tree_record_common_commit(tmp_path):
    project, head = tree_project(tmp_path)
    (project / "build" / "other").mkdir()
    assert record(project, "build/run", head)[0] == 0
    assert record(project, "build/other", head)[0] == 0
    common = subprocess.run([str(TREE), "common", "build/run", "build/other"], cwd=project, capture_output=True, text=True)
    assert common.stdout.strip() == head
    missing = subprocess.run([str(TREE), "common", "build/run", "build/none"], cwd=project, capture_output=True, text=True)
    assert missing.stdout.strip() == "unknown"


def test_tree_record_outside_or_missing_fails(tmp_path):
    project, head = tree_project(tmp_path)
    assert record(project, str(tmp_path), head)[0] == 1
    status, error = record(project, "build/none", head)
    assert status == 1 and "no run folder" in error
