#!/usr/bin/env python3
"""Datasheet test run and model records."""

# Writes tests/cases/datasheet/run (a sign-off run folder at tt and ss_hot, in the layout that
# signoff and the benches' wrdata calls give) and tests/cases/datasheet/model (the model's
# records). Every figure is made up with a known answer: the noise density is flat at 10 and
# 20 nV/rtHz, and each row's worst value is placed neither first nor last among its values.

import json
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
CASE = HERE / "datasheet"
RUN = CASE / "run"
MODEL = CASE / "model"
CORNERS = ("tt", "ss_hot")

EXTRACTED = "* The cells of bench {bench}\n* mascal_opamp, extracted by the project\n.subckt mascal_opamp VDD VSS\n.ends\n"

# row, where, value, unit: the figures table reads the worst at each corner
VALUES = [
    ("noise_10k", "tt", 12.0, "nV/rtHz"), ("noise_10k", "tt", 13.5, "nV/rtHz"), ("noise_10k", "tt", 12.5, "nV/rtHz"),
    ("noise_10k", "ss_hot", 15.0, "nV/rtHz"), ("noise_10k", "ss_hot", 16.25, "nV/rtHz"), ("noise_10k", "ss_hot", 14.0, "nV/rtHz"),
    ("gain", "tt", 26.0, "dB"), ("gain", "tt", 25.99, "dB"), ("gain", "tt", 26.02, "dB"),
    ("gain", "ss_hot", 25.98, "dB"), ("gain", "ss_hot", 26.01, "dB"),
    ("pm_a1", "tt", 91.5, "deg"), ("pm_a1", "ss_hot", 75.25, "deg"),
    ("pm_a2", "tt", 93.0, "deg"), ("pm_a2", "ss_hot", 93.75, "deg"),
    ("offset", "tt sample 1", 20.0, "uV"), ("offset", "tt sample 2", 61.5, "uV"), ("offset", "tt sample 3", 39.8, "uV"),
    ("offset", "ss_hot sample 1", 70.5, "uV"), ("offset", "ss_hot sample 2", 12.0, "uV"), ("offset", "ss_hot sample 3", 33.0, "uV"),
    ("cal_cycles", "tt sample 1", 74.5, "cycles"), ("cal_cycles", "tt sample 2", 74.5, "cycles"), ("cal_cycles", "tt sample 3", 74.5, "cycles"),
    ("cal_cycles", "ss_hot sample 1", 74.5, "cycles"), ("cal_cycles", "ss_hot sample 2", 74.5, "cycles"), ("cal_cycles", "ss_hot sample 3", 74.5, "cycles"),
    ("cmrr", "tt sample 1", 66.5, "dB"), ("cmrr", "tt sample 2", 65.25, "dB"), ("cmrr", "tt sample 3", 67.0, "dB"),
    ("cmrr_trim_ends", "tt", 64.0, "dB"), ("cmrr_trim_ends", "tt", 63.5, "dB"),
]

ABOUT = {
    "noise_10k": ("Input-referred noise density at 10 kHz, 1 kohm bridge, source excluded (.noise)", "at most 20"),
    "gain": ("Small-signal gain, every value printed from 10 Hz to 10 kHz", "at least 25.6, at most 26.4"),
    "pm_a1": ("Phase margin of the first op-amp in its loop", "at least 55"),
    "pm_a2": ("Phase margin of the second op-amp in its loop", "at least 55"),
    "offset": ("Input-referred offset after calibration, magnitude, over the fixed-seed mismatch set", "at most 250"),
    "cal_cycles": ("Clock cycles from reset release to calibration done, over the fixed-seed mismatch set", "at most 100"),
    "cmrr": ("CMRR at 1 kHz, common-mode tone on the bridge, over the fixed-seed mismatch set (typical corner)", "at least 60"),
    "cmrr_trim_ends": ("CMRR at 1 kHz with the trim words at opposite ends of their range, where the tails' change "
                       "with common mode moves the trims most", "at least 60"),
}


def write_columns(path, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" " + " ".join(f"{name:<17}" for name in names) + "\n"
                    + "".join(" " + " ".join(f"{value: .10e}" for value in row) + "\n" for row in rows))


def bench_folder(bench, point):
    folder = RUN / "spec" / bench / point
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(EXTRACTED.format(bench=bench))
    (folder / "run.log").write_text(f"* made-up run of bench {bench}\n")
    return folder


def write_run():
    spec = RUN / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    (RUN / "report.json").write_text(json.dumps({"version": "test", "name": "mascal", "verdict": "OPEN"}) + "\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value!r},{unit},schematic\n" for row, where, value, unit in VALUES))
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    for name, (about, limit) in ABOUT.items():
        numbers = [value for row, _, value, _ in VALUES if row == name]
        lines.append(f"| {about} | {limit} | {numbers[0]:.5g} | | tt | {min(numbers):.5g} | {max(numbers):.5g} | met on the schematic |")
    (spec / "table.md").write_text("\n".join(lines) + "\n")

    frequency = 10 ** np.arange(0, 7.01, 0.5)
    for corner, density, pole in (("tt", 10.0, 2e5), ("ss_hot", 20.0, 1.5e5)):
        response = 20 / (1 + 1j * frequency / pole)
        write_columns(bench_folder("ac", corner) / "ac_curve.txt", {
            "frequency": frequency, "gain_curve_db": 20 * np.log10(np.abs(response)),
            "phase_curve_deg": np.degrees(np.angle(response))})
        write_columns(bench_folder("noise", corner) / "noise_curve.txt", {
            "frequency": frequency, "density_nv": np.full(len(frequency), density)})
        folder = bench_folder("stab", corner)
        for amplifier, unity in (("a1", 4e6), ("a2", 1.3e5)):
            loop = unity / (1j * frequency[2:]) / (1 + 1j * frequency[2:] / 5e7)
            write_columns(folder / f"loop_{amplifier}.txt", {
                "frequency": frequency[2:], "loop_db": 20 * np.log10(np.abs(loop)),
                "loop_phase": np.degrees(np.unwrap(np.angle(loop)))})
        time = np.linspace(0, 90e-6, 91)
        for sample in (1, 2, 3):
            folder = bench_folder("cal", f"{corner}_sample_{sample}")
            write_columns(folder / "cal_ripple.txt", {
                "time": time, "v(xchannel.xcore.o1)": 0.584 + 0.1 * np.sin(time * 1e6),
                "v(out)": 0.9 + 0.1 * np.cos(time * 1e6)})

    cmrr_frequency = 10 ** np.arange(1, 6.01, 0.5)
    for point, level in (("tt", 66.8), ("tt_sample_1", 66.5), ("tt_sample_2", 65.25), ("tt_sample_3", 67.0)):
        write_columns(bench_folder("cmrr", point) / "cmrr_curve.txt", {
            "frequency": cmrr_frequency, "cmrr_curve_db": level + 18 - 6 * np.log10(cmrr_frequency)})


def write_model():
    MODEL.mkdir(parents=True, exist_ok=True)
    harmonics = np.arange(1, 11)
    (MODEL / "thd.csv").write_text("frequency_hz,magnitude_dbc\n" + "".join(
        f"{1e3 * k:g},{0.0 if k == 1 else -80.0 - 5 * k:g}\n" for k in harmonics))
    rng = np.random.default_rng(11)
    offsets = rng.normal(0, 30, 40)
    (MODEL / "draws.csv").write_text("draw,trim1_code,trim2_code,cal_cycles,sat,offset_uv\n" + "".join(
        f"{draw},{255 + draw % 7},{250 + draw % 5},74.5,0,{offset:.3f}\n" for draw, offset in enumerate(offsets, start=1)))
    (MODEL / "drift.csv").write_text("temp_c,offset_uv\n" + "".join(
        f"{temp},{0.33 * (temp - 27):.3f}\n" for temp in (-40, 0, 27, 85, 125)))
    (MODEL / "drift_1mv.csv").write_text("temp_c,offset_uv\n" + "".join(
        f"{temp},{1.4 * (temp - 27):.3f}\n" for temp in (-40, 27, 125)))
    (MODEL / "summary.txt").write_text("corner = tt\nthd_dbc = -88.5\ncommand_thd = vvp -n build/model/thd.vvp\n"
                                       "draws = 40\n")


if __name__ == "__main__":
    write_run()
    write_model()
    print(f"wrote {CASE.relative_to(HERE.parent.parent)}")
