"""Figures of the breakpoint bench."""

import sys

import numpy as np

from gulmap.measure import (MeasureError, crossings, next_edge, sample, sampling_instants,
                            trip_point)
from gulmap.rawfile import signal
from gulmap.report import run
from gulmap.tentmap import GAIN_RATIO

FIRST_SEARCH_CYCLE = 2
OFFSET_SAMPLES = 2
NOMINAL_SLOPE = 1 + GAIN_RATIO


def figures(waves):
    time = signal(waves, "time")
    clock = signal(waves, "clk")
    half = 0.5 * clock.max()
    rising = crossings(time, clock, half, "rise")
    if rising.size < FIRST_SEARCH_CYCLE + 2:
        raise MeasureError("clock not found")
    period = float(np.median(np.diff(rising)))

    # sample input, decision and output of the stage under test
    sampled = sampling_instants(time, signal(waves, "ph1e"), clock.max())
    held = sampling_instants(time, signal(waves, "ph2e"), clock.max())
    sampled = sampled[(sampled > FIRST_SEARCH_CYCLE * period) & (sampled < held.max())]
    if sampled.size < 6:
        raise MeasureError(f"only {sampled.size} search samples")
    output_at = np.array([next_edge(held, instant) for instant in sampled])
    x = sample(time, signal(waves, "inp") - signal(waves, "inn"), sampled)
    decisions = (sample(time, signal(waves, "s1"), sampled + 3e-9) > half).astype(int)
    y = sample(time, signal(waves, "yp") - signal(waves, "yn"), output_at)
    reference = sample(time, signal(waves, "vrefp") - signal(waves, "vrefn"), output_at)
    trip = trip_point(x, decisions)

    # output offset of each branch against the ideal stage
    # The branch is the one the decision chose, which inside the offset band is not sign(x).
    branch = np.where(decisions == 1, 1, -1)
    error = y - (NOMINAL_SLOPE * branch * x - GAIN_RATIO * reference)
    # take the output offset from the last two samples, 2 mV either side of the trip point
    # The search samples sit next to the trip point, where a slow decision closes the
    # switches late, and the first one follows the stage's start-up.
    offsets = []
    last = slice(-OFFSET_SAMPLES, None)
    for sign in (1, -1):
        chosen = branch[last] == sign
        if not np.any(chosen):
            raise MeasureError("the offset samples do not cover both branches")
        offsets.append(float(np.mean(error[last][chosen])))
    return {
        "offset_mv": [1e3 * trip],
        "out_offset_pos_mv": [1e3 * offsets[0]],
        "out_offset_neg_mv": [1e3 * offsets[1]],
        "search_step_mv": [1e3 * abs(float(np.min(x[decisions == 1]) - np.max(x[decisions == 0])))],
    }


if __name__ == "__main__":
    sys.exit(run("breakpoint", figures, sys.argv))
