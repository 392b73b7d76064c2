#!/usr/bin/env python3
"""Datasheet test runs and model records."""

# Writes tests/cases/datasheet: runs/mascal (a sign-off run of the channel at tt and ss_hot, and
# of the stab bench at ss_hot moved to 1.62 V and -40 C for a row held there, in the layout that
# signoff and the benches' wrdata calls give), runs/mascal_core (the drawn
# core's run: report, printed output), model (the model's records), each with the tree record
# that the Makefile writes. Every figure is made up with a known answer: the noise density is
# flat at 10 and 20 nV/rtHz, each row's worst value is placed neither first nor last among its
# values, and one row's least value is at tt and another's at ss_hot. The core's GDS files are
# not kept (no GDS is committed): write_gds writes them, byte for byte the same, at test time.

import csv
import hashlib
import json
import pathlib
import shutil
import struct

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
CASE = HERE / "datasheet"
RUN = CASE / "runs" / "mascal"
CORE = CASE / "runs" / "mascal_core"
MODEL = CASE / "model"
CORNERS = ("tt", "ss_hot")
COMMIT = "0123456789abcdef0123456789abcdef01234567"

EXTRACTED = "* The cells of bench {bench}\n* mascal_opamp, extracted by the project\n.subckt mascal_opamp VDD VSS\n.ends\n"

# Drawn cells: name, width and height in um, one box on metal 1
CELLS = {"mascal_opamp": (120.5, 250.25), "mascal_trimdac": (80.0, 40.0)}

# The channel's verdict as sign-off prints it
VERDICT = "SIGNOFF OPEN mascal (not signed off): 8 passed; open: spec"
CORE_VERDICT = "SIGNOFF PASS mascal_core: 5 passed; not applicable: lef"

# row, where, value, unit: the figures table reads the worst at each corner
VALUES = [
    ("function_tt", "tt", 26.01, "dB"), ("function", "tt", 26.01, "dB"), ("function", "ss_hot", 25.95, "dB"),
    ("noise_10k", "tt", 12.0, "nV/rtHz"), ("noise_10k", "tt", 13.5, "nV/rtHz"), ("noise_10k", "tt", 12.5, "nV/rtHz"),
    ("noise_10k", "ss_hot", 15.0, "nV/rtHz"), ("noise_10k", "ss_hot", 16.25, "nV/rtHz"), ("noise_10k", "ss_hot", 14.0, "nV/rtHz"),
    ("gain", "tt", 26.0, "dB"), ("gain", "tt", 25.99, "dB"), ("gain", "tt", 26.02, "dB"),
    ("gain", "ss_hot", 25.98, "dB"), ("gain", "ss_hot", 26.01, "dB"),
    ("pm_a1", "tt", 91.5, "deg"), ("pm_a1", "ss_hot", 75.25, "deg"),
    ("pm_a2", "tt", 93.0, "deg"), ("pm_a2", "ss_hot", 93.75, "deg"),
    ("pm_a1_low_cold", "ss_hot temp=-40 vdd=1.62", 74.75, "deg"),
    ("offset", "tt sample 1", 20.0, "uV"), ("offset", "tt sample 2", 61.5, "uV"), ("offset", "tt sample 3", 39.8, "uV"),
    ("offset", "ss_hot sample 1", 70.5, "uV"), ("offset", "ss_hot sample 2", 12.0, "uV"), ("offset", "ss_hot sample 3", 33.0, "uV"),
    ("cal_cycles", "tt sample 1", 74.5, "cycles"), ("cal_cycles", "tt sample 2", 74.5, "cycles"), ("cal_cycles", "tt sample 3", 74.5, "cycles"),
    ("cal_cycles", "ss_hot sample 1", 74.5, "cycles"), ("cal_cycles", "ss_hot sample 2", 74.5, "cycles"), ("cal_cycles", "ss_hot sample 3", 74.5, "cycles"),
    ("cmrr", "tt sample 1", 66.5, "dB"), ("cmrr", "tt sample 2", 65.25, "dB"), ("cmrr", "tt sample 3", 67.0, "dB"),
    ("cmrr_trim_ends", "tt", 64.0, "dB"), ("cmrr_trim_ends", "tt", 63.5, "dB"),
    ("slack_slow", "tt", 0.9073, "ns"), ("slack_fast", "tt", 0.244, "ns"),
    ("latch_offset", "tt, sigma of 30 samples", 1.337, "mV"),
    ("offset_settled", "tt sample 1", 22.0, "uV"), ("offset_settled", "tt sample 2", 58.5, "uV"),
    ("offset_settled", "tt sample 3", 41.0, "uV"), ("offset_settled", "ss_hot sample 1", 64.5, "uV"),
    ("offset_settled", "ss_hot sample 2", 13.0, "uV"), ("offset_settled", "ss_hot sample 3", 35.5, "uV"),
]

ABOUT = {
    "function_tt": ("Gain of the whole channel after power-up and calibration, 1 kHz bridge signal, transient, typical corner", "at least 25.6, at most 26.4"),
    "function": ("Gain of the whole channel after power-up and calibration, 1 kHz bridge signal, transient", "at least 25.6, at most 26.4"),
    "noise_10k": ("Input-referred noise density at 10 kHz, 1 kohm bridge, source excluded (.noise)", "at most 20"),
    "gain": ("Small-signal gain, every value printed from 10 Hz to 10 kHz", "at least 25.6, at most 26.4"),
    "pm_a1": ("Phase margin of the first op-amp in its loop", "at least 55"),
    "pm_a2": ("Phase margin of the second op-amp in its loop", "at least 55"),
    "pm_a1_low_cold": ("Phase margin of the first op-amp in its loop, at 1.62 V and -40 C on the fast corner (fast "
                       "transistors, low passives); the specification's limit at a corner of its ranges that the locked "
                       "corners leave out", "at least 55"),
    "offset": ("Input-referred offset after calibration, magnitude, over the fixed-seed mismatch set", "at most 250"),
    "cal_cycles": ("Clock cycles from reset release to calibration done, over the fixed-seed mismatch set", "at most 100"),
    "cmrr": ("CMRR at 1 kHz, common-mode tone on the bridge, over the fixed-seed mismatch set (typical corner)", "at least 60"),
    "cmrr_trim_ends": ("CMRR at 1 kHz with the trim words at opposite ends of their range, where the tails' change "
                       "with common mode moves the trims most", "at least 60"),
    "offset_settled": ("Input-referred offset in the state the part stays in after calibration, magnitude: the core on an "
                       "operating point in normal mode with the words the calibration found", "at most 250"),
    "slack_slow": ("Worst setup or hold slack of the logic at the slow corner, 5% derate", "at least 0"),
    "slack_fast": ("Worst setup or hold slack of the logic at the fast corner, 5% derate", "at least 0"),
    "latch_offset": ("Sigma of the latch's trip point, the differential input at which its decision flips (signed), at the "
                     "common mode 1.03 V where the op-amp's first stage holds PA and PB during calibration at tt; found by "
                     "bisection over single strobes in the latch's block bench", "at most 3"),
}

# The stab bench's run at a corner with its supply and temperature moved, for a row that holds it there
MOVED = "ss_hot_temp_-40_vdd_1.62"

# Printed by the cal bench's settled state, each seed: offset_settled_uv, settle_shift_uv
SETTLED = {("tt", 1): (22.0, 2.0), ("tt", 2): (58.5, -3.0), ("tt", 3): (41.0, 1.25),
           ("ss_hot", 1): (64.5, -6.0), ("ss_hot", 2): (13.0, 1.0), ("ss_hot", 3): (35.5, 2.5)}

# Printed by the tran bench at each corner: transient THD, swing within -70 dBc and its ends
TRAN = {"tt": {"gain_db": 26.01, "thd_dbc": -88.5, "idd_ma": 0.58, "a2_headroom_mv": 75.0,
               "swing_thd70_vpp": 1.3, "swing_thd70_low_v": 0.25, "swing_thd70_high_v": 1.55},
        "ss_hot": {"gain_db": 25.95, "thd_dbc": -57.0, "idd_ma": 0.66, "a2_headroom_mv": -220.0,
                   "swing_thd70_vpp": 0.8, "swing_thd70_low_v": 0.5, "swing_thd70_high_v": 1.3}}

# Printed by the model bench at each corner
MODEL_BENCH = {"tt": {"model_gain_db": 26.018, "model_thd_dbc": -89.25, "transistor_thd_dbc": -88.5, "thd_err_db": 0.75,
                      "tone_hz": 1000, "tone_vpp_out": 0.9997},
               "ss_hot": {"model_gain_db": 26.016, "model_thd_dbc": -58.0, "transistor_thd_dbc": -57.0, "thd_err_db": 1.0,
                          "tone_hz": 1000, "tone_vpp_out": 0.9989}}


def gds_bytes(cell, width, height):
    """A GDS library of one cell holding one box on metal 1 (68/20), with fixed dates."""
    def record(kind, datatype, payload=b""):
        return struct.pack(">HBB", 4 + len(payload), kind, datatype) + payload

    def ascii(text):
        data = text.encode()
        return data + b"\0" * (len(data) % 2)

    def real8(value):
        # GDS eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa
        if value == 0:
            return b"\0" * 8
        exponent = 64
        while value >= 1:
            value /= 16
            exponent += 1
        while value < 1 / 16:
            value *= 16
            exponent -= 1
        return struct.pack(">Q", (exponent << 56) | int(round(value * 2 ** 56)))

    date = struct.pack(">12h", 2026, 12, 26, 0, 0, 0, 2026, 12, 26, 0, 0, 0)
    nm_w, nm_h = round(width * 1000), round(height * 1000)
    box = struct.pack(">10i", 0, 0, nm_w, 0, nm_w, nm_h, 0, nm_h, 0, 0)
    return b"".join([
        record(0x00, 0x02, struct.pack(">h", 600)), record(0x01, 0x02, date), record(0x02, 0x06, ascii("case")),
        record(0x03, 0x05, real8(1e-3) + real8(1e-9)), record(0x05, 0x02, date), record(0x06, 0x06, ascii(cell)),
        record(0x08, 0x00), record(0x0D, 0x02, struct.pack(">h", 68)), record(0x0E, 0x02, struct.pack(">h", 20)),
        record(0x10, 0x03, box), record(0x11, 0x00), record(0x07, 0x00), record(0x04, 0x00)])


def write_gds(root):
    """The core's GDS files under root/build/layout, as its run's report names them."""
    for cell, (width, height) in CELLS.items():
        path = pathlib.Path(root) / "build" / "layout" / f"{cell}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(gds_bytes(cell, width, height))


def write_tree(folder, path, command):
    (folder / "tree.txt").write_text(
        "# Tree of the run in this folder, written by tools/tree_record.sh after the run\n"
        f"path = {path}\ncommand = {command}\ncommit = {COMMIT}\nuncommitted = none\nended = 2026-12-26T05:00:00Z\n")


def write_columns(path, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" " + " ".join(f"{name:<17}" for name in names) + "\n"
                    + "".join(" " + " ".join(f"{value: .10e}" for value in row) + "\n" for row in rows))


def bench_folder(bench, point, log="run.log", figures=None):
    folder = RUN / "spec" / bench / point
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(EXTRACTED.format(bench=bench))
    (folder / log).write_text(f"* made-up run of bench {bench}\n"
                              + "".join(f"{name} = {value!r}\n" for name, value in (figures or {}).items()))
    return folder


def write_run():
    spec = RUN / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    write_tree(RUN, "runs/mascal", "signoff run signoff/mascal.toml -j 8")
    (RUN / "report.json").write_text(json.dumps({"version": "test", "name": "mascal", "verdict": "OPEN"}) + "\n")
    (RUN / "signoff.log").write_text("PASS  spec         8 of 9 items passed, 900 s\n" + VERDICT + "\n")
    with open(spec / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows([row, where, repr(value), unit, "configured"] for row, where, value, unit in VALUES)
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
        for point in (corner, MOVED) if corner == "ss_hot" else (corner,):
            folder = bench_folder("stab", point)
            for amplifier, unity in (("a1", 4e6), ("a2", 1.3e5)):
                loop = unity / (1j * frequency[2:]) / (1 + 1j * frequency[2:] / 5e7)
                write_columns(folder / f"loop_{amplifier}.txt", {
                    "frequency": frequency[2:], "loop_db": 20 * np.log10(np.abs(loop)),
                    "loop_phase": np.degrees(np.unwrap(np.angle(loop)))})
        time = np.linspace(0, 90e-6, 91)
        for sample in (1, 2, 3):
            settled, shift = SETTLED[(corner, sample)]
            folder = bench_folder("cal", f"{corner}_sample_{sample}", figures={"offset_settled_uv": settled, "settle_shift_uv": shift})
            write_columns(folder / "cal_ripple.txt", {
                "time": time, "v(xchannel.xcore.o1)": 0.584 + 0.1 * np.sin(time * 1e6),
                "v(out)": 0.9 + 0.1 * np.cos(time * 1e6)})
        # One period from 110 us of 1 kHz: 0.5 V of fundamental with -60 dBc of third harmonic
        figures = TRAN[corner]
        folder = bench_folder("tran", corner, figures={name: figures[name] for name in ("idd_ma", "a2_headroom_mv")})
        (folder / "post.log").write_text("".join(f"{name} = {figures[name]!r}\n" for name in figures if name not in ("idd_ma", "a2_headroom_mv")))
        time = np.linspace(100e-6, 1.12e-3, 1021)
        phase = 2 * np.pi * 1e3 * (time - 100e-6)
        write_columns(folder / "tran_signal.txt", {"time": time, "v(out)": 0.9 + 0.5 * np.sin(phase) + 0.5e-3 * np.sin(3 * phase)})
        # THD against swing, crossing -70 dBc at the swing above
        swing = np.array([0.2, 0.6, 1.0, 1.4])
        write_columns(folder / "swing_curve.txt", {"vpp": swing, "thd_dbc": -70 + 40 * np.log10(swing / figures["swing_thd70_vpp"]),
                                                   "mean_v": np.full(4, 0.9)})
        bench_folder("model", corner, "command.log", MODEL_BENCH[corner])

    cmrr_frequency = 10 ** np.arange(1, 6.01, 0.5)
    for point, level in (("tt", 66.8), ("tt_sample_1", 66.5), ("tt_sample_2", 65.25), ("tt_sample_3", 67.0)):
        write_columns(bench_folder("cmrr", point) / "cmrr_curve.txt", {
            "frequency": cmrr_frequency, "cmrr_curve_db": level + 18 - 6 * np.log10(cmrr_frequency)})
    folder = bench_folder("flow", "tt", "command.log", {"slack_slow_ns": 0.9073, "slack_fast_ns": 0.244})
    with open(folder / "command.log", "a") as log:
        log.write("flow: slow corner (sky130_fd_sc_hd__ss_100C_1v60.lib) timed at the max and min RC corners, worst kept\n"
                  "flow: fast corner (sky130_fd_sc_hd__ff_n40C_1v95.lib) timed at the max and min RC corners, worst kept\n")
    bench_folder("latch", "tt_sample_1", figures={"offset_mv": 1.2})


def write_core():
    CORE.mkdir(parents=True, exist_ok=True)
    write_tree(CORE, "runs/mascal_core", "signoff run signoff/mascal_core.toml -j 8")
    figures, inputs = {}, {}
    for cell, (width, height) in CELLS.items():
        figures[f"{cell}.area_um2"] = width * height
        inputs[f"build/layout/{cell}.gds"] = hashlib.sha256(gds_bytes(cell, width, height)).hexdigest()
    (CORE / "report.json").write_text(json.dumps({"version": "test", "name": "mascal_core", "verdict": "PASS",
                                                  "figures": figures, "checks": {"drc": {}, "lvs": {}, "pex": {}},
                                                  "inputs": inputs}, indent=1) + "\n")
    (CORE / "signoff.log").write_text("PASS  lvs          2 of 2 items passed, 19 s\n" + CORE_VERDICT + "\n")


def write_model():
    MODEL.mkdir(parents=True, exist_ok=True)
    write_tree(MODEL, "model", "make model MODEL_DRAWS=40 MODEL_SEED=1 JOBS=2")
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
    shutil.rmtree(CASE, ignore_errors=True)
    write_run()
    write_core()
    write_model()
    print(f"wrote {CASE.relative_to(HERE.parent.parent)}")
