"""Figures of the whole-circuit run."""

import sys

import numpy as np

from gulmap.measure import (MeasureError, crossings, longest_run, orbit_slope, sample,
                            sampling_instants, startup_cycles)
from gulmap.rawfile import signal
from gulmap.report import run

RESET_CYCLES_RELEASE = 4
SYNCHRONISER_CYCLES = 3
OBSERVED_CYCLES = 64
ORBIT_BAND = 0.010
BIT_BAND = 0.010


def core_residues(waves, time, core, start, stop, half):
    """Residues that stage 1 and stage 2 of a core sampled, in time order."""
    prefix = f"xdut.xc{core}."
    pairs = []
    for stage in (1, 2):
        early = signal(waves, prefix + f"ph{stage}e")
        edges = sampling_instants(time, early, 2 * half)
        edges = edges[(edges > start) & (edges < stop)]
        x = (sample(time, signal(waves, prefix + f"x{stage}p"), edges)
             - sample(time, signal(waves, prefix + f"x{stage}n"), edges))
        bit = sample(time, signal(waves, f"xdut.s{stage}{core}"), edges + 5e-9) > half
        pairs += [(instant, value, int(b)) for instant, value, b in zip(edges, x, bit)]
    pairs.sort()
    instants = np.array([p[0] for p in pairs])
    residues = np.array([p[1] for p in pairs])
    bits = np.array([p[2] for p in pairs])
    if np.any(np.diff(instants) < 5e-9):
        raise MeasureError(f"core {core}: stage samples out of order")
    return residues, bits


def figures(waves):
    time = signal(waves, "time")
    clock = signal(waves, "clk")
    half = 0.5 * clock.max()

    # find the observed cycles
    rising = crossings(time, clock, half, "rise")
    release = crossings(time, signal(waves, "rst_n"), half, "rise")
    if release.size != 1:
        raise MeasureError("reset release not found")
    after = rising[rising > release[0]]
    if after.size < RESET_CYCLES_RELEASE + OBSERVED_CYCLES:
        raise MeasureError(f"only {after.size} clock cycles after release")
    read_at = after - 1e-9

    # read the outputs
    def bits(name):
        return (sample(time, signal(waves, name), read_at) > half).astype(int)

    raw_a = np.column_stack((bits("rawa1"), bits("rawa0")))
    raw_b = np.column_stack((bits("rawb1"), bits("rawb0")))
    rnd = np.column_stack((bits("rnd1"), bits("rnd0")))
    observed = slice(RESET_CYCLES_RELEASE, RESET_CYCLES_RELEASE + OBSERVED_CYCLES)

    result = {}
    # skip the outputs whose bits were decided while a core still held its reset state
    # Counting them would pass a core that stalls right after release, because the reset
    # state and its first iterate already give both bit values.
    fresh = slice(SYNCHRONISER_CYCLES, None)
    result["startup_cycles"] = [SYNCHRONISER_CYCLES
                                + startup_cycles([raw_a[fresh], raw_b[fresh]])]
    result["longest_run"] = [longest_run(raw_a[observed].ravel()),
                             longest_run(raw_b[observed].ravel()),
                             longest_run(rnd[observed].ravel())]

    # check the output logic and each decision
    xor_errors = int(np.sum(rnd[observed] != (raw_a[observed] ^ raw_b[observed])))
    start = after[RESET_CYCLES_RELEASE - 1]
    stop = after[RESET_CYCLES_RELEASE + OBSERVED_CYCLES - 1]
    slopes = []
    full_scales = []
    decision_errors = 0
    for core in ("a", "b"):
        residues, decided = core_residues(waves, time, core, start, stop, half)
        clear = np.abs(residues) > BIT_BAND
        decision_errors += int(np.sum(decided[clear] != (residues[clear] > 0)))
        slope, full_scale = orbit_slope(residues[:-1], residues[1:], ORBIT_BAND)
        slopes.append(slope)
        full_scales.append(full_scale)
    result["orbit_slope"] = slopes
    result["orbit_full_scale_mv"] = [1e3 * value for value in full_scales]
    result["output_errors"] = [xor_errors + decision_errors]

    # average the power over the observed cycles
    window = (time >= start) & (time <= stop)
    supply = float(np.max(signal(waves, "vdd")))
    power = -supply * signal(waves, "i(vdd)")
    for source, node in (("i(vrefp)", "refp_src"), ("i(vrefn)", "refn_src"), ("i(vvcm)", "vcm_src")):
        power = power + np.maximum(0.0, -signal(waves, node) * signal(waves, source))
    power = power + 10e-6 * signal(waves, "ibias")
    average = np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0])
    result["power_mw"] = [1e3 * average]
    return result


if __name__ == "__main__":
    sys.exit(run("whole", figures, sys.argv))
