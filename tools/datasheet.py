#!/usr/bin/env python3
"""MASCAL datasheet from named runs and the model's records."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import shlex
import shutil
import struct
import subprocess
import sys
import tempfile
import textwrap
import tomllib
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from wrdata import DataError, read_columns  # noqa: E402
import tone  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
TYPICAL = "tt"
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
FIXTURE = ROOT / "benches" / "fixture.spice"

# The noise bench runs both trim words equal, at mid-code and then at each end (benches/noise.sp), and the
# bias noise in the two trim currents cancels in OUT only when they are equal: its 10 kHz figures say so
NOISE_WORDS = "with both trim words equal (256, 0 or 511)"
NOISE_FIGURE = "noise.en_10k_nv"

# A row held at a moved supply or temperature, in the words of its conditions
MOVED_UNITS = {"vdd": "V", "temp": "C"}

# Constants of method: the calibration integrates each decision's residual for 1 us (the
# sequence's cycle), so the decision-noise estimate integrates the white density over it
INTEGRATION_S = 1e-6

# Plots stay small: a few curves at 100 dpi; layouts 900 pixels across
FIGURE_SIZE = (6.4, 3.8)
DPI = 100
FOOTER_WIDTH = 150
LAYOUT_WIDTH = 900

# The model's spectrum falls to its arithmetic floor, far below anything measurable
FLOOR_DBC = -160

# Command benches whose view is fixed by what they run
COMMAND_VIEWS = {"logic": "logic (Icarus)", "flow": "logic (routed)"}

# Units from the endings of printed names
UNITS = [("_dbc", "dBc"), ("_db", "dB"), ("_uv", "uV"), ("_mv", "mV"), ("_vpp", "Vpp"), ("_v", "V"),
         ("_ns", "ns"), ("_ma", "mA"), ("_hz", "Hz"), ("_deg", "deg"), ("_pct", "%")]

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
COMMIT = re.compile(r"[0-9a-f]{40}")
FLOW_CORNER = re.compile(r"^flow: (\w+) corner \(([^)]+)\) timed (at the \w+ and \w+ RC corners, worst kept)$", re.M)


@dataclass
class Printed:
    """A figure that a bench prints beside its rows, for the summary, after the row named."""
    bench: str
    name: str
    parameter: str
    conditions: str
    after: str
    required: bool = False


# The tran bench's output range is named for the THD it stays within, -70 dBc
SWING_DBC = 70

# Printed beside the rows: the settled offset (design review V5) and the output range (V8)
PRINTED = [
    Printed("cal", "offset_settled_uv", "Input-referred offset after calibration, settled",
            "operating point in normal mode with the words found and the trim DACs' bypass open, magnitude", "offset"),
    Printed("cal", "settle_shift_uv", "Offset move from the DONE edge to the settled state", "signed", "offset"),
    Printed("tran", f"swing_thd{SWING_DBC}_vpp", f"Output swing within -{SWING_DBC} dBc of THD",
            "1 kHz tones at twelve amplitudes on the settled channel, about the output's mean", "thd", True),
    Printed("tran", f"swing_thd{SWING_DBC}_low_v", f"Output range within -{SWING_DBC} dBc of THD, low end", "as the swing", "thd", True),
    Printed("tran", f"swing_thd{SWING_DBC}_high_v", f"Output range within -{SWING_DBC} dBc of THD, high end", "as the swing", "thd", True),
    Printed("tran", "a2_headroom_mv", "Headroom of A2's output PMOS, V_SD - V_SD,sat, least",
            "1 kHz transient after calibration", "thd"),
]

# The model bench's distortion figures, whatever it prints under these names
MODEL_THD = re.compile(r"thd")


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
    at: dict = None

    @property
    def moved(self):
        """Each moved condition of the row (its at key) with the values it takes."""
        return {name: sorted(value if isinstance(value, list) else [value]) for name, value in (self.at or {}).items()}

    def holds(self, place, corner):
        """Whether a values.csv place is this row's own at a corner: the corner with the row's moved
        conditions, or the bare corner for a row that moves none."""
        base, moved = split_place(place)
        if base != corner or set(moved) != set(self.moved):
            return False
        return all(any(math.isclose(moved[name], float(value)) for value in values) for name, values in self.moved.items())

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
    unit: str = ""
    statistic: str = ""


@dataclass
class Tree:
    """Where a run was made: its folder's path in the clone that made it, and that clone's commit."""
    path: str
    command: str
    commit: str
    ended: str
    root: Path

    @property
    def name(self):
        return f"`{self.path}` at {self.commit[:10]}"


@dataclass
class Run:
    """One run folder, with its tree and, for a sign-off run, its verdict as printed."""
    folder: Path
    tree: Tree
    values: list = field(default_factory=list)
    status: dict = field(default_factory=dict)
    benches: list = field(default_factory=list)
    report: dict = None
    verdict: str = ""
    tag: str = ""

    @property
    def command(self):
        return self.tree.command

    @property
    def name(self):
        return f"{self.tag}, {self.tree.name}"


# Configuration

def read_config(path):
    """Rows and corners of a configuration and its include, in their order; the benches' entries."""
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
                        entry.get("corners"), entry.get("samples", 0), entry.get("at")))
    benches = {entry["name"]: entry for entry in top.get("bench", [])}
    return rows, corners, benches


def corner_text(corner):
    passives = f", passives {corner['res']}" if "res" in corner else ""
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives})"


def tone_window(benches):
    """The tran bench's tone and the start of its one-period window, from its post line."""
    post = benches.get("tran", {}).get("post", "")
    words = shlex.split(post)
    try:
        return float(words[words.index("--f") + 1]), float(words[words.index("--start") + 1])
    except (ValueError, IndexError):
        raise DataError(f"the tran bench's post line gives no --f and --start: '{post}'") from None


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix: 5p, 100k, 1.2, 2meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise DataError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def engineering(value, unit):
    """5e-12, F -> 5 pF; 1e5, ohm -> 100 kohm; volts as they are from 10 mV up."""
    if unit == "V" and abs(value) >= 0.01:
        return f"{value:g} V"
    for prefix, scale in (("G", 1e9), ("M", 1e6), ("k", 1e3), ("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.999:
            return f"{value / scale:g} {prefix}{unit}"
    return f"{value:g} {unit}"


def read_fixture(path=FIXTURE):
    """The bench fixture's bridge arm, load and reference."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    text = path.read_text()
    found = {}
    for name, pattern, unit in (("arm", r"^rarm1\s+\S+\s+\S+\s+(\S+)", "ohm"), ("cload", r"^cload\s+out\s+\S+\s+(\S+)", "F"),
                                ("rload", r"^rload\s+out\s+\S+\s+(\S+)", "ohm"), ("vref", r"^vref\s+vref_source\s+\S+\s+(\S+)", "V")):
        match = re.search(pattern, text, re.M | re.I)
        if not match:
            raise DataError(f"{path}: no line for the {name}")
        found[name] = engineering(spice_number(match[1]), unit)
    return found


# Trees and verdicts

def read_record(path):
    """name = value lines; '#' lines are comments."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    record = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, value = line.partition("=")
        if not equals or not re.fullmatch(r"\w+", name.strip()):
            raise DataError(f"{path}:{number}: not a 'name = value' line: {line[:60]}")
        record[name.strip()] = value.strip()
    if not record:
        raise DataError(f"{path}: holds no values")
    return record


def read_tree(folder):
    """The tree record that the Makefile writes beside a run (tools/tree_record.sh). A folder
    without one, or whose commit is unknown, is refused; so is one made from a tree with
    uncommitted changes, since its commit does not name the files that made it."""
    folder = Path(folder)
    path = folder / "tree.txt"
    if not path.is_file():
        raise DataError(f"{folder}: no tree record (tree.txt), so the tree that made this run is unknown; "
                        f"make the run with the Makefile's targets, which record it")
    record = read_record(path)
    for key in ("path", "command", "commit", "uncommitted", "ended"):
        if not record.get(key):
            raise DataError(f"{path}: no {key}")
    if not COMMIT.fullmatch(record["commit"]):
        note = f" ({record['note']})" if "note" in record else ""
        raise DataError(f"{path}: the tree that made this run is unknown: commit '{record['commit']}'{note}")
    if record["uncommitted"] != "none":
        raise DataError(f"{path}: the run was made from a tree with uncommitted changes ({record['uncommitted']}), "
                        f"which its commit does not name; rerun it from a clean tree")
    place = Path(record["path"])
    if place.is_absolute() or ".." in place.parts or not place.parts:
        raise DataError(f"{path}: the path '{record['path']}' is not a folder inside the project")
    resolved = folder.resolve()
    if resolved.parts[-len(place.parts):] != place.parts:
        raise DataError(f"{path}: the record is of {record['path']}, not of this folder ({folder})")
    root = Path(*resolved.parts[:-len(place.parts)])
    return Tree(record["path"], record["command"], record["commit"], record["ended"], root)


def read_verdict(folder, report):
    """The last line that sign-off printed, as printed, from the output kept beside its report;
    its verdict must be the report's."""
    path = Path(folder) / "signoff.log"
    if not path.is_file():
        raise DataError(f"{path}: no such file (the sign-off run's printed output)")
    lines = [line.rstrip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    last = lines[-1] if lines else ""
    match = re.match(r"SIGNOFF (\w+)\b", last)
    if not match or match[1] not in VERDICTS:
        raise DataError(f"{path}: the last line is not sign-off's verdict: '{last[:80]}'")
    if match[1] != report.get("verdict"):
        raise DataError(f"{path}: the printed verdict {match[1]} is not the report's {report.get('verdict')}")
    return last


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DataError(f"{path}: {error}") from None
    if not isinstance(report, dict) or report.get("verdict") not in VERDICTS:
        raise DataError(f"{path}: no verdict")
    return report


# Sign-off's tables

def parse_where(where):
    """Corner, sample and statistic of a values.csv place: 'tt', 'tt sample 3', 'tt vdd=1.62',
    or a statistic over the samples, 'tt, sigma of 30 samples' (corner tt, sample 0)."""
    where, _, statistic = where.partition(",")
    words = where.split()
    if not words:
        raise DataError("an empty place")
    sample = 0
    if len(words) >= 3 and words[-2] == "sample":
        sample = int(words[-1])
        words = words[:-2]
    return " ".join(words), sample, statistic.strip()


def split_place(place):
    """A place's corner and its moved conditions: 'ff_hot temp=-40 vdd=1.62' is ff_hot with temp -40
    and vdd 1.62."""
    corner, *words = place.split() or [""]
    if not corner or "=" in corner:
        raise DataError(f"'{place}' names no corner")
    moved = {}
    for word in words:
        name, equals, text = word.partition("=")
        try:
            if not name or not equals:
                raise ValueError
            moved[name] = float(text)
        except ValueError:
            raise DataError(f"'{place}': '{word}' is no NAME=VALUE") from None
    return corner, moved


def moved_text(moved):
    """Moved conditions in words: {'vdd': [1.62], 'temp': [-40]} is '1.62 V, -40 C'."""
    known = list(MOVED_UNITS)
    words = []
    for name in sorted(moved, key=lambda name: (known.index(name) if name in known else len(known), name)):
        values = " and ".join(f"{float(value):g}" for value in moved[name])
        words.append(f"{values} {MOVED_UNITS[name]}" if name in MOVED_UNITS else f"{name} {values}")
    return ", ".join(words)


def place_label(place):
    """A place for a legend or caption: 'ff_hot temp=-40 vdd=1.62' is 'ff_hot at 1.62 V, -40 C'."""
    corner, moved = split_place(place)
    return f"{corner} at {moved_text({name: [value] for name, value in moved.items()})}" if moved else corner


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
        row, where, text, unit, _ = line
        try:
            value = float(text)
            corner, sample, statistic = parse_where(where)
            split_place(corner)
        except (ValueError, DataError):
            raise DataError(f"{path}:{number}: cannot read '{text}' at '{where}'") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: {row} is {text}")
        values.append(Value(row, corner, sample, value, unit, statistic))
    return values


def read_status(path):
    """Each row's status in sign-off's spec/table.md, by its description, as printed."""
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


def place_of(name):
    """Corner and sample of a point folder: tt, tt_sample_3, tt_temp_27.0."""
    match = re.fullmatch(r"(.*?)(?:_sample_(\d+))?", name)
    return match[1], int(match[2] or 0)


def read_run(folder):
    """A run folder: its tree, values, row status and, for a sign-off run, its verdict."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder}: no such run folder")
    tree = read_tree(folder)
    run = Run(folder, tree, read_values(folder / "spec" / "values.csv"), read_status(folder / "spec" / "table.md"),
              sorted(path.name for path in (folder / "spec").iterdir() if path.is_dir()))
    if (folder / "report.json").is_file():
        run.report = read_report(folder)
        run.verdict = read_verdict(folder, run.report)
    return run


def read_core(folder):
    """The drawn core's sign-off run: its tree, report and verdict."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder}: no such run folder")
    run = Run(folder, read_tree(folder))
    if not (folder / "report.json").is_file():
        raise DataError(f"{folder}/report.json: no such file, so not a sign-off run of the drawn core")
    run.report = read_report(folder)
    run.verdict = read_verdict(folder, run.report)
    return run


def moved_place(name):
    """The place of a point folder at a corner with moved conditions, 'ff_hot_temp_-40_vdd_1.62' for
    ff_hot temp=-40 vdd=1.62; empty for any other folder (a bare corner, a seed's)."""
    for corner in CORNERS:
        match = re.fullmatch(re.escape(corner) + r"((?:_[a-z]+_-?\d+(?:\.\d+)?)+)", name)
        pairs = re.findall(r"_([a-z]+)_(-?[\d.]+)", match[1]) if match else []
        if pairs and all(key != "sample" for key, _ in pairs):
            return " ".join([corner] + [f"{key}={value}" for key, value in pairs])
    return ""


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


def points_of(run, bench):
    folder = run.folder / "spec" / bench
    return sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []


def run_view(run):
    """The run's view, from the first point folder of each bench."""
    views = set()
    for bench in run.benches:
        points = points_of(run, bench)
        if points and bench not in COMMAND_VIEWS:
            views.add(view_of(points[0], bench))
    if not views:
        raise DataError(f"{run.folder}: no bench run folder to take the view from")
    return " and ".join(sorted(views))


class RunSet:
    """The runs of one view: a whole sign-off run, or one sim folder a bench."""

    def __init__(self, label, runs):
        self.label = label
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

    def has(self, bench):
        return any(bench in run.benches for run in self.runs)

    def bench_view(self, bench):
        """The view of one bench: from the cells its first point simulated."""
        if bench in COMMAND_VIEWS:
            return COMMAND_VIEWS[bench]
        if not self.has(bench):
            return ""
        points = points_of(self.of(bench), bench)
        return view_of(points[0], bench) if points else run_view(self.of(bench))

    def printed(self, bench, name):
        """Values that a bench printed under a name, at each point it ran."""
        if not self.has(bench):
            return []
        found = []
        for folder in points_of(self.of(bench), bench):
            corner, sample = place_of(folder.name)
            found += [Value(name, corner, sample, value) for value in printed_figures(folder).get(name, [])]
        return found

    def printed_names(self, bench):
        if not self.has(bench):
            return []
        return list(dict.fromkeys(name for folder in points_of(self.of(bench), bench) for name in printed_figures(folder)))


# Figures

def order(corner):
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)


def number(value):
    return f"{value:.5g}"


def min_typ_max(values):
    """Least, typical and greatest of a figure's values over the corners and seeds. Typical is
    the tt value; the mean of tt's seeds for a mismatch figure; tt's span where tt has several."""
    if not values:
        raise DataError("no values")
    numbers = [value.value for value in values]
    typical = [value for value in values if value.corner == TYPICAL]
    if not typical:
        middle = ""
    elif any(value.sample for value in typical):
        middle = number(float(np.mean([value.value for value in typical if value.sample])))
    elif len(typical) > 1:
        middle = f"{number(min(v.value for v in typical))} to {number(max(v.value for v in typical))}"
    else:
        middle = number(typical[0].value)
    return number(min(numbers)), middle, number(max(numbers))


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
        return number(low) if low == high else f"{number(low)} to {number(high)}"
    return number(worst(row, numbers))


def span_text(numbers):
    """Least to greatest, or the one value."""
    if not numbers:
        return ""
    low, high = min(numbers), max(numbers)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def unit_of(name):
    return next((unit for ending, unit in UNITS if name.endswith(ending)), "")


def split_about(row):
    """Parameter and conditions from a row's description: its first clause, then the rest of
    its first sentence up to a semicolon. Commas inside brackets stay in their clause."""
    text = (row.about or row.name).split(". ")[0].split("; ")[0]
    depth = 0
    for index, letter in enumerate(text):
        depth += {"(": 1, ")": -1}.get(letter, 0)
        if depth == 0 and text.startswith(", ", index):
            return text[:index], text[index + 2:]
    return text, ""


def place_words(values):
    """The corners and seeds that values cover, for a conditions cell."""
    corners = sorted({value.corner for value in values}, key=lambda place: (order(split_place(place)[0]), place))
    seeds = {value.sample for value in values if value.sample}
    statistics = {value.statistic for value in values if value.statistic}
    words = [("corners " if len(corners) > 1 else "corner ") + ", ".join(corners)]
    if seeds:
        words.append(f"{len(seeds)} seeds a corner, typical the mean of {TYPICAL}'s")
    words += sorted(statistics)
    return "; ".join(words)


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


@dataclass
class Model:
    folder: Path
    tree: Tree
    thd: dict
    draws: dict
    drift: dict
    drift_1mv: dict
    summary: dict
    tag: str = ""

    @property
    def name(self):
        return f"{self.tag}, {self.tree.name}"


def read_model(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder}: no such folder of model records")
    tree = read_tree(folder)
    return Model(folder, tree,
                 read_table(folder / "thd.csv", ["frequency_hz", "magnitude_dbc"]),
                 read_table(folder / "draws.csv", ["draw", "trim1_code", "trim2_code", "cal_cycles", "sat", "offset_uv"]),
                 read_table(folder / "drift.csv", ["temp_c", "offset_uv"]),
                 read_table(folder / "drift_1mv.csv", ["temp_c", "offset_uv"]),
                 read_record(folder / "summary.txt"))


def read_curve(path, names):
    """A bench's wrdata curve with the named columns, against a rising frequency."""
    columns = read_columns(path)
    for name in ["frequency", *names]:
        if name not in columns:
            raise DataError(f"{path}: no column {name}")
    if np.any(np.diff(columns["frequency"]) <= 0):
        raise DataError(f"{path}: frequency does not rise")
    return columns


def read_swing(path):
    """The tran bench's THD against swing (tone.py's swing_curve.txt), the swing rising."""
    columns = read_columns(path)
    for name in ("vpp", "thd_dbc"):
        if name not in columns:
            raise DataError(f"{path}: no column {name}")
    if np.any(np.diff(columns["vpp"]) <= 0):
        raise DataError(f"{path}: the swing does not rise")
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


# Drawn cells

KLAYOUT_PYTHON = []


def klayout_python():
    """A Python with KLayout's module: $PYTHON_EXE, else the first python3 that imports it."""
    found = KLAYOUT_PYTHON
    if found:
        return found[0]
    candidates = [os.environ.get("PYTHON_EXE"), sys.executable, shutil.which("python3"), "/usr/bin/python3"]
    for exe in dict.fromkeys(filter(None, candidates)):
        probe = subprocess.run([exe, "-c", "import klayout.db, klayout.lay"], capture_output=True)
        if probe.returncode == 0:
            found.append(exe)
            return exe
    raise DataError("no Python with KLayout's module ($PYTHON_EXE, python3): the cells' sizes and pictures need it")


SIZE_SCRIPT = """\
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
if not layout.has_cell(sys.argv[2]):
    sys.exit(f"{sys.argv[1]} has no cell {sys.argv[2]}")
box = layout.cell(sys.argv[2]).dbbox()
print(f"{box.width():.4f} {box.height():.4f}")
"""


def layout_size(gds, cell):
    """Width and height in um of a cell's bounding box, by KLayout."""
    done = subprocess.run([klayout_python(), "-c", SIZE_SCRIPT, str(gds), cell], capture_output=True, text=True)
    try:
        width, height = (float(word) for word in done.stdout.split())
    except ValueError:
        raise DataError(f"{gds}: KLayout gave no size of {cell}: {done.stderr.strip()[-200:]}") from None
    if done.returncode or width <= 0 or height <= 0:
        raise DataError(f"{gds}: KLayout gave no size of {cell}: {done.stderr.strip()[-200:]}")
    return width, height


def tag_png(path, text):
    """Add a tEXt Description chunk after a PNG's header chunk."""
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DataError(f"{path}: not a PNG")
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    body = b"tEXt" + b"Description\0" + text.encode("latin-1", "replace")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)
    Path(path).write_bytes(data[:end] + chunk + data[end:])


@dataclass
class Cell:
    name: str
    area: float
    width: float
    height: float
    gds: str


def read_cells(run):
    """Each drawn cell's area from the run's report, and its width and height from the GDS that the
    run judged (the same SHA-256 as the report's input)."""
    figures = run.report.get("figures", {}) if run.report else {}
    inputs = run.report.get("inputs", {}) if run.report else {}
    cells = []
    for key, area in figures.items():
        if not key.endswith(".area_um2"):
            continue
        name = key.removesuffix(".area_um2")
        gds = next((path for path in inputs if Path(path).name == f"{name}.gds"), None)
        if gds is None:
            raise DataError(f"{run.folder}/report.json: no GDS of {name} among the run's inputs")
        path = run.tree.root / gds
        if not path.is_file():
            raise DataError(f"{path}: no such file (the GDS that {run.tree.path} judged)")
        if hashlib.sha256(path.read_bytes()).hexdigest() != inputs[gds]:
            raise DataError(f"{path}: not the GDS that {run.tree.path} judged (SHA-256 differs); rerun it")
        width, height = layout_size(path, name)
        if not math.isclose(width * height, area, rel_tol=1e-3):
            raise DataError(f"{path}: {width:g} x {height:g} um is not the run's area of {area:g} um²")
        cells.append(Cell(name, float(area), width, height, gds))
    if not cells:
        raise DataError(f"{run.folder}/report.json: no cell's area_um2 among its figures")
    return cells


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

    def layout(self, gds, cell, name, source):
        """A drawn cell's picture by tools/render_layout.py, tagged like the plots."""
        path = self.out / name
        done = subprocess.run([klayout_python(), str(ROOT / "tools" / "render_layout.py"), str(gds), str(path),
                               "--cell", cell, "--width", str(LAYOUT_WIDTH)], capture_output=True, text=True)
        if done.returncode or not path.is_file():
            raise DataError(f"{gds}: the layout's picture failed: {(done.stderr or done.stdout).strip()[-200:]}")
        tag_png(path, f"Generated by {self.command}; {source}")
        self.written.append(path)
        return path.name


# Document

class Datasheet:
    def __init__(self, args):
        self.args = args
        self.command = "python3 tools/datasheet.py " + " ".join(args.argv)
        self.rows, self.corners, self.benches = read_config(Path(args.config))
        self.fixture = read_fixture()
        self.run = RunSet("extracted", [read_run(folder) for folder in args.run])
        if not self.run.values:
            raise DataError(f"{', '.join(args.run)}: no row's value in spec/values.csv")
        self.core = read_core(args.core_run) if args.core_run else None
        self.schematic = RunSet("schematic", [read_run(folder) for folder in args.schematic_run]) if args.schematic_run else None
        # Refuse a run whose rows are not the configuration's: it was made from another one
        names = {row.name for row in self.rows}
        for run in self.run.runs + (self.schematic.runs if self.schematic else []):
            if unknown := sorted({value.row for value in run.values} - names):
                raise DataError(f"{run.folder}/spec/values.csv: rows {', '.join(unknown)} are not in {args.config}; "
                                f"generate the datasheet at the runs' own commit")
        self.model = None if args.no_model else read_model(args.model)
        runs = self.run.runs + ([self.core] if self.core else []) + (self.schematic.runs if self.schematic else [])
        for tag, run in enumerate(runs, start=1):
            run.tag = f"R{tag}"
        if self.model:
            self.model.tag = f"R{len(runs) + 1}"
        self.views = [self.run] + ([self.schematic] if self.schematic else [])
        self.cells = read_cells(self.core) if self.core else []
        self.plots = Plots(args.out, self.command)
        self.lines = []

    def write(self, *lines):
        self.lines.extend(lines)

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DataError(f"{self.args.config}: no row {name}")

    def row_values(self, runs, figure):
        """A view's values of the rows that read one figure (bench.name)."""
        names = {row.name for row in self.rows if f"{row.bench}.{row.figure}" == figure}
        return [value for value in runs.values if value.row in names]

    def points(self, bench, runs=None):
        """(corner, folder) of each corner's nominal run of a bench, else its first seed's, in corner order;
        then each nominal run at a corner with moved conditions, as its place."""
        run = (runs or self.run).of(bench)
        folder = run.folder / "spec" / bench
        found = [(corner, point_folder(run, bench, corner)) for corner in CORNERS]
        found = [(corner, path) for corner, path in found if path.is_dir()]
        if not found:
            found = [(corner, point_folder(run, bench, corner, 1)) for corner in CORNERS]
            found = [(corner, path) for corner, path in found if path.is_dir()]
        if not found:
            raise DataError(f"{folder}: no run at any of {', '.join(CORNERS)}")
        return found + [(place, path) for path in points_of(run, bench) if (place := moved_place(path.name))]

    def curves(self, bench, file, names):
        return [(corner, folder, read_curve(folder / file, names)) for corner, folder in self.points(bench)]

    def bench_source(self, bench, corners, runs=None):
        runs = runs or self.run
        run = runs.of(bench)
        return f"{runs.bench_view(bench)}; run {run.name}; corners {', '.join(corners)}"

    def tags(self, bench):
        return ", ".join(runs.of(bench).tag for runs in self.views if runs.has(bench))

    # Sections

    def header(self):
        gains = self.row_values(self.run, "tran.gain_db")
        noise = self.row_values(self.run, NOISE_FIGURE)
        if not gains or not noise:
            raise DataError("the extracted run holds no tran.gain_db or noise.en_10k_nv value for the introduction")
        corners = [self.corners[name] for name in CORNERS if name in self.corners]
        vdd = [corner["vdd"] for corner in corners]
        temp = [corner["temp"] for corner in corners]
        run = self.run.of("tran")
        self.write("# MASCAL datasheet", "",
                   f"*Generated by `make datasheet` (`{self.command}`); edit the generator, not this file.*", "",
                   "MASCAL is a bridge-sensor front end for SKY130: a two-op-amp instrumentation amplifier between a "
                   f"resistive bridge ({self.fixture['arm']} arms) and an ADC input ({self.fixture['cload']} || "
                   f"{self.fixture['rload']}), centred on a {self.fixture['vref']} reference. At power-up it trims the "
                   "offset of each op-amp with a current trim word, found by one successive-approximation sequencer "
                   f"through a StrongARM latch. Over the specification's corners, {min(vdd):g} to {max(vdd):g} V and "
                   f"{min(temp):g} to {max(temp):g} C, its gain after calibration is {span_text([v.value for v in gains])} dB "
                   f"and its input noise at 10 kHz, {NOISE_WORDS}, {span_text([v.value for v in noise])} nV/rtHz "
                   f"({self.run.bench_view('tran')}; run {run.name}).", "")

    def runs_section(self):
        self.write("## Runs", "",
                   "Every figure and plot below names its view and the run that made it. A run is named by its "
                   "folder's path in the clone that made it and by that clone's commit, which the Makefile records "
                   "beside the run when it ends (tree.txt); the generator refuses a run without that record, and one "
                   "made from a tree with uncommitted changes, whose commit does not name the files that made it. "
                   "A sign-off run's verdict is its last printed line, quoted as printed.", "",
                   "| run | folder | commit | command | view | ended | verdict |", "|---|---|---|---|---|---|---|")
        runs = self.run.runs + ([self.core] if self.core else []) + (self.schematic.runs if self.schematic else [])
        for run in runs:
            view = f"drawn cells: {', '.join(run.report.get('checks', {}))}" if run is self.core else run_view(run)
            verdict = f"`{run.verdict.replace('|', '/')}`" if run.verdict else "none: a sim run judges nothing"
            self.write(f"| {run.tag} | `{run.tree.path}` | {run.tree.commit[:10]} | `{run.command}` | {view} | "
                       f"{run.tree.ended} | {verdict} |")
        if self.model:
            tree = self.model.tree
            self.write(f"| {self.model.tag} | `{tree.path}` | {tree.commit[:10]} | `{tree.command}` | model | {tree.ended} | none |")
        else:
            self.write("| model | not given (`--no-model`) | | | | | |")
        if not self.schematic:
            self.write("", "No schematic run was given, so every figure is on the extracted view alone.")
        self.write("", "Where the op-amp and trim DAC are extracted, the bias, latch, switches and gain network "
                   "are simulated from their schematics.", "")

    def summary_line(self, parameter, conditions, values, unit, runs, bench):
        low, typical, high = min_typ_max(values)
        view = runs.bench_view(bench)
        conditions = "; ".join(filter(None, [conditions, place_words(values)]))
        return (f"| {parameter.replace('|', '/')} | {conditions.replace('|', '/')} | {low} | {typical} | {high} | "
                f"{unit} | {view} | {runs.of(bench).name} |")

    def flow_conditions(self, row):
        """The Liberty and RC corner that the flow's log names for a slack row."""
        match = re.match(r"slack_(\w+)_ns$", row.figure)
        if not match or not self.run.has("flow"):
            return ""
        for folder in points_of(self.run.of("flow"), "flow"):
            for log in ("command.log", "run.log"):
                path = folder / log
                text = path.read_text(errors="replace") if path.is_file() else ""
                for corner, liberty, timed in FLOW_CORNER.findall(text):
                    if corner == match[1]:
                        return f"{liberty}, timed {timed}"
        return "the flow's log names no RC corner"

    def summary(self):
        self.write("## Summary", "",
                   "Each figure over the corners run, and over the seeds for a mismatch figure: the least, the "
                   f"typical ({TYPICAL}) and the greatest, for each view. The sign-off table below holds each row "
                   "against its limit.", "",
                   "| parameter | conditions | min | typ | max | unit | view | run |", "|---|---|---|---|---|---|---|---|")
        figures = {f"{row.bench}.{row.figure}" for row in self.rows}
        printed = [item for item in PRINTED if f"{item.bench}.{item.name}" not in figures]
        names = {row.name for row in self.rows}
        for row in self.rows:
            parameter, conditions = split_about(row)
            if row.bench == "flow":
                conditions = "; ".join(filter(None, [conditions, self.flow_conditions(row)]))
            if f"{row.bench}.{row.figure}" == NOISE_FIGURE:
                conditions = "; ".join(filter(None, [conditions, NOISE_WORDS]))
            lines = [self.summary_line(parameter + " (stretch)" * row.stretch, conditions, values, row.unit, runs, row.bench)
                     for runs in self.views if (values := [value for value in runs.values if value.row == row.name])]
            self.write(*lines or [f"| {parameter} | {conditions} | | | | {row.unit} | not run | |"])
            for item in printed:
                if item.after == row.name:
                    self.printed_lines(item)
            if row.bench == "model" and row.name == [other.name for other in self.rows if other.bench == "model"][-1]:
                self.model_lines()
        for item in printed:
            if item.after not in names:
                self.printed_lines(item)
        if not any(row.bench == "model" for row in self.rows):
            self.model_lines()
        self.write("")

    def printed_lines(self, item):
        """Summary lines of a printed figure, one a view; a required one must be printed wherever its bench ran."""
        found = False
        for runs in self.views:
            if item.required and runs.has(item.bench):
                for folder in points_of(runs.of(item.bench), item.bench):
                    if item.name not in printed_figures(folder):
                        raise DataError(f"{folder}: the {item.bench} bench printed no {item.name}")
            values = runs.printed(item.bench, item.name)
            if values:
                self.write(self.summary_line(item.parameter, item.conditions, values, unit_of(item.name), runs, item.bench))
                found = True
        if not found:
            self.write(f"| {item.parameter} | {item.conditions} | | | | {unit_of(item.name)} | not printed by the runs given | |")

    def model_lines(self):
        """The model bench's distortion figures and the model's draws."""
        for runs in self.views:
            for name in self.model_thd_names(runs):
                values = runs.printed("model", name)
                self.write(self.summary_line(f"Model bench: {name}", self.model_tone(runs), values, unit_of(name), runs, "model"))
        if self.model:
            magnitude = np.abs(self.model.draws["offset_uv"])
            self.write(f"| Input-referred offset after calibration, magnitude | {len(magnitude)} fixed-seed mismatch draws "
                       f"through the FSM, {self.model.summary.get('corner', 'corner not named')}; typical the mean | "
                       f"{number(np.min(magnitude))} | {number(np.mean(magnitude))} | {number(np.max(magnitude))} | uV | "
                       f"model | {self.model.name} |")

    def model_thd_names(self, runs):
        return [name for name in runs.printed_names("model") if MODEL_THD.search(name)]

    def model_tone(self, runs):
        """The model bench's tone, as it prints it at tt."""
        words = []
        for name, unit in (("tone_hz", "Hz"), ("tone_vpp_out", "Vpp out")):
            values = [value.value for value in runs.printed("model", name) if value.corner == TYPICAL]
            if values:
                words.append(f"{values[0]:g} {unit}")
        return "tone " + ", ".join(words) if words else "tone not printed"

    def figures(self):
        corners = [self.corners[name] for name in CORNERS if name in self.corners]
        labelled = [(runs.label, runs) for runs in self.views]
        self.write("## Sign-off table", "",
                   "Each cell is the worst value at that corner (the span for a row with two limits), over the "
                   "fixed-seed mismatch set where the row has one, for each view side by side. An empty cell is a "
                   "corner that the row does not hold or that the run did not reach. The last column is each run's "
                   "own status of the row in its spec/table.md, as printed.", "",
                   "Corners: " + "; ".join(corner_text(corner) for corner in corners) + ".", "")
        columns = [(label, runs, corner) for label, runs in labelled for corner in CORNERS
                   if any(split_place(value.corner)[0] == corner for value in runs.values)]
        header = ["row", "limit"] + [corner + f" {label}" * (len(labelled) > 1) for label, _, corner in columns] + ["view", "run", "sign-off"]
        self.write("| " + " | ".join(header) + " |", "|---" * len(header) + "|")
        for row in self.rows:
            cells = [cell_text(row, [value.value for value in runs.values if value.row == row.name and row.holds(value.corner, corner)])
                     for _, runs, corner in columns]
            if not any(cells):
                cells = ["not run"] * len(columns)
            two_sided = row.low is not None and row.high is not None
            name = split_about(row)[0] + f" at {moved_text(row.moved)}" * bool(row.at)
            seeds = max((value.sample for _, runs in labelled for value in runs.values if value.row == row.name), default=0)
            name += f", worst of {seeds} seeds" * bool(seeds and not two_sided) + " (stretch)" * row.stretch
            status = "; ".join((runs.status.get(row.about or row.name) or "not run") + f" ({label})" * (len(labelled) > 1)
                               for label, runs in labelled)
            views = "; ".join(dict.fromkeys(filter(None, (runs.bench_view(row.bench) for _, runs in labelled))))
            self.write("| " + " | ".join([name.replace("|", "/"), row.limit, *cells, views, self.tags(row.bench), status]) + " |")
        self.write("", "*The run column names the runs under Runs that made the row's values.*", "")

    def corner_table(self, lines):
        """Lines of a per-corner table, each view's corners side by side. Each line is (label,
        bench, source), where source gives a view's values."""
        columns = [(runs, corner) for runs in self.views for corner in CORNERS]
        found = [[[value.value for value in source(runs) if value.corner == corner] for runs, corner in columns]
                 for _, _, source in lines]
        kept = [index for index in range(len(columns)) if any(row[index] for row in found)]
        header = ["figure"] + [columns[index][1] + f" {columns[index][0].label}" * (len(self.views) > 1) for index in kept] + ["run"]
        table = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
        for (label, bench, source), row in zip(lines, found):
            tags = ", ".join(runs.of(bench).tag for runs in self.views if source(runs))
            table.append("| " + " | ".join([label, *(span_text(row[index]) or "" for index in kept), tags]) + " |")
        return table

    def output_range(self):
        if not any(runs.has("tran") for runs in self.views):
            raise DataError("no tran run given: the output range needs the tran bench")
        limit = self.row("thd").high
        if limit != -SWING_DBC:
            raise DataError(f"the tran bench's swing is named for -{SWING_DBC} dBc, the distortion row holds {limit:g} dBc")
        frequency, _ = tone_window(self.benches)

        def printed(name):
            return lambda runs: runs.printed("tran", name)

        lines = [(f"output swing within -{SWING_DBC} dBc, Vpp", "tran", printed(f"swing_thd{SWING_DBC}_vpp")),
                 ("its low end, V", "tran", printed(f"swing_thd{SWING_DBC}_low_v")),
                 ("its high end, V", "tran", printed(f"swing_thd{SWING_DBC}_high_v")),
                 (f"THD at 1 Vpp, {frequency:g} Hz, after calibration, dBc", "tran", printed("thd_dbc")),
                 ("A2's output PMOS headroom at the 1 Vpp peak, mV", "tran", printed("a2_headroom_mv"))]

        # THD against swing, one curve a corner, from each run's swing_curve.txt
        curves = [(corner, read_swing(folder / "swing_curve.txt")) for corner, folder in self.points("tran")]
        figure, axes = self.plots.figure()
        axis = axes[0][0]
        for corner, columns in curves:
            axis.plot(columns["vpp"], columns["thd_dbc"], "o-", ms=3, color=COLOURS.get(corner), label=corner)
        axis.axhline(limit, color="k", lw=0.8, label=f"{limit:g} dBc")
        axis.set_xlabel("output swing, Vpp")
        axis.set_ylabel("THD, dBc")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
        names = [corner for corner, _ in curves]
        source = self.bench_source("tran", names)
        name = self.plots.save(figure, "mascal_swing.png", source)
        self.write("## Output range", "",
                   f"The output range within which THD stays at or under {limit:g} dBc (the specification's distortion "
                   "limit, a stretch row held at tt) is given at each corner, since it is narrower at the low supply: the "
                   "output stage of A2 runs out of headroom near the top of the swing. The tran bench finds it after "
                   "the calibration transient. It holds the channel's core in its settled state with the trim words "
                   f"found, drives a {frequency:g} Hz tone at twelve swings from 0.2 to 1.6 Vpp, one run each, and "
                   "measures THD over one period once the loops have settled. The swing is interpolated in dB between "
                   "the two amplitudes about the limit, and the range is centred on the output's mean there. The "
                   f"channel's own {frequency:g} Hz transient at 1 Vpp, after calibration with the logic running, is "
                   "given beside it.", "")
        self.write(*self.corner_table(lines), "",
                   f"![THD against output swing]({name})", "",
                   f"*THD at {frequency:g} Hz against the output swing, the settled core with the words found. {source}.*", "")

    def gain_and_cmrr(self):
        curves = self.curves("ac", "ac_curve.txt", ["gain_curve_db", "phase_curve_deg"])
        gain_row = self.row("gain")
        figure, axes = self.plots.figure(2, 1)
        for corner, _, columns in curves:
            axes[0][0].semilogx(columns["frequency"], columns["gain_curve_db"], color=COLOURS.get(corner), label=corner)
            axes[1][0].semilogx(columns["frequency"], columns["phase_curve_deg"], color=COLOURS.get(corner), label=corner)
        axes[0][0].axhspan(gain_row.low, gain_row.high, xmin=0, xmax=1, color="0.9", zorder=0)
        axes[0][0].set_ylabel("gain, dB")
        axes[1][0].set_ylabel("phase, deg")
        axes[1][0].set_xlabel("frequency, Hz")
        axes[0][0].legend(fontsize=7)
        for axis in axes[:, 0]:
            axis.grid(True, which="both", alpha=0.3)
        names = [corner for corner, _, _ in curves]
        gain = self.plots.save(figure, "mascal_gain.png", self.bench_source("ac", names))

        cmrr = self.points("cmrr")
        limit = self.row("cmrr").low
        figure, axes = self.plots.figure()
        axis = axes[0][0]
        for corner, folder in cmrr:
            seeds = sorted(folder.parent.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
            for number_, seed in enumerate(seeds):
                columns = read_curve(seed / "cmrr_curve.txt", ["cmrr_curve_db"])
                axis.semilogx(columns["frequency"], columns["cmrr_curve_db"], color=COLOURS.get(corner), lw=0.6, alpha=0.5,
                              label=f"{corner}, {len(seeds)} seeds" if number_ == 0 else None)
            if folder.name == corner:
                columns = read_curve(folder / "cmrr_curve.txt", ["cmrr_curve_db"])
                axis.semilogx(columns["frequency"], columns["cmrr_curve_db"], color=COLOURS.get(corner), label=f"{corner}, nominal")
        axis.axhline(limit, color="k", ls=":", lw=0.8)
        axis.plot([1e3], [limit], "k^", ms=5, label="limit at 1 kHz")
        axis.set_xlabel("frequency, Hz")
        axis.set_ylabel("CMRR, dB")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
        cmrr_corners = [corner for corner, _ in cmrr]
        cmrr_name = self.plots.save(figure, "mascal_cmrr.png", self.bench_source("cmrr", cmrr_corners))

        self.write("## Gain and CMRR", "",
                   "The gain is flat from 10 Hz to 10 kHz within the specification's band (shaded), at every corner "
                   "run. CMRR is taken with each seed's own trim words, which the cmrr bench finds by the same "
                   "successive approximation as the sequencer.", "",
                   f"![Gain and phase against frequency]({gain})", "",
                   f"*Gain and phase from the differential bridge signal to OUT, normal mode, trim words at mid-code. "
                   f"{self.bench_source('ac', names)}.*", "",
                   f"![CMRR against frequency]({cmrr_name})", "",
                   f"*CMRR against frequency with the found trim words. {self.bench_source('cmrr', cmrr_corners)}.*", "")

    def noise(self):
        curves = self.curves("noise", "noise_curve.txt", ["density_nv"])
        figure, axes = self.plots.figure()
        axis = axes[0][0]
        for corner, _, columns in curves:
            axis.loglog(columns["frequency"], columns["density_nv"], color=COLOURS.get(corner), label=corner)
        axis.plot([1e4], [self.row("noise_10k").high], "kv", ms=6, label="limit at 10 kHz")
        axis.plot([10], [self.row("noise_10").high], "v", color="0.5", ms=6, label="stretch at 10 Hz")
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
        margin = self.row("pm_a1").low
        figure, axes = self.plots.figure(2, 2)
        found = []
        for column, amplifier in enumerate(("a1", "a2")):
            curves = self.curves("stab", f"loop_{amplifier}.txt", ["loop_db", "loop_phase"])
            for place, folder, columns in curves:
                corner, moved = split_place(place)
                style = {"color": COLOURS.get(corner), "ls": "--" if moved else "-", "label": place_label(place)}
                axes[0][column].semilogx(columns["frequency"], columns["loop_db"], **style)
                axes[1][column].semilogx(columns["frequency"], columns["loop_phase"], **style)
            axes[0][column].set_title(f"{amplifier.upper()} loop gain", fontsize=9)
            axes[0][column].axhline(0, color="k", lw=0.6)
            axes[1][column].axhline(-180 + margin, color="k", ls=":", lw=0.8)
            axes[1][column].set_ylim(-360, 10)
            axes[1][column].set_xlabel("frequency, Hz")
            found = [place_label(place) for place, _, _ in curves]
        axes[0][0].set_ylabel("magnitude, dB")
        axes[1][0].set_ylabel("phase, deg")
        axes[0][0].legend(fontsize=7)
        for axis in axes.flat:
            axis.grid(True, which="both", alpha=0.3)
        name = self.plots.save(figure, "mascal_loop_gain.png", self.bench_source("stab", found))
        self.write("## Stability", "",
                   "Each op-amp's loop is opened in place, in the core netlist, by a Middlebrook probe at its "
                   f"inverting input. The dotted line marks the phase that leaves the specification's {margin:g} "
                   "degrees of margin.", "",
                   f"![Loop gain of A1 and A2]({name})", "",
                   f"*Loop gain of A1 and A2, each in its own loop. {self.bench_source('stab', found)}.*", "")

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

        def row(name):
            return lambda runs: [value for value in runs.values if value.row == name]

        def printed(name):
            return lambda runs: runs.printed("cal", name)

        self.write("## Calibration", "",
                   "After reset release, a synchroniser and a wait let the bias settle. Both loops are then opened, "
                   "and each trim word is found MSB first, two clock cycles a bit, A2 first and then A1. DONE rises "
                   "when the channel is back in normal mode. The offset is input-referred, read at the DONE edge and "
                   "again in the settled state: an operating point in normal mode with the words found and the trim "
                   "DACs' filter bypass open, the state the part stays in. Each cell runs from the least to the "
                   "greatest seed.", "")
        self.write(*self.corner_table([("clock cycles from reset release to DONE", "cal", row("cal_cycles")),
                                       ("offset at the DONE edge, uV", "cal", row("offset")),
                                       ("offset in the settled state, uV", "cal", printed("offset_settled_uv")),
                                       ("move from the DONE edge to the settled state, uV", "cal", printed("settle_shift_uv"))]), "")
        self.trim_rows()
        if self.model:
            draws = self.model.draws
            magnitude = np.abs(draws["offset_uv"])
            self.write("", f"The model, {len(magnitude)} fixed-seed draws at {self.model.summary.get('corner', 'a corner not named')}: "
                       f"trimmed offset {number(np.mean(magnitude))} uV mean and {number(np.max(magnitude))} uV worst in "
                       f"magnitude, at most {number(np.max(draws['cal_cycles']))} clock cycles, SAT in "
                       f"{np.mean(draws['sat']) * 100:.3g} % of draws (run {self.model.name}).")
        self.write("", f"![Calibration transient]({transient})", "",
                   f"*O1 and OUT through the power-up and calibration, balanced bridge. OUT swings while A2's word is "
                   f"searched and O1 while A1's is, at the cadence of EQ and STROBE. {source}.*", "")
        if self.model:
            self.histogram()

    def trim_rows(self):
        """Trim step and range, from a dac run where one was given."""
        if not self.run.has("dac"):
            self.write("Trim step and range: not run, no dac bench in the given runs.")
            return
        cells = {}
        for corner, folder in self.points("dac"):
            figures = printed_figures(folder)
            if "dac_step_uv" not in figures or "dac_range_mv" not in figures:
                raise DataError(f"{folder}/run.log: no dac_step_uv or dac_range_mv")
            cells[corner] = (max(figures["dac_step_uv"]), min(figures["dac_range_mv"]))
        view = view_of(self.points("dac")[0][1], "dac")
        self.write("| trim figure | " + " | ".join(CORNERS) + " | view |", "|---" * (len(CORNERS) + 2) + "|",
                   "| trim step, larger of the two words, uV | " + " | ".join(f"{cells[c][0]:.3g}" if c in cells else "" for c in CORNERS) + f" | {view} |",
                   "| trim range, smaller of the two words, ± mV | " + " | ".join(f"{cells[c][1]:.3g}" if c in cells else "" for c in CORNERS) + f" | {view} |")

    def model_source(self):
        corner = self.model.summary.get("corner")
        return f"model: make model{' at ' + corner if corner else ''}, run {self.model.name}"

    def histogram(self):
        magnitude = np.abs(self.model.draws["offset_uv"])
        offsets = {corner: [value.value for value in self.run.values if value.row == "offset" and value.corner == corner] for corner in CORNERS}
        figure, axes = self.plots.figure()
        axis = axes[0][0]
        axis.hist(magnitude, bins=40, color="0.75", label=f"model, {len(magnitude)} draws")
        top = axis.get_ylim()[1]
        for corner in CORNERS:
            if offsets[corner]:
                axis.vlines(offsets[corner], 0, top * 0.25, color=COLOURS[corner], lw=1.2, label=f"{corner}, {len(offsets[corner])} seeds")
        axis.axvline(self.row("offset").high, color="k", ls=":", lw=0.8)
        axis.set_xlabel("offset after calibration, magnitude, uV")
        axis.set_ylabel("draws")
        axis.legend(fontsize=7)
        source = f"{self.model_source()}; seeds: {self.run.bench_view('cal')}, run {self.run.of('cal').name}"
        name = self.plots.save(figure, "mascal_offset_histogram.png", source)
        self.write(f"![Trimmed offset]({name})", "",
                   f"*Trimmed offset of the model's draws (histogram) with the transistor seeds' offsets at the DONE "
                   f"edge marked at each corner, and the specification's limit (dotted). {source}.*", "")

    def drift(self):
        nominal, trimmed = self.model.drift, self.model.drift_1mv
        figure, axes = self.plots.figure()
        axis = axes[0][0]
        axis.plot(nominal["temp_c"], nominal["offset_uv"], "o-", color="tab:blue", ms=3, label="nominal sample")
        axis.plot(trimmed["temp_c"], trimmed["offset_uv"], "s-", color="tab:red", ms=3, label="1 mV on A2, trimmed out at power-up")
        axis.set_xlabel("temperature, C")
        axis.set_ylabel("offset, uV")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
        source = self.model_source()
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
        bandwidth = 1 / (2 * INTEGRATION_S)
        self.write("## Decision noise (estimate)", "",
                   f"Each decision of the calibration integrates the input-referred white noise for the sequence's "
                   f"{INTEGRATION_S * 1e6:g} us, a noise bandwidth of {bandwidth / 1e3:g} kHz. ngspice's transient is "
                   f"noiseless, so this is an estimate from .noise and not a simulated figure: sigma = e_n · "
                   f"sqrt(1/(2 · {INTEGRATION_S * 1e6:g} us)). The density used is the whole channel's at 10 kHz in "
                   "normal mode, with the trim words at mid-code, which overstates a single op-amp's with its inputs "
                   "shorted.", "",
                   "| corner | e_n at 10 kHz, nV/rtHz | sigma a decision, uV | 3 sigma, uV | both words, 2 x 3 sigma, uV |",
                   "|---|---|---|---|---|")
        for corner, _, columns in noise_curves:
            density = at_frequency(columns, "density_nv", 1e4)
            sigma = decision_noise_uv(density)
            self.write(f"| {corner} | {density:.4g} | {sigma:.3g} | {3 * sigma:.3g} | {6 * sigma:.3g} |")
        names = [corner for corner, _, _ in noise_curves]
        self.write("", f"*Estimate from the noise bench's density. {self.bench_source('noise', names)}.*", "")

    def distortion(self):
        frequency, start = tone_window(self.benches)
        figure, axes = self.plots.figure()
        axis = axes[0][0]
        thd = self.model.thd if self.model else None
        if thd is not None:
            axis.plot(thd["frequency_hz"], thd["magnitude_dbc"], color="0.7", lw=0.8, label="model, spectrum")
            harmonic = np.isclose(thd["frequency_hz"] / frequency, np.round(thd["frequency_hz"] / frequency)) & (thd["frequency_hz"] > 1.5 * frequency)
            axis.plot(thd["frequency_hz"][harmonic], thd["magnitude_dbc"][harmonic], "s", color="0.4", ms=3, label="model, harmonics")
        sources = [self.model_source()] if self.model else []
        transistor = []
        for corner, folder in self.points("tran"):
            record = folder / "tran_signal.txt"
            if not record.is_file():
                raise DataError(f"{record}: no such file")
            levels = harmonics_dbc(read_columns(record), frequency, start)
            orders = np.arange(2, len(levels) + 2)
            axis.plot(orders * frequency, levels, "o", color=COLOURS.get(corner), ms=4, label=f"transistors, {corner}")
            transistor.append(corner)
        sources.append(self.bench_source("tran", transistor))
        axis.set_xscale("log")
        axis.set_xlim(frequency / 2, 20 * frequency)
        axis.set_ylim(FLOOR_DBC, 5)
        axis.set_xlabel("frequency, Hz")
        axis.set_ylabel("level, dBc")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
        source = " | ".join(sources)
        name = self.plots.save(figure, "mascal_thd.png", source)
        self.write("## Distortion", "",
                   f"The tran bench drives the same {frequency:g} Hz bridge signal at every corner; the transistor "
                   "points are the harmonics of one period of its record, taken after calibration. Where the output "
                   "stage runs out of headroom, the range under Output range is the one to use."
                   + (" The line is the model's long record." if self.model else " The model's record was not given."), "",
                   f"![THD spectrum]({name})", "",
                   f"*Spectrum of OUT against the fundamental, down to {FLOOR_DBC} dBc. {source}.*", "")
        lines = [(name, "model", (lambda name: lambda runs: runs.printed("model", name))(name))
                 for name in dict.fromkeys(name for runs in self.views for name in self.model_thd_names(runs))]
        if lines:
            self.write("The model bench prints the model's THD beside a transistor transient of the core at the "
                       f"same tone ({self.model_tone(self.run)}):", "")
            self.write(*self.corner_table(lines), "")

    def model_section(self):
        if not self.model:
            self.write("## Model", "", "The model's records were not given to this run of the generator "
                       "(`--no-model`), so the offset histogram, the drift and the model's spectrum are left out.", "")
            return
        self.write("## Model", "",
                   "The real-number model takes its parameters from block runs at one corner and carries the records "
                   f"too long for sign-off. Its summary, as `make model` wrote it (run {self.model.name}):", "",
                   "| name | value |", "|---|---|")
        for name, value in self.model.summary.items():
            self.write(f"| {name} | {value.replace('|', '/')} |")
        self.write("")

    def layout(self):
        if not self.core:
            self.write("## Layout", "", "No sign-off run of the drawn core was given, so the cells' sizes and "
                       "pictures are left out.", "")
            return
        self.write("## Layout", "",
                   "The op-amp and the trim DAC are drawn in Magic, and every bench of the extracted view simulates "
                   "their extracted netlists. Each size is the cell's bounding box: the area is the drawn core's "
                   "sign-off figure, and the width and height are KLayout's, read from the GDS that the run judged "
                   f"(run {self.core.name}). The pictures are rendered from the same GDS by tools/render_layout.py.", "",
                   "| cell | width, um | height, um | area, um² |", "|---|---|---|---|")
        for cell in self.cells:
            self.write(f"| {cell.name} | {cell.width:.1f} | {cell.height:.1f} | {cell.area:,.0f} |")
        self.write("")
        for cell in self.cells:
            source = f"{cell.name}, {cell.width:.1f} x {cell.height:.1f} um, {cell.gds} of run {self.core.name}"
            name = self.plots.layout(self.core.tree.root / cell.gds, cell.name, f"{cell.name}_layout.png", source)
            self.write(f"![{cell.name} layout]({name})", "", f"*{source}: wells, diffusion, poly, local interconnect "
                       "and metals 1-3.*", "")

    def build(self):
        self.header()
        self.runs_section()
        self.summary()
        self.figures()
        self.output_range()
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
    parser.add_argument("--run", action="append", help="the extracted view's run folder: a sign-off run, or one sim folder a bench, repeated (default build/signoff/mascal)")
    parser.add_argument("--core-run", help="the drawn core's sign-off run, for the cells' sizes and pictures")
    parser.add_argument("--schematic-run", action="append", default=[], help="a run folder on the schematic view, for columns beside the extracted ones; repeated")
    parser.add_argument("--model", default="build/model", help="the model's records (default build/model)")
    parser.add_argument("--no-model", action="store_true", help="leave the model's section out, and say so")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "mascal.toml"), help="configuration whose rows make the tables")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and its plots")
    args = parser.parse_args(argv)
    args.argv = argv
    args.run = args.run or ["build/signoff/mascal"]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    # Write into a scratch folder first, so that a failure leaves no partial datasheet in out
    scratch = Path(tempfile.mkdtemp(prefix=".datasheet.", dir=out))
    try:
        print(f"datasheet: reading {', '.join(args.run + ([args.core_run] if args.core_run else []) + args.schematic_run)}"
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
