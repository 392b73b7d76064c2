#!/usr/bin/env python3
"""Mismatch sigmas for the real-number model's draws, from the block benches' sample runs.

Reads the per-sample logs that `signoff sim signoff/mascal.toml BENCH --corner tt
--samples 30 --out DIR/BENCH` leaves (DIR/BENCH/spec/BENCH/<corner>_sample_<n>/run.log)
for the benches opamp_offset, rnet, trimdac and latch, and writes the model's mismatch
table (+mismatch=FILE): one "name = value" a line, SI units.

  sigma_vos_v    sample standard deviation of opamp_offset's vos_uv (the op-amp's input
                 offset, follower with A1's load, trims at mid-code)
  sigma_ratio    the two networks' ratio errors from rnet (ratio1_err_pct, ratio2_err_pct),
                 their pooled sample standard deviation, as a fraction
  sigma_bit      relative sigma of one LSB unit of the trim DAC: the model gives bit j an
                 error of sigma_bit * sqrt(2^j) LSB, so the mid-code step 255 -> 256 has
                 sqrt(511) sigma_bit LSB of DNL; from the rms of trimdac's dnl_mid_lsb
  sigma_latch_v  sample standard deviation of the latch bench's offset_mv (each sample's
                 trip point at the common mode where the first stage holds PA and PB during
                 calibration, found by bisection in the bench)

Exits non-zero when a bench's folder, a sample's log or one of its figures is missing or
garbled, or fewer than 10 samples were found.
"""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

MIN_SAMPLES = 10
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SigmaError(Exception):
    pass


def sample_logs(root, bench):
    """The run logs of one bench's samples, in sample order."""
    folder = Path(root) / bench / "spec" / bench
    if not folder.is_dir():
        raise SigmaError(f"{folder}: no sample runs of {bench}")
    runs = [d for d in folder.iterdir() if d.is_dir() and re.search(r"_sample_\d+$", d.name)]
    if len(runs) < MIN_SAMPLES:
        raise SigmaError(f"{folder}: {len(runs)} samples, at least {MIN_SAMPLES} needed")
    runs.sort(key=lambda d: int(d.name.rsplit("_", 1)[1]))
    logs = []
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise SigmaError(f"{log}: missing")
        logs.append(log)
    return logs


def figures(log, names, optional=()):
    """The figures NAME = value of one log; every name in names must be there once."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in set(names) | set(optional):
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SigmaError(f"{log}: garbled figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise SigmaError(f"{log}: figure not finite: {line.strip()}")
        if name in found:
            raise SigmaError(f"{log}: {name} printed twice")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise SigmaError(f"{log}: missing {', '.join(missing)}")
    return found


def column(logs, name):
    return [figures(log, [name])[name] for log in logs]


def sigma_vos(root):
    values = column(sample_logs(root, "opamp_offset"), "vos_uv")
    return statistics.stdev(values) * 1e-6, len(values)


def sigma_ratio(root):
    logs = sample_logs(root, "rnet")
    pooled = []
    for name in ("ratio1_err_pct", "ratio2_err_pct"):
        pooled.append(statistics.variance(column(logs, name)))
    return math.sqrt(sum(pooled) / len(pooled)) / 100.0, len(logs)


def sigma_bit(root):
    values = column(sample_logs(root, "trimdac"), "dnl_mid_lsb")
    rms = math.sqrt(sum(v * v for v in values) / len(values))
    return rms / math.sqrt(511.0), len(values)


def sigma_latch(root):
    values = column(sample_logs(root, "latch"), "offset_mv")
    return statistics.stdev(values) * 1e-3, len(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder holding one signoff sim --out folder a bench")
    parser.add_argument("-o", "--output", help="mismatch table to write (default: stdout)")
    args = parser.parse_args(argv)
    try:
        vos, n_vos = sigma_vos(args.folder)
        ratio, n_ratio = sigma_ratio(args.folder)
        bit, n_bit = sigma_bit(args.folder)
        latch, n_latch = sigma_latch(args.folder)
    except SigmaError as error:
        print(f"model_sigmas: {error}", file=sys.stderr)
        return 1
    text = "\n".join([
        "# MASCAL model mismatch sigmas, written by tools/model_sigmas.py from the block benches'",
        f"# sample runs in {args.folder} (signoff sim ... --samples N, one folder a bench).",
        f"# opamp_offset {n_vos} samples, rnet {n_ratio}, trimdac {n_bit}, latch {n_latch}.",
        f"sigma_vos_v = {vos:.4g}",
        f"sigma_ratio = {ratio:.4g}",
        f"sigma_latch_v = {latch:.4g}",
        f"sigma_bit = {bit:.4g}",
        "",
    ])
    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
