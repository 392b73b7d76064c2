#!/usr/bin/env python3
"""Settling test records."""

# Writes tests/cases/settle_*/startup_op.txt and startup_tran.txt in the layout that the
# startup bench's wrdata calls give. Every waveform is piecewise linear with its corners on
# the time grid, so the settling times below are exact under linear interpolation.

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
VDD = 1.8
OUTPUTS = ("ib1", "ib2", "ibd1", "ibd2", "ta1")
# Sign of the sense current: the bias sinks IB1..IBD2, the DAC sources TA1
SIGNS = {"ib1": -1, "ib2": -1, "ibd1": -1, "ibd2": -1, "ta1": 1}
NOMINAL = {"ib1": 10e-6, "ib2": 10e-6, "ibd1": 1e-6, "ibd2": 1e-6, "ta1": 2.3e-6}
US = 1e-6


def grid(end_us=160.0, corners=()):
    """Time grid in us: fine around both ramps, coarse between, with every corner added."""
    pieces = [np.arange(0, 12, 0.1), np.arange(12, 95, 1.0), np.arange(95, 105, 0.1),
              np.arange(105, end_us, 1.0), [end_us], corners]
    time = np.unique(np.round(np.concatenate([np.asarray(p, float) for p in pieces]), 6))
    return time[time <= end_us]


def wave(time_us, points, final):
    """Piecewise-linear current through (time in us, fraction of final) points."""
    times, fractions = zip(*points)
    return np.interp(time_us, times, fractions) * final


def settled(start_us, end_us, final):
    """Zero until start, then a straight rise to the final value at end."""
    return [(0.0, 0.0), (start_us, 0.0), (end_us, 1.0)], final


def write_case(name, finals, shapes, reference=None, drop=(), end_us=160.0, garble=False):
    """Write one case: finals and shapes are keyed by (ramp, output)."""
    corners = sorted({t for points, _ in shapes.values() for t, _ in points})
    time_us = grid(end_us or 160.0, corners)
    columns = {"time": time_us * US,
               "v(vdd_fast)": VDD * np.minimum(time_us / 1.0, 1.0),
               "v(vdd_slow)": VDD * np.minimum(time_us / 100.0, 1.0)}
    point = {"v(vdd_fast)": VDD, "v(vdd_slow)": VDD}
    for ramp in ("fast", "slow"):
        for output in OUTPUTS:
            key = f"i(vsense_{ramp}_{output})"
            if (ramp, output) in drop:
                continue
            points, final = shapes[(ramp, output)]
            columns[key] = SIGNS[output] * wave(time_us, points, final)
            started = finals[(ramp, output)] if reference is None else reference[(ramp, output)]
            point[key] = SIGNS[output] * started

    folder = HERE / name
    folder.mkdir(exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    names = list(point)
    op_lines = [" ".join(["vdd_fast"] + names),
                " ".join(f"{value:.7e}" for value in [VDD] + [point[n] for n in names])]
    (folder / "startup_op.txt").write_text("\n".join(op_lines) + "\n")
    if end_us is None:
        return
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in rows]
    if garble:
        lines.insert(len(lines) // 3, lines[len(lines) // 3].rsplit(" ", 2)[0] + " ## 1.0e-06")
    (folder / "startup_tran.txt").write_text("\n".join(lines) + "\n")
    print(f"wrote {folder.name}: {len(rows)} rows")


def known_shapes(finals):
    """The known-answer waveforms: 4.00 us on the 1 us ramp, 2.00 us on the 100 us ramp."""
    shapes = {}
    for output in OUTPUTS:
        shapes[("fast", output)] = settled(1.0, 2.5, finals[("fast", output)])
        shapes[("slow", output)] = settled(40.0, 80.0, finals[("slow", output)])
    # Fast ramp: IB1 overshoots, dips out of the band and enters it for good 4.99 us in
    shapes[("fast", "ib1")] = ([(0.0, 0.0), (1.0, 0.0), (2.0, 1.05), (3.99, 0.98), (5.99, 1.0)],
                               finals[("fast", "ib1")])
    # Slow ramp: IBD2 overshoots, dips out of the band and enters it for good at 101 us
    shapes[("slow", "ibd2")] = ([(0.0, 0.0), (40.0, 0.0), (97.0, 1.02), (99.0, 0.97),
                                 (102.0, 1.0)], finals[("slow", "ibd2")])
    return shapes


def main():
    # Final currents: worst error 8 % on the fast ramp (IBD1), 12 % on the slow one (IBD2)
    finals = {("fast", "ib1"): 10.5e-6, ("fast", "ib2"): 9.7e-6, ("fast", "ibd1"): 1.08e-6,
              ("fast", "ibd2"): 0.96e-6, ("fast", "ta1"): 2.3e-6,
              ("slow", "ib1"): 9.0e-6, ("slow", "ib2"): 10.2e-6, ("slow", "ibd1"): 1.0e-6,
              ("slow", "ibd2"): 0.88e-6, ("slow", "ta1"): 2.3e-6}
    shapes = known_shapes(finals)
    write_case("settle_known", finals, shapes)

    # TA1 on the slow ramp ends 4.3 % below its started value
    outside = dict(shapes)
    outside[("slow", "ta1")] = ([(0.0, 0.0), (40.0, 0.0), (80.0, 2.2 / 2.3)], 2.3e-6)
    write_case("settle_outside", finals, outside)

    # The slow ramp's bias never starts, from a started reference point
    dead = dict(shapes)
    for output in OUTPUTS:
        dead[("slow", output)] = ([(0.0, 0.0)], 1e-12)
    write_case("settle_never_starts", finals, dead)

    # The slow ramp's bias is dead in the reference point too
    dead_point = dict(finals)
    for output in OUTPUTS:
        dead_point[("slow", output)] = 3e-12
    write_case("settle_dead", finals, dead, reference=dead_point)

    # Worst output first, then last, in the order the outputs are read
    for name, slow_first in (("settle_order_a", True), ("settle_order_b", False)):
        first, last = ("ib1", "ta1") if slow_first else ("ta1", "ib1")
        worst, other = ("ib1", "ibd2") if slow_first else ("ibd2", "ib1")
        order = {(ramp, output): NOMINAL[output] for ramp in ("fast", "slow")
                 for output in OUTPUTS}
        order[("fast", worst)] *= 1.09 if worst == "ib1" else 0.91
        order[("fast", other)] *= 0.96
        order[("slow", worst)] *= 0.93 if worst == "ib1" else 1.07
        order[("slow", other)] *= 1.03
        order_shapes = {}
        for output in OUTPUTS:
            order_shapes[("fast", output)] = settled(1.0, 2.0, order[("fast", output)])
            order_shapes[("slow", output)] = settled(40.0, 60.0, order[("slow", output)])
        # Fast ramp: one output settles 6.00 us after the 99 % point, the other 3.00 us
        order_shapes[("fast", first)] = ([(0.0, 0.0), (1.0, 0.0), (5.99, 0.98), (7.99, 1.0)],
                                         order[("fast", first)])
        order_shapes[("fast", last)] = ([(0.0, 0.0), (1.0, 0.0), (2.99, 0.98), (4.99, 1.0)],
                                        order[("fast", last)])
        write_case(name, order, order_shapes)

    # Records that must fail: the transient missing, garbled, short or without an output
    write_case("settle_missing", finals, shapes, end_us=None)
    write_case("settle_garbled", finals, shapes, garble=True)
    write_case("settle_short", finals, shapes, end_us=130.0)
    write_case("settle_no_output", finals, shapes, drop={("slow", "ibd2")})


if __name__ == "__main__":
    main()
