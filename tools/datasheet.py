#!/usr/bin/env python3
"""MASCAL datasheet from a sign-off run and the model's records."""

import argparse
import csv
import datetime
import math
import re
import shutil
import subprocess
import sys
import tempfile
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from wrdata import DataError, read_columns  # noqa: E402
import tone  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Calibration: the first stage integrates its residual for 1 us before each decision
INTEGRATION_S = 1e-6

# Plots stay small: a few curves at 100 dpi
FIGURE_SIZE = (6.4, 3.8)
DPI = 100
FOOTER_WIDTH = 150

# The model's spectrum falls to its arithmetic floor, far below anything measurable
FLOOR_DBC = -160

# Command benches whose view is fixed by what they run
COMMAND_VIEWS = {"logic": "logic (Icarus)", "flow": "logic (routed)"}

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str = ""
    about: str = ""
    low: float = None
    high: float = None
    stretch: bool = False
    corners: list = None
    samples: int = 0

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}"
        if self.low is not None:
            return f"≥ {self.low:g} {self.unit}"
        return f"≤ {self.high:g} {self.unit}"


@dataclass
class Value:
    row: str
    corner: str
    sample: int
    value: float
    unit: str
    netlist: str


@dataclass
class Run:
    """One sign-off or sim folder, with what identifies it."""
    folder: Path
    values: list
    status: dict
    command: str
    date: str
    commit: str
    benches: list = field(default_factory=list)
    tag: str = ""


# Configuration

def read_config(path):
    """Rows and corners of a configuration and its include, in their order."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    try:
        top = tomllib.loads(path.read_text())
        included = tomllib.loads((ROOT / top["include"]).read_text()) if "include" in top else {}
    except (tomllib.TOMLDecodeError, OSError) as error:
        raise DataError(f"{path}: {error}") from None
    corners = {corner["name"]: corner for corner in included.get("corner", []) + top.get("corner", [])}
    rows = []
    for entry in included.get("spec", []) + top.get("spec", []):
        bench, _, figure = entry["figure"].partition(".")
        rows.append(Row(entry["name"], bench, figure, entry.get("unit", ""), entry.get("about", ""),
                        entry.get("min"), entry.get("max"), entry.get("stretch", False),
                        entry.get("corners"), entry.get("samples", 0)))
    return rows, corners


def corner_text(corner):
    passives = f", passives {corner['res']}" if "res" in corner else ""
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives})"


# Sign-off's tables

def parse_where(where):
    """Corner and sample of a values.csv place: 'tt', 'tt sample 3', 'tt vdd=1.62', or a
    statistic over the samples, 'tt, sigma of 30 samples' (corner tt, sample 0)."""
    where = where.split(",")[0]
    words = where.split()
    if not words:
        raise DataError("an empty place")
    sample = 0
    if len(words) >= 3 and words[-2] == "sample":
        sample = int(words[-1])
        words = words[:-2]
    return " ".join(words), sample


def read_values(path):
    """Every value of sign-off's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DataError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DataError(f"{path}:{number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
            corner, sample = parse_where(where)
        except ValueError:
            raise DataError(f"{path}:{number}: cannot read '{text}' at '{where}'") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: {row} is {text}")
        values.append(Value(row, corner, sample, value, unit, netlist))
    return values


def read_status(path):
    """Each row's status in sign-off's spec/table.md, by its description."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DataError(f"{path}: cannot read the line '{line[:60]}'")
        status[cells[0].replace(r"\|", "|")] = cells[7]
    return status


def printed_figures(folder):
    """The 'name = number' lines of a bench run's logs, in order, as sign-off reads them."""
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = Path(folder) / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if match := FIGURE_LINE.match(line):
                    figures.setdefault(match[1].lower(), []).append(float(match[2]))
    return figures


def git(*args, where=ROOT):
    try:
        done = subprocess.run(["git", *args], cwd=where, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return ""
    return done.stdout.strip()


def tree_text(where=ROOT):
    """The commit checked out in the repository that holds a run folder (a clean clone's
    own, for CI's run), and whether its tracked files had changed."""
    commit = git("rev-parse", "--short", "HEAD", where=where) or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no", where=where)
    return f"{commit}" + " with uncommitted changes" * bool(dirty)


def read_run(folder, config_name, schematic=False):
    """A run folder: its values, row status, the command that made it and when."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder}: no such run folder")
    values = read_values(folder / "spec" / "values.csv")
    status = read_status(folder / "spec" / "table.md")
    benches = sorted(path.name for path in (folder / "spec").iterdir() if path.is_dir())
    report = folder / "report.json"
    stamp = report if report.is_file() else folder / "spec" / "values.csv"
    date = datetime.datetime.fromtimestamp(stamp.stat().st_mtime).strftime("%Y-%m-%d %H:%M")
    if report.is_file():
        command = f"signoff run signoff/{config_name}.toml"
    else:
        places = {re.sub(r"_sample_\d+$", "", path.name) for bench in benches for path in (folder / "spec" / bench).iterdir() if path.is_dir()}
        corners = [name for name in CORNERS if name in places] + sorted(places - set(CORNERS))
        command = f"signoff sim signoff/{config_name}.toml {' '.join(benches)} --corner {','.join(corners)}" + " --schematic" * schematic
    return Run(folder, values, status, command, date, tree_text(folder), benches)


class RunSet:
    """The runs of one view: a whole sign-off run, or one sim folder a bench."""

    def __init__(self, runs):
        self.runs = runs
        self.values = [value for run in runs for value in run.values]
        self.status = {}
        for run in runs:
            self.status.update({name: text for name, text in run.status.items() if name not in self.status})

    def of(self, bench):
        """The run that holds a bench."""
        for run in self.runs:
            if bench in run.benches:
                return run
        raise DataError(f"{', '.join(str(run.folder) for run in self.runs)}: no run of bench {bench}")

    def tag(self, bench):
        """The run's label in the runs table, R1 and up."""
        return next((run.tag for run in self.runs if bench in run.benches), "")

    def bench_view(self, bench):
        """The view of one bench: from the cells its first point simulated."""
        if bench in COMMAND_VIEWS:
            return COMMAND_VIEWS[bench]
        for run in self.runs:
            if bench in run.benches:
                points = sorted(path for path in (run.folder / "spec" / bench).iterdir() if path.is_dir())
                return view_of(points[0], bench) if points else run_view(run)
        return ""

    def has(self, bench):
        return any(bench in run.benches for run in self.runs)

    @property
    def command(self):
        return "; ".join(run.command for run in self.runs)

    @property
    def commit(self):
        return ", ".join(dict.fromkeys(run.commit for run in self.runs))

    @property
    def date(self):
        return ", ".join(dict.fromkeys(run.date for run in self.runs))

    @property
    def view(self):
        return " and ".join(dict.fromkeys(run_view(run) for run in self.runs))


def point_folder(run, bench, corner, sample=0):
    name = corner.replace(" ", "_").replace("=", "_") + (f"_sample_{sample}" if sample else "")
    return run.folder / "spec" / bench / name


def view_of(folder, bench):
    """Model, schematic or extracted, from the cells a bench run simulated."""
    if bench in COMMAND_VIEWS:
        return COMMAND_VIEWS[bench]
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise DataError(f"{cells}: no such file")
    extracted = re.findall(r"(?m)^\*\s*(\w+), extracted", cells.read_text(errors="replace"))
    view = f"extracted ({', '.join(extracted)})" if extracted else "schematic"
    # The model bench runs the model beside the transistors that its parameters come from
    return f"model against transistors, {view}" if bench == "model" else view


def run_view(run):
    """The run's view, from the first point folder of each bench."""
    views = set()
    for bench in run.benches:
        points = sorted(path for path in (run.folder / "spec" / bench).iterdir() if path.is_dir())
        if points and bench not in COMMAND_VIEWS:
            views.add(view_of(points[0], bench))
    if not views:
        raise DataError(f"{run.folder}: no bench run folder to take the view from")
    return " and ".join(sorted(views))


# Figures table

def worst(row, numbers):
    """The worst of a row's values: the least against a lower limit, the greatest against an upper one."""
    if not numbers:
        raise DataError(f"row {row.name}: no values")
    if row.low is not None and row.high is not None:
        return None
    return min(numbers) if row.low is not None else max(numbers)


def cell_text(row, numbers):
    """One table cell: the worst value, or the span for a row with two limits."""
    if not numbers:
        return ""
    if row.low is not None and row.high is not None:
        low, high = min(numbers), max(numbers)
        return f"{low:.5g}" if low == high else f"{low:.5g} to {high:.5g}"
    return f"{worst(row, numbers):.5g}"


def values_of(run, row, corner):
    return [value.value for value in run.values if value.row == row.name and value.corner == corner]


def status_word(status):
    """Sign-off's verdict on a row. The run's own table says which cells were extracted, so the
    schematic remark that a partly drawn bench always carries is left out here."""
    return (status or "not run").replace(" on the schematic", "")


def figures_table(rows, runs, corners):
    """Markdown lines of the figures table: each row, its limit, and each view's corners side by side."""
    columns = [(label, run, corner) for label, run in runs for corner in corners
               if any(value.corner == corner for value in run.values)]
    header = ["row", "limit"] + [corner + f" {label}" * (len(runs) > 1) for label, _, corner in columns] + ["view", "run", "sign-off"]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for row in rows:
        cells = [cell_text(row, values_of(run, row, corner)) for _, run, corner in columns]
        if not any(cells):
            cells = ["not run"] * len(columns)
        two_sided = row.low is not None and row.high is not None
        name = (row.about or row.name).split(". ")[0].split(", over the fixed-seed")[0]
        seeds = max((value.sample for _, run in runs for value in run.values if value.row == row.name), default=0)
        name += f", worst of {seeds} seeds" * bool(seeds and not two_sided) + " (stretch)" * row.stretch
        status = "; ".join(status_word(run.status.get(row.about or row.name)) + f" ({label})" * (len(runs) > 1) for label, run in runs)
        views = "; ".join(dict.fromkeys(filter(None, (run.bench_view(row.bench) for _, run in runs))))
        tags = ", ".join(dict.fromkeys(filter(None, (run.tag(row.bench) for _, run in runs))))
        lines.append("| " + " | ".join([name.replace("|", "/"), row.limit, *cells, views, tags, status]) + " |")
    return lines


# Records

def read_table(path, header):
    """A comma-separated record with the given header, as float columns."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = [line for line in csv.reader(stream) if line and not line[0].startswith("#")]
    if not lines or [word.strip() for word in lines[0]] != header:
        raise DataError(f"{path}: the header is not {','.join(header)}")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise DataError(f"{path}: {error}") from None
    if data.ndim != 2 or len(data) == 0 or data.shape[1] != len(header):
        raise DataError(f"{path}: rows and header differ in width, or no rows")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: holds a value that is not finite")
    return {name: data[:, column] for column, name in enumerate(header)}


def read_summary(path):
    """The model's name = value lines, in order; text values are kept as text."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    summary = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, value = line.partition("=")
        if not equals or not re.fullmatch(r"\w+", name.strip()):
            raise DataError(f"{path}:{number}: not a 'name = value' line: {line[:60]}")
        summary[name.strip()] = value.strip()
    if not summary:
        raise DataError(f"{path}: holds no values")
    return summary


@dataclass
class Model:
    folder: Path
    thd: dict
    draws: dict
    drift: dict
    drift_1mv: dict
    summary: dict
    date: str


def read_model(folder):
    folder = Path(folder)
    summary = read_summary(folder / "summary.txt")
    return Model(folder,
                 read_table(folder / "thd.csv", ["frequency_hz", "magnitude_dbc"]),
                 read_table(folder / "draws.csv", ["draw", "trim1_code", "trim2_code", "cal_cycles", "sat", "offset_uv"]),
                 read_table(folder / "drift.csv", ["temp_c", "offset_uv"]),
                 read_table(folder / "drift_1mv.csv", ["temp_c", "offset_uv"]),
                 summary,
                 datetime.datetime.fromtimestamp((folder / "summary.txt").stat().st_mtime).strftime("%Y-%m-%d %H:%M"))


def read_curve(path, names):
    """A bench's wrdata curve with the named columns, against a rising frequency."""
    columns = read_columns(path)
    for name in ["frequency", *names]:
        if name not in columns:
            raise DataError(f"{path}: no column {name}")
    if np.any(np.diff(columns["frequency"]) <= 0):
        raise DataError(f"{path}: frequency does not rise")
    return columns


def at_frequency(columns, name, frequency):
    """A curve's value at one frequency, interpolated on a log axis."""
    points = columns["frequency"]
    if not points[0] <= frequency <= points[-1]:
        raise DataError(f"{frequency:g} Hz is outside the curve's {points[0]:g} to {points[-1]:g} Hz")
    return float(np.interp(math.log10(frequency), np.log10(points), columns[name]))


def decision_noise_uv(density_nv, integration_s=INTEGRATION_S):
    """Input-referred sigma of one decision: white density over an integration of T, bandwidth 1/(2T)."""
    if density_nv <= 0 or integration_s <= 0:
        raise DataError("the density and the integration time must be positive")
    return density_nv * 1e-9 * math.sqrt(1 / (2 * integration_s)) * 1e6


def harmonics_dbc(columns, frequency, start):
    """Harmonics 2 and up of OUT against the fundamental, dBc, from one period of the tran record."""
    amplitudes = np.abs(tone.harmonics(columns["time"], tone.column(columns, "v(out)"), frequency, start))
    if amplitudes[0] == 0:
        raise DataError("no tone at the fundamental")
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitudes[1:] / amplitudes[0])


# Plots

class Plots:
    def __init__(self, out, command):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        self.plt, self.out, self.command, self.written = plt, Path(out), command, []

    def figure(self, rows=1, columns=1, sharex=True):
        figure, axes = self.plt.subplots(rows, columns, figsize=FIGURE_SIZE, sharex=sharex, squeeze=False)
        return figure, axes

    def save(self, figure, name, source):
        """Save with the run named at the foot and in the file's own text fields."""
        footer = textwrap.wrap(source, FOOTER_WIDTH)
        figure.text(0.01, 0.01, "\n".join(footer), fontsize=6, color="0.3", va="bottom")
        figure.tight_layout(rect=(0, 0.03 * len(footer) + 0.01, 1, 1))
        path = self.out / name
        figure.savefig(path, dpi=DPI, metadata={"Title": name, "Software": self.command,
                                                "Description": f"Generated by {self.command}; {source}"})
        self.plt.close(figure)
        self.written.append(path)
        return path.name


def source_line(view, run):
    return f"{view}; {run.command}; tree {run.commit}; run {run.date}"


# Document

INTRODUCTION = """\
MASCAL is a bridge-sensor front end for SKY130. It amplifies a 1 kohm resistive bridge by 20
(26.0 dB) into an ADC input of 5 pF || 100 kohm, centred on a 0.9 V reference, with about
15 nV/rtHz of input noise at 10 kHz, from 1.62 to 1.98 V over -40 to 125 C. At power-up it
trims the offset of each of its two op-amps with a 9-bit current trim word, found by one
successive-approximation sequencer through a StrongARM latch."""


class Datasheet:
    def __init__(self, args):
        self.args = args
        self.command = "python3 tools/datasheet.py " + " ".join(args.argv)
        config = Path(args.config)
        self.rows, self.corners = read_config(config)
        self.run = RunSet([read_run(folder, config.stem) for folder in args.run])
        if not self.run.values:
            raise DataError(f"{', '.join(args.run)}: no row's value in spec/values.csv")
        self.view = self.run.view
        self.schematic = RunSet([read_run(folder, config.stem, schematic=True) for folder in args.schematic_run]) if args.schematic_run else None
        for number, run in enumerate(self.run.runs + (self.schematic.runs if self.schematic else []), start=1):
            run.tag = f"R{number}"
        self.model = None if args.no_model else read_model(args.model)
        self.plots = Plots(args.out, self.command)
        self.lines = []

    def write(self, *lines):
        self.lines.extend(lines)

    def points(self, bench):
        """(corner, folder) of each corner's nominal run of a bench, else its first seed's, in corner order."""
        run = self.run.of(bench)
        folder = run.folder / "spec" / bench
        found = [(corner, point_folder(run, bench, corner)) for corner in CORNERS]
        found = [(corner, path) for corner, path in found if path.is_dir()]
        if not found:
            found = [(corner, point_folder(run, bench, corner, 1)) for corner in CORNERS]
            found = [(corner, path) for corner, path in found if path.is_dir()]
        if not found:
            raise DataError(f"{folder}: no run at any of {', '.join(CORNERS)}")
        return found

    def curves(self, bench, file, names):
        return [(corner, folder, read_curve(folder / file, names)) for corner, folder in self.points(bench)]

    def bench_source(self, bench, corners):
        run = self.run.of(bench)
        view = view_of(self.points(bench)[0][1], bench)
        return source_line(view, run) + f"; corners {', '.join(corners)}"

    # Sections

    def header(self):
        self.write("# MASCAL datasheet", "",
                   f"*Generated by `make datasheet` (`{self.command}`); edit the generator, not this file.*", "",
                   INTRODUCTION, "")

    def runs(self):
        self.write("## Runs", "",
                   "Every figure and plot below names its view and the run that made it. The tree is the "
                   "commit checked out in the repository that holds the run's folder (for CI's run, its clean "
                   "clone), and the date is when the run ended.", "",
                   "| run | command | view | ended | tree |", "|---|---|---|---|---|")
        for runs in (self.run, self.schematic):
            for run in runs.runs if runs else []:
                self.write(f"| {run.tag} | `{run.command}` | {run_view(run)} | {run.date} | {run.commit} |")
        if self.model:
            self.write(f"| model | `make model` | model{' at ' + self.model.summary['corner'] if 'corner' in self.model.summary else ''} | {self.model.date} | {self.model_tree()} |")
        else:
            self.write("| model | not given (`--no-model`) | | | |")
        self.write("", "Where the op-amp and trim DAC are extracted, the bias, latch, switches and gain network "
                   "are simulated from their schematics.", "")

    def figures(self):
        corners = [self.corners[name] for name in CORNERS if name in self.corners]
        runs = [("extracted", self.run)] + ([("schematic", self.schematic)] if self.schematic else [])
        self.write("## Figures", "",
                   "Each cell is the worst value at that corner (the span for a row with two limits), over the "
                   "fixed-seed mismatch set where the row has one. An empty cell is a corner that the row does not "
                   "hold or that the run did not reach. The sign-off column is the run's own verdict on the row.", "",
                   "Corners: " + "; ".join(corner_text(corner) for corner in corners) + ".", "")
        self.write(*figures_table(self.rows, runs, CORNERS), "")
        self.write("*The run column names the run under Runs that made the row's values.*", "")

    def gain_and_cmrr(self):
        curves = self.curves("ac", "ac_curve.txt", ["gain_curve_db", "phase_curve_deg"])
        figure, axes = self.plots.figure(2, 1)
        for corner, _, columns in curves:
            axes[0][0].semilogx(columns["frequency"], columns["gain_curve_db"], color=COLOURS.get(corner), label=corner)
            axes[1][0].semilogx(columns["frequency"], columns["phase_curve_deg"], color=COLOURS.get(corner), label=corner)
        axes[0][0].axhspan(25.6, 26.4, xmin=0, xmax=1, color="0.9", zorder=0)
        axes[0][0].set_ylabel("gain, dB")
        axes[1][0].set_ylabel("phase, deg")
        axes[1][0].set_xlabel("frequency, Hz")
        axes[0][0].legend(fontsize=7)
        for axis in axes[:, 0]:
            axis.grid(True, which="both", alpha=0.3)
        names = [corner for corner, _, _ in curves]
        gain = self.plots.save(figure, "mascal_gain.png", self.bench_source("ac", names))

        cmrr = self.points("cmrr")
        figure, axes = self.plots.figure()
        axis = axes[0][0]
        for corner, folder in cmrr:
            seeds = sorted(folder.parent.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
            for number, seed in enumerate(seeds):
                columns = read_curve(seed / "cmrr_curve.txt", ["cmrr_curve_db"])
                axis.semilogx(columns["frequency"], columns["cmrr_curve_db"], color="0.6", lw=0.8,
                              label=f"{corner}, {len(seeds)} seeds" if number == 0 else None)
            if folder.name == corner:
                columns = read_curve(folder / "cmrr_curve.txt", ["cmrr_curve_db"])
                axis.semilogx(columns["frequency"], columns["cmrr_curve_db"], color=COLOURS.get(corner), label=f"{corner}, nominal")
        axis.axhline(60, color="k", ls=":", lw=0.8)
        axis.plot([1e3], [60], "k^", ms=5, label="limit at 1 kHz")
        axis.set_xlabel("frequency, Hz")
        axis.set_ylabel("CMRR, dB")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
        cmrr_name = self.plots.save(figure, "mascal_cmrr.png", self.bench_source("cmrr", [corner for corner, _ in cmrr]))

        self.write("## Gain and CMRR", "",
                   "The gain is flat from 10 Hz to 10 kHz within the specification's band (shaded), at every corner "
                   "run. CMRR is taken with each seed's own trim words, which the cmrr bench finds by the same "
                   "successive approximation as the sequencer.", "",
                   f"![Gain and phase against frequency]({gain})", "",
                   f"*Gain and phase from the differential bridge signal to OUT, normal mode, trim words at mid-code. "
                   f"{self.bench_source('ac', names)}.*", "",
                   f"![CMRR against frequency]({cmrr_name})", "",
                   f"*CMRR against frequency with the found trim words. {self.bench_source('cmrr', [corner for corner, _ in cmrr])}.*", "")

    def noise(self):
        curves = self.curves("noise", "noise_curve.txt", ["density_nv"])
        figure, axes = self.plots.figure()
        axis = axes[0][0]
        for corner, _, columns in curves:
            axis.loglog(columns["frequency"], columns["density_nv"], color=COLOURS.get(corner), label=corner)
        axis.plot([1e4], [20], "kv", ms=6, label="limit at 10 kHz")
        axis.plot([10], [150], "v", color="0.5", ms=6, label="stretch at 10 Hz")
        axis.set_xlabel("frequency, Hz")
        axis.set_ylabel("input noise, nV/rtHz")
        plain = self.plots.plt.FuncFormatter(lambda value, _: f"{value:g}")
        axis.yaxis.set_major_formatter(plain)
        axis.yaxis.set_minor_formatter(plain)
        axis.tick_params(axis="y", which="both", labelsize=7)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
        names = [corner for corner, _, _ in curves]
        name = self.plots.save(figure, "mascal_noise.png", self.bench_source("noise", names))
        self.write("## Noise", "",
                   "The density is referred to the differential bridge input, with the bridge's own resistors "
                   "noiseless, in normal mode with the trim words at mid-code.", "",
                   f"![Input noise density]({name})", "",
                   f"*Input-referred noise density from .noise. {self.bench_source('noise', names)}.*", "")
        return curves

    def stability(self):
        figure, axes = self.plots.figure(2, 2)
        found = []
        for column, amplifier in enumerate(("a1", "a2")):
            curves = self.curves("stab", f"loop_{amplifier}.txt", ["loop_db", "loop_phase"])
            for corner, folder, columns in curves:
                axes[0][column].semilogx(columns["frequency"], columns["loop_db"], color=COLOURS.get(corner), label=corner)
                axes[1][column].semilogx(columns["frequency"], columns["loop_phase"], color=COLOURS.get(corner), label=corner)
            axes[0][column].set_title(f"{amplifier.upper()} loop gain", fontsize=9)
            axes[0][column].axhline(0, color="k", lw=0.6)
            axes[1][column].axhline(-180 + 55, color="k", ls=":", lw=0.8)
            axes[1][column].set_ylim(-360, 10)
            axes[1][column].set_xlabel("frequency, Hz")
            found = [corner for corner, _, _ in curves]
        axes[0][0].set_ylabel("magnitude, dB")
        axes[1][0].set_ylabel("phase, deg")
        axes[0][0].legend(fontsize=7)
        for axis in axes.flat:
            axis.grid(True, which="both", alpha=0.3)
        name = self.plots.save(figure, "mascal_loop_gain.png", self.bench_source("stab", found))
        self.write("## Stability", "",
                   "Each op-amp's loop is opened in place, in the core netlist, by a Middlebrook probe at its "
                   "inverting input. The dotted line marks the phase that leaves the specification's 55 degrees of margin.", "",
                   f"![Loop gain of A1 and A2]({name})", "",
                   f"*Loop gain of A1 (feedback factor 0.95) and A2 (0.05). {self.bench_source('stab', found)}.*", "")

    def calibration(self):
        points = self.points("cal")
        figure, axes = self.plots.figure(2, 1)
        for corner, folder in points:
            columns = read_columns(folder / "cal_ripple.txt")
            for name in ("time", "v(xchannel.xcore.o1)", "v(out)"):
                if name not in columns:
                    raise DataError(f"{folder / 'cal_ripple.txt'}: no column {name}")
            time = columns["time"] * 1e6
            axes[0][0].plot(time, columns["v(xchannel.xcore.o1)"], color=COLOURS.get(corner), lw=0.7, label=corner)
            axes[1][0].plot(time, columns["v(out)"], color=COLOURS.get(corner), lw=0.7, label=corner)
        axes[0][0].set_ylabel("O1, V")
        axes[1][0].set_ylabel("OUT, V")
        axes[1][0].set_xlabel("time from the start of the supply ramp, us")
        axes[0][0].legend(fontsize=7, ncol=4)
        for axis in axes[:, 0]:
            axis.grid(True, alpha=0.3)
        seed = points[0][1].name.removeprefix(points[0][0]).strip("_").replace("_", " ") or "nominal"
        source = self.bench_source("cal", [corner for corner, _ in points]) + f"; {seed}"
        transient = self.plots.save(figure, "mascal_calibration.png", source)

        offsets = {corner: [value.value for value in self.run.values if value.row == "offset" and value.corner == corner] for corner in CORNERS}
        spans = {corner: [value.value for value in self.run.values if value.row == "cal_cycles" and value.corner == corner] for corner in CORNERS}
        self.write("## Calibration", "",
                   "After reset release, a two-stage synchroniser and a 22-cycle wait let the bias settle. Both loops "
                   "are then opened, and each trim word is found MSB first, two clock cycles a bit, A2 first and then A1. "
                   "DONE rises when the channel is back in normal mode. Offset is input-referred and read at the DONE edge.", "",
                   "| figure | " + " | ".join(CORNERS) + " | view |", "|---" * (len(CORNERS) + 2) + "|",
                   "| clock cycles from reset release to DONE, worst seed | " + " | ".join(f"{max(spans[c]):.4g}" if spans[c] else "" for c in CORNERS) + f" | {self.run.bench_view('cal')} |",
                   "| offset after calibration, least to worst seed, uV | " + " | ".join(f"{min(offsets[c]):.4g} to {max(offsets[c]):.4g}" if offsets[c] else "" for c in CORNERS) + f" | {self.run.bench_view('cal')} |")
        self.trim_rows()
        if self.model:
            draws = self.model.draws
            magnitude = np.abs(draws["offset_uv"])
            corner = self.model.summary.get("corner", "")
            place = CORNERS.index(corner) if corner in CORNERS else 0
            unnamed = "" if corner in CORNERS else ", corner not named in its summary"

            def model_row(label, text):
                cells = [""] * len(CORNERS)
                cells[place] = text
                self.write(f"| {label}{unnamed} | " + " | ".join(cells) + " | model |")

            model_row(f"model, {len(magnitude)} draws: trimmed offset mean and worst, uV", f"{np.mean(magnitude):.4g}, {np.max(magnitude):.4g}")
            model_row("model: worst clock cycles, SAT rate", f"{np.max(draws['cal_cycles']):.4g}, {np.mean(draws['sat']) * 100:.3g} %")
        self.write("", f"*Transistor rows: run {self.run.tag('cal')}" + (f" and {self.run.tag('dac')}" if self.run.has("dac") else "")
                   + (f". Model rows: {self.model_source().removeprefix('model: ')}" if self.model else "") + ".*", "",
                   f"![Calibration transient]({transient})", "",
                   f"*O1 and OUT through the power-up and calibration, balanced bridge. OUT swings while A2's word is "
                   f"searched and O1 while A1's is, at the cadence of EQ and STROBE. {source}.*", "")
        if self.model:
            self.histogram(offsets)

    def trim_rows(self):
        """Trim step and range, from a dac run where one was given."""
        if not self.run.has("dac"):
            self.write("| trim step and range | " + " | ".join([""] * len(CORNERS)) + " | not run: no dac bench in the given runs |")
            return
        cells = {}
        for corner, folder in self.points("dac"):
            figures = printed_figures(folder)
            if "dac_step_uv" not in figures or "dac_range_mv" not in figures:
                raise DataError(f"{folder}/run.log: no dac_step_uv or dac_range_mv")
            cells[corner] = (max(figures["dac_step_uv"]), min(figures["dac_range_mv"]))
        view = view_of(self.points("dac")[0][1], "dac")
        self.write("| trim step, larger of the two words, uV | " + " | ".join(f"{cells[c][0]:.3g}" if c in cells else "" for c in CORNERS) + f" | {view} |",
                   "| trim range, smaller of the two words, ± mV | " + " | ".join(f"{cells[c][1]:.3g}" if c in cells else "" for c in CORNERS) + f" | {view} |")

    def model_tree(self):
        """The commit that make model recorded when it ran; records older than that line
        name no tree."""
        return self.model.summary.get("tree", "unknown")

    def model_source(self):
        corner = self.model.summary.get("corner")
        return f"model: make model{' at ' + corner if corner else ''}, records of {self.model.date}"

    def histogram(self, offsets):
        magnitude = np.abs(self.model.draws["offset_uv"])
        figure, axes = self.plots.figure()
        axis = axes[0][0]
        axis.hist(magnitude, bins=40, color="0.75", label=f"model, {len(magnitude)} draws")
        top = axis.get_ylim()[1]
        for corner in CORNERS:
            if offsets[corner]:
                axis.vlines(offsets[corner], 0, top * 0.25, color=COLOURS[corner], lw=1.2, label=f"{corner}, {len(offsets[corner])} seeds")
        axis.axvline(250, color="k", ls=":", lw=0.8)
        axis.set_xlabel("offset after calibration, magnitude, uV")
        axis.set_ylabel("draws")
        axis.legend(fontsize=7)
        source = f"{self.model_source()}, tree {self.model_tree()}; seeds: {self.run.bench_view('cal')}, run {self.run.tag('cal')}, tree {self.run.commit}"
        name = self.plots.save(figure, "mascal_offset_histogram.png", source)
        self.write(f"![Trimmed offset]({name})", "",
                   f"*Trimmed offset of the model's draws (histogram) with the transistor seeds' offsets marked at each "
                   f"corner, and the specification's 250 uV (dotted). {source}.*", "")

    def drift(self):
        nominal, trimmed = self.model.drift, self.model.drift_1mv
        figure, axes = self.plots.figure()
        axis = axes[0][0]
        axis.plot(nominal["temp_c"], nominal["offset_uv"], "o-", color="tab:blue", ms=3,
                  label="nominal sample")
        axis.plot(trimmed["temp_c"], trimmed["offset_uv"], "s-", color="tab:red", ms=3,
                  label="1 mV on A2, trimmed out at power-up")
        axis.set_xlabel("temperature, C")
        axis.set_ylabel("offset, uV")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
        source = f"{self.model_source()}; tree {self.model_tree()}"
        name = self.plots.save(figure, "mascal_drift.png", source)

        def span(table):
            return float(np.max(table["offset_uv"]) - np.min(table["offset_uv"]))

        self.write("## Offset drift", "",
                   "The trim is taken once, at power-up, and the words are held. A trim current that cancels a "
                   "threshold mismatch is referred to the input through the first stage's gm, which follows "
                   "temperature while the mismatch does not, so the trimmed offset drifts in proportion to the "
                   f"offset that was trimmed. In the model, the nominal sample moves by {span(nominal):.3g} uV from "
                   f"{np.min(nominal['temp_c']):g} to {np.max(nominal['temp_c']):g} C, and a sample with 1 mV on A2 "
                   f"trimmed out at {np.median(trimmed['temp_c']):g} C by {span(trimmed):.3g} uV.", "",
                   f"![Offset drift]({name})", "",
                   f"*Input-referred offset against temperature after a trim at power-up, words held. {source}.*", "")

    def decision_noise(self, noise_curves):
        self.write("## Decision noise (estimate)", "",
                   "Each decision of the calibration integrates the input-referred white noise for 1 us, a noise "
                   "bandwidth of 500 kHz. ngspice's transient is noiseless, so this is an estimate from .noise and "
                   "not a simulated figure: sigma = e_n · sqrt(1/(2 · 1 us)). The density used is the whole channel's "
                   "at 10 kHz in normal mode, with the trim words at mid-code, which overstates a single op-amp's "
                   "with its inputs shorted.", "",
                   "| corner | e_n at 10 kHz, nV/rtHz | sigma a decision, uV | 3 sigma, uV | both words, 2 x 3 sigma, uV |",
                   "|---|---|---|---|---|")
        for corner, _, columns in noise_curves:
            density = at_frequency(columns, "density_nv", 1e4)
            sigma = decision_noise_uv(density)
            self.write(f"| {corner} | {density:.4g} | {sigma:.3g} | {3 * sigma:.3g} | {6 * sigma:.3g} |")
        names = [corner for corner, _, _ in noise_curves]
        self.write("", f"*Estimate from the noise bench's density. {self.bench_source('noise', names)}.*", "")

    def distortion(self):
        figure, axes = self.plots.figure()
        axis = axes[0][0]
        thd = self.model.thd if self.model else None
        if thd is not None:
            axis.plot(thd["frequency_hz"], thd["magnitude_dbc"], color="0.7", lw=0.8, label="model, spectrum")
            harmonic = np.isclose(thd["frequency_hz"] / 1e3, np.round(thd["frequency_hz"] / 1e3)) & (thd["frequency_hz"] > 1.5e3)
            axis.plot(thd["frequency_hz"][harmonic], thd["magnitude_dbc"][harmonic], "s", color="0.4", ms=3, label="model, harmonics")
        sources = [self.model_source()] if self.model else []
        transistor = []
        points = self.points("tran") if self.run.has("tran") else []
        for corner, folder in points:
            record = folder / "tran_signal.txt"
            if not record.is_file():
                raise DataError(f"{record}: no such file")
            levels = harmonics_dbc(read_columns(record), 1e3, 110e-6)
            orders = np.arange(2, len(levels) + 2)
            axis.plot(orders * 1e3, levels, "o", color=COLOURS.get(corner), ms=4, label=f"transistors, {corner}")
            transistor.append(corner)
        if not sources and not transistor:
            self.plots.plt.close(figure)
            self.write("## Distortion", "", "Not run: neither the model's THD record nor a tran run was given.", "")
            return
        if transistor:
            sources.append(self.bench_source("tran", transistor))
        axis.set_xscale("log")
        axis.set_xlim(500, 2e4)
        axis.set_ylim(FLOOR_DBC, 5)
        axis.set_xlabel("frequency, Hz")
        axis.set_ylabel("level, dBc")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
        source = " | ".join(sources)
        name = self.plots.save(figure, "mascal_thd.png", source)
        parts = (["The transistor points are the harmonics of one period of the tran bench's record, taken after calibration."] * bool(transistor)
                 + ["The line is the model's long record. Its output limit is a tanh after its two poles, which "
                    "compresses from the middle of the range, while in the circuit the Miller loop keeps the output "
                    "stage linear at 1 kHz: the model's THD is a bound on the distortion, not a prediction of it."] * bool(self.model)
                 + ["The model's record was not given."] * (not self.model)
                 + ["No tran run was given."] * (not transistor))
        self.write("## Distortion", "",
                   "A 1 kHz bridge signal gives 1 Vpp at OUT (0.4 to 1.4 V). " + " ".join(parts), "",
                   f"![THD spectrum]({name})", "",
                   f"*Spectrum of OUT against the fundamental, to 20 kHz and down to {FLOOR_DBC} dBc. {source}.*", "")

    def model_section(self):
        if not self.model:
            self.write("## Model", "", "The model's records were not given to this run of the generator "
                       "(`--no-model`), so the offset histogram, the drift and the model's spectrum are left out.", "")
            return
        self.write("## Model", "",
                   "The real-number model takes its parameters from block runs at one corner and carries the records "
                   "too long for sign-off. Its summary, as `make model` wrote it:", "",
                   "| name | value |", "|---|---|")
        for name, value in self.model.summary.items():
            self.write(f"| {name} | {value.replace('|', '/')} |")
        self.write("")

    def layout(self):
        self.write("## Layout", "",
                   "The op-amp and the trim DAC are drawn in Magic, and every bench simulates their extracted netlists. "
                   "The pictures are rendered from `make layout` by tools/render_layout.py.", "",
                   "![Op-amp layout](mascal_opamp_layout.png)", "",
                   "*The op-amp, 345 x 548 um. The README's section Drawn cells names the commit it was rendered at.*", "",
                   "![Trim DAC layout](mascal_trimdac_layout.png)", "",
                   "*The trim DAC, 269 x 119 um.*", "")

    def build(self):
        self.header()
        self.runs()
        self.figures()
        self.gain_and_cmrr()
        noise_curves = self.noise()
        self.stability()
        self.calibration()
        if self.model:
            self.drift()
        self.decision_noise(noise_curves)
        self.distortion()
        self.model_section()
        self.layout()
        return "\n".join(self.lines).rstrip() + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="append", help="sign-off run folder, or one sim folder a bench, repeated (default build/signoff/mascal)")
    parser.add_argument("--schematic-run", action="append", default=[], help="a run folder on the schematic view, for columns beside the extracted ones; repeated")
    parser.add_argument("--model", default="build/model", help="the model's records (default build/model)")
    parser.add_argument("--no-model", action="store_true", help="leave the model's section out, and say so")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "mascal.toml"), help="configuration whose rows make the table")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and its plots")
    args = parser.parse_args(argv)
    args.argv = argv
    args.run = args.run or ["build/signoff/mascal"]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    # Write into a scratch folder first, so that a failure leaves no partial datasheet in out
    scratch = Path(tempfile.mkdtemp(prefix=".datasheet.", dir=out))
    try:
        print(f"datasheet: reading {', '.join(args.run + args.schematic_run)}"
              + ("" if args.no_model else f", model records in {args.model}"))
        args.out = scratch
        sheet = Datasheet(args)
        (scratch / "datasheet.md").write_text(sheet.build())
        for made in [*sheet.plots.written, scratch / "datasheet.md"]:
            made.replace(out / made.name)
            print(f"datasheet: wrote {out / made.name} ({(out / made.name).stat().st_size / 1024:.0f} kB)")
    except (DataError, tone.MeasurementError) as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
