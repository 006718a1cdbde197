"""Figures of the residue stage bench."""

import sys

import numpy as np

from gulmap.measure import (MeasureError, branch_slope, crossings, escape_bound, next_edge,
                            sample, sampling_instants)
from gulmap.rawfile import signal
from gulmap.report import run

SLOPE_CYCLES = (3, 4, 5, 6)
DECISION_CYCLES = (7, 8)


def figures(waves):
    time = signal(waves, "time")
    clock = signal(waves, "clk")
    half = 0.5 * clock.max()
    rising = crossings(time, clock, half, "rise")
    if rising.size < 2:
        raise MeasureError("clock not found")
    period = float(np.median(np.diff(rising)))

    # index the samples by cycle
    supply = clock.max()
    fired = crossings(time, signal(waves, "ph1e"), half, "fall")
    sampled = sampling_instants(time, signal(waves, "ph1e"), supply)
    held = sampling_instants(time, signal(waves, "ph2e"), supply)
    amplify = crossings(time, signal(waves, "ph2"), half, "rise")
    done = crossings(time, signal(waves, "done1"), half, "rise")
    cycle_of = {int((instant - rising[0]) // period): instant for instant in sampled}
    fired_in = {int((instant - rising[0]) // period): instant for instant in fired}
    missing = [k for k in SLOPE_CYCLES + DECISION_CYCLES if k not in cycle_of]
    if missing:
        raise MeasureError(f"no sampling edge in cycles {missing}")

    x = []
    y = []
    for k in SLOPE_CYCLES:
        instant = cycle_of[k]
        x.append(float(sample(time, signal(waves, "inp") - signal(waves, "inn"), instant)[0]))
        output_instant = next_edge(held, instant)
        y.append(float(sample(time, signal(waves, "yp") - signal(waves, "yn"), output_instant)[0]))
    slope_pos, fs_pos = branch_slope(x, y, 1)
    slope_neg, fs_neg = branch_slope(x, y, -1)

    # time each 1 mV decision against its window
    decisions = []
    windows = []
    wrong = 0
    for k in DECISION_CYCLES:
        if k not in fired_in:
            raise MeasureError(f"no comparator clock edge in cycle {k}")
        instant = fired_in[k]
        decisions.append(next_edge(done, instant) - instant)
        windows.append(next_edge(amplify, instant) - instant)
        x_k = sample(time, signal(waves, "inp") - signal(waves, "inn"), cycle_of[k])[0]
        bit = sample(time, signal(waves, "s1"), next_edge(done, instant) + 0.5e-9)[0] > half
        wrong += int(bit != (x_k > 0))
    decision = max(decisions)
    window = min(windows)
    full_scale = 0.5 * (fs_pos + fs_neg)
    return {
        "slope": [slope_pos, slope_neg],
        "full_scale_mv": [1e3 * full_scale],
        "decision_ns": [1e9 * decision],
        "window_ns": [1e9 * window],
        "decision_margin_pct": [100 * (1 - decision / window)],
        "wrong_decisions": [wrong],
        "escape_bound_mv": [1e3 * escape_bound(max(slope_pos, slope_neg), full_scale)],
    }


if __name__ == "__main__":
    sys.exit(run("stage", figures, sys.argv))
