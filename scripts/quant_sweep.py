#!/usr/bin/env python3
"""Output levels and sampler thresholds of the quantizer from benches/quant_sweep.sp.

The true ring phase at each clock is interpolated between rising crossings of
xvco.a0. Threshold j is where sampler j's decision rises as the phase advances
and threshold j + 8 where it falls, so threshold j belongs at 22.5 j degrees.
threshold_error_deg is the largest distance from that grid once the common
offset (the sampling delay) is removed.
"""
import argparse
import os
import sys

import numpy as np
from wrdata import DataError, read_table

LEVELS = 9
BITS = 8
STEP_DEG = 22.5
LOCK_RATIO = 132 / 128
MAX_WANDER_DEG = 10.0


def load(path):
    names, data = read_table(path)
    if names[0] != "time":
        raise DataError(f"{path}: header {names} does not start with time")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: time does not increase")

    # ngspice names node vectors with or without v()
    wanted = {"a0": "xvco.a0", "clk": "clk"}
    wanted.update({f"x{k}": f"x{k}" for k in range(BITS)})
    wanted.update({f"q{k}": f"xquantizer.q{k}" for k in range(BITS)})
    columns = {"time": data[:, 0]}
    for key, node in wanted.items():
        for name in (node, f"v({node})"):
            if name in names:
                columns[key] = data[:, names.index(name)]
                break
        else:
            raise DataError(f"{path}: column {node} not in header {names}")
    return columns


def rising_crossings(time, signal, level, rearm):
    """Times where signal rises through level, counted again only after it fell below rearm."""
    crossings = []
    armed = signal[0] < rearm
    for index in range(1, signal.size):
        if not armed:
            armed = signal[index] < rearm
            continue
        if signal[index - 1] < level <= signal[index]:
            fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(crossings)


def true_phase(crossings, instants):
    """Phase in degrees at each instant, linear between neighbouring crossings."""
    cycle = np.searchsorted(crossings, instants, side="right") - 1
    if np.any(cycle < 0) or np.any(cycle >= crossings.size - 1):
        raise DataError("a sampling instant lies outside the a0 crossings")
    start = crossings[cycle]
    length = crossings[cycle + 1] - start
    return 360.0 * (instants - start) / length


def wrap(angle):
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


def fit_thresholds(phase, decision):
    """Rising and falling threshold of one sampler, and how many decisions disagree with them.

    A boundary between neighbouring phases scores the decisions in the next
    quarter turn less those in the previous one, so a few stray flips near a
    threshold do not split it.
    """
    order = np.argsort(phase)
    ordered = phase[order]
    sign = 2.0 * decision[order] - 1.0
    count = ordered.size
    window = max(count // 4, 1)
    doubled = np.concatenate([sign, sign, sign])
    total = np.concatenate([[0.0], np.cumsum(doubled)])
    index = np.arange(count) + count
    score = (total[index + window] - total[index]) - (total[index] - total[index - window])
    boundaries = []
    for chosen in (int(np.argmax(score)), int(np.argmin(score))):
        before = ordered[chosen - 1] - (360.0 if chosen == 0 else 0.0)
        boundaries.append((0.5 * (before + ordered[chosen])) % 360.0)
    rising, falling = boundaries
    inside = ((phase - rising) % 360.0) < ((falling - rising) % 360.0)
    disagree = int(np.sum(inside != (decision > 0.5)))
    return rising, falling, disagree


def sample_bits(columns, keys, instants, vdd):
    time = columns["time"]
    values = np.array([np.interp(instants, time, columns[key]) for key in keys])
    middle = (values > 0.2 * vdd) & (values < 0.8 * vdd)
    if np.any(middle):
        bit, clock = np.argwhere(middle)[0]
        raise DataError(f"{keys[bit]} is between levels at {instants[clock]:.4e} s")
    return values > 0.5 * vdd


def figures(columns, vdd, settle, clocks, read):
    time = columns["time"]
    edges = rising_crossings(time, columns["clk"], 0.5 * vdd, 0.2 * vdd)
    edges = edges[(edges >= settle) & (edges + read <= time[-1])]
    crossings = rising_crossings(time, columns["a0"], 0.5 * vdd, 0.3 * vdd)
    crossings = crossings[crossings >= settle - 200e-9]
    if crossings.size < 3:
        raise DataError(f"only {crossings.size} rising crossings of a0")
    edges = edges[(edges > crossings[0]) & (edges < crossings[-1])]
    if edges.size < clocks:
        raise DataError(f"only {edges.size} clock edges after {settle:.3e} s inside the a0 crossings, {clocks} needed")
    edges = edges[:clocks]
    first = np.searchsorted(crossings, edges[0], side="right") - 1
    last = np.searchsorted(crossings, edges[-1], side="left") + 1
    crossings = crossings[first:last]

    # the bench locks a0 to 33/128 of the clock, which puts the samples on a uniform grid
    lock = (crossings - edges[0]) * LOCK_RATIO / (4.0 * np.median(np.diff(edges)))
    wander = 360.0 * np.ptp(lock - np.arange(crossings.size))
    if wander > MAX_WANDER_DEG:
        raise DataError(f"a0 wanders {wander:.1f} degrees against the lock reference, so the ring is not locked")

    phase = true_phase(crossings, edges)
    levels = sample_bits(columns, [f"x{k}" for k in range(BITS)], edges + read, vdd).sum(axis=0)
    decisions = sample_bits(columns, [f"q{k}" for k in range(BITS)], edges + read, vdd)

    period = np.median(np.diff(edges))
    frequency = (crossings.size - 1) / (crossings[-1] - crossings[0])
    drift = 90.0 * (4.0 * frequency * period - 1.0)
    sampled = np.sort(phase)
    gaps = np.diff(np.concatenate([sampled, [sampled[0] + 360.0]]))

    raw = np.zeros(2 * BITS)
    disagree = 0
    for bit in range(BITS):
        if decisions[bit].all() or not decisions[bit].any():
            raise DataError(f"sampler {bit} never changes its decision")
        rising, falling, stray = fit_thresholds(phase, decisions[bit].astype(float))
        raw[bit], raw[bit + BITS] = rising, falling
        disagree += stray

    # the ring may run either way round against the bit order
    direction = 1.0 if np.sum(wrap(raw[1:BITS] - raw[0])) >= 0 else -1.0
    relative = (direction * (raw - raw[0])) % 360.0
    nominal = STEP_DEG * np.arange(2 * BITS)
    error = wrap(relative - nominal)
    error -= error.mean()

    result = {f"level{level}_count": int(np.sum(levels == level)) for level in range(LEVELS)}
    for index, value in enumerate(relative):
        result[f"threshold{index}_deg"] = float(value)
    result["threshold_error_deg"] = float(np.max(np.abs(error)))
    result["threshold_rms_deg"] = float(np.sqrt(np.mean(error**2)))

    # in lock the sampled phase turns 90 degrees a clock, so thresholds j, j + 4, j + 8 and
    # j + 12 take the same decision in turn, and only their mean stays in band
    result["folded_error_deg"] = float(np.max(np.abs(error.reshape(4, 4).mean(axis=0))))
    result["stray_decisions"] = disagree
    result["phase_resolution_deg"] = float(gaps.max())
    result["phase_turns"] = float(abs(drift) * edges.size / 360.0)
    result["vco_mhz"] = float(frequency / 1e6)
    result["lock_wander_deg"] = float(wander)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "quant_sweep.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--settle", type=float, default=0.65e-6, help="first clock edge used, in seconds")
    parser.add_argument("--clocks", type=int, default=128, help="clocks used from the first edge on")
    parser.add_argument("--read", type=float, default=15e-9, help="read instant of x and q after each clock edge")
    args = parser.parse_args(argv)
    try:
        result = figures(load(args.data), args.vdd, args.settle, args.clocks, args.read)
    except DataError as error:
        print(f"quant_sweep: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
