#!/usr/bin/env python3
"""Bias settling after a supply ramp."""

import os
import pathlib
import sys

import numpy as np

# Ramps in the order they are reported
RAMPS = (("fast", "1 us ramp"), ("slow", "100 us ramp"))
BAND = 0.01
SUPPLY_POINT = 0.99
# Shortest record past the 99 % point. It is twice the settling limit, so that a bias which
# never starts or never settles, reported as the whole record past that point, fails the row.
MINIMUM_RECORD = 40e-6
# A started output carries at least this much; below it the reference point is the dead state
MINIMUM_CURRENT = 1e-9
# Design currents of the bias outputs
DESIGN_CURRENTS = (("ib1", 10e-6), ("ib2", 10e-6), ("ibd1", 1e-6), ("ibd2", 1e-6))
OPERATING_POINT = "startup_op.txt"
TRANSIENT = "startup_tran.txt"


class SettleError(Exception):
    pass


def read_table(path):
    """Read a wrdata file with vector names: a header row, then numbers."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SettleError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SettleError(f"{path} holds no data")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise SettleError(f"{path} is garbled: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SettleError(f"{path} is garbled: rows do not match its {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise SettleError(f"{path} holds values that are not finite")
    return {name: rows[:, index] for index, name in enumerate(names)}


def crossing(time, values, level):
    """First time that values reach level, by linear interpolation."""
    above = np.nonzero(values >= level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return time[0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def last_exit(time, values, reference):
    """Time at which values enter the band about reference for the last time, or None."""
    error = np.abs(values - reference) - BAND * abs(reference)
    if error[-1] > 0:
        return None
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return time[0]
    index = outside[-1]
    fraction = error[index] / (error[index] - error[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def supply_point(point, record, name, ramp):
    """Time at which the ramp's supply reaches 99 % of its final value."""
    supply = f"v(vdd_{name})"
    if "time" not in record or supply not in record or supply not in point:
        raise SettleError(f"the {ramp}'s supply {supply} or the time is not recorded")
    time = record["time"]
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise SettleError("the transient's time does not increase")
    final = point[supply][-1]
    reached = crossing(time, record[supply], SUPPLY_POINT * final)
    if final <= 0 or reached is None:
        raise SettleError(f"the {ramp}'s supply never reaches 99 % of {final:.4g} V")
    if time[-1] - reached < MINIMUM_RECORD:
        raise SettleError(f"the {ramp} is recorded for only {(time[-1] - reached) * 1e6:.3g} us "
                          "past its 99 % point")
    return reached


def settle_time(point, record, name, ramp):
    """Settling time in seconds of every output on one ramp, and whether all settled.

    An output that ends outside its band, or whose started value is the dead state, never
    settled: it counts as the whole record past the 99 % point.
    """
    prefix = f"i(vsense_{name}_"
    reached = supply_point(point, record, name, ramp)
    time = record["time"]
    outputs = sorted(key for key in record if key.startswith(prefix))
    if not outputs:
        raise SettleError(f"no output of the {ramp} is recorded")
    latest = time[0]
    settled = True
    for output in outputs:
        label = output[len(prefix):].rstrip(")")
        if output not in point:
            raise SettleError(f"{label} on the {ramp} has no started value")
        reference = point[output][-1]
        if abs(reference) < MINIMUM_CURRENT:
            print(f"* {label} on the {ramp} carries {reference:.3g} A at the reference point, "
                  "which is not the started state")
            latest, settled = time[-1], False
            continue
        entered = last_exit(time, record[output], reference)
        if entered is None:
            print(f"* {label} ends at {record[output][-1] * 1e6:.4g} uA on the {ramp}, outside "
                  f"+-1 % of its started value {reference * 1e6:.4g} uA")
            latest, settled = time[-1], False
            continue
        latest = max(latest, entered)
    return max(0.0, latest - reached), settled


def current_error(record, name, ramp):
    """Worst relative error in percent of the bias outputs' final currents on one ramp."""
    worst = 0.0
    for label, design in DESIGN_CURRENTS:
        output = f"i(vsense_{name}_{label})"
        if output not in record:
            raise SettleError(f"{label} on the {ramp} is not recorded")
        final = abs(record[output][-1])
        error = abs(final / design - 1) * 100
        print(f"* {label} on the {ramp}: {final * 1e6:.4g} uA, {error:.2f} % from "
              f"{design * 1e6:.3g} uA")
        worst = max(worst, error)
    return worst


def main(directory):
    point = read_table(pathlib.Path(directory) / OPERATING_POINT)
    record = read_table(pathlib.Path(directory) / TRANSIENT)
    results = [(ramp, *settle_time(point, record, name, ramp), current_error(record, name, ramp))
               for name, ramp in RAMPS]
    for ramp, seconds, settled, error in results:
        if settled:
            print(f"* {ramp}: every output within +-1 % {seconds * 1e6:.3f} us after 99 % of VDD")
        else:
            print(f"* {ramp}: not settled; the record's {seconds * 1e6:.3f} us past 99 % of VDD "
                  "count as its settling time")
        print(f"settle_us = {seconds * 1e6:.4g}")
        print(f"current_error_pct = {error:.4g}")


if __name__ == "__main__":
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        sys.exit("settle: SIGNOFF_DIR is not set")
    try:
        main(directory)
    except SettleError as error:
        sys.exit(f"settle: {error}")
